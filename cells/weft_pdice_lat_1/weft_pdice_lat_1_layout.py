# weft_pdice_lat_1 layout

import math
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from weft.layout import Cell, LayoutError, Stack, snap  # noqa: E402
from weft.layout.route import CONT_METAL_PAD, CONT_POLY_PAD, RULES, VIA_PADS, WIDE_SPACE_EXTRA, Router  # noqa: E402

NAME = "weft_pdice_lat_1"

# Row edges (um): n devices stand on N_BASE, p devices hang from P_TOP
N_BASE = 0.48
P_TOP = 3.30
MARGIN = 0.12
STRIP_SPACE = 0.45
ENDCAP = 0.18
STUB = 0.25
HALF_CONT = 0.08

# Inner nodes of stacks whose gates take a contact each are stretched to a
# 0.61 um gate pitch, so that neighbouring gates can carry their pads and wires
PAD_PITCH_STRETCH = 0.30

# The supply node of a CCE strip has the four gate contacts of the strip
# around it
CCE_STRETCH = 0.35

# The clock combs of the transmission gates take their contacts beyond the
# last DN wall
COMB_STRETCH = 0.7

# A gate split into a p and an n net needs two pads beside a wall
SPLIT_STRETCH = 0.45

# Supply nodes of the input strip are stretched to make room for the gate
# contacts and the pins, which sit over them in the channel
SUPPLY_STRETCH = 0.3

# Device widths (um) per finger, whose totals are the schematic's, and the
# CCE gate lengths (um)
CCE_P, CCE_N = 1.135, 0.45
CCE_LENGTH = 0.20
TG_P, TG_N = 0.9, 0.45
CLOCK_P, CLOCK_N = 1.0, 0.5
DRIVE1_P, DRIVE1_N = 0.84, 0.55
DRIVE2_P, DRIVE2_N = 1.2, 0.6
DRIVE3_P, DRIVE3_N = 1.125, 0.565
CEL_P, CEL_N = 1.2, 0.5
KEEP = 0.15
OUT_P, OUT_N = 1.12, 0.74

STAGES = 5

# Each group of transmission gates takes CKI from an inverter of its own
# beside it, so that only NCK runs the length of the cell
CLOCK_OF = {"N1": "CKIA", "N3": "CKIA", "N5": "CKIB", "N7": "CKIC", "N9": "CKIB", "X": "CKI"}
CLOCKS = ("CKIA", "CKIB", "CKIC", "CKI")
CKIA_P, CKIA_N = 0.6, 0.3
CKIB_P, CKIB_N = 0.9, 0.45
CKIC_P, CKIC_N = 0.6, 0.3
CKI_P, CKI_N = 0.6, 0.3
# Negotiated routing: the seed of the first order and of the order of each
# iteration, and the most iterations; seed 82 routed the committed file in 12
SEED = int(globals().get("seed", 82))
ITERATIONS = int(globals().get("iterations", 40))
ROUTE = bool(int(globals().get("route", 0)))
ROUTES = Path(__file__).resolve().parent / f"{NAME}.routes"

# Metal2 keeps this far (um) from the pin landings, so that the router
# above can drop a Via1 on them; the keep-out drawn for the cell router is
# smaller by the Metal2 space that the router adds to it
PIN_CLEARANCE = 0.25
METAL2_SPACE = 0.21
LANDING = 0.29

# Nets whose terminals lie further apart than this (um) get a Metal2 trunk;
TRUNK_SPAN = 3.5
TRUNKS = {"DN", "NCK", "CKI", "CKIA", "CKIB", "CKIC", "DM", "DB", "N3", "N5", "N9"} | {f"e{side}{index}" for side in "pn" for index in range(1, 6)}
TRUNK_PITCH = 0.41
TRUNK_HALF = 0.1

# DB reaches its five gate columns between the DM walls of the input strip
# from the row just above DN, and not from the one above that. The clock
# trunks have few taps, so they take the outermost rows, which a via cannot
# reach, and join their taps with a short Metal2 jog each.
TRUNK_ROW = {"DB": 2.505, "NCK": 3.325} | {f"en{index}": 0.455 for index in range(1, 6)}

# A transmission gate's middle DN node is stretched so that its clock
# contacts and their vias fit beside the DN wall
TG_STRETCH = 0.45



def stage_nets(stage):
    """Left shared node, C-element input, right shared node and inner node of a DICE stage."""
    outer = lambda index: f"N{(index - 1) % 10 + 1}"  # noqa: E731
    return outer(2 * stage - 1), outer(2 * stage), outer(2 * stage + 1), f"N{10 + stage}"


class Segment:
    """Part of a diffusion strip: nodes, p and n gates, widths and gate lengths."""

    def __init__(self, nodes, p_gates, n_gates, p_widths, n_widths, lengths, stretch=None):
        self.nodes = list(nodes)
        self.p_gates = list(p_gates)
        self.n_gates = list(n_gates)
        self.p_widths = list(p_widths)
        self.n_widths = list(n_widths)
        self.lengths = list(lengths)
        self.stretch = dict(stretch or {})

    def __add__(self, other):
        if self.nodes[-1] != other.nodes[0]:
            raise LayoutError(f"{NAME}: segments meet at {self.nodes[-1]} and {other.nodes[0]}")
        offset = len(self.nodes) - 1
        stretch = dict(self.stretch)
        stretch.update({index + offset: value for index, value in other.stretch.items()})
        return Segment(self.nodes + other.nodes[1:], self.p_gates + other.p_gates, self.n_gates + other.n_gates,
                       self.p_widths + other.p_widths, self.n_widths + other.n_widths,
                       self.lengths + other.lengths, stretch)


def cce_a(stage, mirror=False):
    """The CCE pair of a stage between its two shared nodes."""
    a, b, c, inner = stage_nets(stage)
    nodes, p_gates, n_gates = [a, "VDD", c], [inner, b], [b, inner]
    if mirror:
        nodes, p_gates, n_gates = nodes[::-1], p_gates[::-1], n_gates[::-1]
    return Segment(nodes, p_gates, n_gates, [CCE_P] * 2, [CCE_N] * 2, [CCE_LENGTH] * 2, {1: CCE_STRETCH})


def cce_b(stage, mirror=False):
    """The CCE pair of a stage between its C-element input and inner node."""
    a, b, c, inner = stage_nets(stage)
    nodes, p_gates, n_gates = [b, "VDD", inner], [a, c], [c, a]
    if mirror:
        nodes, p_gates, n_gates = nodes[::-1], p_gates[::-1], n_gates[::-1]
    return Segment(nodes, p_gates, n_gates, [CCE_P] * 2, [CCE_N] * 2, [CCE_LENGTH] * 2, {1: CCE_STRETCH})


def gate(node, clock):
    """Transmission gate from DN onto a node, four fingers, with the n-side clock of its group."""
    return Segment([node, "DN", node, "DN", node], ["NCK"] * 4, [clock] * 4, [TG_P] * 4, [TG_N] * 4,
                   [0.13] * 4, {1: TG_STRETCH})


def inverter(name, output, p_width, n_width):
    """Local NCK to CKI inverter of a group of transmission gates."""
    return (name, ["VDD", output], ["NCK"], None, [p_width], [n_width], {})


def piece(position, net):
    """One series device of the C-element on each side, gated by a stage's C-element input."""
    p_nodes = ["VDD" if position == 1 else f"ep{position - 1}", f"ep{position}"]
    n_nodes = ["VSS" if position == 1 else f"en{position - 1}", f"en{position}"]
    return (f"celement{position}", p_nodes, [net], None, [CEL_P], [CEL_N], {"n_nodes": n_nodes})


def tile(stage, position, mirror):
    """Piece, second and first CCE pair of a stage with the gate of its right shared node, mirrored as a whole."""
    _, b, c, _ = stage_nets(stage)
    pair = strip(f"stage{stage}b", cce_b(stage, mirror))
    clock = CLOCK_OF[c]
    if mirror:
        return [strip(f"stage{stage}a", gate(c, clock) + cce_a(stage, mirror=True)), pair, piece(position, b)]
    return [piece(position, b), pair, strip(f"stage{stage}a", cce_a(stage) + gate(c, clock))]


def strip(name, segment, stretch=None):
    return (name, segment.nodes, segment.p_gates, segment.n_gates, segment.p_widths, segment.n_widths,
            {"clearance": 0.14, "stretch": stretch or segment.stretch, "lengths": segment.lengths,
             "bars": {"NCK": 2.1, **{clock: 1.2 for clock in CLOCKS}}})


def blocks():
    """Diffusion strips from left to right: (name, nodes, p gates, n gates, p widths, n widths, options).

    Besides the Stack options, options may hold poly bars, one per run of
    gate columns of the net.
    """
    strips = []

    # D input stage, clock buffer and middle driver stage share one strip
    strips.append(("input",
                   ["DB", "VDD", "NCK", "VDD"] + ["DM", "VDD"] * 2 + ["DM"],
                   ["D", "CK", "CK"] + ["DB"] * 5, None,
                   [DRIVE1_P] + [CLOCK_P] * 2 + [DRIVE2_P] * 5,
                   [DRIVE1_N] + [CLOCK_N] * 2 + [DRIVE2_N] * 5,
                   {"stretch": {index: SUPPLY_STRETCH for index in (1, 3, 5, 7)}}))

    # Last driver stage
    nodes = ["DN", "VDD"] * 8 + ["DN"]
    strips.append(("driver", nodes, ["DM"] * 16, None, [DRIVE3_P] * 16, [DRIVE3_N] * 16, {"bars": {"DM": 1.65}}))

    # DICE stages folded in the order 1, 5, 2, 4, 3, so that every shared
    # node spans at most one other stage. Each stage is one tile: its
    # C-element piece, its second CCE pair and its first CCE pair, which
    # shares diffusion with the transmission gate of its right shared node.
    # The pieces sit in the series order of the C-element along the cell.
    tiles = [tile(stage, position, mirror)
             for position, (stage, mirror) in enumerate(((1, False), (5, True), (2, False), (4, True), (3, True)), start=1)]
    strips += tiles[0]
    strips.append(inverter("clocka", "CKIA", CKIA_P, CKIA_N))
    strips += tiles[1] + tiles[2]
    strips.append(inverter("clockb", "CKIB", CKIB_P, CKIB_N))
    strips += tiles[3]
    strips.append(inverter("clockc", "CKIC", CKIC_P, CKIC_N))
    strips += tiles[4]
    strips.append(inverter("clockx", "CKI", CKI_P, CKI_N))

    # Transmission gate of X, then the clocked end of the C-element, the
    # keeper and the output inverter
    strips.append(strip("gatex", gate("X", "CKI"), stretch={1: TG_STRETCH, 4: COMB_STRETCH}))
    nodes = ["ep5", "X", "_k1", "_k2", "_k3", "VDD", "Q"]
    strips.append(("celement", nodes, ["CKI", "Q", "Q", "Q", "CKI", "X"], ["NCK", "Q", "Q", "Q", "NCK", "X"],
                   [CEL_P] + [KEEP] * 4 + [OUT_P], [CEL_N] + [KEEP] * 4 + [OUT_N],
                   {"stretch": {1: SPLIT_STRETCH, 4: SPLIT_STRETCH, 5: SUPPLY_STRETCH},
                    "n_nodes": ["en5", "X", "_k1", "_k2", "_k3", "VSS", "Q"]}))
    return strips


def gate_contact(cell, router, net, x, y):
    """Poly pad, contact and Metal1 pad on a gate stub, as a terminal of the net."""
    poly = (x - CONT_POLY_PAD[0], y - CONT_POLY_PAD[1], x + CONT_POLY_PAD[0], y + CONT_POLY_PAD[1])
    metal = (x - CONT_METAL_PAD[0], y - CONT_METAL_PAD[1], x + CONT_METAL_PAD[0], y + CONT_METAL_PAD[1])
    cut = (x - HALF_CONT, y - HALF_CONT, x + HALF_CONT, y + HALF_CONT)
    cell.rect("GatPoly", *poly)
    cell.rect("Cont", *cut)
    cell.rect("Metal1", *metal)
    router.shape("GatPoly", net, *poly)
    router.shape("Cont", None, *cut)
    router.terminal(net, "Metal1", *metal)


def n_nodes(nodes):
    return ["VSS" if node == "VDD" else node for node in nodes]


def place(cell, x, nodes, p_gates, n_gates, p_widths, n_widths, options):
    """The p and n stacks of a strip, whose gates share their columns."""
    lower = options.get("n_nodes") or n_nodes(nodes)
    options = {key: value for key, value in options.items() if key not in ("bars", "n_nodes")}
    p = Stack(cell, x, P_TOP, p_widths[0], nodes, p_gates, widths=p_widths, hang=True, **options)
    n = Stack(cell, x, N_BASE, n_widths[0], lower, n_gates or p_gates, widths=n_widths, **options)
    return p, n


def main(out):
    strips = blocks()

    # Place every strip once to find the cell width
    probe = Cell(NAME, 1)
    x = MARGIN
    for name, nodes, p_gates, n_gates, p_widths, n_widths, options in strips:
        stack, _ = place(probe, x, nodes, p_gates, n_gates, p_widths, n_widths, options)
        x = stack.right + STRIP_SPACE
    used = x - STRIP_SPACE + MARGIN
    sites = math.ceil(used / probe.row["site"]["width"] - 1e-9)

    cell = Cell(NAME, sites)
    cell.frame()
    row = cell.row
    # Cell Metal2 stays out of the band over each rail where the power grid
    # drops its via stacks
    band = row["power_grid"]["band"]
    low, high = row["rails"]["vss_y"] + band, row["rails"]["vdd_y"] - band
    rows = []
    while low + TRUNK_HALF + len(rows) * TRUNK_PITCH <= high - TRUNK_HALF + 1e-9:
        rows.append(round(low + TRUNK_HALF + len(rows) * TRUNK_PITCH, 3))
    router = Router(cell, (0.0, cell.width), (0.0, cell.height), rows=rows, layers=("GatPoly", "Metal1", "Metal2"))

    # Rails, taps and wells as seen by the router
    half_rail = row["rails"]["width"] / 2
    for y in (row["rails"]["vss_y"], row["rails"]["vdd_y"]):
        router.wide("Metal1", 0, y - half_rail, cell.width, y + half_rail)
    taps = row["taps"]
    for strip in (taps["substrate"], taps["nwell"]):
        router.shape("Activ", None, 0, strip["bottom"], cell.width, strip["top"])
    router.allow("Metal2", MARGIN + 0.2, low, cell.width - MARGIN - 0.2, high)

    x = MARGIN
    placed = []
    for name, nodes, p_gates, n_gates, p_widths, n_widths, options in strips:
        n_gates = n_gates or p_gates
        bars = options.get("bars", {})
        p, n = place(cell, x, nodes, p_gates, n_gates, p_widths, n_widths, options)
        if p.gate_x != n.gate_x:
            raise LayoutError(f"{NAME}: p and n gates of {name} are not in line")
        p.draw(poly=False)
        n.draw(poly=False)
        placed.append((name, p, n))
        x = p.right + STRIP_SPACE

        # Activ of both stacks blocks poly routes
        for stack in (p, n):
            for index in range(len(stack.gates)):
                left = stack.x if index == 0 else stack.node_x[index][0]
                right = stack.right if index == len(stack.gates) - 1 else stack.node_x[index + 1][1]
                bottom, top = stack.span_y(0, max(stack.widths[index], 0.30))
                router.shape("Activ", None, left, bottom, right, top)

        # Gates: one column where both halves share a net, else two stubs
        # that reach past the Activ of the devices on either side
        p_bottom = min(P_TOP - width for width in p_widths)
        n_top = max(N_BASE + max(width, 0.30) for width in n_widths)
        for index, ((left, right), p_net, n_net) in enumerate(zip(p.gate_x, p_gates, n_gates)):
            around = range(max(index - 1, 0), min(index + 2, len(p_widths)))
            p_edge = min(P_TOP - p_widths[near] for near in around)
            n_edge = max(N_BASE + max(n_widths[near], 0.30) for near in around)
            if p_net == n_net:
                cell.rect("GatPoly", left, N_BASE - ENDCAP, right, P_TOP + ENDCAP)
                router.shape("GatPoly", p_net, left, N_BASE - ENDCAP, right, P_TOP + ENDCAP)
                router.terminal(p_net, "GatPoly", left, n_top + 0.13, right, p_bottom - 0.13)
                continue

            p_end = p_edge - STUB
            n_end = n_edge + STUB
            cell.rect("GatPoly", left, p_end, right, P_TOP + ENDCAP)
            cell.rect("GatPoly", left, N_BASE - ENDCAP, right, n_end)
            router.shape("GatPoly", p_net, left, p_end, right, P_TOP + ENDCAP)
            router.shape("GatPoly", n_net, left, N_BASE - ENDCAP, right, n_end)
            router.terminal(p_net, "GatPoly", left, p_end, right, p_edge)
            router.terminal(n_net, "GatPoly", left, n_edge, right, n_end)

        # Poly bars that join the gates of one net across a strip
        for net, y in bars.items():
            indices = [index for index, (p_net, n_net) in enumerate(zip(p_gates, n_gates)) if net in (p_net, n_net)]
            runs = []
            for index in indices:
                if runs and runs[-1][-1] == index - 1:
                    runs[-1].append(index)
                else:
                    runs.append([index])
            for run in runs:
                left, right = p.gate_x[run[0]][0], p.gate_x[run[-1]][1]
                if run[-1] == len(p.gate_x) - 1:
                    right = p.right - HALF_CONT
                cell.rect("GatPoly", left, y - 0.065, right, y + 0.065)
                router.terminal(net, "GatPoly", left, y - 0.065, right, y + 0.065)

        # Contacts: supply nodes strap to their rail, a signal node gets one
        # Metal1 wall over its p and n contacts
        vdd, vss = row["rails"]["vdd_y"], row["rails"]["vss_y"]
        for index, node in enumerate(p.nodes):
            if node.startswith("_"):
                continue
            centre = p.contact_x(index)
            p_ys, n_ys = p.contact_ys(index), n.contact_ys(index)
            for y in p_ys + n_ys:
                router.shape("Cont", None, centre - HALF_CONT, y - HALF_CONT, centre + HALF_CONT, y + HALF_CONT)
            if node == "VDD":
                for low, high in ((p_ys[0] - HALF_CONT - 0.05, vdd), (vss, n_ys[-1] + HALF_CONT + 0.05)):
                    cell.rect("Metal1", centre - HALF_CONT, low, centre + HALF_CONT, high)
                    router.shape("Metal1", None, centre - HALF_CONT, low, centre + HALF_CONT, high)
                continue
            if n.nodes[index] != node:
                for net, ys in ((node, p_ys), (n.nodes[index], n_ys)):
                    low, high = ys[0] - HALF_CONT - 0.05, ys[-1] + HALF_CONT + 0.05
                    cell.rect("Metal1", centre - HALF_CONT, low, centre + HALF_CONT, high)
                    router.terminal(net, "Metal1", centre - HALF_CONT, low, centre + HALF_CONT, high)
                continue
            low, high = n_ys[0] - HALF_CONT - 0.05, p_ys[-1] + HALF_CONT + 0.05
            cell.rect("Metal1", centre - HALF_CONT, low, centre + HALF_CONT, high)
            router.terminal(node, "Metal1", centre - HALF_CONT, low, centre + HALF_CONT, high)

    # Between the two CCE pairs of a stage, each end wall reaches the gate
    # column just beyond the other wall in poly: a contact beside the wall
    # and a poly line under the other wall, one in the upper part of the
    # channel to a p stub and one in the lower part to an n stub
    strips_by_name = {name: (p, n) for name, p, n in placed}
    for stage in range(1, STAGES + 1):
        pair = sorted((strips_by_name[f"stage{stage}a"], strips_by_name[f"stage{stage}b"]), key=lambda item: item[0].x)
        (left_p, left_n), (right_p, right_n) = pair
        wall_l, wall_r = left_p.nodes[-1], right_p.nodes[0]
        x_l, x_r = left_p.contact_x(len(left_p.nodes) - 1), right_p.contact_x(0)
        for net, wall_x, side, stub_p, stub_n, (g_left, g_right) in (
                (wall_l, x_l, 1, right_p.gates[0], right_n.gates[0], right_p.gate_x[0]),
                (wall_r, x_r, -1, left_p.gates[-1], left_n.gates[-1], left_p.gate_x[-1])):
            if stub_p == net:
                y = P_TOP - CCE_P - 0.14 - HALF_CONT - 0.005
            elif stub_n == net:
                y = N_BASE + CCE_N + 0.14 + HALF_CONT + 0.005
            else:
                raise LayoutError(f"{NAME}: stage {stage}: no gate of {net} beyond the other wall")
            y = snap(y)
            x = snap(wall_x + side * 2 * HALF_CONT)
            stub = [box for layer, box in router.terminals[net]
                    if layer == "GatPoly" and abs(box[0] - g_left) < 1e-6 and abs(box[2] - g_right) < 1e-6
                    and box[1] - 0.3 <= y <= box[3] + 0.3]
            if len(stub) != 1:
                raise LayoutError(f"{NAME}: stage {stage}: {len(stub)} stubs of {net} at x = {g_left:.3f}")
            poly_pad = (x - CONT_POLY_PAD[0], y - CONT_POLY_PAD[1], x + CONT_POLY_PAD[0], y + CONT_POLY_PAD[1])
            line = (min(x, g_left), y - 0.065, max(x, g_right), y + 0.065)
            metal = (x - CONT_METAL_PAD[0], y - CONT_METAL_PAD[1], x + CONT_METAL_PAD[0], y + CONT_METAL_PAD[1])
            cut = (x - HALF_CONT, y - HALF_CONT, x + HALF_CONT, y + HALF_CONT)
            for layer, box in (("GatPoly", poly_pad), ("GatPoly", line), ("Metal1", metal)):
                cell.rect(layer, *box)
                router.shape(layer, net, *box)
            cell.rect("Cont", *cut)
            router.shape("Cont", None, *cut)
            router.terminals[net].remove(("GatPoly", stub[0]))
            print(f"{NAME}: stage {stage}: {net} crosses in poly at y = {y:.3f} from x = {line[0]:.3f} to {line[2]:.3f}")

    # Clock gates of the C-element and keeper take fixed contacts, clear of
    # the X wall and of each other
    celement = [stack for name, stack, _ in placed if name == "celement"][0]
    for index, p_y, n_y in ((0, P_TOP - CEL_P - 0.30, N_BASE + CEL_N + 0.32), (4, 2.5, 1.1)):
        centre = celement.gate_centre(index)
        for net, y in ((celement.gates[index], p_y), ("NCK", n_y)):
            gate_contact(cell, router, net, centre, y)

    # Pins, each with a Via1 landing that cell Metal2 keeps clear of
    input_p = [stack for name, stack, _ in placed if name == "input"][0]
    channel = (1.35, 1.85)
    keepouts = []
    for name, index in (("D", 1), ("CK", 3)):
        centre = input_p.contact_x(index)
        x1, y1, x2, y2 = centre - 0.105, channel[0], centre + 0.105, channel[1]
        router.terminal(name, "Metal1", x1, y1, x2, y2)
        cell.pin(name, x1, y1, x2, y2)
        keepouts.append((x1, y1, x2, y2))

    # Q wall over both contacts, one Via1 landing wide, landing at its top
    out_p = [stack for name, stack, _ in placed if name == "celement"][0]
    q_x = out_p.contact_x(len(out_p.nodes) - 1)
    q_bottom = N_BASE + 0.07 - HALF_CONT - 0.05
    q_top = P_TOP - 0.07 + HALF_CONT + 0.05
    q_left, q_right = q_x - HALF_CONT - 0.05, q_x + HALF_CONT
    cell.pin("Q", q_left, q_bottom, q_right, q_top)
    router.terminal("Q", "Metal1", q_left, q_bottom, q_right, q_top)
    landing_top = min(q_top, high)
    keepouts.append((q_left, landing_top - LANDING, q_right, landing_top))
    grow = PIN_CLEARANCE - METAL2_SPACE
    keepouts = [(x1 - grow, y1 - grow, x2 + grow, y2 + grow) for x1, y1, x2, y2 in keepouts]
    for box in keepouts:
        router.shape("Metal2", None, *box)

    # Metal2 trunks: the longest nets each get a row of their own over their
    # span, clear of the pin landings; a net with no row left is routed by
    # the maze router alone
    trunks = {}
    rows_used = {row_y: [] for row_y in rows}

    # A trunk is tapped through Via1, whose Metal1 pad on the outermost rows
    # would come too close to the rails, so only the nets placed there on
    # purpose use them
    reach = half_rail + WIDE_SPACE_EXTRA + RULES["Metal1"]["space"] + VIA_PADS["Via1"]["Metal1"][1]
    tap_rows = [row_y for row_y in rows
                if row_y - reach >= row["rails"]["vss_y"] - 1e-9 and row_y + reach <= row["rails"]["vdd_y"] + 1e-9]
    for x1, y1, x2, y2 in keepouts:
        for row_y in rows:
            if row_y + TRUNK_HALF + METAL2_SPACE > y1 and row_y - TRUNK_HALF - METAL2_SPACE < y2:
                rows_used[row_y].append((x1 - METAL2_SPACE, x2 + METAL2_SPACE))
    spans = {}
    for net, terminals in router.terminals.items():
        centres = [((box[0] + box[2]) / 2, (box[1] + box[3]) / 2) for _, box in terminals]
        left, right = min(x for x, _ in centres), max(x for x, _ in centres)
        if right - left > TRUNK_SPAN and net in TRUNKS:
            spans[net] = (snap(left - 0.15), snap(right + 0.15),
                          TRUNK_ROW.get(net, sum(y for _, y in centres) / len(centres)))
    for net, (left, right, prefer) in sorted(spans.items(),
                                             key=lambda item: (item[0] not in TRUNK_ROW, item[1][0] - item[1][1], item[0])):
        gap = METAL2_SPACE - 1e-6 if net in TRUNK_ROW else 0.31
        free_rows = [row_y for row_y in (rows if net in TRUNK_ROW else tap_rows)
                     if all(right + gap <= other_left or other_right + gap <= left for other_left, other_right in rows_used[row_y])]
        if not free_rows:
            print(f"{NAME}: no trunk row for {net}, left to the router")
            continue
        row_y = min(free_rows, key=lambda value: (abs(value - prefer), value))
        rows_used[row_y].append((left, right))
        trunks[net] = (left, row_y - TRUNK_HALF, right, row_y + TRUNK_HALF)
    for net, box in sorted(trunks.items()):
        router.terminal(net, "Metal2", *box)
        cell.rect("Metal2", *box)
        print(f"{NAME}: trunk {net} at y = {box[1] + TRUNK_HALF:.2f} um from {box[0]:.2f} to {box[2]:.2f} um")

    # Routes are made by make routes and read back from the committed file
    order = None
    if ROUTE:
        def span(net):
            boxes = [box for _, box in router.terminals[net]]
            return max(box[2] for box in boxes) - min(box[0] for box in boxes)

        # Short nets first, each span stretched by up to a quarter at random
        draw = random.Random(SEED)
        nets = sorted(net for net in router.terminals if len(router.terminals[net]) > 1)
        stretch = {net: 1 + 0.25 * draw.random() for net in nets}
        order = sorted(nets, key=lambda net: (span(net) * stretch[net], net))
    router.write_cell(out, ROUTES, order=order, iterations=ITERATIONS, seed=SEED,
                      generator=f"make routes CELLS={NAME} (the layout script with route=1)")
    print(f"{NAME}: {sites} sites, {cell.width:.2f} x {cell.height:.2f} um, {cell.area_um2():.4f} um2, "
          f"{used:.3f} um used")


if __name__ == "__main__" or "out" in globals():
    main(globals().get("out") or (sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds"))
