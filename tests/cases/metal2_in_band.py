# Row cell with metal planted at the power-grid band

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from weft.layout import Cell  # noqa: E402

NAME = "weft_band_case"
SITES = 6
INSIDE = 0.005
WIDTH = 0.4
VIA = 0.19


def main(out, variant):
    cell = Cell(NAME, SITES)
    cell.frame()
    band = cell.row["power_grid"]["band"]
    vss_y = cell.row["rails"]["vss_y"]
    vdd_y = cell.row["rails"]["vdd_y"]

    # Place one shape just inside the band, or shapes exactly on its edges
    if variant == "metal2_vss":
        bottom = vss_y + band - INSIDE
        cell.rect("Metal2", 0.5, bottom, 0.5 + WIDTH, bottom + 0.6)
    elif variant == "metal2_vdd":
        top = vdd_y - band + INSIDE
        cell.rect("Metal2", 0.5, top - 0.6, 0.5 + WIDTH, top)
    elif variant == "via1_vdd":
        top = vdd_y - band + INSIDE
        cell.rect("Via1", 0.5, top - VIA, 0.5 + VIA, top)
    elif variant == "edge":
        cell.rect("Metal2", 0.5, vss_y + band, 0.5 + WIDTH, vss_y + band + 0.6)
        cell.rect("Metal2", 1.5, vdd_y - band - 0.6, 1.5 + WIDTH, vdd_y - band)
        cell.rect("Via1", 2.5, vss_y + band, 2.5 + VIA, vss_y + band + VIA)
        cell.rect("Via1", 2.5, vdd_y - band - VIA, 2.5 + VIA, vdd_y - band)
    else:
        raise ValueError(f"unknown variant {variant!r}")

    cell.write(out)
    print(f"{NAME}: {variant} with band {band} um written to {out}")


if __name__ == "__main__" or "out" in globals():
    main(globals().get("out") or sys.argv[1], globals().get("variant") or sys.argv[2])
