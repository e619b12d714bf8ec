# weft_ckmux2_2 layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from weft.layout import Cell, LayoutError, Stack, snap  # noqa: E402

NAME = "weft_ckmux2_2"
SITES = 12

# Device widths (um), from the schematic
WP_OUT, WN_OUT = 1.12, 0.74
WP_STACK, WN_STACK = 1.08, 0.58
WP_SELECT, WN_SELECT = 0.84, 0.55

# Row edges and wiring heights (um)
N_BOTTOM = 0.48
P_BOTTOM = 2.06
SP_TRACK = (2.10, 2.26)
XN_TRACK_P = (2.44, 2.60)
XN_TRACK_N = (0.89, 1.05)
XN_CONTACT_N = (0.83, 0.99)
VDD_ABOVE_XN = 2.78
VDD_ABOVE_SP = 2.44
VSS_CONTACT = (0.55, 0.71)
CHANNEL_LOW = 1.48
CHANNEL_HIGH = 1.84

POLY = 0.13
HALF_CONT = 0.08
PAD = 0.30
MARGIN = 0.12

# A Via1 landing needs 0.21 um of Metal1 across its narrow side
LANDING_EXTRA = 0.05


def main(out):
    cell = Cell(NAME, SITES)
    cell.frame()
    p_top = P_BOTTOM + WP_STACK

    # Main diffusion, both rows on the same columns
    # Columns from the left: O O | SP | A0/A1 | A1/A0 | SN | SB, then SA apart.
    # The data columns are split, so A0 crosses A1 in the channel on a poly step,
    # and XN leaves both rows sideways to keep that channel free for the pins.
    nodes_p = ["VDD", "X", "VDD", "_n4", "XN", "_n5", "VDD", "SP"]
    nodes_n = ["VSS", "X", "VSS", "_n3", "XN", "_n1", "VSS", "SP"]
    gates_p = ["XN", "XN", "SP", "A0", "A1", "SN", "SN"]
    gates_n = ["XN", "XN", "SP", "A1", "A0", "SN", "SN"]
    stretch = {2: 0.14, 4: 0.62}
    p = Stack(cell, MARGIN, P_BOTTOM, WP_STACK, nodes_p, gates_p, stretch=stretch,
              widths=[WP_OUT, WP_OUT, WP_STACK, WP_STACK, WP_STACK, WP_STACK, WP_SELECT],
              spans={2: (VDD_ABOVE_XN, p_top - 0.07), 4: XN_TRACK_P,
                     6: (VDD_ABOVE_SP, P_BOTTOM + min(WP_STACK, WP_SELECT) - 0.07)})
    n = Stack(cell, MARGIN, N_BOTTOM, WN_STACK, nodes_n, gates_n, stretch=stretch,
              widths=[WN_OUT, WN_OUT, WN_STACK, WN_STACK, WN_STACK, WN_STACK, WN_SELECT],
              spans={2: VSS_CONTACT, 4: XN_CONTACT_N})
    p.draw(poly=False, bare={2, 4, 6})
    n.draw(poly=False, bare={2, 4})

    # SA on its own diffusion at the right edge
    sa_x = snap(p.right + 0.21)
    sa_p = Stack(cell, sa_x, P_BOTTOM, WP_SELECT, ["SN", "VDD"], ["S"]).draw(poly=False)
    sa_n = Stack(cell, sa_x, N_BOTTOM, WN_SELECT, ["SN", "VSS"], ["S"]).draw(poly=False)
    if sa_p.right + MARGIN > cell.width + 1e-9:
        raise LayoutError(f"{NAME}: {sa_p.right + MARGIN:.3f} um does not fit in {SITES} sites")

    n_top = N_BOTTOM + WN_STACK
    gate = p.gate_x
    full_bottom = N_BOTTOM - 0.18
    full_top = P_BOTTOM + max(WP_OUT, WP_STACK) + 0.18

    # Full gate columns
    for index in (0, 1, 2, 5, 6):
        left, right = gate[index]
        top = P_BOTTOM + p.widths[index] + 0.18
        cell.rect("GatPoly", left, N_BOTTOM - 0.18, right, top)
    s_left, s_right = sa_p.gate_x[0]
    cell.rect("GatPoly", s_left, full_bottom, s_right, P_BOTTOM + WP_SELECT + 0.18)

    # Output gates joined under the X contact, with the XN pad on the right one
    xn_x = snap(gate[1][0] + PAD / 2)
    cell.rect("GatPoly", gate[0][0], CHANNEL_LOW - POLY / 2, gate[1][1], CHANNEL_LOW + POLY / 2)
    cell.rect("GatPoly", gate[1][0], CHANNEL_LOW - PAD / 2, gate[1][0] + PAD, CHANNEL_LOW + PAD / 2)
    cell.cont(xn_x, CHANNEL_LOW)

    # SP pad on the left side of its column
    sp_x = snap(gate[2][1] - PAD / 2)
    cell.rect("GatPoly", gate[2][1] - PAD, CHANNEL_HIGH - PAD / 2, gate[2][1], CHANNEL_HIGH + PAD / 2)
    cell.cont(sp_x, CHANNEL_HIGH)

    # Data columns: A1 pads on the bottom of the first and top of the second
    g2, g3 = gate[3][0], gate[4][0]
    a1_low = snap(max(n_top + 0.14, XN_TRACK_N[1] + 0.18) + HALF_CONT)
    cell.rect("GatPoly", g2, N_BOTTOM - 0.18, g2 + POLY, a1_low)
    cell.rect("GatPoly", g2, a1_low - PAD / 2, g2 + PAD, a1_low + PAD / 2)
    cell.cont(g2 + PAD / 2, a1_low)
    cell.rect("GatPoly", g3, CHANNEL_HIGH, g3 + POLY, p_top + 0.18)
    cell.rect("GatPoly", g3 + POLY - PAD, CHANNEL_HIGH - PAD / 2, g3 + POLY, CHANNEL_HIGH + PAD / 2)
    a1_high_x = snap(g3 + POLY - PAD / 2)
    cell.cont(a1_high_x, CHANNEL_HIGH)

    # A0 on a poly step from the top of the first column to the bottom of the second
    step_high = a1_low + PAD / 2 + 0.18
    a0_left = snap(g2 + PAD + 0.18)
    a0_x = snap(a0_left + PAD / 2)
    low_bottom = snap(n_top + 0.07)
    cell.rect("GatPoly", g2, step_high, g2 + POLY, p_top + 0.18)
    cell.rect("GatPoly", g2, step_high, a0_left + PAD, step_high + POLY)
    cell.rect("GatPoly", a0_left, CHANNEL_HIGH - PAD / 2, a0_left + PAD, CHANNEL_HIGH + PAD / 2)
    cell.rect("GatPoly", a0_left, low_bottom, a0_left + POLY, CHANNEL_HIGH)
    cell.rect("GatPoly", a0_left, low_bottom, g3 + POLY, low_bottom + POLY)
    cell.rect("GatPoly", g3, N_BOTTOM - 0.18, g3 + POLY, low_bottom + POLY)
    cell.cont(a0_x, CHANNEL_HIGH)

    # SN joins c4 and SB, and runs under SP to a pad in the break
    sp_node = p.contact_x(7)
    sn_x = snap(sp_node + HALF_CONT + 0.18 + HALF_CONT + 0.01)
    cell.rect("GatPoly", gate[5][0], CHANNEL_LOW - POLY / 2, sn_x, CHANNEL_LOW + POLY / 2)
    cell.rect("GatPoly", sn_x - PAD / 2, CHANNEL_LOW - PAD / 2, sn_x + PAD / 2, CHANNEL_LOW + PAD / 2)
    cell.cont(sn_x, CHANNEL_LOW)

    # S pad, right of its column
    s_x = snap(s_left + PAD / 2)
    cell.rect("GatPoly", s_left, CHANNEL_LOW - PAD / 2, s_left + PAD, CHANNEL_LOW + PAD / 2)
    cell.cont(s_x, CHANNEL_LOW)

    # Rail straps
    vdd, vss = cell.row["rails"]["vdd_y"], cell.row["rails"]["vss_y"]
    for stack, index, rail in ((p, 0, vdd), (n, 0, vss), (n, 6, vss), (sa_p, 1, vdd), (sa_n, 1, vss)):
        x = stack.contact_x(index)
        ys = stack.contact_ys(index)
        cell.rect("Metal1", x - HALF_CONT, rail, x + HALF_CONT, ys[0] if rail > 1 else ys[-1])
    for stack, index, rail in ((p, 2, vdd), (p, 6, vdd)):
        x = stack.contact_x(index)
        ys = stack.contact_ys(index)
        cell.rect("Metal1", x - 0.13, ys[0] - HALF_CONT, x + 0.13, rail)
    x = n.contact_x(2)
    cell.rect("Metal1", x - 0.13, vss, x + 0.13, VSS_CONTACT[1])

    # X wall and pin, widened to the left to hold a Via1 landing
    x = p.contact_x(1)
    x_bottom = n.contact_ys(1)[0] - HALF_CONT - 0.05
    x_top = p.contact_ys(1)[-1] + HALF_CONT + 0.05
    cell.pin("X", x - HALF_CONT - LANDING_EXTRA, x_bottom, x + HALF_CONT, x_top, label=(x, 1.7))

    # XN tracks over both rows into the wall at the output gate pad
    xn_node = p.contact_x(4)
    cell.rect("Metal1", xn_x - HALF_CONT, XN_TRACK_N[0], xn_x + HALF_CONT, XN_TRACK_P[1])
    cell.rect("Metal1", xn_x - HALF_CONT, XN_TRACK_P[0], xn_node + HALF_CONT + 0.05, XN_TRACK_P[1])
    cell.rect("Metal1", xn_x - HALF_CONT, XN_TRACK_N[0], xn_node + HALF_CONT + 0.05, XN_TRACK_N[1])
    cell.rect("Metal1", xn_node - 0.13, XN_CONTACT_N[0], xn_node + 0.13, XN_CONTACT_N[1])

    # SP track from its wall along the bottom of the p row, down to the SP pad
    cell.rect("Metal1", sp_x - HALF_CONT, CHANNEL_HIGH - HALF_CONT - 0.05, sp_x + HALF_CONT, SP_TRACK[1])
    cell.rect("Metal1", sp_x - HALF_CONT, SP_TRACK[0], sp_node + HALF_CONT, SP_TRACK[1])
    cell.rect("Metal1", sp_node - HALF_CONT, n.contact_ys(7)[0] - HALF_CONT - 0.05,
              sp_node + HALF_CONT, p.contact_ys(7)[-1] + HALF_CONT + 0.05)

    # SN wall of SA, reaching the SN pad
    sn_wall = sa_p.contact_x(0)
    cell.rect("Metal1", sn_wall - HALF_CONT, sa_n.contact_ys(0)[0] - HALF_CONT - 0.05,
              sn_wall + HALF_CONT, sa_p.contact_ys(0)[-1] + HALF_CONT + 0.05)
    cell.rect("Metal1", sn_x - HALF_CONT, CHANNEL_LOW - 0.13, sn_wall, CHANNEL_LOW + 0.13)

    # Input pins, each at least one Via1 landing wide and tall
    cell.pin("S", s_x - HALF_CONT, CHANNEL_LOW - 0.18, s_x + HALF_CONT + LANDING_EXTRA, CHANNEL_LOW + 0.42,
             label=(s_x, CHANNEL_LOW))
    cell.pin("A0", g2 + 0.05, CHANNEL_HIGH - HALF_CONT - LANDING_EXTRA, a0_x + HALF_CONT + 0.05,
             CHANNEL_HIGH + HALF_CONT, label=(a0_x, CHANNEL_HIGH))
    a1_pad = g2 + PAD / 2
    cell.pin("A1", a1_pad - HALF_CONT - 0.05, a1_low - HALF_CONT, a1_high_x + HALF_CONT, a1_low + HALF_CONT,
             label=(a1_pad, a1_low))
    for layer in ("Metal1", "Metal1.pin"):
        cell.rect(layer, a1_high_x - 0.13, a1_low - HALF_CONT, a1_high_x + 0.13, CHANNEL_HIGH + HALF_CONT)

    cell.write(out)
    print(f"{NAME}: {SITES} sites, {cell.width:.2f} x {cell.height:.2f} um, {cell.area_um2():.4f} um2, "
          f"{sa_p.right + MARGIN:.3f} um used")


if __name__ == "__main__" or "out" in globals():
    main(globals().get("out") or (sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds"))
