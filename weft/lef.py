"""LEF abstract writer."""

import argparse
import json
import os
import re
import sys
from decimal import ROUND_CEILING, ROUND_HALF_UP, Decimal, InvalidOperation
from pathlib import Path
from xml.etree import ElementTree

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
    "boundary": "prBoundary.boundary",
}

# Layers that belong to the block's router and power grid, never to a cell
UPPER_LAYERS = ("Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")

KIT = "ihp-sg13g2"
OPENING_PREFIX = "# Metal2 obstruction"
NO_METAL2 = "# No Metal2 in the cell"

# OpenROAD accepts a via to a pin only if a Metal2 segment this many Metal2
# widths long fits beside it along the track (FlexPA genEndPoint)
ACCESS_STEPS = 3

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


def upper_layers(path=None):
    """Return {layer number: name} of every layer above Metal2, read from the kit's .lyp."""
    path = Path(path) if path else layer_file()
    try:
        root = ElementTree.parse(path).getroot()
    except (ElementTree.ParseError, OSError) as error:
        raise LefError(f"cannot read layer properties {path}: {error}") from None
    numbers = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip().partition(".")[0]
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", (entry.findtext("source") or "").strip())
        if name in UPPER_LAYERS and match:
            if numbers.setdefault(int(match[1]), name) != name:
                raise LefError(f"layer number {match[1]} is both {numbers[int(match[1])]} and {name} in {path}")
    for name in UPPER_LAYERS:
        if name not in numbers.values():
            raise LefError(f"layer {name} not found in {path}")
    return numbers


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{what} {path} does not exist")
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"cannot read {what} {path}: {error}") from None


def decimal(text, what):
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise LefError(f"cannot read {what} '{text}'") from None
    if not value.is_finite():
        raise LefError(f"cannot read {what} '{text}'")
    return value


# Metal2 rules of the platform

def tech_lef_file():
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise LefError("FLOW_HOME is not set; the Metal2 rules come from the platform's tech LEF")
    return Path(flow) / "platforms" / KIT / "lef" / "sg13g2_tech.lef"


def single_cut_vias(text, cut):
    """Pad sizes {layer: (width, height)} of every via with one cut on the given cut layer."""
    vias = []
    for match in re.finditer(r"^\s*VIA\s+(\S+)[^\n]*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S | re.I):
        shapes = {}
        layer = None
        for line in match[2].splitlines():
            words = line.replace(";", " ").split()
            if words and words[0].upper() == "LAYER" and len(words) > 1:
                layer = words[1]
                shapes.setdefault(layer, [])
            elif words and words[0].upper() == "RECT" and layer:
                if len(words) != 5:
                    raise LefError(f"cannot read a RECT of via {match[1]}")
                x1, y1, x2, y2 = (decimal(word, f"RECT of via {match[1]}") for word in words[1:])
                shapes[layer].append((abs(x2 - x1), abs(y2 - y1)))
        if len(shapes.get(cut, [])) == 1 and len(shapes) == 3 and all(len(sizes) == 1 for sizes in shapes.values()):
            vias.append({name: sizes[0] for name, sizes in shapes.items()})
    return vias


def read_rules(path=None):
    """Metal2 pitch, width, area, spacing table and the pads of a stacked Via1 and Via2 landing."""
    path = Path(path) if path else tech_lef_file()
    text = re.sub(r"#[^\n]*", "", read_text(path, "tech LEF"))
    grid = re.search(r"^\s*MANUFACTURINGGRID\s+(\S+)\s*;", text, re.M)
    if not grid:
        raise LefError(f"tech LEF {path} has no MANUFACTURINGGRID")
    block = re.search(r"^\s*LAYER\s+Metal2\s*$(.*?)^\s*END\s+Metal2\s*$", text, re.M | re.S)
    if not block:
        raise LefError(f"tech LEF {path} has no LAYER Metal2")
    rules = {"grid": decimal(grid[1], "MANUFACTURINGGRID")}
    for key in ("PITCH", "WIDTH", "AREA"):
        match = re.search(rf"^\s*{key}\s+(\S+)", block[1], re.M)
        if not match:
            raise LefError(f"tech LEF {path}: Metal2 has no {key}")
        rules[key.lower()] = decimal(match[1], f"Metal2 {key}")

    # read the spacing table, rows by width and columns by parallel run length
    table = re.search(r"SPACINGTABLE\s+PARALLELRUNLENGTH\s+([^;]*);", block[1])
    if not table:
        raise LefError(f"tech LEF {path}: Metal2 has no SPACINGTABLE PARALLELRUNLENGTH")
    words = table[1].split()
    if "WIDTH" not in words:
        raise LefError(f"tech LEF {path}: Metal2 SPACINGTABLE has no WIDTH row")
    columns = [decimal(word, "Metal2 parallel run length") for word in words[:words.index("WIDTH")]]
    rest = words[words.index("WIDTH"):]
    rows = []
    while rest:
        if rest[0] != "WIDTH" or len(rest) < len(columns) + 2 or not columns:
            raise LefError(f"tech LEF {path}: cannot read the Metal2 SPACINGTABLE")
        rows.append((decimal(rest[1], "Metal2 width"), [decimal(word, "Metal2 space") for word in rest[2:len(columns) + 2]]))
        rest = rest[len(columns) + 2:]
    rules["lengths"] = columns
    rules["rows"] = rows

    # take the narrowest Metal2 pads of Via1 and Via2, as a vertical wire holds them
    via1 = [via for via in single_cut_vias(text, "Via1") if set(via) == {"Metal1", "Via1", "Metal2"}]
    via2 = [via for via in single_cut_vias(text, "Via2") if set(via) == {"Metal2", "Via2", "Metal3"}]
    if not via1 or not via2:
        raise LefError(f"tech LEF {path} has no single-cut {'Via1' if not via1 else 'Via2'} via")
    narrow1 = min(via["Metal2"][0] for via in via1)
    narrow2 = min(via["Metal2"][0] for via in via2)
    via1 = [via for via in via1 if via["Metal2"][0] == narrow1]
    via2 = [via for via in via2 if via["Metal2"][0] == narrow2]
    rules["landings"] = sorted({via["Metal1"] for via in via1})
    pad_length = max(min(via["Metal2"][1] for via in via1), min(via["Metal2"][1] for via in via2))

    # run Metal2 from the via along the track as far as OpenROAD's pin access tries it and the area rule needs
    extension = re.search(r"^\s*WIREEXTENSION\s+(\S+)", block[1], re.M)
    extension = decimal(extension[1], "Metal2 WIREEXTENSION") if extension else rules["width"] / 2
    wire_width = max(rules["width"], narrow1, narrow2)
    area_length = (rules["area"] / wire_width / rules["grid"]).to_integral_value(ROUND_CEILING) * rules["grid"]
    rules["wire"] = {
        "width": wire_width,
        "back": pad_length / 2,
        "reach": max(ACCESS_STEPS * rules["width"] + extension, area_length - pad_length / 2),
    }
    return rules


def spacing(rules, width, length):
    """Metal2 space to a shape of the given width over the given parallel run length."""
    row = [spaces for row_width, spaces in rules["rows"] if row_width <= width][-1:] or [rules["rows"][0][1]]
    column = max([index for index, value in enumerate(rules["lengths"]) if value <= length], default=0)
    return row[0][column]


def read_band(path=None):
    """Half height of the keep-out band over each rail, from the row template."""
    path = Path(path) if path else template.DEFAULT_OUT
    text = read_text(path, "template")
    try:
        row = json.loads(text)
    except json.JSONDecodeError as error:
        raise LefError(f"cannot read template {path}: {error}") from None
    grid = row.get("power_grid") if isinstance(row, dict) else None
    band = grid.get("band") if isinstance(grid, dict) else None
    if band is None:
        raise LefError(f"template {path} has no power_grid band, which sets the height of the Metal2 obstruction")
    if isinstance(band, bool) or not isinstance(band, (int, float)) or band <= 0:
        raise LefError(f"template {path}: power_grid band {band!r} is not a positive length in um")
    return Decimal(str(band))


def read_rails(path=None):
    """Width and centre lines of the two rails, from the row template."""
    path = Path(path) if path else template.DEFAULT_OUT
    try:
        row = json.loads(read_text(path, "template"))
    except json.JSONDecodeError as error:
        raise LefError(f"cannot read template {path}: {error}") from None
    rails = row.get("rails") if isinstance(row, dict) else None
    values = {}
    for key in ("width", "vss_y", "vdd_y"):
        value = rails.get(key) if isinstance(rails, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise LefError(f"template {path} has no rails {key}, which the power pins need")
        values[key] = value
    if values["width"] <= 0 or values["vdd_y"] <= values["vss_y"]:
        raise LefError(f"template {path}: rails {values} do not describe two rails")
    return values


def metal1_rules(path=None):
    """Least Metal1 space, the first entry of its spacing table, and the longest Metal1 pad of a single-cut Via1."""
    path = Path(path) if path else tech_lef_file()
    text = re.sub(r"#[^\n]*", "", read_text(path, "tech LEF"))
    block = re.search(r"^\s*LAYER\s+Metal1\s*$(.*?)^\s*END\s+Metal1\s*$", text, re.M | re.S)
    if not block:
        raise LefError(f"tech LEF {path} has no LAYER Metal1")
    table = re.search(r"SPACINGTABLE\s+PARALLELRUNLENGTH\s+[^;]*?WIDTH\s+\S+\s+(\S+)", block[1])
    if not table:
        raise LefError(f"tech LEF {path}: Metal1 has no SPACINGTABLE PARALLELRUNLENGTH")
    pads = [max(via["Metal1"]) for via in single_cut_vias(text, "Via1") if set(via) == {"Metal1", "Via1", "Metal2"}]
    if not pads:
        raise LefError(f"tech LEF {path} has no single-cut Via1 via")
    return {"space": decimal(table[1], "Metal1 space"), "pad": max(pads)}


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

    def dbu(self, value):
        count = Decimal(value) / self.step
        if count != count.to_integral_value():
            raise LefError(f"length {value} um is off the {number(self.step)} um database grid")
        return int(count)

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


def rectangles(polygons, layer="Metal1"):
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
            raise LefError(f"{layer} polygon with its corner at ({box.left}, {box.bottom}) dbu is not Manhattan")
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


def upper_shapes(layout, cell, numbers):
    """Return {name: (count, lowest-left corner)} of the shapes on layers above Metal2."""
    found = {}
    for index in layout.layer_indexes():
        name = numbers.get(layout.get_info(index).layer)
        if name is None:
            continue
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            box = iterator.shape().bbox().transformed(iterator.trans())
            count, corner = found.get(name, (0, None))
            here = (box.bottom, box.left)
            found[name] = (count + 1, here if corner is None else min(corner, here))
            iterator.next()
    return found


def grid_steps(low, high, grid):
    """Multiples of grid from low to high, both given doubled."""
    first = -(-low // (2 * grid)) * grid
    last = (high // (2 * grid)) * grid
    return range(first, last + 1, grid)


def landing_slots(boxes, pads, half_x, back, reach, grid):
    """Metal2 landing with its space, north and south, at every Via1 centre that fits a pad on the pin."""
    slots = set()
    for box in boxes:
        for pad_x, pad_y in pads:
            if box.width() < pad_x or box.height() < pad_y:
                continue
            for x in grid_steps(2 * box.left + pad_x, 2 * box.right - pad_x, grid):
                for y in grid_steps(2 * box.bottom + pad_y, 2 * box.top - pad_y, grid):
                    slots.add(db.Box(x - half_x, y - back, x + half_x, y + reach))
                    slots.add(db.Box(x - half_x, y - reach, x + half_x, y + back))
    return sorted(slots, key=lambda box: (box.bottom, box.left, box.top, box.right))


def overlaps(box, others):
    return any(box.overlaps(other) for other in others)


def metal2_obstruction(metal2, pins, size, units, rules, band, channels):
    """Solid Metal2 obstruction over each run between channels, less a landing at each signal pin."""
    width, height = (units.dbu(value) for value in size)
    bottom, top = units.dbu(band), height - units.dbu(band)
    grid = units.dbu(rules["grid"])
    keep = units.dbu(rules["width"])
    space = spacing(rules, size[1] - 2 * band, size[1] - 2 * band)
    half_x = -(-units.dbu(rules["wire"]["width"]) // 2) + units.dbu(space)
    back = units.dbu(rules["wire"]["back"]) + units.dbu(space)
    reach = units.dbu(rules["wire"]["reach"]) + units.dbu(space)
    pads = [tuple(units.dbu(value) for value in pad) for pad in rules["landings"]]

    def where(x, y):
        return f"({number(units.length(x))}, {number(units.length(y))}) um"

    # keep the cell's Metal2 out of the rail bands
    for polygon in sorted(metal2.each(), key=polygon_key):
        box = polygon.bbox()
        if box.bottom < bottom or box.top > top:
            raise LefError(
                f"Metal2 at {where(box.left, box.bottom if box.bottom < bottom else box.top)} lies within "
                f"{number(band)} um of a rail centre, in the band kept for the power grid"
            )

    # open the named channels over the full height
    opened = db.Region()
    for left, right in channels:
        left, right = units.dbu(left), units.dbu(right)
        if not 0 <= left < right <= width:
            raise LefError(
                f"channel {number(units.length(left))} to {number(units.length(right))} um "
                f"is not inside the cell, 0 to {number(size[0])} um"
            )
        crossed = metal2.overlapping(db.Region(db.Box(left, 0, right, height)))
        if not crossed.is_empty():
            box = crossed.bbox()
            raise LefError(
                f"channel {number(units.length(left))} to {number(units.length(right))} um "
                f"crosses the cell's Metal2 at {where(box.left, box.bottom)}"
            )
        opened.insert(db.Box(left, 0, right, height))

    # Cover each run that holds Metal2 over its whole width, up to the cell edge or the channel
    # beside it, so that no Metal2 track over the cell passes within a space of the obstruction
    runs = db.Region()
    for strip in sorted((db.Region(db.Box(0, 0, width, height)) - opened).each(), key=polygon_key):
        if not (metal2 & db.Region(strip)).is_empty():
            box = strip.bbox()
            runs.insert(db.Box(box.left, bottom, box.right, top))
    runs.merge()
    run_boxes = [polygon.bbox() for polygon in runs.each()]
    metal2_boxes = rectangles(metal2.each(), "Metal2")

    # cut a landing around each signal pin, closed above and below for a Via2 up
    landings = []
    pockets = db.Region()
    for pin in pins:
        if pin["use"] != "SIGNAL":
            continue
        boxes = []
        for polygon in pin["polygons"]:
            for mode in (db.Polygon.TD_htrapezoids, db.Polygon.TD_vtrapezoids):
                boxes.extend(piece.bbox() for piece in polygon.decompose_trapezoids(mode) if piece.is_box())
        slots = landing_slots(boxes, pads, half_x, back, reach, grid)
        around = db.Box()
        for slot in slots:
            around += slot
        nearby = [box for box in metal2_boxes if box.overlaps(around)]
        clear = [slot for slot in slots if not overlaps(slot, nearby)]
        free = [slot for slot in clear if not overlaps(slot, run_boxes)]
        inside = [
            slot for slot in clear
            if overlaps(slot, run_boxes) and slot.bottom >= bottom + keep and slot.top <= top - keep
        ]
        # A landing that would leave a sliver of obstruction narrower than a
        # wire next to a rail band is opened up to the band instead
        if not free and not inside:
            for slot in clear:
                if not overlaps(slot, run_boxes):
                    continue
                opened_slot = db.Box(slot.left, bottom if slot.bottom < bottom + keep else slot.bottom,
                                     slot.right, top if slot.top > top - keep else slot.top)
                if opened_slot.bottom <= bottom and opened_slot.top >= top:
                    continue
                if not overlaps(opened_slot, nearby):
                    inside.append(opened_slot)
        if not free and not inside:
            near = db.Region()
            for polygon in pin["polygons"]:
                near.insert(polygon)
            if near.overlapping(runs).is_empty() and not slots:
                continue
            raise LefError(
                f"pin {pin['name']} has no Via1 landing: every place on its Metal1 meets the cell's Metal2 "
                f"within {number(space)} um or leaves less than {number(rules['width'])} um of Metal2 "
                f"obstruction to a rail band"
            )
        pocket = db.Region()
        for slot in inside:
            pocket.insert(slot)
        pocket = (pocket & runs).merged()
        landings.extend((pin["name"], box) for box in rectangles(pocket.each(), "Metal2 landing"))
        pockets += pocket

    obstruction = (runs - pockets).merged()
    exposed = metal2 - obstruction
    if not exposed.is_empty():
        box = exposed.bbox()
        raise LefError(f"Metal2 at {where(box.left, box.bottom)} is left out of the obstruction")
    return {
        "rects": rectangles(obstruction.each(), "Metal2 obstruction"),
        "landings": landings,
        "channels": [(left, right) for left, right in channels],
        "space": space,
        "band": band,
    }


def metal1_obstruction(metal, pins, size, units, rails, rules):
    """Solid Metal1 obstruction between the rails, less a ring around each signal pin.

    The ring is a Via1 pad and the Metal1 space wide, and the cell's own
    Metal1 inside it stays in the obstruction as drawn, so that the router
    sees the same shapes near a pin as in an abstract of exact shapes.

    Power pins keep only their rails, and the straps that join the devices
    to them go under the obstruction, because the router never reaches a
    power pin inside the cell.
    """
    width, height = (units.dbu(Decimal(str(value))) for value in size)
    half = units.dbu(Decimal(str(rails["width"])) / 2)
    centres = {name: units.dbu(Decimal(str(rails[key]))) for name, key in (("VSS", "vss_y"), ("VDD", "vdd_y"))}
    bands = {name: db.Box(0, centre - half, width, centre + half) for name, centre in centres.items()}
    clearance = units.dbu(rules["space"] + rules["pad"])

    # keep each power pin to its rail
    signal, pinned = db.Region(), db.Region()
    for pin in pins:
        region = db.Region()
        for polygon in pin["polygons"]:
            region.insert(polygon)
        if pin["use"] == "SIGNAL":
            signal += region
            pinned += region
            continue
        band = bands.get(pin["name"])
        if band is None:
            raise LefError(f"power pin {pin['name']} has no rail in the row template")
        rail = (region & db.Region(band)).merged()
        if rail.count() != 1 or not rail.is_box() or rail.bbox() != band:
            raise LefError(f"power pin {pin['name']} does not hold the whole rail from 0 to "
                           f"{number(size[0])} um at {number(units.length(band.center().y))} um")
        pin["rects"] = [band]
        pinned += rail

    # cover the cell between the rails, from its first to its last Metal1
    inner = metal - pinned
    if inner.is_empty():
        return []
    extent = (metal - db.Region(bands["VSS"]) - db.Region(bands["VDD"])).bbox()
    between = db.Region(db.Box(extent.left, bands["VSS"].top, extent.right, bands["VDD"].bottom))
    obstruction = (between - signal.sized(clearance)) + inner
    obstruction.merge()
    exposed = inner - obstruction
    if not exposed.is_empty():
        box = exposed.bbox()
        raise LefError(f"Metal1 at ({number(units.length(box.left))}, {number(units.length(box.bottom))}) um "
                       f"is left out of the obstruction")
    return rectangles(obstruction.each(), "Metal1 obstruction")


def build_abstract(gds, cell_name, netlist, layers=None, channels=(), template_path=None, tech_lef=None):
    """Return the LEF macro contents as a dictionary of pins and obstructions."""
    layers = layers or kit_layers()
    numbers = upper_layers()
    ports = read_pininfo(netlist, cell_name)
    layout, cell = load_cell(gds, cell_name)
    units = Units(layout.dbu)

    # refuse any layer that belongs to the router
    upper = upper_shapes(layout, cell, numbers)
    if upper:
        counts = ", ".join(f"{name} ({upper[name][0]})" for name in UPPER_LAYERS if name in upper)
        first = next(name for name in UPPER_LAYERS if name in upper)
        y, x = upper[first][1]
        raise LefError(
            f"{cell_name} has shapes on {counts}; cells may use Metal1 and Metal2 only "
            f"(first {first} shape at ({number(units.length(x))}, {number(units.length(y))}) um)"
        )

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
                "polygons": polygons,
            }
        )

    # Metal2 as solid obstruction, which needs the platform rules and the rail band
    metal2 = flat_region(layout, cell, layers["metal2"])
    if metal2.is_empty():
        if channels:
            raise LefError(f"{cell_name} has no Metal2, so it has no obstruction to open a channel in")
        metal2_obs = None
    else:
        metal2_obs = metal2_obstruction(
            metal2, pins, (width, height), units, read_rules(tech_lef), read_band(template_path), channels
        )

    obstructions = metal1_obstruction(metal_region, pins, (width, height), units, read_rails(template_path),
                                      metal1_rules(tech_lef))
    return {
        "cell": cell_name,
        "width": width,
        "height": height,
        "units": units,
        "pins": pins,
        "obstructions": obstructions,
        "metal2": metal2_obs,
    }


def rect_line(units, box, indent):
    values = (box.left, box.bottom, box.right, box.top)
    return indent + "RECT " + " ".join(number(units.length(value)) for value in values) + " ;"


def format_lef(abstract, gds_label):
    units = abstract["units"]
    name = abstract["cell"]
    metal2 = abstract.get("metal2")
    lines = [
        f"# Generated by make lef (python -m weft.lef) from {gds_label}; do not edit",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
    ]

    # name the openings in the Metal2 obstruction
    if metal2:
        channels = ", ".join(f"{number(left)} {number(right)}" for left, right in metal2["channels"])
        lines.append(f"  {OPENING_PREFIX} channels: {channels or 'none'}")
        for pin, box in metal2["landings"]:
            values = " ".join(number(units.length(value)) for value in (box.left, box.bottom, box.right, box.top))
            lines.append(f"  {OPENING_PREFIX} landing {pin} {values}")
    else:
        lines.append(f"  {NO_METAL2}")

    lines += [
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

    # write the remaining Metal1 and the Metal2 obstruction
    if abstract["obstructions"] or metal2:
        lines.append("  OBS")
        if abstract["obstructions"]:
            lines.append("    LAYER Metal1 ;")
            lines.extend(rect_line(units, box, "      ") for box in abstract["obstructions"])
        if metal2:
            lines.append("    LAYER Metal2 ;")
            lines.extend(rect_line(units, box, "      ") for box in metal2["rects"])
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


# Gap check of a written LEF

LIBRARY_STATEMENTS = ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE")
MACRO_STATEMENTS = ("CLASS", "ORIGIN", "FOREIGN", "SIZE", "SYMMETRY", "SITE", "EEQ", "SOURCE", "PROPERTY")
PIN_STATEMENTS = ("DIRECTION", "USE", "SHAPE", "ANTENNAMODEL", "ANTENNAGATEAREA", "ANTENNADIFFAREA",
                  "ANTENNAPARTIALMETALAREA", "ANTENNAPARTIALCUTAREA", "TAPERRULE", "MUSTJOIN", "NETEXPR")


def lef_length(text, where):
    """A LEF length as a whole number of half nanometres."""
    value = decimal(text, f"length at {where}") * 2000
    if value != value.to_integral_value():
        raise LefError(f"{where}: length {text} is off the 0.0005 um grid")
    return int(value)


def read_opening(macro, text, where):
    words = text[len(OPENING_PREFIX):].split()
    if words[:1] == ["channels:"]:
        if macro["channels"] is not None:
            raise LefError(f"{where}: a second channels line for {macro['name']}")
        entries = " ".join(words[1:])
        macro["channels"] = []
        if entries != "none":
            for entry in entries.split(","):
                values = entry.split()
                if len(values) != 2:
                    raise LefError(f"{where}: cannot read channel '{entry.strip()}'")
                left, right = (lef_length(value, where) for value in values)
                if left >= right:
                    raise LefError(f"{where}: channel '{entry.strip()}' is empty")
                macro["channels"].append((left, right))
    elif words[:1] == ["landing"] and len(words) == 6:
        x1, y1, x2, y2 = (lef_length(value, where) for value in words[2:])
        if x1 >= x2 or y1 >= y2:
            raise LefError(f"{where}: landing of {words[1]} is empty")
        macro["landings"].append((words[1], db.Box(x1, y1, x2, y2)))
    else:
        raise LefError(f"{where}: cannot read '{text}'")


def read_macros(path):
    """Pins, Metal2 obstruction and named openings of each macro in a LEF file."""
    text = read_text(path, "LEF")
    macros = []
    macro = pin = None
    section = None
    layer = None
    ended = False
    for index, raw in enumerate(text.splitlines(), 1):
        where = f"{path}:{index}"
        line = raw.strip()
        if line.startswith(OPENING_PREFIX):
            if macro is None:
                raise LefError(f"{where}: Metal2 opening line outside a macro")
            read_opening(macro, line, where)
            continue
        if line.startswith("# No Metal2"):
            if macro is None:
                raise LefError(f"{where}: '{NO_METAL2}' line outside a macro")
            if line != NO_METAL2:
                raise LefError(f"{where}: cannot read '{line}'")
            if macro["bare"]:
                raise LefError(f"{where}: a second '{NO_METAL2}' line for {macro['name']}")
            macro["bare"] = True
            continue
        words = line.partition("#")[0].replace(";", " ; ").split()
        if not words:
            continue
        if ended:
            raise LefError(f"{where}: text after END LIBRARY")
        keyword = words[0]

        # read the library level, where only the macros matter
        if macro is None:
            if keyword == "MACRO" and len(words) == 2:
                macro = {"name": words[1], "pins": {}, "metal2": [], "landings": [], "channels": None, "bare": False}
            elif words == ["END", "LIBRARY"]:
                ended = True
            elif not (keyword in LIBRARY_STATEMENTS and words[-1] == ";"):
                raise LefError(f"{where}: cannot read '{line}'")
            continue

        # read geometry in a port or the obstruction
        if section in ("port", "obs"):
            if words == ["END"]:
                section = "pin" if section == "port" else None
            elif keyword == "LAYER" and words[-1] == ";" and len(words) >= 3:
                layer = words[1]
            elif keyword == "RECT" and len(words) == 6 and words[5] == ";":
                if layer is None:
                    raise LefError(f"{where}: RECT before any LAYER")
                x1, y1, x2, y2 = (lef_length(value, where) for value in words[1:5])
                box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
                if section == "obs" and layer == "Metal2":
                    macro["metal2"].append(box)
                elif section == "port":
                    pin["rects"].setdefault(layer, []).append(box)
            else:
                raise LefError(f"{where}: cannot read '{line}'")
        elif section == "pin":
            if words == ["PORT"]:
                section, layer = "port", None
            elif words == ["END", pin["name"]]:
                section = None
            elif keyword == "USE" and len(words) == 3 and words[2] == ";":
                pin["use"] = words[1]
            elif keyword in PIN_STATEMENTS and words[-1] == ";":
                pass
            else:
                raise LefError(f"{where}: cannot read '{line}'")
        elif keyword == "PIN" and len(words) == 2:
            if words[1] in macro["pins"]:
                raise LefError(f"{where}: pin {words[1]} appears twice in {macro['name']}")
            pin = {"name": words[1], "use": "SIGNAL", "rects": {}}
            macro["pins"][words[1]] = pin
            section = "pin"
        elif words == ["OBS"]:
            section, layer = "obs", None
        elif words == ["END", macro["name"]]:
            # A macro without the writer's Metal2 record may have lost its obstruction
            named = macro["channels"] is not None or macro["landings"]
            if macro["bare"] and named:
                raise LefError(f"{where}: macro {macro['name']} both says it has no Metal2 and names Metal2 openings")
            if not macro["bare"] and not named:
                raise LefError(
                    f"{where}: macro {macro['name']} does not say whether the cell has Metal2, "
                    f"with a '{OPENING_PREFIX} channels:' line or a '{NO_METAL2}' line"
                )
            macros.append(macro)
            macro = None
        elif keyword == "SIZE" and len(words) == 5 and words[2] == "BY" and words[4] == ";":
            macro["size"] = (lef_length(words[1], where), lef_length(words[3], where))
        elif keyword in MACRO_STATEMENTS and words[-1] == ";":
            pass
        else:
            raise LefError(f"{where}: cannot read '{line}'")
    if macro is not None:
        raise LefError(f"LEF {path}: macro {macro['name']} has no END {macro['name']}")
    if not ended:
        raise LefError(f"LEF {path} has no END LIBRARY line")
    if not macros:
        raise LefError(f"LEF {path} holds no macro")
    return macros


def across(polygon):
    """Side of the largest square that fits in the polygon, in the units of its coordinates."""
    region = db.Region(polygon)
    low, high = 0, max(polygon.bbox().width(), polygon.bbox().height())
    while low < high:
        middle = (low + high) // 2
        if region.sized(-middle).is_empty():
            high = middle
        else:
            low = middle + 1
    return 2 * low


def widest(openings):
    """The opening with the greatest width across, the first of equals."""
    best = None
    for opening in openings:
        if best is None or opening["across"] > best["across"]:
            best = opening
    return best


def macro_gaps(macro, rules):
    """Openings in the macro's Metal2 obstruction that no landing or channel names."""
    pitch = lef_length(str(rules["pitch"]), "Metal2 pitch")
    name = macro["name"]
    obstruction = db.Region()
    for box in macro["metal2"]:
        obstruction.insert(box)
    obstruction.merge()
    result = {"macro": name, "rects": len(macro["metal2"]), "landings": len(macro["landings"]),
              "channels": macro["channels"] or [], "pitch": pitch, "openings": [], "too_wide": []}
    if macro["bare"]:
        if not obstruction.is_empty():
            raise LefError(f"macro {name} says it has no Metal2 but has a Metal2 obstruction")
        return result
    if obstruction.is_empty():
        raise LefError(f"macro {name} has a channels line but no Metal2 obstruction")
    span = obstruction.bbox()
    result["span"] = span
    openings = db.Region(span) - obstruction

    # accept a landing only at its own signal pin, short of the full height and within a landing's reach
    height = Decimal(span.height()) / 2000
    space = spacing(rules, height, height)
    half_x = lef_length(str(rules["wire"]["width"] / 2 + space), "Metal2 landing")
    reach = lef_length(str(rules["wire"]["reach"] + space), "Metal2 landing")
    for pin_name, box in macro["landings"]:
        pin = macro["pins"].get(pin_name)
        if pin is None or pin["use"] != "SIGNAL":
            raise LefError(f"macro {name}: landing {pin_name} names no signal pin")
        metal1 = db.Region()
        for rect in pin["rects"].get("Metal1", []):
            metal1.insert(rect)
        if metal1.overlapping(db.Region(box)).is_empty():
            raise LefError(f"macro {name}: landing of {pin_name} at {show(box)} um is not over its Metal1")
        if box.bottom <= span.bottom and box.top >= span.top:
            raise LefError(
                f"macro {name}: landing of {pin_name} at {show(box)} um crosses the whole obstruction; "
                f"name a crossing as a channel"
            )
        limit = metal1.bbox().enlarged(half_x, reach)
        if not limit.contains(box.p1) or not limit.contains(box.p2):
            raise LefError(f"macro {name}: landing of {pin_name} at {show(box)} um reaches past a Via1 landing")
        openings -= db.Region(box)
    for left, right in result["channels"]:
        openings -= db.Region(db.Box(left, span.bottom, right, span.top))

    for polygon in sorted(openings.merged().each(), key=polygon_key):
        opening = {"box": polygon.bbox(), "across": across(polygon)}
        result["openings"].append(opening)
        if opening["across"] > pitch:
            result["too_wide"].append(opening)
    return result


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def show(box, scale=2000):
    values = (box.left, box.bottom, box.right, box.top)
    return " ".join(number(Decimal(value) / scale) for value in values)


def check_gaps(paths, tech_lef=None):
    """Gap results of every macro in the given LEF files; unreadable files raise LefError."""
    rules = read_rules(tech_lef)
    results = []
    for path in paths:
        for macro in read_macros(path):
            result = macro_gaps(macro, rules)
            result["path"] = str(path)
            results.append(result)
    return results


def report_gaps(result):
    name, pitch = result["macro"], number(Decimal(result["pitch"]) / 2000)
    if "span" not in result:
        return [f"gaps: {name}: no Metal2 in the cell"]
    channels = ", ".join(f"{number(Decimal(left) / 2000)} {number(Decimal(right) / 2000)}"
                         for left, right in result["channels"]) or "none"
    lines = [f"gaps: {name}: {result['rects']} Metal2 OBS rectangles over {show(result['span'])} um, "
             f"{plural(result['landings'], 'landing')}, channels {channels}"]
    best = widest(result["openings"])
    if best:
        lines.append(f"gaps: {name}: widest other opening {number(Decimal(best['across']) / 2000)} um "
                     f"across at {show(best['box'])} um, against a {pitch} um track")
    else:
        lines.append(f"gaps: {name}: no other opening")
    for opening in result["too_wide"]:
        lines.append(f"gaps: {name}: opening {number(Decimal(opening['across']) / 2000)} um across at "
                     f"{show(opening['box'])} um is wider than a {pitch} um Metal2 track")
    return lines


def read_tracks(path, layer="Metal2"):
    """Offset and pitch across the cell of one layer's tracks, from the platform's make_tracks file, in half nanometres."""
    text = read_text(path, "tracks file")
    found = re.findall(rf"^\s*make_tracks\s+{layer}\s+(.*)$", text, re.M)
    if len(found) != 1:
        raise LefError(f"tracks file {path} has {len(found)} make_tracks lines for {layer}, not one")
    words = found[0].split()
    options = dict(zip(words[::2], words[1::2]))
    if len(words) % 2 or "-x_offset" not in options or "-x_pitch" not in options:
        raise LefError(f"tracks file {path}: cannot read the {layer} line '{found[0].strip()}'")
    offset, pitch = (lef_length(options[key], f"{path}, {layer}") for key in ("-x_offset", "-x_pitch"))
    if pitch <= 0:
        raise LefError(f"tracks file {path}: {layer} pitch {options['-x_pitch']} is not positive")
    return offset, pitch


def mirrored(box, width):
    return db.Box(width - box.right, box.bottom, width - box.left, box.top)


def edge_tracks(macro, rules, pitch, step):
    """Vertical Metal2 tracks over the cell that pass within a space of its obstruction without entering it.

    Every placement offset of the track grid on a step is tried, with the cell
    as drawn and mirrored in x. A track inside a landing or channel where it
    passes the obstruction is left out, because those openings are meant for a
    via or a crossing. Returns (orientation, offset, track x, obstruction box,
    gap, space) in half nanometres, the offset from the cell's left edge to the
    first track at or right of it.
    """
    if "size" not in macro:
        raise LefError(f"macro {macro['name']} has no SIZE")
    width = macro["size"][0]
    half = lef_length(str(rules["wire"]["width"]), "Metal2 wire") // 2
    found = []
    for orient in ("N", "FN"):
        flip = (lambda box: mirrored(box, width)) if orient == "FN" else (lambda box: box)
        boxes = [flip(box) for box in macro["metal2"]]
        openings = [flip(box) for _, box in macro["landings"]]
        openings += [db.Box(left, min(box.bottom for box in boxes), right, max(box.top for box in boxes))
                     for left, right in (macro["channels"] or [])
                     for left, right in [(width - right, width - left) if orient == "FN" else (left, right)]] if boxes else []
        for offset in range(0, pitch, step):
            for track in range(offset, width + 1, pitch):
                # Heights where the wire runs inside the obstruction or in an opening
                covered = db.Region()
                for box in boxes:
                    if box.left - half < track < box.right + half:
                        covered.insert(db.Box(0, box.bottom, 1, box.top))
                for opening in openings:
                    if opening.left <= track <= opening.right:
                        covered.insert(db.Box(0, opening.bottom, 1, opening.top))

                # A box within a space of the wire where the wire is free
                for box in boxes:
                    if box.left - half < track < box.right + half:
                        continue
                    gap = box.left - (track + half) if track < box.left else track - half - box.right
                    space = lef_length(str(spacing(rules, Decimal(max(min(box.width(), box.height()), 2 * half)) / 2000,
                                                   Decimal(box.height()) / 2000)), "Metal2 space")
                    if gap < space and not (db.Region(db.Box(0, box.bottom, 1, box.top)) - covered).is_empty():
                        found.append((orient, offset, track, box, gap, space))
    return found


def gaps_main(argv):
    parser = argparse.ArgumentParser(prog="python -m weft.lef gaps",
                                     description="Find openings in the Metal2 obstruction wider than a track.")
    parser.add_argument("lef", nargs="+", help="LEF files to check")
    parser.add_argument("--tech-lef", help="platform tech LEF (default: from FLOW_HOME)")
    args = parser.parse_args(argv)
    try:
        results = check_gaps(args.lef, args.tech_lef)
    except LefError as error:
        print(f"weft.lef: error: {error}", file=sys.stderr)
        return 2
    failed = 0
    for result in results:
        print("\n".join(report_gaps(result)), flush=True)
        failed += bool(result["too_wide"])
    verdict = "FAIL" if failed else "PASS"
    print(f"gaps: {plural(len(results), 'macro')}, {failed} with an opening wider than a track: {verdict}")
    return 1 if failed else 0


def channel(text):
    left, separator, right = text.partition(":")
    try:
        values = (Decimal(left), Decimal(right))
    except InvalidOperation:
        values = None
    if not separator or values is None or not all(value.is_finite() for value in values):
        raise argparse.ArgumentTypeError(f"channel '{text}' is not LEFT:RIGHT in um")
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["gaps"]:
        return gaps_main(argv[1:])
    parser = argparse.ArgumentParser(prog="python -m weft.lef", description="Write a LEF abstract for one cell.")
    parser.add_argument("gds", help="cell layout (GDS)")
    parser.add_argument("--cell", required=True, help="cell name in the GDS")
    parser.add_argument("--netlist", required=True, help="exported netlist with the *.PININFO line")
    parser.add_argument("--out", required=True, help="LEF file to write")
    parser.add_argument("--channel", type=channel, action="append", default=[],
                        help="LEFT:RIGHT in um, a channel left open in the Metal2 obstruction for crossing")
    parser.add_argument("--template", help="row template with the power_grid band (default: template/sg13g2_row.json)")
    parser.add_argument("--tech-lef", help="platform tech LEF (default: from FLOW_HOME)")
    args = parser.parse_args(argv)

    try:
        abstract = build_abstract(args.gds, args.cell, args.netlist, channels=sorted(args.channel),
                                  template_path=args.template, tech_lef=args.tech_lef)
        text = format_lef(abstract, args.gds)
        print(
            f"writing LEF for {args.cell}: {len(abstract['pins'])} pins, "
            f"{len(abstract['obstructions'])} OBS rectangles"
        )
        metal2 = abstract["metal2"]
        if metal2:
            channels = ", ".join(f"{number(left)} to {number(right)} um" for left, right in metal2["channels"])
            print(
                f"Metal2 obstruction: {len(metal2['rects'])} rectangles, {len(metal2['landings'])} landing "
                f"rectangles, channels {channels or 'none'}, band {number(metal2['band'])} um, "
                f"space {number(metal2['space'])} um"
            )
        write_file(args.out, text)
    except LefError as error:
        print(f"weft.lef: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
