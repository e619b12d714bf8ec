# Small cell for the LEF writer's Metal2 cases

import argparse
import sys
from pathlib import Path

import klayout.db as db

from weft import lef

NAME = "weft_lefcase"
WIDTH = 3840
HEIGHT = 3780

# Extra shapes of each variant, as (layer name, box) in dbu
VARIANTS = {
    "plain": [],
    "metal3": [("Metal3", (1500, 1000, 2500, 1200))],
    "via2": [("Via2", (1605, 1500, 1795, 1690))],
    "topmetal2": [("TopMetal2", (0, 1000, 3840, 3000))],
    "band": [("Metal2", (400, 200, 600, 900))],
    "blocked": [("Metal2", (850, 1000, 1160, 2600))],
    # pin A runs up to 0.42 um below the VDD rail centre and is blocked
    # below, so its only landing lies next to the band
    "top_landing": [("Metal1", (900, 2400, 1110, 3360)), ("Metal2", (850, 1000, 1160, 2700))],
    # inner Metal1 0.13 um off both sides of A's upper corner, 0.184 um away in a straight line
    "corner_metal1": [("Metal1", (1240, 2530, 1400, 2700))],
}


NETLIST = f"""* Port list of {NAME}, written by tests/cases/lef_case_cell.py
.subckt {NAME} A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ends
"""


def write_netlist(path):
    Path(path).write_text(NETLIST)
    return Path(path)


def draw(path, variant="plain"):
    layers = lef.kit_layers()
    upper = {name: (number, 0) for number, name in lef.upper_layers().items()}
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(NAME)

    def shapes(source):
        return cell.shapes(layout.layer(*source))

    # outline and rails
    shapes(layers["boundary"]).insert(db.Box(0, 0, WIDTH, HEIGHT))
    shapes(layers["metal1"]).insert(db.Box(0, -220, WIDTH, 220))
    shapes(layers["metal1"]).insert(db.Box(0, HEIGHT - 220, WIDTH, HEIGHT + 220))
    shapes(layers["metal1_text"]).insert(db.Text("VSS", db.Trans(WIDTH // 2, 0)))
    shapes(layers["metal1_text"]).insert(db.Text("VDD", db.Trans(WIDTH // 2, HEIGHT)))

    # pins on Metal1
    shapes(layers["metal1"]).insert(db.Box(900, 1200, 1110, 2400))
    shapes(layers["metal1_text"]).insert(db.Text("A", db.Trans(1005, 1800)))
    shapes(layers["metal1"]).insert(db.Box(3000, 1200, 3210, 2400))
    shapes(layers["metal1_text"]).insert(db.Text("Y", db.Trans(3105, 1800)))

    # inner wiring on Metal2 either side of A
    shapes(layers["metal2"]).insert(db.Box(400, 800, 600, 3000))
    shapes(layers["metal2"]).insert(db.Box(1600, 800, 1800, 3000))

    for name, box in VARIANTS[variant]:
        source = layers["metal2"] if name == "Metal2" else layers["metal1"] if name == "Metal1" else upper[name]
        shapes(source).insert(db.Box(*box))
    layout.write(str(path))
    return Path(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Draw the {NAME} case cell.")
    parser.add_argument("out", help="GDS to write")
    parser.add_argument("--variant", choices=sorted(VARIANTS), default="plain")
    parser.add_argument("--netlist", help="also write the cell's port list here")
    args = parser.parse_args(argv)
    print(f"drawing {NAME} ({args.variant}) into {args.out}")
    draw(args.out, args.variant)
    if args.netlist:
        write_netlist(args.netlist)
    return 0


if __name__ == "__main__":
    sys.exit(main())
