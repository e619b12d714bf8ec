# Cells under the platform's power grid

import argparse
import math
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

from weft import band, pending, pinaccess

KIT = "ihp-sg13g2"
SITE = "CoreSite"
DESIGN = "pdngrid"
ORIENTATIONS = ("N", "FS")
NETS = ("VDD", "VSS")
STRIPE_LAYER = "TopMetal1"
RAIL_LAYER = "Metal1"
PAD_LAYER = "Metal2"
DEF_UNITS = 1000
MARKERS_SHOWN = 20

ROOT = Path(__file__).resolve().parent.parent
TCL = Path(__file__).with_name("pdngrid.tcl")
DEFAULT_OUT = Path("build/pdngrid")

# Platform files, relative to $FLOW_HOME
PLATFORM_FILES = {
    "tech": f"platforms/{KIT}/lef/sg13g2_tech.lef",
    "pdn": f"platforms/{KIT}/pdn.tcl",
    "config": f"platforms/{KIT}/config.mk",
    "lyt": f"platforms/{KIT}/sg13g2.lyt",
    "map": f"platforms/{KIT}/sg13g2.map",
    "def2stream": "util/def2stream.py",
    "lyt_writer": "util/generate_klayout_tech.py",
}

# Kit files, relative to the kit folder
KIT_FILES = {
    "lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
    "gds": "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
    "drc": "libs.tech/klayout/tech/drc/run_drc.py",
}

# OpenDB names of the row orientations
ODB_ORIENT = {"N": "R0", "FS": "MX"}


class PdnGridError(Exception):
    pass


def progress(message):
    print(f"pdngrid: {message}", flush=True)


# Tool and platform files

def platform_files(keys, flow_home=None):
    flow = flow_home or os.environ.get("FLOW_HOME")
    if not flow:
        raise PdnGridError("FLOW_HOME is not set; it must hold OpenROAD-flow-scripts' flow folder")
    paths = {}
    for key in keys:
        path = Path(flow) / PLATFORM_FILES[key]
        if not path.is_file():
            raise PdnGridError(f"missing platform file {path}")
        paths[key] = path
    return paths


def kit_files(keys, pdk_root=None, kit=KIT):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise PdnGridError("PDK_ROOT is not set; it must hold the kit folder")
    paths = {}
    for key in keys:
        path = Path(root) / kit / KIT_FILES[key]
        if not path.is_file():
            raise PdnGridError(f"missing kit file {path}")
        paths[key] = path
    return paths


def tcl_option(line, name):
    match = re.search(rf"(?:^|\s)-{name}\s+(?:\{{([^}}]*)\}}|(\S+))", line)
    if not match:
        return None
    return (match[1] if match[1] is not None else match[2]).strip()


def stripe_settings(path, layer=STRIPE_LAYER):
    """Width, pitch and offset of the grid's stripes on one layer, as pdn.tcl asks for them."""
    text = Path(path).read_text().replace("\\\n", " ")
    found = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["add_pdn_stripe"] and tcl_option(line, "layer") == layer:
            found.append(line)
    if len(found) != 1:
        raise PdnGridError(f"{path} has {len(found)} add_pdn_stripe lines on {layer}, not one")
    settings = {}
    for name in ("width", "pitch", "offset"):
        value = tcl_option(found[0], name)
        try:
            settings[name] = float(value)
        except (TypeError, ValueError):
            raise PdnGridError(f"{path}: the {layer} stripe has no number for -{name}") from None
    return settings


def core_margin(path):
    """Room that the platform leaves around the core for its ring."""
    match = re.search(r"^\s*export\s+CORE_MARGIN\s*\??=\s*(\d+(?:\.\d+)?)\s*$", Path(path).read_text(), re.M)
    if not match:
        raise PdnGridError(f"{path} sets no CORE_MARGIN")
    return float(match[1])


def least_space(path, layer):
    """Least spacing that a LEF gives a routing layer, from SPACING and SPACINGTABLE."""
    text = re.sub(r"#[^\n]*", "", Path(path).read_text(errors="replace"))
    match = re.search(rf"^\s*LAYER\s+{re.escape(layer)}\s*$(.*?)^\s*END\s+{re.escape(layer)}\s*$", text, re.M | re.S)
    if not match:
        raise PdnGridError(f"{path} defines no layer {layer}")
    values = []
    for statement in match[1].split(";"):
        words = statement.split()
        if words[:1] == ["SPACING"] and len(words) == 2:
            values.append(float(words[1]))
        elif words[:2] == ["SPACINGTABLE", "PARALLELRUNLENGTH"]:
            rows = re.findall(r"WIDTH\s+([\d.]+)((?:\s+[\d.]+)+)", statement)
            values.extend(float(value) for _, entries in rows for value in entries.split())
    if not values:
        raise PdnGridError(f"{path} gives layer {layer} no spacing")
    return min(values)


# Floorplan

def floorplan_def(site, sites, rows, margin, components=()):
    """DEF of rows with alternating orientation inside a die that leaves room for the ring."""
    site_width, site_height = (round(value * DEF_UNITS) for value in site)
    edge = round(margin * DEF_UNITS)
    width = sites * site_width + 2 * edge
    height = rows * site_height + 2 * edge
    lines = [
        "VERSION 5.8 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        f"DESIGN {DESIGN} ;",
        f"UNITS DISTANCE MICRONS {DEF_UNITS} ;",
        f"DIEAREA ( 0 0 ) ( {width} {height} ) ;",
    ]
    for index in range(rows):
        orient = ORIENTATIONS[index % 2]
        lines.append(f"ROW row{index} {SITE} {edge} {edge + index * site_height} {orient} "
                     f"DO {sites} BY 1 STEP {site_width} 0 ;")
    if components:
        lines.append(f"COMPONENTS {len(components)} ;")
        lines.extend(f"- {name} {master} ;" for name, master in components)
        lines.append("END COMPONENTS")
    lines.append("END DESIGN")
    return "\n".join(lines) + "\n"


# OpenROAD run

def read_grid_report(path):
    path = Path(path)
    lines = path.read_text().splitlines() if path.is_file() else []
    if not lines or lines[-1] != "end":
        raise PdnGridError(f"grid report {path} is missing or cut short")
    grid = {"units": None, "core": None, "wires": [], "vias": [], "insts": []}
    for line in lines[:-1]:
        words = line.split()
        try:
            if words[0] == "units" and len(words) == 2:
                grid["units"] = int(words[1])
            elif words[0] == "core" and len(words) == 5:
                grid["core"] = tuple(int(word) for word in words[1:])
            elif words[0] == "wire" and len(words) == 8:
                grid["wires"].append({"net": words[1], "layer": words[2], "shape": words[3],
                                      "box": tuple(int(word) for word in words[4:])})
            elif words[0] == "via" and len(words) == 8:
                grid["vias"].append({"net": words[1], "via": words[2], "layer": words[3],
                                     "box": tuple(int(word) for word in words[4:])})
            elif words[0] == "inst" and len(words) == 9:
                grid["insts"].append({"name": words[1], "master": words[2], "orient": words[3],
                                      "status": words[4], "box": tuple(int(word) for word in words[5:])})
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise PdnGridError(f"grid report {path}: cannot read line {line!r}") from None
    if not grid["units"] or grid["core"] is None:
        raise PdnGridError(f"grid report {path} gives no units or core area")
    return grid


def run_grid(folder, tech, lefs, pdn, floorplan, placements=None, out_def=None, openroad="openroad"):
    """Build the platform's grid on a floorplan with OpenROAD and read back what it drew."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    floorplan_path = folder / "floorplan.def"
    floorplan_path.write_text(floorplan)
    report = folder / "grid.txt"
    report.unlink(missing_ok=True)
    environment = dict(os.environ, TECH_LEF=str(tech), CELL_LEFS=" ".join(str(Path(path).resolve()) for path in lefs),
                       FLOORPLAN=str(floorplan_path), PDN_TCL=str(pdn), REPORT=str(report))
    environment.pop("PLACEMENTS", None)
    environment.pop("OUT_DEF", None)
    if placements is not None:
        plan = folder / "placements.txt"
        plan.write_text("".join(f"{entry['name']} {entry['row']} {entry['net']} {entry['offset']}\n"
                                for entry in placements))
        environment["PLACEMENTS"] = str(plan)
    if out_def is not None:
        environment["OUT_DEF"] = str(Path(out_def).resolve())

    try:
        result = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(TCL)], cwd=folder,
                                env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise PdnGridError(f"{openroad} is not on PATH") from None
    log = folder / "openroad.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise PdnGridError(f"openroad failed (exit {result.returncode}), see {log}:\n{tail}")
    return read_grid_report(report)


# Grid geometry

def overlaps(low, high, other_low, other_high):
    return low < other_high and other_low < high


def stripes(grid, layer=STRIPE_LAYER):
    return [wire for wire in grid["wires"] if wire["layer"] == layer and wire["shape"] == "STRIPE"]


def rails(grid, layer=RAIL_LAYER):
    return [wire for wire in grid["wires"] if wire["layer"] == layer and wire["shape"] == "FOLLOWPIN"]


def rail_stacks(grid, layer=PAD_LAYER):
    """Pad of every via stack where a stripe crosses a rail of its own net.

    Every crossing must hold a stack, so a grid that drops one fails here.
    """
    found = []
    missing = []
    for stripe in stripes(grid):
        left, _, right, _ = stripe["box"]
        for rail in rails(grid):
            rail_left, bottom, rail_right, top = rail["box"]
            if rail["net"] != stripe["net"] or not overlaps(left, right, rail_left, rail_right):
                continue
            boxes = [via["box"] for via in grid["vias"]
                     if via["net"] == rail["net"] and via["layer"] == layer
                     and left <= (via["box"][0] + via["box"][2]) / 2 <= right
                     and bottom <= (via["box"][1] + via["box"][3]) / 2 <= top]
            if not boxes:
                missing.append((rail["net"], left, bottom))
                continue
            pad = (min(box[0] for box in boxes), min(box[1] for box in boxes),
                   max(box[2] for box in boxes), max(box[3] for box in boxes))
            found.append({"net": rail["net"], "rail_y": (bottom + top) / 2, "stripe": (left, right), "pad": pad})
    if missing:
        net, x, y = missing[0]
        raise PdnGridError(f"{len(missing)} stripe and rail crossings hold no {layer} via pad, "
                           f"the first on {net} at ({x / grid['units']}, {y / grid['units']})")
    for net in NETS:
        if not any(stack["net"] == net for stack in found):
            raise PdnGridError(f"the grid puts no via stack on a {net} rail")
    return found


def widest_reach(stacks):
    """The stack whose pad reaches farthest from its rail's centre line, and that reach."""
    if not stacks:
        raise PdnGridError("no via stack to measure")
    best = None
    for stack in stacks:
        _, bottom, _, top = stack["pad"]
        reach = max(top - stack["rail_y"], stack["rail_y"] - bottom)
        if best is None or reach > best[1]:
            best = (stack, reach)
    return best


# Block of every drawn cell

def drawn_cells(root=ROOT):
    return sorted(path.parent.name for path in (root / "cells").glob("*/*_layout.py")
                  if path.name == f"{path.parent.name}_layout.py")


def plan_block(cells, macros, site, pitch, pad_width):
    """Rows of every cell in each orientation under each net's stripe, the stripe stepped across the cell.

    The step is the largest whole number of sites within the stack pad's width, so the pads of
    successive rows leave no x of the cell uncovered.
    """
    step = math.floor(round(pad_width / site[0], 6)) * site[0]
    if step <= 0:
        raise PdnGridError(f"a stack pad {pad_width} um wide is narrower than a site")
    placements = []
    for cell in cells:
        width = macros[cell]["size"][0]
        offsets = [min(index * step, width) for index in range(math.ceil(round(width / step, 6)) + 1)]
        for net in NETS:
            # Rows alternate N and FS from row0, as the orientations do here
            for index, offset in enumerate(offsets):
                for orient in ORIENTATIONS:
                    placements.append({"name": f"{cell}_{net}_{index}_{orient}", "master": cell,
                                       "orient": orient, "net": net, "offset": round(offset, 6),
                                       "row": f"row{len(placements)}"})
    widest = max(macros[cell]["size"][0] for cell in cells)
    sites = math.ceil(round((widest + pitch) / site[0], 6))
    rows = max(len(placements), math.ceil(round(pitch / site[1], 6)))
    return placements, sites, rows


def covered(spans, width):
    """Whether spans of x (pairs) together cover 0 to width."""
    reach = 0
    for left, right in sorted(spans):
        if left > reach:
            return False
        reach = max(reach, right)
    return reach >= width


def check_block(cells, placements, grid, macros):
    """Every drawn cell placed as planned, and each net's stacks over its whole width in both orientations."""
    by_name = {inst["name"]: inst for inst in grid["insts"]}
    units = grid["units"]
    stacks = rail_stacks(grid)
    spans = {}
    for entry in placements:
        inst = by_name.get(entry["name"])
        if inst is None or inst["master"] != entry["master"]:
            raise PdnGridError(f"drawn cell {entry['master']} is missing from the block as {entry['name']}")
        if inst["status"] != "PLACED":
            raise PdnGridError(f"{entry['name']} is {inst['status']}, not PLACED")
        if inst["orient"] != ODB_ORIENT[entry["orient"]]:
            raise PdnGridError(f"{entry['name']} is placed {inst['orient']}, not {entry['orient']}")
        left, bottom, right, top = inst["box"]
        under = [stack for stack in stacks if stack["net"] == entry["net"]
                 and overlaps(left, right, stack["pad"][0], stack["pad"][2]) and bottom <= stack["rail_y"] <= top]
        if not under:
            raise PdnGridError(f"{entry['name']} lies under no {entry['net']} via stack")
        entry["box"] = inst["box"]
        key = (entry["master"], entry["orient"], entry["net"])
        spans.setdefault(key, []).extend(((stack["pad"][0] - left) / units, (stack["pad"][2] - left) / units)
                                         for stack in under)

    # Require the pads of each cell, orientation and net to cover the cell from side to side
    for cell in cells:
        for orient in ORIENTATIONS:
            for net in NETS:
                key = (cell, orient, net)
                if key not in spans:
                    raise PdnGridError(f"drawn cell {cell} is missing from the block in {orient} under {net}")
                if not covered(spans[key], macros[cell]["size"][0]):
                    raise PdnGridError(f"the {net} stacks over {cell} in {orient} leave part of its width uncovered")
    return spans


# Streaming

def write_lyt(paths, lefs, folder, python=sys.executable):
    """KLayout technology for the block, made from the platform's .lyt as the flow makes it."""
    target = Path(folder) / "klayout.lyt"
    command = [python, str(paths["lyt_writer"]), "--template", str(paths["lyt"]), "--output", str(target),
               "--lef-files", *[str(Path(path).resolve()) for path in lefs],
               "--reference-dir", str(Path(folder).resolve()), "--map-files", str(paths["map"])]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise PdnGridError(f"generate_klayout_tech.py failed (exit {result.returncode}): {result.stderr.strip()}")
    return target


def stream(paths, definition, gds_files, lyt, out, klayout="klayout"):
    """Merge the DEF with the cell GDS through the flow's def2stream.py."""
    command = [klayout, "-zz", "-rd", f"design_name={DESIGN}", "-rd", f"in_def={definition}",
               "-rd", f"in_files={' '.join(str(path) for path in gds_files)}", "-rd", "seal_file=",
               "-rd", f"out_file={out}", "-rd", f"tech_file={lyt}", "-rd", "layer_map=",
               "-r", str(paths["def2stream"])]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise PdnGridError(f"{klayout} is not on PATH") from None
    log = Path(out).with_suffix(".stream.log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not Path(out).is_file():
        errors = [line for line in (result.stdout + result.stderr).splitlines() if "ERROR" in line]
        raise PdnGridError(f"def2stream.py failed (exit {result.returncode}), see {log}: "
                           + ("; ".join(errors[:5]) or "no error line"))
    return log


def check_stream(path, placements):
    """The streamed block holds each drawn cell, drawn, as often as the plan places it."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PdnGridError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    top = layout.cell(DESIGN)
    if top is None:
        raise PdnGridError(f"{path} has no cell {DESIGN}")
    counts = {}
    for instance in top.each_inst():
        name = layout.cell(instance.cell_index).name
        counts[name] = counts.get(name, 0) + instance.size()
    for master in sorted({entry["master"] for entry in placements}):
        cell = layout.cell(master)
        planned = sum(1 for entry in placements if entry["master"] == master)
        if cell is None or cell.is_empty():
            raise PdnGridError(f"drawn cell {master} is missing from {path} or has no shapes")
        if counts.get(master, 0) != planned:
            raise PdnGridError(f"{path} places {master} {counts.get(master, 0)} times, not {planned}")


# DRC report

def read_lyrdb(path):
    """Rules and markers of a KLayout report database; anything unexpected is an error."""
    path = Path(path)
    if not path.is_file():
        raise PdnGridError(f"DRC report {path} does not exist")
    try:
        root = ElementTree.parse(path).getroot()
    except (ElementTree.ParseError, OSError) as error:
        raise PdnGridError(f"cannot parse DRC report {path}: {error}") from None
    if root.tag != "report-database":
        raise PdnGridError(f"DRC report {path} is not a report database (root {root.tag})")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise PdnGridError(f"DRC report {path} has no categories or no items section")

    # Name nested categories by their path
    rules = {}

    def collect(parent, prefix):
        for category in parent.findall("category"):
            name = (category.findtext("name") or "").strip().strip("'")
            if not name:
                raise PdnGridError(f"DRC report {path} has a category without a name")
            full = f"{prefix}.{name}" if prefix else name
            rules[full] = (category.findtext("description") or "").strip()
            inner = category.find("categories")
            if inner is not None:
                collect(inner, full)

    collect(categories, "")
    if not rules:
        raise PdnGridError(f"DRC report {path} lists no rule, so the deck did not run")

    markers = []
    for item in items.findall("item"):
        reference = (item.findtext("category") or "").strip()
        rule = ".".join(part.strip("'") for part in re.findall(r"'[^']*'|[^.]+", reference))
        if rule not in rules:
            raise PdnGridError(f"DRC report {path} has a marker of unknown rule {reference!r}")
        values = [value.text or "" for value in item.iter("value")]
        markers.append({"rule": rule, "cell": (item.findtext("cell") or "").strip(), "box": marker_box(values)})
    return rules, markers


def marker_box(values):
    """Bounding box in um of a marker's geometric values, or None when it has none."""
    numbers = []
    for value in values:
        kind, _, shape = value.partition(":")
        if kind.strip() in ("polygon", "box", "edge", "edge-pair", "path"):
            numbers.extend(float(number) for number in re.findall(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", shape))
    if len(numbers) < 2:
        return None
    xs, ys = numbers[0::2], numbers[1::2]
    return (min(xs), min(ys), max(xs), max(ys))


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def errors_per_rule(markers):
    counts = {}
    for marker in markers:
        counts[marker["rule"]] = counts.get(marker["rule"], 0) + 1
    return counts


def locate(marker, placements, units):
    """Instance that holds a marker's centre, its master, and the centre in the master's own coordinates."""
    if marker["box"] is None:
        return "no location", "no location", None
    x = (marker["box"][0] + marker["box"][2]) / 2
    y = (marker["box"][1] + marker["box"][3]) / 2
    if marker["cell"] not in ("", DESIGN):
        return f"inside {marker['cell']}", marker["cell"], (x, y)
    for entry in placements:
        if "box" not in entry:
            continue
        left, bottom, right, top = (value / units for value in entry["box"])
        if left <= x <= right and bottom <= y <= top:
            local_y = y - bottom if entry["orient"] == "N" else top - y
            return entry["name"], entry["master"], (x - left, local_y)
    return "outside the cells", "outside the cells", None


def listed_cells(path=None):
    """Cells whose errors in this block stand in the pending list as a known miss."""
    try:
        rows = pending.read(path or ROOT / "signoff" / "pending")
    except pending.PendingError as error:
        raise PdnGridError(str(error)) from None
    prefix = f"{pending.PREFIX}:case:pdngrid-"
    return {key[len(prefix):] for key in rows if key.startswith(prefix)}


def summarise(rules, markers, placements, units, header, listed=()):
    """Report text and the count of errors that fail the block.

    Errors inside a cell that the pending list names are listed misses and do
    not fail it, but a listed cell without an error does, so that its row goes.
    """
    counts = errors_per_rule(markers)
    lines = list(header)
    lines.append("")
    if counts:
        lines.append("rule            errors  description")
        for rule in sorted(counts):
            lines.append(f"{rule:<15} {counts[rule]:>6}  {rules[rule]}")
    else:
        lines.append(f"no errors in {len(rules)} rules")

    # Group markers by cell and by instance
    markers = sorted(markers, key=lambda marker: (marker["rule"], marker["box"] or ()))
    places = [locate(marker, placements, units) for marker in markers]
    for title, column in (("errors by cell", 1), ("errors by instance", 0)):
        groups = {}
        for marker, place in zip(markers, places):
            groups.setdefault(place[column], []).append(marker)
        if groups:
            lines.append("")
            lines.append(title)
        for name in sorted(groups):
            rule_counts = errors_per_rule(groups[name])
            lines.append(f"  {name}: " + ", ".join(f"{rule} {count}" for rule, count in sorted(rule_counts.items())))

    # List the first markers with their places in the block and in the cell
    if markers:
        lines.append("")
        lines.append(f"first {min(MARKERS_SHOWN, len(markers))} markers, block box and cell point in um")
    for marker, (name, _, point) in list(zip(markers, places))[:MARKERS_SHOWN]:
        box = "no location" if marker["box"] is None else "({:.3f}, {:.3f}; {:.3f}, {:.3f})".format(*marker["box"])
        local = "" if point is None else " at ({:.3f}, {:.3f})".format(*point)
        lines.append(f"  {marker['rule']:<8} {box}  {name}{local}")

    # Errors of listed cells are reported but do not fail the block
    total = sum(counts.values())
    by_cell = {}
    for place in places:
        by_cell[place[1]] = by_cell.get(place[1], 0) + 1
    misses = {cell: count for cell, count in by_cell.items() if cell in listed}
    stale = sorted(cell for cell in listed if cell not in by_cell)
    failing = total - sum(misses.values())
    lines.append("")
    for cell in sorted(misses):
        lines.append(f"listed miss: {cell} has {plural(misses[cell], 'error')} (signoff/pending, "
                     f"{pending.PREFIX}:case:pdngrid-{cell})")
    for cell in stale:
        lines.append(f"stale row: {cell} is listed in signoff/pending but has no error here; remove its row")
    if failing and not misses:
        verdict = f"FAIL: {plural(total, 'error')} in {plural(len(counts), 'rule')}"
    elif failing:
        verdict = f"FAIL: {plural(failing, 'error')} outside the listed cells, {plural(total, 'error')} in " \
                  f"{plural(len(counts), 'rule')} in all"
    elif stale:
        verdict = f"FAIL: {plural(len(stale), 'listed cell')} without an error"
    elif total:
        verdict = f"OPEN: {plural(total, 'error')}, all in listed cells"
    else:
        verdict = "PASS"
    lines.append(f"pdngrid {verdict}")
    return "\n".join(lines) + "\n", failing + len(stale)


# Kit DRC

def run_drc(runner, gds, folder, workers, python=sys.executable):
    """The kit's DRC once without density; returns its report and run time."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    table_pattern = f"{Path(gds).stem}_{DESIGN}_*.log"

    # Clear an earlier run's reports and table logs, which would otherwise
    # stand in for a run that writes none
    for stale in [*folder.glob("*.lyrdb"), *folder.glob(table_pattern)]:
        stale.unlink()

    # Run each table on one thread, because --mp already runs the tables side by side; with every
    # table on every core, KLayout 0.30.8 crashed in the clean-up of a deep-mode table (exit 11)
    command = [python, str(runner), f"--path={gds}", f"--topcell={DESIGN}", f"--run_dir={folder}",
               "--no_density", f"--mp={workers}", "--density_thr=1"]
    progress("running " + " ".join(command[1:]))
    start = time.monotonic()
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    seconds = time.monotonic() - start
    output = result.stdout + result.stderr
    (folder / "run_drc.log").write_text(output)

    # The parallel runner logs a crashed table and carries on, so its log is read as well
    crashed = [line for line in output.splitlines() if "generated an exception" in line or "Traceback" in line]
    if crashed:
        raise PdnGridError(f"the kit DRC did not run every table: {crashed[0].strip()}")

    # The runner's merge skips a table report it cannot parse and carries on
    dropped = [line for line in output.splitlines() if "Error parsing" in line]
    if dropped:
        raise PdnGridError(f"the kit DRC dropped a table report it could not parse: {dropped[0].strip()}")

    if result.returncode not in (0, 1):
        raise PdnGridError(f"run_drc.py failed (exit {result.returncode}), see {folder / 'run_drc.log'}")
    table_logs = sorted(folder.glob(table_pattern))
    if not table_logs:
        raise PdnGridError(f"the kit DRC left no table log in {folder}")
    unfinished = [path.name for path in table_logs if "completed in" not in path.read_text(errors="replace")]
    if unfinished:
        raise PdnGridError(f"the kit DRC did not finish {', '.join(unfinished)}")
    reports = sorted(folder.glob("*.lyrdb"))
    if len(reports) != 1:
        raise PdnGridError(f"the kit DRC left {len(reports)} report databases in {folder}, not one")
    return reports[0], result.returncode, seconds


def read_drc(report, status):
    """Rules and markers of the kit DRC's report, which must hold a marker when the run exits 1."""
    rules, markers = read_lyrdb(report)
    if status == 1 and not markers:
        raise PdnGridError(f"run_drc.py failed but {report} holds no marker")
    return rules, markers


def check(cells, lef_dir, gds_dir, out, workers, template=band.DEFAULT_TEMPLATE, openroad="openroad",
          klayout="klayout", pending_list=None):
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    paths = platform_files(PLATFORM_FILES)
    kit = kit_files(KIT_FILES)
    try:
        pad_width = band.load_template(template)["power_grid"]["pad"]["width"]
    except band.BandError as error:
        raise PdnGridError(str(error)) from None
    except (KeyError, TypeError):
        raise PdnGridError(f"template {template} gives no power_grid pad width") from None

    # Read the cells' committed LEF
    if not cells:
        raise PdnGridError("no drawn cell given")
    lefs, gds_files, macros = [], [], {}
    for cell in cells:
        lef = Path(lef_dir) / f"{cell}.lef"
        gds = Path(gds_dir) / f"{cell}.gds"
        if not gds.is_file():
            raise PdnGridError(f"drawn cell {cell} has no GDS {gds}")
        try:
            _, own = pinaccess.read_lef(lef)
        except pinaccess.PinAccessError as error:
            raise PdnGridError(str(error)) from None
        if cell not in own:
            raise PdnGridError(f"LEF {lef} has no macro {cell}")
        macros[cell] = own[cell]
        lefs.append(lef)
        gds_files.append(gds.resolve())
    try:
        sites, _ = pinaccess.read_lef(kit["lef"])
    except pinaccess.PinAccessError as error:
        raise PdnGridError(str(error)) from None
    if SITE not in sites:
        raise PdnGridError(f"the kit LEF defines no site {SITE}")

    # Place every cell under both nets' stripes
    pitch = stripe_settings(paths["pdn"])["pitch"]
    placements, site_count, row_count = plan_block(cells, macros, sites[SITE], pitch, pad_width)
    progress(f"placing {len(placements)} instances of {len(cells)} cells in {row_count} rows of {site_count} sites")
    floorplan = floorplan_def(sites[SITE], site_count, row_count, core_margin(paths["config"]),
                              [(entry["name"], entry["master"]) for entry in placements])
    definition = out / f"{DESIGN}.def"
    grid = run_grid(out, paths["tech"], [kit["lef"], *lefs], paths["pdn"], floorplan, placements,
                    definition, openroad)
    spans = check_block(cells, placements, grid, macros)
    for (cell, orient, net), pads in sorted(spans.items()):
        progress(f"{cell} in {orient}: {len(pads)} {net} stacks, pads from x = {min(pads)[0]:.2f} "
                 f"to {max(right for _, right in pads):.2f} um")

    # Stream with the kit's and the library's GDS
    progress("streaming the block")
    lyt = write_lyt(paths, [paths["tech"], kit["lef"], *lefs], out)
    gds = out / f"{DESIGN}.gds"
    stream(paths, definition, [kit["gds"].resolve(), *gds_files], lyt, gds, klayout)
    check_stream(gds, placements)

    # Run the kit DRC once
    report, status, seconds = run_drc(kit["drc"], gds, out / "drc", workers)
    progress(f"DRC took {seconds:.1f} s")
    rules, markers = read_drc(report, status)
    micron = 1.0 / grid["units"]
    core = grid["core"]
    header = [
        f"pdngrid: kit DRC of {len(cells)} drawn cells under the platform's power grid",
        f"block {DESIGN}: {len(placements)} instances ({', '.join(ORIENTATIONS)} under {' and '.join(NETS)} stripes), "
        f"core {(core[2] - core[0]) * micron:.2f} x {(core[3] - core[1]) * micron:.2f} um",
        f"DRC: run_drc.py --no_density --mp={workers}, {seconds:.1f} s, report {report.relative_to(out)}",
    ]
    text, total = summarise(rules, markers, placements, grid["units"], header, listed_cells(pending_list))
    (out / "report.txt").write_text(text)
    print(text, end="", flush=True)
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m weft.pdngrid",
        description="Run the kit DRC on every drawn cell under the platform's power grid.")
    parser.add_argument("--cells", nargs="*", help="drawn cells (default: every cells/*/*_layout.py)")
    parser.add_argument("--lef-dir", type=Path, default=ROOT / "lef")
    parser.add_argument("--gds-dir", type=Path, default=Path("build/gds"))
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT)
    parser.add_argument("--template", type=Path, default=band.DEFAULT_TEMPLATE)
    parser.add_argument("--mp", type=int, default=os.cpu_count() or 1, help="DRC workers (default: all cores)")
    parser.add_argument("--openroad", default=os.environ.get("OPENROAD_EXE", "openroad"))
    args = parser.parse_args(argv)
    cells = args.cells if args.cells else drawn_cells()
    try:
        total = check(cells, args.lef_dir, args.gds_dir, args.out, args.mp, args.template, args.openroad)
    except PdnGridError as error:
        print(f"pdngrid: error: {error}", file=sys.stderr)
        return 2
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
