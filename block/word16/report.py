#!/usr/bin/env python3
# Word16 block report

import argparse
import math
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

import klayout.db as kdb

COMMAND = "make -C block/word16"
STRIPE_DISTANCE = 1.4
ROOT = Path(__file__).resolve().parents[2]

SUMMARY_NUMBERS = {
    "threads": int, "mirrored": int, "cells": int, "fills": int, "violations": int, "cell_area": float, "core_area": float,
    "density": float, "global_route_seconds": float, "detailed_route_seconds": float,
}
SUMMARY_BOXES = ("die", "core")

# Marker kinds of a report database and the shapes they parse into
GEOMETRY = {
    "polygon": kdb.DPolygon, "box": kdb.DBox, "edge": kdb.DEdge,
    "edge-pair": kdb.DEdgePair, "path": kdb.DPath,
}
PLAIN_VALUES = ("float", "text", "string", "tag")

ITERATION = re.compile(r"\[INFO DRT-0195\] Start \d+(?:st|nd|rd|th) .*iteration\.")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
WIRELENGTH = re.compile(r"Total wire length = (\d+(?:\.\d+)?) um\.")
LAYER_WIRELENGTH = re.compile(r"Total wire length on LAYER (\S+) = (\d+(?:\.\d+)?) um\.")
VIAS = re.compile(r"Total number of vias = (\d+)\.")
DRC_FAILED = re.compile(r"Violated rules are : \{(.*)\}")
DRC_PASSED = "No DRC violations detected"
DRC_FINISHED = "Total DRC Run time"


class ReportError(Exception):
    pass


def progress(message):
    print(f"word16: {message}", flush=True)


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{what} {path} does not exist")
    return path.read_text(errors="replace")


# Detailed route log

def read_route_log(path):
    """Iterations, final violations and wirelength of the last detailed route in an OpenROAD log."""
    lines = read_text(path, "route log").splitlines()
    starts = [index for index, line in enumerate(lines) if "[INFO DRT-0194] Start detail routing." in line]
    if not starts:
        raise ReportError(f"{path}: no detailed route was started")
    lines = lines[starts[-1]:]

    iterations = [line for line in lines if ITERATION.search(line)]
    counts = [int(match[1]) for line in lines if (match := VIOLATIONS.search(line))]
    if not iterations:
        raise ReportError(f"{path}: the detailed route ran no iteration")
    if len(counts) != len(iterations):
        raise ReportError(f"{path}: {len(iterations)} iterations but {len(counts)} violation counts")

    # The summary follows the completion line
    done = [index for index, line in enumerate(lines) if "[INFO DRT-0198] Complete detail routing." in line]
    if not done:
        raise ReportError(f"{path}: no DRT summary (Complete detail routing) after the last iteration")
    summary = lines[done[-1] + 1:]
    if len([line for line in lines[:done[-1]] if VIOLATIONS.search(line)]) != len(counts):
        raise ReportError(f"{path}: a violation count follows the DRT summary")
    total = WIRELENGTH.fullmatch(summary[0].strip()) if summary else None
    if not total:
        raise ReportError(f"{path}: the DRT summary has no total wire length")
    layers = {}
    for line in summary[1:]:
        match = LAYER_WIRELENGTH.fullmatch(line.strip())
        if not match:
            break
        layers[match[1]] = float(match[2])
    vias = VIAS.fullmatch(summary[len(layers) + 1].strip()) if len(summary) > len(layers) + 1 else None
    if not layers or not vias:
        raise ReportError(f"{path}: the DRT summary is cut short or garbled after its total")

    # Each layer is rounded to 1 um, so the sum may miss the total by half a micron per layer
    wirelength = float(total[1])
    if abs(sum(layers.values()) - wirelength) > 0.5 * len(layers) + 0.5:
        raise ReportError(f"{path}: layer wire lengths add up to {sum(layers.values()):g} um, "
                          f"not the total {wirelength:g} um")
    return {"iterations": len(iterations), "violations": counts[-1], "wirelength": wirelength,
            "layers": layers, "vias": int(vias[1])}


# Flow summary

def read_summary(path):
    """Numbers and TopMetal1 stripes that flow.tcl wrote; every line must parse."""
    lines = read_text(path, "flow summary").splitlines()
    if not lines or lines[-1].strip() != "end":
        raise ReportError(f"{path} is missing its end line")
    summary = {"stripes": []}
    for line in lines[:-1]:
        words = line.split()
        try:
            if words[0] == "design" and len(words) == 2:
                summary["design"] = words[1]
            elif words[0] in SUMMARY_NUMBERS and len(words) == 2:
                summary[words[0]] = SUMMARY_NUMBERS[words[0]](words[1])
            elif words[0] in SUMMARY_BOXES and len(words) == 5:
                summary[words[0]] = kdb.DBox(*map(float, words[1:]))
            elif words[0] == "stripe" and len(words) == 6:
                summary["stripes"].append((words[1], kdb.DBox(*map(float, words[2:]))))
            else:
                raise ValueError
        except (IndexError, ValueError):
            raise ReportError(f"{path}: cannot read line {line!r}") from None
    missing = [key for key in ("design", *SUMMARY_BOXES, *SUMMARY_NUMBERS) if key not in summary]
    if missing:
        raise ReportError(f"{path} has no {', '.join(missing)}")
    if not summary["stripes"]:
        raise ReportError(f"{path} lists no TopMetal1 stripe")
    return summary


# DRC report database

def category_names(element, prefix=""):
    names = set()
    for category in element.findall("category"):
        name = prefix + (category.findtext("name") or "")
        names.add(name)
        inner = category.find("categories")
        if inner is not None:
            names |= category_names(inner, name + ".")
    return names


def marker_boxes(item, path):
    boxes = []
    for value in item.iterfind("values/value"):
        kind, _, body = (value.text or "").partition(":")
        kind = kind.strip()
        if kind in PLAIN_VALUES:
            continue
        if kind not in GEOMETRY:
            raise ReportError(f"{path}: cannot read marker value {value.text!r}")
        try:
            boxes.append(GEOMETRY[kind].from_s(body.strip()).bbox())
        except RuntimeError:
            raise ReportError(f"{path}: cannot read marker value {value.text!r}") from None
    if not boxes:
        raise ReportError(f"{path}: a marker has no shape")
    return boxes


def placements(cell, references, top, path):
    """Transformations from a cell to the top cell, one for each placement."""
    found = []
    pending = [(cell, kdb.DCplxTrans())]
    for _ in range(10000):
        if not pending:
            return found
        name, trans = pending.pop()
        if name == top:
            found.append(trans)
            continue
        if not references.get(name):
            raise ReportError(f"{path}: cell {name} has no path to the top cell {top}")
        pending.extend((parent, outer * trans) for parent, outer in references[name])
    raise ReportError(f"{path}: the cell references of {cell} do not end")


def read_lyrdb(path):
    """Every marker of a KLayout report database, with its rule and its boxes in top-cell coordinates."""
    try:
        root = ElementTree.fromstring(read_text(path, "DRC report"))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path} is not a readable report database: {error}") from None
    top = root.findtext("top-cell")
    if root.tag != "report-database" or not top or root.find("categories") is None or root.find("items") is None:
        raise ReportError(f"{path} is not a complete KLayout report database")

    rules = category_names(root.find("categories"))
    references = {}
    for cell in root.iterfind("cells/cell"):
        refs = []
        for ref in cell.iterfind("references/ref"):
            try:
                refs.append((ref.findtext("parent"), kdb.DCplxTrans.from_s(ref.findtext("trans") or "")))
            except RuntimeError:
                raise ReportError(f"{path}: cannot read reference {ref.findtext('trans')!r}") from None
        references[cell.findtext("name")] = refs

    markers = []
    for item in root.iterfind("items/item"):
        quoted = item.findtext("category") or ""
        rule = ".".join(re.findall(r"'([^']*)'", quoted)) if "'" in quoted else quoted
        if rule not in rules:
            raise ReportError(f"{path}: a marker names the unknown rule {quoted!r}")
        cell = item.findtext("cell") or top
        boxes = marker_boxes(item, path)
        moved = [box.transformed(trans) for trans in placements(cell, references, top, path) for box in boxes]
        markers.append({"rule": rule, "boxes": moved})
    return {"top": top, "rules": rules, "markers": markers}


def read_drc_log(path):
    """Rules that run_drc.py names as violated; a run without its verdict is refused."""
    text = read_text(path, "DRC log")
    if DRC_FINISHED not in text:
        raise ReportError(f"{path}: the DRC run did not finish")
    failed = DRC_FAILED.findall(text)
    if failed:
        return set(re.findall(r"'([^']*)'", failed[-1]))
    if DRC_PASSED in text:
        return set()
    raise ReportError(f"{path}: the DRC run gave no verdict")


def distance(first, second):
    dx = max(0.0, first.left - second.right, second.left - first.right)
    dy = max(0.0, first.bottom - second.top, second.bottom - first.top)
    return math.hypot(dx, dy)


def nearest_stripe(marker, stripes):
    """Least distance from any placement of a marker to any stripe, with that stripe's net."""
    return min((distance(box, stripe), net) for box in marker["boxes"] for net, stripe in stripes)


def count_drc(database, stripes, limit=STRIPE_DISTANCE):
    rules = Counter(marker["rule"] for marker in database["markers"])
    near = Counter()
    for marker in database["markers"]:
        gap, net = nearest_stripe(marker, stripes)
        if gap <= limit:
            near[net] += 1
    return {"total": len(database["markers"]), "rules": rules, "near": sum(near.values()), "near_nets": near}


# One block

def read_block(folder):
    folder = Path(folder)
    progress(f"reading {folder}")
    summary = read_summary(folder / "summary.txt")
    route = read_route_log(folder / "flow.log")
    if route["violations"] != summary["violations"]:
        raise ReportError(f"{folder}: the log ends with {route['violations']} DRT violations "
                          f"but the database holds {summary['violations']}")
    databases = sorted((folder / "drc").glob("*.lyrdb"))
    if len(databases) != 1:
        raise ReportError(f"{folder / 'drc'} holds {len(databases)} report databases, not one")
    database = read_lyrdb(databases[0])
    if database["top"] != summary["design"]:
        raise ReportError(f"{databases[0]} checked {database['top']}, not {summary['design']}")
    drc = count_drc(database, summary["stripes"])
    named = read_drc_log(folder / "drc.log")
    if named != set(drc["rules"]):
        raise ReportError(f"{folder}: run_drc.py names {sorted(named)} but the database holds "
                          f"{sorted(drc['rules'])}")
    progress(f"{summary['design']}: {summary['cells']} cells, "
             f"{100 * summary['cell_area'] / summary['core_area']:.1f} % used, "
             f"{route['violations']} DRT violations after {route['iterations']} iterations, "
             f"{drc['total']} DRC errors ({drc['near']} within {STRIPE_DISTANCE} um of a stripe), "
             f"{route['wirelength']:g} um of wire")
    return {"summary": summary, "route": route, "drc": drc}


# Report

def source_state():
    """Commit of the tree, and any uncommitted change to the LEF or the cell sources."""
    def git(*args):
        result = subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True)
        if result.returncode != 0:
            raise ReportError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    try:
        commit = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain", "--", "lef", "cells").splitlines()
    except FileNotFoundError:
        raise ReportError("git is not installed") from None
    if not changed:
        return f"commit {commit}, with no uncommitted change in lef/ or cells/"
    paths = ", ".join(line[3:] for line in changed)
    return f"commit {commit} with uncommitted changes to {paths}"


def report(blocks, state):
    names = [block["summary"]["design"] for block in blocks]
    rules = sorted(set().union(*(block["drc"]["rules"] for block in blocks)))
    layers = [layer for layer in blocks[0]["route"]["layers"]
              if any(block["route"]["layers"].get(layer) for block in blocks)]

    def row(label, values):
        return f"| {label} | " + " | ".join(values) + " |"

    def near_cell(block):
        nets = block["drc"]["near_nets"]
        detail = ", ".join(f"{net} {nets[net]}" for net in sorted(nets))
        return f"{block['drc']['near']} ({detail})" if detail else str(block["drc"]["near"])

    def each(function):
        return [function(block) for block in blocks]

    utilisation = 100 * blocks[0]["summary"]["cell_area"] / blocks[0]["summary"]["core_area"]
    die = blocks[0]["summary"]["die"]
    core = blocks[0]["summary"]["core"]
    stripes = ", ".join(f"{net} at x = {box.left:g} to {box.right:g} um"
                        for net, box in sorted(blocks[0]["summary"]["stripes"], key=lambda entry: entry[1].left))
    lines = [
        f"<!-- Made by {COMMAND} (block/word16/report.py); do not edit -->",
        "# Word16 routed block",
        "",
        "The word16 block holds 16 weft_pdice_lat_1 latches clocked by one weft_ckmux2_2, which chooses "
        "between clk_a and clk_b. Every data input and the select pass through an sg13g2_buf_1, and each "
        "latch output is gated onto q by an sg13g2_and2_1 with the buffered read_enable. word16_kit is the "
        "same block with sg13g2_dlhq_1 latches and an sg13g2_mux2_2.",
        "",
        f"Both blocks were placed and routed with OpenROAD on the ihp-sg13g2 platform's own files from "
        f"`$FLOW_HOME` on the same die of {die.width():g} by {die.height():g} um (core {core.width():g} by "
        f"{core.height():g} um), sized for word16 at {utilisation:.1f} % utilisation. The power grid is the platform's "
        f"`pdn.tcl`, and its TopMetal1 stripes lie at {stripes}. The merged GDS was checked with the kit's "
        f"`run_drc.py` without density. The LEF in lef/ and the GDS that `make layouts` built in build/gds/ "
        f"were used, at {state}.",
        "",
        f"You run it from the repository root with `{COMMAND}` after `make layouts`. Each block keeps its "
        "DEF, database, merged GDS, logs and DRC results in its own folder under build/word16/.",
        "",
        "## Results",
        "",
        row("", names),
        row("---", ["---"] * len(blocks)),
        row("cells (fill cells)", each(lambda b: f"{b['summary']['cells']} ({b['summary']['fills']})")),
        row("latches mirrored in x", each(lambda b: str(b["summary"]["mirrored"]))),
        row("utilisation", each(lambda b: f"{100 * b['summary']['cell_area'] / b['summary']['core_area']:.1f} %")),
        row("DRT violations at the end", each(lambda b: str(b["route"]["violations"]))),
        row("DRT iterations", each(lambda b: str(b["route"]["iterations"]))),
        row("DRC errors without density", each(lambda b: str(b["drc"]["total"]))),
        *(row(f"DRC {rule}", each(lambda b, rule=rule: str(b["drc"]["rules"].get(rule, 0)))) for rule in rules),
        row(f"DRC errors within {STRIPE_DISTANCE:g} um of a TopMetal1 stripe", each(near_cell)),
        row("wirelength", each(lambda b: f"{b['route']['wirelength']:g} um")),
        *(row(f"wirelength on {layer}", each(lambda b, layer=layer: f"{b['route']['layers'].get(layer, 0):g} um"))
          for layer in layers),
        row("vias", each(lambda b: str(b["route"]["vias"]))),
        row("global route with pin access", each(lambda b: f"{b['summary']['global_route_seconds']:g} s")),
        row("detailed route", each(lambda b: f"{b['summary']['detailed_route_seconds']:g} s")),
        "",
        "DRT iterations are the optimisation iterations that the detailed router ran, without the ones it "
        f"skipped. A DRC error counts as near a stripe when any of its placements comes within "
        f"{STRIPE_DISTANCE:g} um of a TopMetal1 stripe of either net. Route times are wall-clock seconds "
        f"with {blocks[0]['summary']['threads']} OpenROAD threads, and the global route includes pin access.",
        "",
        "## What was not run",
        "",
        "WEFT has no Liberty yet, so OpenROAD read no Liberty at all and linked every cell from its LEF "
        "master. It warns that each master has no Liberty cell and that global routing has no timing, and "
        "places and routes the block all the same. No timing figure is reported. "
        "Global placement is routability-driven but not timing-driven, and port buffering, repair, clock "
        "tree synthesis and antenna repair were not run. The fill cells are the platform's `FILL_CELLS`. "
        "Metal and Activ fill and the density rules were not run.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Report the routed word16 blocks")
    parser.add_argument("blocks", nargs="+", type=Path, help="result folder of each block")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        blocks = [read_block(folder) for folder in args.blocks]
        state = source_state()
    except ReportError as error:
        print(f"word16: {error}", file=sys.stderr)
        return 2
    args.out.write_text(report(blocks, state))
    progress(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
