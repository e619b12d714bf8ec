#!/usr/bin/env python3
# P-DICE function bench

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from weft import sizing, spice  # noqa: E402
from weft.upset import inject, topology  # noqa: E402

HOT = ("ss", "sf", "fs")
NODES = topology.STORAGE + [topology.OUTPUT]
RAMP = "50p"

# Transparent and hold sequence: (time in ns, expected Q, what it shows)
CHECKS = [
    (1.9, 0, "Q low while CK high and D low"),
    (3.4, 1, "Q follows D up while CK high"),
    (4.4, 0, "Q follows D down while CK high"),
    (5.9, 1, "Q follows D up again"),
    (9.0, 1, "Q holds 1 while CK is low and D falls"),
    (10.9, 0, "Q takes D = 0 when CK opens"),
    (14.0, 0, "Q holds 0 while CK is low and D rises"),
]
HOLD_READS = {9.0: 1, 14.0: 0}
KEEPER_HOLD_MS = 1.0
X_CHARGE_FC = 50.0


def pwl(points):
    return "PWL(" + " ".join(f"{time} {level}" for time, level in points) + ")"


def transparent_deck(loads_text=()):
    high, low = "{vdd}", "0"
    clock = [("0", low), ("1n", low), ("1.05n", high), ("6n", high), ("6.05n", low), ("10n", low), ("10.05n", high), ("11n", high), ("11.05n", low)]
    data = [("0", low), ("2n", low), ("2.05n", high), ("3.5n", high), ("3.55n", low), ("4.5n", low), ("4.55n", high), ("7n", high), ("7.05n", low), ("12n", low), ("12.05n", high)]
    start = topology.held_values(1)
    lines = [
        "* P-DICE transparent and hold",
        *sizing.bench_lines(pwl(clock), pwl(data), "5f"),
        *loads_text,
        ".ic " + " ".join(f"v(xdut.{node})={{{start[node]}*vdd}}" for node in NODES) + " v(Q)=0",
        ".tran 1p 15n 0 10p",
        ".meas tran d_to_q_rise trig v(D) val={vdd/2} rise=1 targ v(Q) val={vdd/2} rise=1",
        ".meas tran d_to_q_fall trig v(D) val={vdd/2} fall=1 targ v(Q) val={vdd/2} fall=1",
        ".meas tran ck_to_q trig v(CK) val={vdd/2} rise=2 targ v(Q) val={vdd/2} fall=2",
        ".meas tran q_ck integ i(Vck) from=0.9n to=1.9n",
        ".meas tran q_d integ i(Vd) from=1.9n to=2.9n",
    ]
    for index, (time, _, _) in enumerate(CHECKS):
        lines.append(f".meas tran q_{index} find v(Q) at={time}n")
    for time in HOLD_READS:
        tag = f"{time:g}".replace(".", "p")
        for node in NODES:
            lines.append(f".meas tran h{tag}_{node} find v(xdut.{node}) at={time}n")
    return "\n".join(lines) + "\n.end\n"


def figures(values, vdd):
    """Delays in ps and pin capacitances in fF of one transparent run, as the report gives them."""
    return {
        "d_to_q_rise_ps": values["d_to_q_rise"] * 1e12,
        "d_to_q_fall_ps": values["d_to_q_fall"] * 1e12,
        "ck_to_q_ps": values["ck_to_q"] * 1e12,
        "ck_pin_ff": abs(values["q_ck"]) / vdd * 1e15,
        "d_pin_ff": abs(values["q_d"]) / vdd * 1e15,
    }


SUPPLIES = {"VDD", "VSS"}
CLOCKS = {"CK", "NCK", "CKI"}


def device(line):
    """A MOS device line as (name, drain, gate, source, kind) with nets in upper case, else None."""
    words = line.split()
    kinds = [word for word in words if word in ("sg13_lv_pmos", "sg13_lv_nmos")]
    if not line.startswith("X") or len(words) < 6 or not kinds:
        return None
    return words[0], words[1].upper(), words[2].upper(), words[3].upper(), kinds[0][-4]


def hold_open(text, keeper=True):
    """A copy of the netlist whose C-element is blocked: the gates of its N10 devices move to the net BLK.

    Without the keeper, its clock devices are also turned off. Devices are
    found by what they connect, so the schematic and the extracted netlist
    both serve: a C-element device on N10 joins two nets that are neither a
    supply nor a storage node, and a keeper clock device joins a supply to
    a net that is not a clock.
    """
    storage = {node.upper() for node in NODES}
    lines = text.split("\n")
    edits = []
    for index, line in enumerate(lines):
        found = device(line)
        if found is None:
            continue
        name, drain, gate, source, kind = found
        ends = {drain, source}
        clock = "CKI" if kind == "p" else "NCK"
        supply = "VDD" if kind == "p" else "VSS"
        net = None
        if gate == "N10" and not ends & (SUPPLIES | storage):
            net = "BLK"
        elif not keeper and gate == clock and supply in ends and not any(
                other in CLOCKS or other.startswith("CKI") for other in ends - {supply}):
            net = supply
        if net:
            words = line.split()
            words[2] = net
            lines[index] = " ".join(words)
            edits.append((name, net))
    blocked = [name for name, net in edits if net == "BLK"]
    if len(blocked) != 2 or len(edits) != (2 if keeper else 4):
        names = ", ".join(name for name, _ in edits) or "none"
        raise sizing.SizingError(f"the C-element or keeper devices to change were not found (found {names})")
    return "\n".join(lines)


def cannot_fail(held):
    """Corners and data values at which the keeper check cannot fail: X and Q held with and without the keeper.

    held maps (corner, D, with keeper) to whether X and Q held; a case with
    only one of the two runs is an error.
    """
    cases = sorted({(corner, data) for corner, data, _ in held})
    for corner, data in cases:
        if (corner, data, True) not in held or (corner, data, False) not in held:
            raise sizing.SizingError(f"keeper at {corner} D={data} lacks the run with or without the keeper")
    return [(corner, data) for corner, data in cases if held[(corner, data, True)] and held[(corner, data, False)]]


def keeper_deck(shared, loads_text=()):
    """Hold a value with the C-element blocked, toggle D and hold for 1 ms."""
    held = topology.held_values(shared)
    q = 1 - shared
    level = "{vdd}" if q else "0"
    other = "0" if q else "{vdd}"
    data = [("0", level), ("100n", level), ("100.05n", other), ("500n", other), ("500.05n", level), ("700n", level), ("700.05n", other)]
    lines = [
        f"* P-DICE keeper, shared nodes at {shared}",
        *sizing.bench_lines("0", pwl(data), "5f"),
        *loads_text,
        # N10's devices in the C-element see the value that N10 does not hold
        f"Vblk xdut.BLK 0 {{{1 - held['N10']}*vdd}}",
        ".ic " + " ".join(f"v(xdut.{node})={{{held[node]}*vdd}}" for node in NODES) + f" v(Q)={{{q}*vdd}}",
        f".tran 1p {KEEPER_HOLD_MS}m 0 10n",
    ]
    for node in NODES:
        lines.append(f".meas tran end_{node} find v(xdut.{node}) at={KEEPER_HOLD_MS}m")
    lines.append(f".meas tran end_q find v(Q) at={KEEPER_HOLD_MS}m")
    lines.append(f".meas tran x_worst {'min' if shared else 'max'} v(xdut.X) from=1n to={KEEPER_HOLD_MS}m")
    lines.append(f".meas tran x_half when v(xdut.X)={{vdd/2}} cross=1")
    expected = dict(held) | {"Q": q}
    return "\n".join(lines) + "\n.end\n", expected


def x_strike_deck(shared, loads_text=()):
    """Strike X in hold: the C-element must restore it against the keeper."""
    held = topology.held_values(shared)
    q = 1 - shared
    lines = [
        f"* P-DICE strike on X, shared nodes at {shared}",
        *sizing.bench_lines("0", "{vdd}" if q else "0", "5f"),
        *loads_text,
        ".ic " + " ".join(f"v(xdut.{node})={{{held[node]}*vdd}}" for node in NODES) + f" v(Q)={{{q}*vdd}}",
        inject.source("strike_x", "xdut.X", held["X"], X_CHARGE_FC, 2e-9),
        ".tran 1p 7n 0 10p",
        f".meas tran hit_x {'min' if held['X'] else 'max'} v(xdut.X) from=2n to=3n",
    ]
    for node in NODES:
        lines.append(f".meas tran end_{node} find v(xdut.{node}) at=7n")
    lines.append(".meas tran end_q find v(Q) at=7n")
    return "\n".join(lines) + "\n.end\n", dict(held) | {"Q": q}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/sizing/function.py", description="Transparent and hold behaviour of the P-DICE latch, and its keeper over 1 ms at 125 C.")
    parser.add_argument("--netlist", default="build/netlist/weft_pdice_lat_1.spice")
    parser.add_argument("--corners", default="tt,ss,sf,fs")
    parser.add_argument("--loads", default="none", help="wiring loads in fF on the schematic, shared=FF,inner=FF, or none")
    parser.add_argument("-j", "--jobs", type=int, default=None)
    parser.add_argument("--out", default="build/sizing/function")
    args = parser.parse_args(argv)
    failures = []
    lines = [f"Function bench on {args.netlist}, loads {args.loads}", ""]

    try:
        netlist = Path(args.netlist)
        source = sizing.read_netlist(netlist)
        corners = sizing.corner_list(args.corners)
        loads_text = sizing.load_lines(sizing.parse_loads(args.loads), source)
        out = Path(args.out)

        # Build the runs
        jobs, keys = [], []
        for corner in corners:
            required = ["d_to_q_rise", "d_to_q_fall", "ck_to_q", "q_ck", "q_d"] + [f"q_{index}" for index in range(len(CHECKS))]
            jobs.append(sizing.Job(f"transparent {corner}", transparent_deck(loads_text), sizing.CORNERS[corner], [netlist], required))
            keys.append(("transparent", corner, None))
        folder = out / "netlists"
        folder.mkdir(parents=True, exist_ok=True)
        variants = {}
        for keeper in (True, False):
            variants[keeper] = folder / ("blocked.spice" if keeper else "blocked_without_keeper.spice")
            variants[keeper].write_text(hold_open(source, keeper))
        for corner in [corner for corner in corners if corner in HOT]:
            for keeper in (True, False):
                for shared in (1, 0):
                    text, expected = keeper_deck(shared, loads_text)
                    required = [f"end_{node.lower()}" for node in NODES] + ["end_q", "x_worst"]
                    jobs.append(sizing.Job(f"keeper {corner} D={1 - shared}", text, sizing.CORNERS[corner], [variants[keeper]], required))
                    keys.append(("keeper" if keeper else "no keeper", corner, expected))
        for corner in corners:
            for shared in (1, 0):
                text, expected = x_strike_deck(shared, loads_text)
                required = ["hit_x", "end_q"] + [f"end_{node.lower()}" for node in NODES]
                jobs.append(sizing.Job(f"strike on X {corner} D={1 - shared}", text, sizing.CORNERS[corner], [netlist], required))
                keys.append(("strike", corner, expected))
        sizing.progress(f"function: {len(jobs)} runs")
        results = sizing.run_jobs(jobs, out / "runs", args.jobs)

        # Transparent and hold
        lines += ["| corner | D to Q rise (ps) | D to Q fall (ps) | CK to Q fall (ps) | CK pin (fF) | D pin (fF) | checks passed | failed checks |", "|---|---|---|---|---|---|---|---|"]
        for (kind, corner, _), values in zip(keys, results):
            if kind != "transparent":
                continue
            vdd = sizing.supply(corner)
            missed = [text for index, (_, want, text) in enumerate(CHECKS) if (values[f"q_{index}"] > vdd / 2) != bool(want)]
            for time, want in HOLD_READS.items():
                tag = f"{time:g}".replace(".", "p")
                final = {node: values[f"h{tag}_{node.lower()}"] for node in NODES}
                state, off = sizing.classify(final | {"Q": want * vdd}, topology.held_values(1 - want) | {"Q": want}, vdd)
                if state != "recovered":
                    missed.append(f"nodes {', '.join(off)} not held at {time:g} ns")
            failures += [f"{corner}: {text}" for text in missed]
            shown = figures(values, vdd)
            delays = f"{shown['d_to_q_rise_ps']:.0f} | {shown['d_to_q_fall_ps']:.0f} | {shown['ck_to_q_ps']:.0f}"
            pins = f"{shown['ck_pin_ff']:.2f} | {shown['d_pin_ff']:.2f}"
            lines.append(f"| {corner} | {delays} | {pins} | {len(CHECKS) + len(HOLD_READS) - len(missed)} of {len(CHECKS) + len(HOLD_READS)} | {'; '.join(missed) or 'none'} |")

        # Keeper over 1 ms
        held = {}
        lines += ["", f"Keeper: the C-element is held blocked (its N10 devices see the other value), D toggles at 100, 500 and 700 ns, and the nodes are read at {KEEPER_HOLD_MS:g} ms.",
                  "The runs without the keeper have its clock devices turned off and are shown for comparison.", "",
                  "| corner | keeper | D | X at 1 ms (V) | worst X (V) | X crosses VDD/2 at | Q at 1 ms (V) | X and Q held |", "|---|---|---|---|---|---|---|---|"]
        for (kind, corner, expected), values in zip(keys, results):
            if kind not in ("keeper", "no keeper"):
                continue
            vdd = sizing.supply(corner)
            q_ok = (values["end_q"] > vdd / 2) == bool(expected["Q"])
            x_ok = sizing.node_state(values["end_x"], expected["X"], vdd) == "right"
            if kind == "keeper" and not (q_ok and x_ok):
                failures.append(f"{corner} D={expected['Q']}: X or Q lost its value within 1 ms")
            held[(corner, expected["Q"], kind == "keeper")] = q_ok and x_ok
            crossing = values.get("x_half")
            shown = f"{crossing * 1e6:.1f} us" if crossing is not None else "never"
            lines.append(f"| {corner} | {'yes' if kind == 'keeper' else 'no'} | {expected['Q']} | {values['end_x']:.3f} | {values['x_worst']:.3f} | {shown} | {values['end_q']:.3f} | {'yes' if q_ok and x_ok else 'no'} |")
        blind = cannot_fail(held)
        lines += ["", "The keeper check cannot fail where X holds for the whole run without the keeper too: "
                  + (", ".join(f"{corner} D={data}" for corner, data in blind) or "none") + "."]
        # C-element against the keeper
        lines += ["", f"Strike on X: {X_CHARGE_FC:g} fC on X 2 ns into hold, read 5 ns later. The C-element must restore X against the keeper.", "",
                  "| corner | D | X crossed VDD/2 | outcome | nodes not back |", "|---|---|---|---|---|"]
        for (kind, corner, expected), values in zip(keys, results):
            if kind != "strike":
                continue
            vdd = sizing.supply(corner)
            crossed = (values["hit_x"] > vdd / 2) != bool(expected["X"])
            final = {node: values[f"end_{node.lower()}"] for node in NODES} | {"Q": values["end_q"]}
            outcome, off = sizing.classify(final, expected, vdd)
            if not crossed:
                failures.append(f"{corner} D={expected['Q']}: the strike did not take X across VDD/2, so the C-element was not tested")
            elif outcome != "recovered":
                failures.append(f"{corner} D={expected['Q']}: X struck, {outcome}")
            lines.append(f"| {corner} | {expected['Q']} | {'yes' if crossed else 'no'} | {outcome} | {', '.join(off) or 'none'} |")
    except (sizing.SizingError, spice.SpiceError) as error:
        print(f"function: error: {error}", file=sys.stderr)
        return 1

    lines += ["", "Failures: " + ("; ".join(failures) if failures else "none")]
    report = "\n".join(lines) + "\n"
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.md").write_text(report)
    print(report)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
