#!/usr/bin/env python3
# P-DICE write bench

import argparse
import itertools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from weft import sizing, spice  # noqa: E402
from weft.upset import topology  # noqa: E402

NODES = topology.STORAGE + [topology.OUTPUT]
OPEN_NS, CHANGE_NS, CLOSE_NS, READ_NS = 1.0, 1.5, 3.0, 5.0
RAMP_PS = 50
STRONG = ("tg_p", "tg_n", "d3_p", "d3_n")
MARGIN_SCALE = 0.8
SEARCH_STEPS = 7
SEARCH_FLOOR = 0.2


def deck(new_d, loads_text=()):
    """Write new_d over the other value while CK is high, then hold for 2 ns."""
    old_d = 1 - new_d
    # Shared nodes and X hold the inverse of D
    held = topology.held_values(old_d)
    start = topology.held_values(new_d)
    ramp = RAMP_PS * 1e-3
    data_from, data_to = ("{vdd}", "0") if old_d else ("0", "{vdd}")
    clock = f"PWL(0 0 {OPEN_NS}n 0 {OPEN_NS + ramp:g}n {{vdd}} {CLOSE_NS}n {{vdd}} {CLOSE_NS + ramp:g}n 0)"
    data = f"PWL(0 {data_from} {CHANGE_NS}n {data_from} {CHANGE_NS + ramp:g}n {data_to})"
    lines = [
        f"* P-DICE write of D={new_d}",
        *sizing.bench_lines(clock, data),
    ]
    lines += loads_text
    # Start from the other value held, D already at it
    levels = [f"v(xdut.{node})={{{start[node]}*vdd}}" for node in NODES] + [f"v(Q)={{{old_d}*vdd}}"]
    lines.append(".ic " + " ".join(levels))
    lines.append(f".tran 1p {READ_NS:g}n 0 10p")
    lines.append(f".meas tran t_d when v(D)={{vdd/2}} cross=1 td={CHANGE_NS - 0.1:g}n")
    for node in NODES + ["Q"]:
        probe = "v(Q)" if node == "Q" else f"v(xdut.{node})"
        lines.append(f".meas tran t_{node} when {probe}={{vdd/2}} cross=1 td={CHANGE_NS - 0.1:g}n")
        lines.append(f".meas tran end_{node} find {probe} at={READ_NS:g}n")
    lines.append(f".meas tran q_d integ i(Vd) from={CHANGE_NS - 0.1:g}n to={CLOSE_NS:g}n")
    expected = dict(held) | {"Q": new_d}
    return "\n".join(lines) + "\n.end\n", expected


def judge(values, expected, vdd):
    """(written, write time in ps, nodes not written). Written means every node holds the new value 2 ns after CK falls."""
    final = {node: values.get(f"end_{node.lower()}") for node in expected}
    if any(value is None for value in final.values()):
        raise sizing.SizingError("a final node voltage is missing")
    outcome, off = sizing.classify(final, expected, vdd)
    crossings = [values.get(f"t_{node.lower()}") for node in expected]
    if outcome != "recovered" or any(value is None for value in crossings):
        return False, None, off or ["a node never crossed VDD/2"]
    return True, (max(crossings) - values["t_d"]) * 1e12, []


def scaled(sizes, scale):
    return {group: max(0.15, round(width * scale / 0.005) * 0.005) for group, width in sizes.items()}


def least_scale(writes, low=SEARCH_FLOOR, high=1.0, steps=SEARCH_STEPS):
    """Least scale that still writes, by bisection from a writing high end; None when the low end writes too."""
    if writes(low, "floor"):
        return None
    for step in range(steps):
        middle = (low + high) / 2
        if writes(middle, step):
            high = middle
        else:
            low = middle
    return high


def candidates():
    """TG and driver sizes to try, smallest total width first."""
    found = []
    for tg_n, tg_ratio, d3_n, d3_ratio in itertools.product((0.6, 0.8, 1.0, 1.2), (1.5, 2.0), (2.0, 3.0, 4.0, 5.0), (1.5, 2.0)):
        d3_p = d3_ratio * d3_n
        sizes = {"tg_n": tg_n, "tg_p": round(tg_n * tg_ratio, 3), "d3_n": d3_n, "d3_p": d3_p,
                 "d2_n": max(0.55, round(d3_n / 3, 2)), "d2_p": max(0.84, round(d3_p / 3, 2))}
        found.append(sizes)
    return sorted(found, key=lambda item: (6 * (item["tg_n"] + item["tg_p"]) + item["d3_n"] + item["d3_p"], item["d3_n"]))


def run_set(text, sets, corners, out, jobs_count, tag, loads_text=()):
    """Run both writes for every (label, sizes) at every corner; returns {(label, corner, d): (written, time, off)} and D charge."""
    folder = out / tag
    (folder / "netlists").mkdir(parents=True, exist_ok=True)
    jobs, keys = [], []
    for index, (label, sizes) in enumerate(sets):
        netlist = folder / "netlists" / f"set{index}.spice"
        netlist.write_text(sizing.resize(text, sizes))
        for corner in corners:
            for new_d in (1, 0):
                deck_text, expected = deck(new_d, loads_text)
                jobs.append(sizing.Job(f"{tag} {label} {corner} D={new_d}", deck_text, sizing.CORNERS[corner], [netlist], ["t_d", "q_d"]))
                keys.append((label, corner, new_d, expected))
    results = sizing.run_jobs(jobs, folder / "runs", jobs_count)
    table, charge = {}, {}
    for (label, corner, new_d, expected), values in zip(keys, results):
        vdd = sizing.supply(corner)
        table[(label, corner, new_d)] = judge(values, expected, vdd)
        charge[(label, corner, new_d)] = values["q_d"]
    return table, charge


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/sizing/write.py", description="Write of both values into the P-DICE latch at four corners.")
    parser.add_argument("--netlist", default="build/netlist/weft_pdice_lat_1.spice")
    parser.add_argument("--corners", default="tt,ss,sf,fs")
    parser.add_argument("--loads", default="none", help="wiring loads in fF on the schematic, shared=FF,inner=FF, or none")
    parser.add_argument("--sweep", action="store_true", help="try a grid of TG and driver sizes first")
    parser.add_argument("-j", "--jobs", type=int, default=None)
    parser.add_argument("--out", default="build/sizing/write")
    args = parser.parse_args(argv)
    lines = []

    try:
        text = sizing.read_netlist(args.netlist)
        corners = sizing.corner_list(args.corners)
        loads = sizing.parse_loads(args.loads)
        loads_text = sizing.load_lines(loads, text)
        out = Path(args.out)
        drawn = {group: sizing.group_width(text, group) for group in ("tg_p", "tg_n", "d2_p", "d2_n", "d3_p", "d3_n", "d1_p", "d1_n")}
        lines.append(f"Write bench on {args.netlist}: CK high from {OPEN_NS:g} to {CLOSE_NS:g} ns, D changes at {CHANGE_NS:g} ns, nodes read at {READ_NS:g} ns, loads {args.loads}")

        # Try the grid at full size and at the margin scale
        if args.sweep:
            grid = candidates()
            sets = []
            for index, sizes in enumerate(grid):
                sets.append((f"c{index}", sizes))
                sets.append((f"c{index}m", scaled(sizes, MARGIN_SCALE) | {key: sizes[key] for key in sizes if key not in STRONG}))
            sizing.progress(f"write: {len(grid)} candidates, {len(sets) * len(corners) * 2} runs")
            table, _ = run_set(text, sets, corners, out, args.jobs, "sweep", loads_text)
            lines += ["", "| candidate | tg_n | tg_p | d2_n | d2_p | d3_n | d3_p | writes | writes at 80 % |", "|---|---|---|---|---|---|---|---|---|"]
            for index, sizes in enumerate(grid):
                full = all(table[(f"c{index}", corner, d)][0] for corner in corners for d in (0, 1))
                margin = all(table[(f"c{index}m", corner, d)][0] for corner in corners for d in (0, 1))
                lines.append(f"| c{index} | {sizes['tg_n']:g} | {sizes['tg_p']:g} | {sizes['d2_n']:g} | {sizes['d2_p']:g} | {sizes['d3_n']:g} | {sizes['d3_p']:g} | {'yes' if full else 'no'} | {'yes' if margin else 'no'} |")
            first = next((sizes for index, sizes in enumerate(grid)
                          if all(table[(f"c{index}{tag}", corner, d)][0] for tag in ("", "m") for corner in corners for d in (0, 1))), None)
            lines.append("")
            lines.append(f"Smallest candidate that writes at full size and at 80 % at every corner: {first or 'none'}")

        # Drawn sizes, write time and D pin charge
        table, charge = run_set(text, [("drawn", {})], corners, out, args.jobs, "drawn", loads_text)
        lines += ["", f"Drawn sizes: {', '.join(f'{k} {v:g}' for k, v in drawn.items())}", "",
                  "| corner | D=1 written | D=1 write time (ps) | D=0 written | D=0 write time (ps) | D pin (fF) | strength margin |",
                  "|---|---|---|---|---|---|---|"]

        # Search the least scale of the TG and last driver stage that still writes
        margins = {}
        for corner in corners:
            if not all(table[("drawn", corner, d)][0] for d in (0, 1)):
                margins[corner] = None
                continue

            def writes(scale, tag):
                probe = scaled({group: drawn[group] for group in STRONG}, scale)
                found, _ = run_set(text, [("probe", probe)], [corner], out, args.jobs, f"search_{corner}_{tag}", loads_text)
                return all(found[("probe", corner, d)][0] for d in (0, 1))

            least = least_scale(writes)
            margins[corner] = f"writes at {SEARCH_FLOOR:.0%} too" if least is None else f"writes down to {least:.0%}"

        for corner in corners:
            cells = []
            for d in (1, 0):
                written, time, off = table[("drawn", corner, d)]
                cells += ["yes" if written else f"no ({', '.join(off[:4])})", f"{time:.0f}" if written else "-"]
            vdd = sizing.supply(corner)
            pin = abs(charge[("drawn", corner, 1)]) / vdd * 1e15
            cells.append(f"{pin:.2f}")
            cells.append(margins[corner] or "fails at full size")
            lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    except (sizing.SizingError, spice.SpiceError) as error:
        print(f"write: error: {error}", file=sys.stderr)
        return 1

    report = "\n".join(lines) + "\n"
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.md").write_text(report)
    print(report)
    failed = [corner for corner in corners if margins.get(corner) is None]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
