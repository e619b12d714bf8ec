# Power-grid band check of a cell GDS

import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_TEMPLATE = ROOT / "template" / "sg13g2_row.json"
LAYERS = ("Metal2.drawing", "Via1.drawing")


class BandError(Exception):
    pass


def load_template(path):
    path = Path(path)
    if not path.is_file():
        raise BandError(f"template {path} does not exist")
    try:
        row = json.loads(path.read_text())
    except (json.JSONDecodeError, OSError) as error:
        raise BandError(f"cannot read template {path}: {error}") from None
    grid = row.get("power_grid")
    if not isinstance(grid, dict) or not isinstance(grid.get("band"), (int, float)) or grid["band"] <= 0:
        raise BandError(f"template {path} has no power_grid band; run make template")
    for name in LAYERS:
        if name not in row.get("layers", {}):
            raise BandError(f"template {path} has no layer {name}")
    if not all(key in row.get("rails", {}) for key in ("vss_y", "vdd_y")):
        raise BandError(f"template {path} gives no rail positions")
    return row


def read_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise BandError(f"GDS {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise BandError(f"cannot read GDS {path}: {str(error).splitlines()[0]}") from None
    cell = layout.cell(name)
    if cell is None:
        raise BandError(f"GDS {path} has no cell {name}")
    return layout, cell


def intrusions(layout, cell, row):
    """Every flattened Metal2 or Via1 shape that reaches inside the band over either rail."""
    band = round(row["power_grid"]["band"] / layout.dbu)
    found = []
    for name in LAYERS:
        index = layout.find_layer(*row["layers"][name])
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                polygon = shape.polygon.transformed(shapes.trans())
                box = polygon.bbox()
                for net, key in (("VSS", "vss_y"), ("VDD", "vdd_y")):
                    rail = round(row["rails"][key] / layout.dbu)

                    # The band is open, so a shape edge on its boundary passes
                    keep_out = db.Box(box.left - 1, rail - band, box.right + 1, rail + band)
                    if not (db.Region(polygon) & db.Region(keep_out)).is_empty():
                        distance = max(box.bottom - rail, rail - box.top, 0)
                        found.append({"layer": name, "net": net, "box": box, "distance": distance, "band": band})
            shapes.next()
    return sorted(found, key=lambda entry: (entry["net"], entry["layer"], entry["box"].left, entry["box"].bottom))


def describe(entry, dbu):
    box = entry["box"]
    return (f"{entry['layer']} ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, "
            f"{box.top * dbu:.3f}) comes {(entry['band'] - entry['distance']) * dbu:.3f} um inside the "
            f"{entry['band'] * dbu:.3f} um band over {entry['net']} (rule: |y - rail_y| >= band)")


def check(gds, name, template=DEFAULT_TEMPLATE):
    row = load_template(template)
    layout, cell = read_cell(gds, name)
    found = intrusions(layout, cell, row)
    return found, layout.dbu


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m weft.band",
        description="Find Metal2 and Via1 inside the power-grid band over a cell's rails.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", required=True, help="cell to check")
    parser.add_argument("--template", type=Path, default=DEFAULT_TEMPLATE)
    args = parser.parse_args(argv)
    try:
        found, dbu = check(args.gds, args.cell, args.template)
    except BandError as error:
        print(f"band: error: {error}", file=sys.stderr)
        return 2
    for entry in found:
        print(f"band: {args.cell}: {describe(entry, dbu)}")
    verdict = "PASS" if not found else f"FAIL: {len(found)} shape{'' if len(found) == 1 else 's'} inside the band"
    print(f"band: {args.cell} {verdict}", flush=True)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
