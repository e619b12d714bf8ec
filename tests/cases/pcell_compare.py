# Stack device against the kit's PCell, run under klayout -zz -r
#
# Reads the globals "devices" (kind:width or kind:width:length in um, comma
# separated, length 0.13 unless given) and "offset"
# (um added to the stack's width, 0 unless a test plants a difference) and
# prints one JSON line per device with the figures of both drawings.

import json
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from weft.layout import Cell, Stack  # noqa: E402

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)


def figures(layout, cell):
    def region(pair):
        return db.Region(cell.begin_shapes_rec(layout.layer(*pair))).merged()

    activ = region(ACTIV)
    poly = region(GATPOLY)
    conts = region(CONT)
    gate = activ & poly
    diffusion = activ - poly
    dbu = layout.dbu

    # Contacts on each side of the gate
    sides = sorted(conts.interacting(db.Region(piece.bbox())).count() for piece in diffusion.each())

    # Least Activ enclosure and least contact-to-gate distance
    enclosure = min(
        min(c.bbox().left - a.bbox().left, a.bbox().right - c.bbox().right,
            c.bbox().bottom - a.bbox().bottom, a.bbox().top - c.bbox().top)
        for c in conts.each() for a in activ.each() if a.bbox().inside(c.bbox()) or c.bbox().inside(a.bbox()))
    to_gate = min(
        min(abs(c.bbox().right - g.bbox().left), abs(g.bbox().right - c.bbox().left))
        for c in conts.each() for g in gate.each())
    return {
        "gate_area": round(gate.area() * dbu * dbu, 6),
        "gate_w": round(gate.bbox().height() * dbu, 3),
        "gate_l": round(gate.bbox().width() * dbu, 3),
        "contacts_per_side": sides,
        "activ_enclosure": round(enclosure * dbu, 3),
        "contact_to_gate": round(to_gate * dbu, 3),
        "activ_length": round(activ.bbox().width() * dbu, 3),
    }


def pcell(layout, kind, width, length):
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise SystemExit("SG13_dev PCell library not found; set KLAYOUT_PATH to the kit's klayout folder")
    declaration = library.layout().pcell_declaration(kind)
    values = {"w": f"{width}u", "l": f"{length}u", "ng": "1"}
    parameters = [values.get(p.name, p.default) for p in declaration.get_parameters()]
    return layout.cell(layout.add_pcell_variant(library, declaration.id(), parameters))


for item in devices.split(","):  # noqa: F821 (set by klayout -rd)
    kind, width, *rest = item.split(":")
    width = float(width)
    length = float(rest[0]) if rest else 0.13

    kit = db.Layout()
    kit.dbu = 0.001
    kit.technology_name = "sg13g2"
    kit_figures = figures(kit, pcell(kit, kind, width, length))

    own = Cell("stack_device", 4)
    Stack(own, 0.0, 0.0, width + float(offset), ["S", "D"], ["G"], lengths=[length]).draw()  # noqa: F821
    own_figures = figures(own.layout, own.cell)

    print(json.dumps({"device": item, "kit": kit_figures, "stack": own_figures}), flush=True)
