#!/usr/bin/env python3
# P-DICE contention bench

import argparse
import sys
from itertools import combinations
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from weft import sizing, spice  # noqa: E402
from weft.upset import inject, topology  # noqa: E402

PAPER_PAIRS = [("N1", f"N{k}") for k in range(2, 8)] + [("N2", "N11"), ("N1", "N11")]
STRIKE_S = 2e-9
READ_S = 7e-9
UNTIL_S = 22e-9
NODES = topology.STORAGE + [topology.OUTPUT]
WAVES = [f"v(xdut.{node})" for node in NODES] + ["v(Q)"]


def pairs(which):
    if which == "all":
        return list(combinations(topology.STORAGE, 2))
    classes, _ = topology.symmetry_classes(2)
    chosen = [members[0] for members in classes]
    for pair in PAPER_PAIRS:
        if pair not in chosen:
            chosen.append(pair)
    return chosen


def ratio_width(ratio, wn):
    """The CCE pmos width of a ratio, which must fall on the 5 nm width grid."""
    width = round(ratio * wn / 0.005) * 0.005
    if abs(width - ratio * wn) > 1e-4:
        raise sizing.SizingError(f"ratio {ratio:g} gives Wp = {ratio * wn:.4f} um, off the 5 nm grid; the nearest are {(width - 0.005) / wn:.3f} and {width / wn:.3f}")
    return width


def deck(pair, shared, charge_fc, loads_text=(), until_s=UNTIL_S):
    """One strike on a pair of nodes, 2 ns into hold, read 5 ns later; the run goes on to until_s for the recovery time."""
    if until_s < READ_S:
        raise sizing.SizingError(f"a run that ends at {until_s * 1e9:g} ns cannot be read at {READ_S * 1e9:g} ns")
    held = topology.held_values(shared)
    held_q = 1 - shared
    data = "{vdd}" if held_q else "0"
    lines = [
        f"* P-DICE contention, {' '.join(pair)} struck, shared nodes at {shared}",
        *sizing.bench_lines("0", data),
    ]
    lines += loads_text
    levels = [f"v(xdut.{node})={{{held[node]}*vdd}}" for node in NODES] + [f"v(Q)={{{held_q}*vdd}}"]
    lines.append(".ic " + " ".join(levels))
    lines += inject.strikes(pair, held, charge_fc, STRIKE_S, prefix="xdut.")
    lines.append(f".tran 1p {until_s * 1e9:g}n 0 10p")
    for node in NODES:
        lines.append(f".meas tran pre_{node} find v(xdut.{node}) at={STRIKE_S * 1e9 - 0.1:g}n")
        lines.append(f".meas tran end_{node} find v(xdut.{node}) at={READ_S * 1e9:g}n")
    lines.append(f".meas tran pre_q find v(Q) at={STRIKE_S * 1e9 - 0.1:g}n")
    lines.append(f".meas tran end_q find v(Q) at={READ_S * 1e9:g}n")
    for node in pair:
        extreme = "min" if held[node] else "max"
        lines.append(f".meas tran hit_{node} {extreme} v(xdut.{node}) from={STRIKE_S * 1e9:g}n to={STRIKE_S * 1e9 + 1:g}n")
    return "\n".join(lines) + "\n.end\n", held, held_q


def recovery(held, held_q, vdd):
    """Digest of one run: its figures, and the recovery time after the strike with the node that set it."""
    reference = dict(held) | {"Q": held_q}

    def read(values, columns):
        waves = sizing.node_waves(columns, reference)
        first = next((index for index, moment in enumerate(columns["time"]) if moment >= STRIKE_S), None)
        if first is None:
            raise sizing.SizingError("the waveforms end before the strike")
        waves = {node: wave[first:] for node, wave in waves.items()}
        seconds, nodes = sizing.recovery_time(columns["time"][first:], waves, reference, vdd)
        return values, (None if seconds is None else seconds - STRIKE_S), nodes
    return read


def judge(values, pair, held, held_q, vdd, label):
    """Outcome of one run; a run whose start is wrong stops the bench, and a strike that leaves a node on its side of VDD/2 is not upset."""
    before = {node: values[f"pre_{node.lower()}"] for node in NODES} | {"Q": values["pre_q"]}
    after = {node: values[f"end_{node.lower()}"] for node in NODES} | {"Q": values["end_q"]}
    reference = dict(held) | {"Q": held_q}
    start, off = sizing.classify(before, reference, vdd)
    if start != "recovered":
        raise sizing.SizingError(f"{label}: nodes {', '.join(off)} are not at their held values before the strike")
    missed = [node for node in pair if (values[f"hit_{node.lower()}"] > vdd / 2) == bool(held[node])]
    if missed:
        return "not upset", missed
    return sizing.classify(after, reference, vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/sizing/contention.py", description="Double-node upsets of the P-DICE latch against the CCE width ratio.")
    parser.add_argument("--netlist", default="build/netlist/weft_pdice_lat_1.spice")
    parser.add_argument("--ratios", default="drawn", help="comma-separated Wp:Wn ratios of the CCEs, or drawn")
    parser.add_argument("--corners", default="tt,ss,sf,fs")
    parser.add_argument("--pairs", default="classes", choices=["classes", "all"], help="one pair per DNU class with the paper's pairs, or all 105")
    parser.add_argument("--charge", type=float, default=150.0, help="charge per struck node in fC")
    parser.add_argument("--loads", default="none", help="wiring loads in fF on the schematic, shared=FF,inner=FF, or none")
    parser.add_argument("--until", type=float, default=(UNTIL_S - STRIKE_S) * 1e9, help="ns after the strike that each run goes on for its recovery time")
    parser.add_argument("-j", "--jobs", type=int, default=None)
    parser.add_argument("--out", default="build/sizing/contention")
    args = parser.parse_args(argv)

    try:
        text = sizing.read_netlist(args.netlist)
        wn = sizing.group_width(text, "cce_n")
        drawn = round(sizing.group_width(text, "cce_p") / wn, 3)
        # The drawn ratio is always run, so its margins can be read
        ratios = [] if args.ratios == "drawn" else [float(word) for word in args.ratios.split(",")]
        ratios = sorted(set(ratios) | {drawn})
        corners = sizing.corner_list(args.corners)
        chosen_pairs = pairs(args.pairs)
        loads = sizing.parse_loads(args.loads)
        loads_text = sizing.load_lines(loads, text)
        until_s = STRIKE_S + args.until * 1e-9
        out = Path(args.out)
        (out / "netlists").mkdir(parents=True, exist_ok=True)

        # Write one netlist per ratio
        netlists = {}
        for ratio in ratios:
            path = out / "netlists" / f"ratio_{ratio:g}.spice"
            path.write_text(sizing.resize(text, {"cce_p": ratio_width(ratio, wn)}))
            netlists[ratio] = path

        # Build the runs in a fixed order
        jobs, keys = [], []
        for ratio in ratios:
            for corner in corners:
                for pair in chosen_pairs:
                    for shared in (1, 0):
                        text_deck, held, held_q = deck(pair, shared, args.charge, loads_text, until_s)
                        label = f"ratio {ratio:g} {corner} {'/'.join(pair)} D={1 - shared}"
                        required = [f"{tag}_{node.lower()}" for tag in ("pre", "end") for node in NODES] + ["pre_q", "end_q"]
                        required += [f"hit_{node.lower()}" for node in pair]
                        jobs.append(sizing.Job(label, text_deck, sizing.CORNERS[corner], [netlists[ratio]], required,
                                               waves=tuple(WAVES), digest=recovery(held, held_q, sizing.supply(corner))))
                        keys.append((ratio, corner, pair, shared, held, held_q, label))
        sizing.progress(f"contention: {len(jobs)} runs ({len(ratios)} ratios, {len(corners)} corners, {len(chosen_pairs)} pairs, 2 data values, {args.charge:g} fC per node)")
        results = sizing.run_jobs(jobs, out / "runs", args.jobs)

        # Judge every run
        outcomes, times = {}, {}
        for (ratio, corner, pair, shared, held, held_q, label), (values, seconds, nodes) in zip(keys, results):
            vdd = sizing.supply(corner)
            outcomes[(ratio, corner, pair, 1 - shared)] = judge(values, pair, held, held_q, vdd, label)
            times[(ratio, corner, pair, 1 - shared)] = (seconds, nodes)
    except (sizing.SizingError, spice.SpiceError) as error:
        print(f"contention: error: {error}", file=sys.stderr)
        return 1

    report = render(outcomes, ratios, corners, chosen_pairs, drawn, wn, args, times, loads)
    (out / "report.md").write_text(report)
    print(report)
    if any(outcome == "not upset" for outcome, _ in outcomes.values()):
        print(f"contention: error: some strikes of {args.charge:g} fC did not upset their node, so those pairs were not tested", file=sys.stderr)
        return 1
    return 0


def spoken(corners):
    """Corners as a list in words: tt, or tt and ss, or tt, ss, sf and fs."""
    return corners[0] if len(corners) == 1 else f"{', '.join(corners[:-1])} and {corners[-1]}"


def render(outcomes, ratios, corners, chosen_pairs, drawn, wn, args, times, loads):
    load_note = "no loads added" if not any(loads.values()) else f"{loads['shared']:g} fF on each shared node and {loads['inner']:g} fF on every other storage node"
    lines = [
        f"Contention bench: {len(chosen_pairs)} pairs ({args.pairs}), both data values, {args.charge:g} fC per node, Wn = {wn:g} um, netlist {args.netlist}, {load_note}",
        f"Outcome read {(READ_S - STRIKE_S) * 1e9:g} ns after the strike; recovery time is when the last node, X or Q entered its band for good, followed for {args.until:g} ns",
        "",
        "| ratio | corner | recovered | blocked | flipped | not upset | not recovered (pair, D) |",
        "|---|---|---|---|---|---|---|",
    ]
    passing = {}
    for ratio in ratios:
        for corner in corners:
            rows = [(pair, data, outcomes[(ratio, corner, pair, data)]) for pair in chosen_pairs for data in (0, 1)]
            count = {kind: sum(1 for _, _, (outcome, _) in rows if outcome == kind) for kind in ("recovered", "blocked", "flipped", "not upset")}
            bad = [f"{'/'.join(pair)} D={data} {outcome}" for pair, data, (outcome, _) in rows if outcome != "recovered"]
            passing[(ratio, corner)] = not bad
            shown = ", ".join(bad[:8]) + (f" and {len(bad) - 8} more" if len(bad) > 8 else "")
            lines.append(f"| {ratio:g} | {corner} | {count['recovered']} | {count['blocked']} | {count['flipped']} | {count['not upset']} | {shown or 'none'} |")

    # Window and margins, over every corner that ran and over tt and ss where both ran with others
    lines.append("")
    groups = [corners]
    if {"tt", "ss"} <= set(corners) and len(corners) > 2:
        groups.append(["tt", "ss"])
    for group in groups:
        window = [ratio for ratio in ratios if all(passing[(ratio, corner)] for corner in group)]
        lines.append(f"Ratios that recover every pair at {spoken(group)}: {', '.join(f'{r:g}' for r in window) or 'none'}")
    lines.append("")
    lines.append(f"Drawn ratio {drawn:g}:")
    for corner in corners:
        below = [r for r in ratios if r < drawn and not passing[(r, corner)]]
        above = [r for r in ratios if r > drawn and not passing[(r, corner)]]
        state = "recovers every pair" if passing.get((drawn, corner)) else ("not run" if (drawn, corner) not in passing else "fails")
        low = f"{drawn - max(below):+.2g} to the failing ratio {max(below):g}" if below else "no failing ratio below in the sweep"
        high = f"{min(above) - drawn:+.2g} to the failing ratio {min(above):g}" if above else "no failing ratio above in the sweep"
        lines.append(f"- {corner}: {state}; below: {low}; above: {high}")

    # Recovery times at the drawn ratio
    lines += ["", f"Recovery at the drawn ratio {drawn:g}:", "",
              "| corner | runs | slowest recovery | its pair and D | back later than the read | still wrong at the end |", "|---|---|---|---|---|---|"]
    for corner in corners:
        keys = [(drawn, corner, pair, data) for pair in chosen_pairs for data in (0, 1) if (drawn, corner, pair, data) in times]
        back = [(times[key][0], key) for key in keys if times[key][0] is not None]
        slowest = max(back, default=None)
        late = sum(1 for seconds, _ in back if seconds > READ_S - STRIKE_S)
        shown = (f"{slowest[0] * 1e9:.2f} ns", f"{', '.join(slowest[1][2])} D={slowest[1][3]}") if slowest else ("-", "-")
        lines.append(f"| {corner} | {len(keys)} | {shown[0]} | {shown[1]} | {late} | {len(keys) - len(back)} |")

    # Every run of the drawn ratio that did not recover
    lines += ["", f"Runs at the drawn ratio {drawn:g} that did not recover by the read:", "",
              "| corner | pair | D | outcome | nodes not back at the read | recovery |", "|---|---|---|---|---|---|"]
    missed = [(corner, pair, data, outcomes[(drawn, corner, pair, data)]) for corner in corners for pair in chosen_pairs for data in (0, 1)
              if (drawn, corner, pair, data) in outcomes and outcomes[(drawn, corner, pair, data)][0] != "recovered"]
    for corner, pair, data, (outcome, off) in missed:
        seconds, _ = times[(drawn, corner, pair, data)]
        back = f"{seconds * 1e9:.2f} ns" if seconds is not None else f"still wrong at {args.until:g} ns"
        lines.append(f"| {corner} | {', '.join(pair)} | {data} | {outcome} | {' '.join(off)} | {back} |")
    if not missed:
        lines.append("| none | | | | | |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
