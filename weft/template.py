# Row template from the kit's own cells

import argparse
import json
import math
import os
import re
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

from weft import pdngrid

GENERATED_BY = "make template (python -m weft.template)"
KIT = "ihp-sg13g2"
LIBRARY = "sg13g2_stdcell"
FILES = {
    "gds": "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
    "lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
    "layers": "libs.tech/klayout/tech/sg13g2.lyp",
}
CELLS = ("sg13g2_inv_1", "sg13g2_mux2_2", "sg13g2_dlhq_1")
LAYERS = (
    "Activ.drawing",
    "GatPoly.drawing",
    "Cont.drawing",
    "pSD.drawing",
    "nSD.drawing",
    "NWell.drawing",
    "Metal1.drawing",
    "Metal1.pin",
    "Metal1.text",
    "Via1.drawing",
    "Metal2.drawing",
    "Via2.drawing",
    "Metal3.drawing",
    "prBoundary.boundary",
)
TAP_POLICY = (
    "Every cell carries both tap strips over its full width, "
    "and the rows have no tap cells."
)
DEFAULT_OUT = Path(__file__).resolve().parent.parent / "template" / "sg13g2_row.json"
GRID_FILES = ("tech", "pdn", "config")
BAND_RULE = "A cell's Metal2 and Via1 lie at |y - rail_y| >= band over both rails, at any x."


class TemplateError(Exception):
    pass


def progress(message):
    print(message, flush=True)


def require_file(path, what):
    if not path.is_file():
        raise TemplateError(f"missing {what}: {path}")


# Layer numbers

def read_layers(path):
    require_file(path, "layer properties file")
    try:
        root = ElementTree.parse(path).getroot()
    except (ElementTree.ParseError, OSError) as error:
        raise TemplateError(f"cannot read layer properties {path}: {error}") from None

    found = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source)
        if name in LAYERS and match:
            found.setdefault(name, set()).add((int(match[1]), int(match[2])))

    layers = {}
    for name in LAYERS:
        sources = found.get(name)
        if not sources:
            raise TemplateError(f"layer {name} not found in {path}")
        if len(sources) > 1:
            raise TemplateError(f"layer {name} has more than one source in {path}")
        layers[name] = sources.pop()
    return layers


# Site and macro sizes

def read_lef(path, cells):
    require_file(path, "LEF")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise TemplateError(f"cannot read LEF {path}: {error}") from None
    text = re.sub(r"#[^\n]*", "", text)
    number = r"(\d+(?:\.\d+)?)"
    size = rf"^\s*SIZE\s+{number}\s+BY\s+{number}\s*;"

    sites = {}
    for match in re.finditer(r"^\s*SITE\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        dimensions = re.search(size, match[2], re.M)
        if dimensions:
            sites[match[1]] = (float(dimensions[1]), float(dimensions[2]))

    macros = {}
    for cell in cells:
        name = re.escape(cell)
        match = re.search(rf"^\s*MACRO\s+{name}\s*$(.*?)^\s*END\s+{name}\s*$", text, re.M | re.S)
        if not match:
            raise TemplateError(f"macro {cell} not found in {path}")
        dimensions = re.search(size, match[1], re.M)
        site = re.search(r"^\s*SITE\s+(\S+)\s*;", match[1], re.M)
        if not dimensions or not site:
            raise TemplateError(f"macro {cell} in {path} has no SIZE or SITE")
        if site[1] not in sites:
            raise TemplateError(f"site {site[1]} of macro {cell} is not defined in {path}")
        macros[cell] = {
            "site": site[1],
            "size": (float(dimensions[1]), float(dimensions[2])),
        }
    return sites, macros


def read_gds(path):
    require_file(path, "GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unreadable"
        raise TemplateError(f"cannot read GDS {path}: {reason}") from None
    return layout


# Shape measurement

def full_width_bands(region, width):
    # Slice the shapes at every vertex height and keep the slices that cover 0..W.
    heights = sorted({edge.p1.y for polygon in region.each_merged() for edge in polygon.each_edge()})
    bands = []
    for bottom, top in zip(heights, heights[1:]):
        slice_ = db.Region(db.Box(0, bottom, width, top))
        if (slice_ - region).is_empty():
            if bands and bands[-1][1] == bottom:
                bands[-1] = (bands[-1][0], top)
            else:
                bands.append((bottom, top))
    return bands


def band_across(region, width, y, what):
    for bottom, top in full_width_bands(region, width):
        if bottom < y < top:
            return bottom, top
    raise TemplateError(f"no {what} across the cell")


def side_bottoms(region, width, what):
    bottoms = []
    box = region.bbox()
    for left in (0, width - 1):
        side = region & db.Region(db.Box(left, box.bottom, left + 1, box.top))
        if side.is_empty():
            raise TemplateError(f"{what} does not reach both sides of the cell")
        bottoms.append(side.bbox().bottom)
    return tuple(bottoms)


def strip_region(strip, width):
    return db.Region(db.Box(0, strip[0], width, strip[1]))


def tap_contacts(contacts, strip, width, rail, what):
    boxes = [polygon.bbox() for polygon in contacts.inside(strip_region(strip, width)).each()]
    if len(boxes) < 2:
        raise TemplateError(f"fewer than two contacts in the {what}")

    sizes = {(box.width(), box.height()) for box in boxes}
    if len(sizes) != 1 or any(box.width() != box.height() for box in boxes):
        raise TemplateError(f"contacts in the {what} are not squares of one size")
    size = boxes[0].width()

    if any(box.bottom + box.top != rail[0] + rail[1] for box in boxes):
        raise TemplateError(f"contacts in the {what} are not centred on the rail")

    lefts = sorted(box.left for box in boxes)
    pitches = {right - left for left, right in zip(lefts, lefts[1:])}
    if len(pitches) != 1:
        raise TemplateError(f"contacts in the {what} are not on one pitch")
    pitch = pitches.pop()

    # Contacts must run from end to end, so no gap at either end exceeds the pitch.
    if lefts[0] >= pitch or width - (lefts[-1] + size) >= pitch:
        raise TemplateError(f"contacts in the {what} do not run across the cell")
    return {"size": size, "pitch": pitch, "first_x": lefts[0]}


def measure_cell(layout, cell_name, layers):
    cell = layout.cell(cell_name)

    def region(name):
        index = layout.find_layer(*layers[name])
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index))

    # Find the boundary and origin
    boundary = region("prBoundary.boundary").merged()
    if boundary.count() != 1 or not next(boundary.each()).is_box():
        raise TemplateError("prBoundary.boundary is not a single rectangle")
    outline = boundary.bbox()
    width, height = outline.width(), outline.height()
    to_cell = db.Trans(-outline.left, -outline.bottom)

    def shapes(name):
        found = region(name).transformed(to_cell).merged()
        if found.is_empty():
            raise TemplateError(f"no shapes on {name}")
        return found

    metal = shapes("Metal1.drawing")
    pins = shapes("Metal1.pin")
    active = shapes("Activ.drawing")
    contacts = shapes("Cont.drawing")
    nwell = shapes("NWell.drawing")
    psd = shapes("pSD.drawing")
    nsd = region("nSD.drawing").transformed(to_cell).merged()

    # Find the rails on Metal1
    rails = {}
    for net, y in (("VSS", 0), ("VDD", height)):
        rail = band_across(metal, width, y, f"{net} rail on Metal1.drawing")
        pin = band_across(pins, width, y, f"{net} rail on Metal1.pin")
        if pin != rail:
            raise TemplateError(f"{net} rail on Metal1.pin differs from Metal1.drawing")
        rails[net] = rail
    widths = {net: top - bottom for net, (bottom, top) in rails.items()}
    if widths["VSS"] != widths["VDD"]:
        raise TemplateError(
            f"VSS rail is {um(widths['VSS'], layout)} wide but VDD rail is "
            f"{um(widths['VDD'], layout)}"
        )

    # Check the rail labels
    text_index = layout.find_layer(*layers["Metal1.text"])
    labels = {}
    if text_index is not None:
        shapes_below = cell.begin_shapes_rec(text_index)
        while not shapes_below.at_end():
            shape = shapes_below.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes_below.trans()).transformed(to_cell)
                labels.setdefault(text.string, []).append(db.Point(text.x, text.y))
            shapes_below.next()
    for net, (bottom, top) in rails.items():
        if not any(bottom <= point.y <= top for point in labels.get(net, [])):
            raise TemplateError(f"no {net} label on Metal1.text over the {net} rail")

    # Find the tap strips on Activ
    substrate_strip = band_across(active, width, 0, "substrate tap strip on Activ.drawing")
    nwell_strip = band_across(active, width, height, "NWell tap strip on Activ.drawing")
    substrate_area = strip_region(substrate_strip, width)
    nwell_area = strip_region(nwell_strip, width)

    # Measure the tap contacts
    substrate_contacts = tap_contacts(contacts, substrate_strip, width, rails["VSS"], "substrate tap strip")
    nwell_contacts = tap_contacts(contacts, nwell_strip, width, rails["VDD"], "NWell tap strip")
    if substrate_contacts != nwell_contacts:
        raise TemplateError("contacts in the two tap strips are placed differently")

    # Measure NWell around the upper tap
    well = nwell.interacting(nwell_area)
    if well.is_empty() or not (nwell_area - well).is_empty():
        raise TemplateError("NWell.drawing does not cover the NWell tap strip")
    if not (nwell & substrate_area).is_empty():
        raise TemplateError("NWell.drawing overlaps the substrate tap strip")
    well_box = well.bbox()
    well_sides = side_bottoms(well, width, "NWell.drawing")

    # Measure pSD over the lower tap and the p-channel devices
    tap_band = psd.interacting(substrate_area)
    if tap_band.is_empty() or not (substrate_area - tap_band).is_empty():
        raise TemplateError("pSD.drawing does not cover the substrate tap strip")
    if not (psd & nwell_area).is_empty():
        raise TemplateError("pSD.drawing overlaps the NWell tap strip")
    p_band = psd.interacting(well) - tap_band
    if p_band.is_empty():
        raise TemplateError("no pSD.drawing inside NWell.drawing")
    p_sides = side_bottoms(p_band, width, "pSD.drawing inside NWell.drawing")
    tap_box = tap_band.bbox()
    p_box = p_band.bbox()

    covered = not nsd.is_empty() and (nwell_area - nsd).is_empty()
    nwell_implant = "nSD" if covered else "nSD (no pSD drawn)"

    return {
        "width": width,
        "height": height,
        "rails": rails,
        "taps": {"substrate": substrate_strip, "nwell": nwell_strip},
        "nwell_implant": nwell_implant,
        "cont": substrate_contacts,
        "nwell": {
            "bottom": well_box.bottom,
            "top": well_box.top,
            "overhangs": (-well_box.left, well_box.right - width),
            "side_bottoms": well_sides,
        },
        "p_band": {
            "bottom": p_box.bottom,
            "top": p_box.top,
            "overhangs": (-p_box.left, p_box.right - width),
            "side_bottoms": p_sides,
        },
        "tap_band": {
            "bottom": tap_box.bottom,
            "top": tap_box.top,
            "overhangs": (-tap_box.left, tap_box.right - width),
        },
    }


# Units

def decimals(layout):
    places = 0
    while round(layout.dbu * 10 ** places, 9) % 1 and places < 9:
        places += 1
    return places


def um(value, layout):
    if isinstance(value, (tuple, list)):
        return [um(item, layout) for item in value]
    if isinstance(value, dict):
        return {key: um(item, layout) for key, item in value.items()}
    if isinstance(value, str):
        return value
    return round(value * layout.dbu, decimals(layout)) + 0.0


# Cross-cell comparison

def agreed(cells, measured, key, what, layout):
    values = [key(measured[cell]) for cell in cells]
    if any(value != values[0] for value in values):
        listing = ", ".join(f"{cell} {um(value, layout)}" for cell, value in zip(cells, values))
        raise TemplateError(f"{what} differs between cells: {listing}")
    return values[0]


def spread(cells, measured, key):
    values = []
    for cell in cells:
        value = key(measured[cell])
        values.extend(value if isinstance(value, tuple) else [value])
    return min(values), max(values)


def read_row(pdk_root, kit=KIT, cells=CELLS):
    if not pdk_root:
        raise TemplateError("no PDK root given (set $PDK_ROOT or pass --pdk-root)")
    pdk_root = Path(pdk_root)
    if not pdk_root.is_dir():
        raise TemplateError(f"PDK root {pdk_root} does not exist")
    kit_dir = pdk_root / kit
    if not kit_dir.is_dir():
        raise TemplateError(f"kit directory {kit_dir} does not exist")

    # Read the kit files
    lyp_path = kit_dir / FILES["layers"]
    progress(f"reading {lyp_path.name} ...")
    layers = read_layers(lyp_path)

    lef_path = kit_dir / FILES["lef"]
    progress(f"reading {lef_path.name} ...")
    sites, macros = read_lef(lef_path, cells)

    gds_path = kit_dir / FILES["gds"]
    progress(f"reading {gds_path.name} ...")
    layout = read_gds(gds_path)

    # Measure each cell
    measured = {}
    for cell in cells:
        progress(f"reading {cell} ...")
        if layout.cell(cell) is None:
            raise TemplateError(f"cell {cell} not found in {gds_path}")
        try:
            measured[cell] = measure_cell(layout, cell, layers)
        except TemplateError as error:
            raise TemplateError(f"{cell}: {error}") from None

    # Check cells against their LEF macros
    dbu = layout.dbu
    for cell in cells:
        lef_size = tuple(round(value / dbu) for value in macros[cell]["size"])
        gds_size = (measured[cell]["width"], measured[cell]["height"])
        if lef_size != gds_size:
            raise TemplateError(
                f"{cell}: LEF SIZE {um(lef_size, layout)} differs from prBoundary {um(gds_size, layout)}"
            )
    site_name = agreed(cells, macros, lambda macro: macro["site"], "site", layout)
    site_width, site_height = (round(value / dbu) for value in sites[site_name])
    for cell in cells:
        if measured[cell]["width"] % site_width:
            raise TemplateError(f"{cell}: width is not a multiple of site {site_name}")

    # Require agreement on row geometry
    height = agreed(cells, measured, lambda cell: cell["height"], "cell height", layout)
    if height != site_height:
        raise TemplateError(f"cell height differs from site {site_name} height")
    vss = agreed(cells, measured, lambda cell: cell["rails"]["VSS"], "VSS rail", layout)
    vdd = agreed(cells, measured, lambda cell: cell["rails"]["VDD"], "VDD rail", layout)
    substrate_strip = agreed(cells, measured, lambda cell: cell["taps"]["substrate"], "substrate tap strip", layout)
    nwell_strip = agreed(cells, measured, lambda cell: cell["taps"]["nwell"], "NWell tap strip", layout)
    nwell_implant = agreed(cells, measured, lambda cell: cell["nwell_implant"], "NWell tap implant", layout)
    cont = agreed(cells, measured, lambda cell: cell["cont"], "tap contact placement", layout)

    # Take edges from the primary cell with their spread
    primary = measured[cells[0]]

    def edge(group, key):
        return {
            key: um(primary[group][key], layout),
            f"{key}_range": um(spread(cells, measured, lambda cell: cell[group][key]), layout),
        }

    def overhang(groups):
        least = min(value for group in groups for value in primary[group]["overhangs"])
        values = spread(cells, measured, lambda cell: tuple(
            value for group in groups for value in cell[group]["overhangs"]))
        return {"overhang": um(least, layout), "overhang_range": um(values, layout)}

    def sides(group):
        return {"side_bottom_range": um(spread(cells, measured, lambda cell: cell[group]["side_bottoms"]), layout)}

    return {
        "generated_by": GENERATED_BY,
        "kit": kit,
        "library": LIBRARY,
        "files": dict(FILES),
        "read_from": list(cells),
        "primary": cells[0],
        "units": "um",
        "dbu": dbu,
        "layers": {name: list(layers[name]) for name in LAYERS},
        "site": {"name": site_name, "width": um(site_width, layout), "height": um(site_height, layout)},
        "rails": {
            "layer": "Metal1.drawing",
            "pin": "Metal1.pin",
            "label": "Metal1.text",
            "width": um(vss[1] - vss[0], layout),
            "vss_y": um(sum(vss) / 2, layout),
            "vdd_y": um(sum(vdd) / 2, layout),
        },
        "nwell": {
            **edge("nwell", "bottom"),
            **edge("nwell", "top"),
            **overhang(["nwell"]),
            **sides("nwell"),
        },
        "psd": {
            "p_band": {**edge("p_band", "bottom"), **edge("p_band", "top"), **sides("p_band")},
            "tap_band": {**edge("tap_band", "bottom"), **edge("tap_band", "top")},
            **overhang(["p_band", "tap_band"]),
        },
        "taps": {
            "substrate": {
                "bottom": um(substrate_strip[0], layout),
                "top": um(substrate_strip[1], layout),
                "implant": "pSD",
            },
            "nwell": {
                "bottom": um(nwell_strip[0], layout),
                "top": um(nwell_strip[1], layout),
                "implant": nwell_implant,
            },
            "cont": {name: um(value, layout) for name, value in cont.items()},
        },
        "tap_policy": TAP_POLICY,
    }


# Power-grid band over the rails

def read_power_grid(pdk_root, kit, row, flow_home=None, openroad="openroad"):
    """Band over each rail that the platform's via stacks keep free of a cell's Metal2."""
    try:
        paths = pdngrid.platform_files(GRID_FILES, flow_home)
        kit_lef = Path(pdk_root) / kit / FILES["lef"]
        require_file(kit_lef, "LEF")
        settings = pdngrid.stripe_settings(paths["pdn"])
        space = pdngrid.least_space(paths["tech"], pdngrid.PAD_LAYER)

        # Build the grid on a floorplan one stripe pitch wide and high
        site = (row["site"]["width"], row["site"]["height"])
        sites = math.ceil(round(settings["pitch"] / site[0], 6))
        rows = math.ceil(round(settings["pitch"] / site[1], 6))
        floorplan = pdngrid.floorplan_def(site, sites, rows, pdngrid.core_margin(paths["config"]))
        progress(f"building the platform's power grid on {rows} rows of {sites} sites ...")
        with tempfile.TemporaryDirectory(prefix="weft-template-") as folder:
            grid = pdngrid.run_grid(folder, paths["tech"], [kit_lef], paths["pdn"], floorplan, openroad=openroad)
        stacks = pdngrid.rail_stacks(grid)
        stack, reach = pdngrid.widest_reach(stacks)
    except pdngrid.PdnGridError as error:
        raise TemplateError(str(error)) from None

    units = grid["units"]
    places = round(math.log10(units))

    def microns(value):
        return round(value / units, places) + 0.0

    # Check the stripes against what pdn.tcl asks for
    core_left = grid["core"][0]
    stripes = pdngrid.stripes(grid)
    widths = {right - left for left, _, right, _ in (stripe["box"] for stripe in stripes)}
    if widths != {round(settings["width"] * units)}:
        raise TemplateError(f"{pdngrid.STRIPE_LAYER} stripes are {sorted(microns(w) for w in widths)} um wide, "
                            f"but pdn.tcl asks for {settings['width']}")
    centres = {}
    for stripe in stripes:
        centre = (stripe["box"][0] + stripe["box"][2]) / 2 - core_left
        centres[stripe["net"]] = min(centres.get(stripe["net"], centre), centre)
    if set(centres) != set(pdngrid.NETS):
        raise TemplateError(f"the grid has {pdngrid.STRIPE_LAYER} stripes on {sorted(centres)} only")

    left, bottom, right, top = stack["pad"]
    files = {key: f"$FLOW_HOME/{pdngrid.PLATFORM_FILES[key]}" for key in GRID_FILES}
    files["cell_lef"] = f"$PDK_ROOT/{kit}/{FILES['lef']}"
    progress(f"measured {len(stacks)} via stacks on the rails")
    return {
        "band": microns(reach + round(space * units)),
        "band_rule": BAND_RULE,
        "pad": {
            "layer": pdngrid.PAD_LAYER,
            "width": microns(right - left),
            "height": microns(top - bottom),
            "reach": microns(reach),
        },
        "space": space,
        "stacks_measured": len(stacks),
        "stripes": {
            "layer": pdngrid.STRIPE_LAYER,
            "width": settings["width"],
            "pitch": settings["pitch"],
            "offset": settings["offset"],
            "centres": {net: microns(centres[net]) for net in pdngrid.NETS},
            "vdd_to_vss": microns(abs(centres["VDD"] - centres["VSS"])),
        },
        "files": files,
    }


# Output

def render(row):
    text = json.dumps(row, indent=2)

    # Keep short lists of numbers or names on one line.
    item = r'(?:-?[\d.]+(?:e-?\d+)?|"[^"\n,\[\]]*")'
    pattern = rf"\[\n\s*({item}(?:,\n\s*{item})*)\n\s*\]"
    text = re.sub(pattern, lambda match: "[" + ", ".join(part.strip() for part in match[1].split(",\n")) + "]", text)
    return text + "\n"


def write_atomic(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def load(path=DEFAULT_OUT):
    return json.loads(Path(path).read_text())


def display(path):
    try:
        return str(Path(path).resolve().relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m weft.template",
        description="Read the row template from the kit's standard cells and the platform's power grid.")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"),
                        help="PDK root directory (default: $PDK_ROOT)")
    parser.add_argument("--kit", default=KIT, help=f"kit name (default: {KIT})")
    parser.add_argument("--flow-home", default=os.environ.get("FLOW_HOME"),
                        help="OpenROAD-flow-scripts flow folder (default: $FLOW_HOME)")
    parser.add_argument("--openroad", default=os.environ.get("OPENROAD_EXE", "openroad"),
                        help="OpenROAD binary (default: $OPENROAD_EXE or openroad)")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT,
                        help="output file (default: template/sg13g2_row.json)")
    args = parser.parse_args(argv)

    try:
        row = read_row(args.pdk_root, args.kit)
        row["power_grid"] = read_power_grid(args.pdk_root, args.kit, row, args.flow_home, args.openroad)
        write_atomic(args.out, render(row))
        progress(f"wrote {display(args.out)}")
        return 0
    except (TemplateError, OSError) as error:
        print(f"weft.template: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
