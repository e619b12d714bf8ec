"""LEF abstract writer."""

import argparse
import os
import sys
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import klayout.db as db

from weft import template

SITE_WIDTH = Decimal("0.48")
ROW_HEIGHT = Decimal("3.78")
COORDINATE_STEP = Decimal("0.001")
AREA_STEP = Decimal("0.0001")

LAYER_NAMES = {
    "active": "Activ.drawing",
    "poly": "GatPoly.drawing",
    "contact": "Cont.drawing",
    "metal1": "Metal1.drawing",
    "metal1_text": "Metal1.text",
    "metal2": "Metal2.drawing",
    "metal3": "Metal3.drawing",
    "boundary": "prBoundary.boundary",
}

# Upper metals that a large cell may use inside; all of it is obstruction
UPPER_METALS = (("metal2", "Metal2"), ("metal3", "Metal3"))

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


def layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LefError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def kit_layers(path=None):
    """Return {key: (layer, datatype)} for LAYER_NAMES, read from the kit's .lyp."""
    path = Path(path) if path else layer_file()
    try:
        sources = template.read_layers(path)
    except template.TemplateError as error:
        raise LefError(str(error)) from None
    return {key: sources[name] for key, name in LAYER_NAMES.items()}


def read_pininfo(path, cell_name):
    """Return [(port, direction letter)] from the cell's *.PININFO line."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise LefError(f"netlist {path} does not exist")
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"cannot read netlist {path}: {error}")

    # join continuation lines
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    # find the cell's subcircuit, or else the only PININFO line
    subckt_ports = None
    pininfo = []
    inside = False
    any_subckt = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            any_subckt = True
            inside = len(words) > 1 and words[1] == cell_name
            if inside:
                subckt_ports = [word for word in words[2:] if "=" not in word]
        elif keyword == ".ends":
            inside = False
        elif keyword == "*.pininfo" and (inside or not any_subckt):
            pininfo.append(words[1:])
    if any_subckt and subckt_ports is None:
        raise LefError(f"netlist {path} has no subcircuit {cell_name}")
    if not pininfo:
        raise LefError(f"netlist {path} has no *.PININFO line for {cell_name}")
    if len(pininfo) > 1:
        raise LefError(f"netlist {path} has more than one *.PININFO line for {cell_name}")

    # parse name:direction pairs
    ports = []
    for word in pininfo[0]:
        name, _, letter = word.rpartition(":")
        if not name or letter.upper() not in DIRECTIONS:
            raise LefError(f"netlist {path}: cannot parse PININFO entry '{word}'")
        if name in [port for port, _ in ports]:
            raise LefError(f"netlist {path}: port {name} appears twice in PININFO")
        ports.append((name, letter.upper()))
    if not ports:
        raise LefError(f"netlist {path}: PININFO line lists no ports")
    if subckt_ports is not None and sorted(subckt_ports) != sorted(p for p, _ in ports):
        raise LefError(
            f"netlist {path}: PININFO ports {' '.join(p for p, _ in ports)} "
            f"differ from subcircuit ports {' '.join(subckt_ports)}"
        )
    return ports


def load_cell(path, cell_name):
    if not Path(path).is_file():
        raise LefError(f"GDS {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise LefError(f"cannot read GDS {path}: {reason}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"cell {cell_name} is not in {path}")
    return layout, cell


def flat_region(layout, cell, source):
    index = layout.find_layer(*source)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def flat_labels(layout, cell, source):
    index = layout.find_layer(*source)
    if index is None:
        return []
    labels = [(text.string, text.x, text.y) for text in db.Texts(cell.begin_shapes_rec(index)).each()]
    return sorted(labels)


class Units:
    def __init__(self, dbu):
        self.step = Decimal(repr(dbu))

    def length(self, value):
        length = Decimal(value) * self.step
        rounded = length.quantize(COORDINATE_STEP)
        if rounded != length:
            raise LefError(f"coordinate {length} um is off the {COORDINATE_STEP} um grid")
        return rounded

    def area(self, value):
        return (Decimal(value) * self.step * self.step).quantize(AREA_STEP, rounding=ROUND_HALF_UP)


def number(value):
    text = format(value, "f")
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def polygon_key(polygon):
    box = polygon.bbox()
    return (box.bottom, box.left, box.top, box.right, str(polygon))


def rectangles(polygons):
    """Split polygons into boxes, taking the slicing that gives fewer boxes."""
    boxes = []
    for polygon in polygons:
        candidates = []
        for mode in (db.Polygon.TD_htrapezoids, db.Polygon.TD_vtrapezoids):
            pieces = polygon.decompose_trapezoids(mode)
            if all(piece.is_box() for piece in pieces):
                candidates.append([piece.bbox() for piece in pieces])
        if not candidates:
            box = polygon.bbox()
            raise LefError(f"Metal1 polygon with its corner at ({box.left}, {box.bottom}) dbu is not Manhattan")
        boxes.extend(min(candidates, key=len))
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def cell_size(units, boundary):
    if boundary.is_empty():
        raise LefError("cell has no prBoundary")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(
            f"prBoundary starts at ({number(units.length(box.left))}, "
            f"{number(units.length(box.bottom))}) um, not at the origin"
        )
    width = units.length(box.width())
    height = units.length(box.height())
    if height != ROW_HEIGHT:
        raise LefError(f"cell height {number(height)} um is not {number(ROW_HEIGHT)} um")
    if width <= 0 or width % SITE_WIDTH != 0:
        raise LefError(f"cell width {number(width)} um is not a whole number of {number(SITE_WIDTH)} um sites")
    return width, height


def device_terminals(wires, metal, contact, poly, diffusion):
    """Return the GatPoly and source/drain diffusion on the net of the given Metal1."""
    # Follow the net back up through Cont to further Metal1 pieces, because a pin
    # can reach more gates over a poly or diffusion jumper (RESET_B of the kit flops).
    while True:
        gates = poly.overlapping(contact.overlapping(wires))
        drains = diffusion.overlapping(contact.overlapping(wires))
        reached = (wires + metal.overlapping(contact.overlapping(gates + drains))).merged()
        if reached.area() == wires.area():
            return gates, drains
        wires = reached


def build_abstract(gds, cell_name, netlist, layers=None):
    """Return the LEF macro contents as a dictionary of pins and obstructions."""
    layers = layers or kit_layers()
    ports = read_pininfo(netlist, cell_name)
    layout, cell = load_cell(gds, cell_name)
    units = Units(layout.dbu)
    width, height = cell_size(units, flat_region(layout, cell, layers["boundary"]))

    metal_region = flat_region(layout, cell, layers["metal1"])
    metal = sorted(metal_region.each(), key=polygon_key)
    labels = flat_labels(layout, cell, layers["metal1_text"])
    port_names = [name for name, _ in ports]

    # check labels against the port list
    for text, x, y in labels:
        if text not in port_names:
            raise LefError(
                f"label {text} at ({number(units.length(x))}, {number(units.length(y))}) um is not a port of {cell_name}"
            )
    for name in port_names:
        if name not in [text for text, _, _ in labels]:
            raise LefError(f"port {name} has no label on {LAYER_NAMES['metal1_text']}")

    # assign Metal1 pieces to the labels on them
    owner = {}
    for text, x, y in labels:
        point = db.Point(x, y)
        hits = [index for index, polygon in enumerate(metal) if polygon.inside(point)]
        if not hits:
            raise LefError(
                f"label {text} at ({number(units.length(x))}, {number(units.length(y))}) um has no Metal1 under it"
            )
        for index in hits:
            if owner.setdefault(index, text) != text:
                box = metal[index].bbox()
                raise LefError(
                    f"ports {owner[index]} and {text} are shorted on one Metal1 piece at "
                    f"({number(units.length(box.left))}, {number(units.length(box.bottom))}) um"
                )

    active = flat_region(layout, cell, layers["active"])
    poly = flat_region(layout, cell, layers["poly"])
    contact = flat_region(layout, cell, layers["contact"])
    diffusion = active - poly

    # collect pin shapes and antenna areas
    pins = []
    for name, letter in ports:
        polygons = [metal[index] for index in sorted(owner) if owner[index] == name]
        region = db.Region()
        for polygon in polygons:
            region.insert(polygon)
        gates, drains = device_terminals(region, metal_region, contact, poly, diffusion)
        gate_area = units.area((gates & active).area())
        diffusion_area = units.area(drains.area())
        pins.append(
            {
                "name": name,
                "direction": DIRECTIONS[letter],
                "use": SUPPLIES.get(name, "SIGNAL"),
                "gate_area": gate_area,
                "diffusion_area": diffusion_area,
                "rects": rectangles(polygons),
            }
        )

    obstructions = rectangles([polygon for index, polygon in enumerate(metal) if index not in owner])
    upper = {}
    for key, name in UPPER_METALS:
        if key in layers:
            shapes = sorted(flat_region(layout, cell, layers[key]).each(), key=polygon_key)
            if shapes:
                upper[name] = rectangles(shapes)
    return {
        "cell": cell_name,
        "width": width,
        "height": height,
        "units": units,
        "pins": pins,
        "obstructions": obstructions,
        "upper": upper,
    }


def rect_line(units, box, indent):
    values = (box.left, box.bottom, box.right, box.top)
    return indent + "RECT " + " ".join(number(units.length(value)) for value in values) + " ;"


def format_lef(abstract, gds_label):
    units = abstract["units"]
    name = abstract["cell"]
    lines = [
        f"# Generated by make lef (python -m weft.lef) from {gds_label}; do not edit",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {number(abstract['width'])} BY {number(abstract['height'])} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]

    # write pins in netlist order
    for pin in abstract["pins"]:
        lines.append(f"  PIN {pin['name']}")
        lines.append(f"    DIRECTION {pin['direction']} ;")
        lines.append(f"    USE {pin['use']} ;")
        if pin["use"] == "SIGNAL":
            if pin["diffusion_area"] > 0:
                lines.append(f"    ANTENNADIFFAREA {number(pin['diffusion_area'])} LAYER Metal1 ;")
            if pin["direction"] != "OUTPUT" and pin["gate_area"] > 0:
                lines.append("    ANTENNAMODEL OXIDE1 ;")
                lines.append(f"      ANTENNAGATEAREA {number(pin['gate_area'])} LAYER Metal1 ;")
        else:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        lines.append("      LAYER Metal1 ;")
        lines.extend(rect_line(units, box, "        ") for box in pin["rects"])
        lines.append("    END")
        lines.append(f"  END {pin['name']}")

    # write the remaining Metal1 and every upper metal as OBS
    upper = abstract.get("upper", {})
    if abstract["obstructions"] or upper:
        lines.append("  OBS")
        if abstract["obstructions"]:
            lines.append("    LAYER Metal1 ;")
            lines.extend(rect_line(units, box, "      ") for box in abstract["obstructions"])
        for layer, boxes in upper.items():
            lines.append(f"    LAYER {layer} ;")
            lines.extend(rect_line(units, box, "      ") for box in boxes)
        lines.append("  END")

    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_file(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    staging = path.with_name(path.name + ".partial")
    try:
        staging.write_text(text, encoding="utf-8", newline="\n")
        os.replace(staging, path)
    except OSError as error:
        staging.unlink(missing_ok=True)
        raise LefError(f"cannot write {path}: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m weft.lef", description="Write a LEF abstract for one cell.")
    parser.add_argument("gds", help="cell layout (GDS)")
    parser.add_argument("--cell", required=True, help="cell name in the GDS")
    parser.add_argument("--netlist", required=True, help="exported netlist with the *.PININFO line")
    parser.add_argument("--out", required=True, help="LEF file to write")
    args = parser.parse_args(argv)

    try:
        abstract = build_abstract(args.gds, args.cell, args.netlist)
        text = format_lef(abstract, args.gds)
        print(
            f"writing LEF for {args.cell}: {len(abstract['pins'])} pins, "
            f"{len(abstract['obstructions'])} OBS rectangles"
        )
        write_file(args.out, text)
    except LefError as error:
        print(f"weft.lef: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
