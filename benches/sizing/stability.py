#!/usr/bin/env python3
# P-DICE stability bench

import argparse
import math
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from weft import sizing, spice  # noqa: E402
from weft.upset import topology  # noqa: E402

NODES = topology.STORAGE + [topology.OUTPUT]
WAVES = [f"v(xdut.{node})" for node in NODES] + ["v(Q)"]
LIMIT_NS = 3.0
UNTIL_NS = 20.0
MARGIN = 0.05
GRID = 0.005
WINDOW_CORNERS = ("tt", "ss", "sf", "fs")
SEED_BASE = 1000


def states():
    """Every one-stage-wrong state, then every two-adjacent-stages-wrong state, as (name, stages)."""
    single = [(f"stage {stage}", (stage,)) for stage in range(1, topology.STAGES + 1)]
    double = [(f"stages {stage} and {stage % topology.STAGES + 1}", (stage, stage % topology.STAGES + 1))
              for stage in range(1, topology.STAGES + 1)]
    return single, double


def start_values(stages, shared):
    """Held values of every node, and the start with the nodes of some stages at the wrong value."""
    held = topology.held_values(shared) | {"Q": 1 - shared}
    start = dict(held)
    for stage in stages:
        for node in topology.stage_nodes(stage):
            start[node] = 1 - held[node]
    return held, start


def deck(stages, shared, loads_text, until_ns):
    """Hold mode from a state with whole stages wrong, set with .ic."""
    held, start = start_values(stages, shared)
    data = "{vdd}" if held["Q"] else "0"
    lines = [
        f"* P-DICE stability, stages {' '.join(map(str, stages))} wrong, shared nodes at {shared}",
        *sizing.bench_lines("0", data),
    ]
    lines += loads_text
    levels = [f"v(xdut.{node})={{{start[node]}*vdd}}" for node in NODES] + [f"v(Q)={{{start['Q']}*vdd}}"]
    lines.append(".ic " + " ".join(levels))
    lines.append(f".tran 1p {until_ns:g}n 0 10p")
    return "\n".join(lines) + "\n.end\n", held


def outcome(seconds, limit_ns):
    """recovered within the limit, late after it, or wrong to the end of the run."""
    if seconds is None:
        return "wrong"
    return "recovered" if seconds <= limit_ns * 1e-9 else "late"


def judge(held, vdd):
    """Digest of one run: recovery time and the nodes that set it or stay wrong."""
    def read(values, columns):
        waves = sizing.node_waves(columns, held)
        return sizing.recovery_time(columns["time"], waves, held, vdd)
    return read


def jobs_for(netlist, corner, loads_text, until_ns, chosen, label, seed=1, mismatch=False):
    jobs = []
    for name, stages in chosen:
        for shared in (1, 0):
            body, held = deck(stages, shared, loads_text, until_ns)
            tag = f"{label} {corner} {name} D={1 - shared}" + (f" seed {seed}" if mismatch else "")
            jobs.append(sizing.Job(tag, body, sizing.CORNERS[corner], [netlist], [], waves=tuple(WAVES),
                                   digest=judge(held, sizing.supply(corner)), seed=seed, mismatch=mismatch))
    return jobs


def passes(results, limit_ns):
    return all(outcome(seconds, limit_ns) == "recovered" for seconds, _ in results)


# Window search

def on_grid(width):
    return round(round(width / GRID) * GRID, 3)


class Searcher:
    """Runs every pending width test of several searches in one batch, so that the pool stays full."""

    def __init__(self, make_netlist, loads_text, until_ns, limit_ns, out, workers):
        self.make_netlist = make_netlist
        self.loads_text = loads_text
        self.until_ns = until_ns
        self.limit_ns = limit_ns
        self.out = out
        self.workers = workers
        self.runs = 0
        self.batches = 0

    def test(self, requests):
        """requests: (corner, width, seed or None); returns pass or fail for each."""
        single, _ = states()
        jobs, spans = [], []
        for corner, width, seed in requests:
            netlist = self.make_netlist(width)
            batch = jobs_for(netlist, corner, self.loads_text, self.until_ns, single, f"W {width:g}",
                             seed=seed or 1, mismatch=seed is not None)
            spans.append((len(jobs), len(jobs) + len(batch)))
            jobs += batch
        self.batches += 1
        results = sizing.run_jobs(jobs, self.out / "runs", self.workers)
        self.runs += len(jobs)
        return [passes(results[start:end], self.limit_ns) for start, end in spans]


def search_edges(searcher, searches, centre, low, high):
    """Window edges around a passing centre, every search side by side.

    searches holds (corner, seed or None, side) with side low or high.
    Returns {search: (passing width, failing width)}; a centre that fails
    gives (None, centre), and an end of the range that passes gives
    (end, None).
    """
    ends = {"low": low, "high": high}
    subjects = sorted({(corner, seed) for corner, seed, _ in searches}, key=str)
    requests = [(corner, centre, seed) for corner, seed in subjects] + [(corner, ends[side], seed) for corner, seed, side in searches]
    found = searcher.test(requests)
    centre_ok = dict(zip(subjects, found[:len(subjects)]))
    end_ok = dict(zip(searches, found[len(subjects):]))
    edges, active = {}, {}
    for search in searches:
        corner, seed, side = search
        if not centre_ok[(corner, seed)]:
            edges[search] = (None, centre)
        elif end_ok[search]:
            edges[search] = (ends[side], None)
        else:
            active[search] = (centre, ends[side])

    # Bisect every open search one step per batch
    limit = math.ceil(math.log2(max(high - low, GRID) / GRID)) + 2
    for _ in range(limit):
        if not active:
            break
        keys = list(active)
        middles = [on_grid(sum(active[key]) / 2) for key in keys]
        results = searcher.test([(key[0], middle, key[1]) for key, middle in zip(keys, middles)])
        for key, middle, ok in zip(keys, middles, results):
            passing, failing = active[key]
            passing, failing = (middle, failing) if ok else (passing, middle)
            if on_grid((passing + failing) / 2) in (passing, failing):
                edges[key] = (passing, failing)
                del active[key]
            else:
                active[key] = (passing, failing)
    if active:
        raise sizing.SizingError(f"the window search did not close within {limit} steps: {sorted(active, key=str)}")
    return edges


def margins(edges, corners, centre):
    """Width margin of the centre below and above, as shares of the centre, over some corners."""
    lows = [edges[(corner, None, "low")] for corner in corners]
    highs = [edges[(corner, None, "high")] for corner in corners]
    if any(passing is None for passing, _ in lows + highs):
        return None, None
    lowest = max(passing for passing, _ in lows)
    highest = min(passing for passing, _ in highs)
    return (centre - lowest) / centre, (highest - centre) / centre


def binding(edges, corners):
    """The corner that sets the lower edge of the window and the one that sets the upper edge."""
    low = max(corners, key=lambda corner: (edges[(corner, None, "low")][0], corner))
    high = min(corners, key=lambda corner: (edges[(corner, None, "high")][0], corner))
    return low, high


def short(margin):
    """Whether a width margin falls under the required share.

    A margin of exactly 5 % can come out a few ulp under it from the
    subtraction, so the comparison allows for rounding at 1e-9 of the limit.
    """
    return margin < MARGIN * (1 - 1e-9)


def window_verdict(edges, corners, centre):
    """Report lines and failures of the window over the specification corners and of the cold corner."""
    lines, failures = [], []
    window = [corner for corner in corners if corner in WINDOW_CORNERS]
    if not window:
        raise sizing.SizingError(f"the window needs at least one of {', '.join(WINDOW_CORNERS)}")
    if missing := [f"{corner} {side}" for corner in corners for side in ("low", "high") if (corner, None, side) not in edges]:
        raise sizing.SizingError(f"no window edge at {', '.join(missing)}")
    below, above = margins(edges, window, centre)
    if below is None:
        lines.append(f"No window around {centre:g} um at {', '.join(window)}")
        failures.append(f"no window around {centre:g} um at {', '.join(window)}")
    else:
        lines.append(f"Margin of {centre:g} um over {', '.join(window)}: {below:.2%} below and {above:.2%} above (at least {MARGIN:.0%} each)")
        low_corner, high_corner = binding(edges, window)
        for side, margin, corner in (("below", below, low_corner), ("above", above, high_corner)):
            if short(margin):
                failures.append(f"margin {side} {margin:.2%} at {corner}, under {MARGIN:.0%}")

    # Judge the cold corner on its own
    if "cold" in corners:
        cold_below, cold_above = margins(edges, ["cold"], centre)
        if cold_below is None:
            lines.append(f"Margin at tt and -40 C: {centre:g} um fails")
            failures.append(f"{centre:g} um fails at tt and -40 C")
        else:
            lines.append(f"Margin at tt and -40 C: {cold_below:.2%} below and {cold_above:.2%} above")
    return lines, failures


def mismatch_verdict(failing_centre, samples, low_corner, high_corner):
    """Failures of the mismatch samples in which the centre itself fails at a corner that bounds the window."""
    failures = []
    for side, corner in (("low", low_corner), ("high", high_corner)):
        count = failing_centre[side]
        if count:
            edge = "lower" if side == "low" else "upper"
            failures.append(f"the centre fails in {count} of {samples} mismatch samples at {corner} ({edge} edge)")
    return failures


def sigma_margin(centre, edge_widths, side):
    """Distance from the centre to the mean edge in standard deviations of the edge."""
    if len(edge_widths) < 2:
        raise sizing.SizingError("the margin in sigma needs at least two samples")
    mean = statistics.fmean(edge_widths)
    spread = statistics.stdev(edge_widths)
    distance = centre - mean if side == "low" else mean - centre
    if spread == 0:
        return mean, spread, math.inf if distance > 0 else -math.inf
    return mean, spread, distance / spread


# Report

def fmt_time(seconds):
    return f"{seconds * 1e9:.2f} ns" if seconds is not None else "-"


def check_table(results, keys, limit_ns, until_ns):
    lines = ["| corner | state | D | outcome | recovery | last node, or nodes still wrong |", "|---|---|---|---|---|---|"]
    for (corner, name, data), (seconds, nodes) in zip(keys, results):
        kind = outcome(seconds, limit_ns)
        shown = nodes if isinstance(nodes, str) else " ".join(nodes or [])
        time_text = fmt_time(seconds) if seconds is not None else f"wrong at {until_ns:g} ns"
        lines.append(f"| {corner} | {name} | {data} | {kind} | {time_text} | {shown} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/sizing/stability.py", description="Whole DICE stages of the P-DICE latch set wrong in hold, and whether the ring brings them back.")
    parser.add_argument("--netlist", default="build/netlist/weft_pdice_lat_1.spice")
    parser.add_argument("--corners", default="tt,ss,sf,fs,cold")
    parser.add_argument("--loads", default=f"shared={sizing.SHARED_LOAD_FF:g},inner={sizing.INNER_LOAD_FF:g}",
                        help="wiring loads in fF on the shared and on all other storage nodes, or none for an extracted netlist")
    parser.add_argument("--widths", default="", help="group=um,... set before the run, for example cce_n=0.2")
    parser.add_argument("--lengths", default="", help="group=um,... gate lengths set before the run, for example cce_p=0.3,cce_n=0.3")
    parser.add_argument("--sweep", default=None, help="a device group whose window edges in width are searched, for example cce_p")
    parser.add_argument("--range", default="0.15,2.0", help="low,high widths in um that bound the window search")
    parser.add_argument("--mismatch", type=int, default=0, help="samples of the kit's mismatch models at the two corners that bound the window")
    parser.add_argument("--limit", type=float, default=LIMIT_NS, help="recovery time in ns that a state must meet")
    parser.add_argument("--until", type=float, default=UNTIL_NS, help="length of each run in ns")
    parser.add_argument("-j", "--jobs", type=int, default=None)
    parser.add_argument("--out", default="build/sizing/stability")
    args = parser.parse_args(argv)
    lines = []
    failures = []

    try:
        source = sizing.read_netlist(args.netlist)
        corners = sizing.corner_list(args.corners)
        loads = sizing.parse_loads(args.loads)
        loads_text = sizing.load_lines(loads, source)
        widths = parse_sizes(args.widths)
        lengths = parse_sizes(args.lengths)
        if args.until <= args.limit:
            raise sizing.SizingError(f"runs of {args.until:g} ns cannot show a recovery time limit of {args.limit:g} ns")
        if args.mismatch and not args.sweep:
            raise sizing.SizingError("--mismatch needs --sweep, because it samples the window edges")
        if args.mismatch == 1:
            raise sizing.SizingError("--mismatch needs at least two samples")
        out = Path(args.out)
        (out / "netlists").mkdir(parents=True, exist_ok=True)
        base = sizing.resize(source, widths, lengths=lengths) if widths or lengths else source
        base_path = out / "netlists" / "base.spice"
        base_path.write_text(base)
        sizes = {group: sizing.group_width(base, group) for group in sizing.SUBGROUPS}
        gate_lengths = {group: sizing.group_length(base, group) for group in ("cce_p", "cce_n")}
        shown = ", ".join(f"{group} {sizes[group]:g}" for group in sizing.SUBGROUPS)
        load_note = "none added" if not any(loads.values()) else f"{loads['shared']:g} fF on N1 N3 N5 N7 N9, {loads['inner']:g} fF on every other storage node"
        lines += [f"Stability bench on {args.netlist}: CCE widths {shown} um, gate lengths p {gate_lengths['cce_p']:g} and n {gate_lengths['cce_n']:g} um, loads {load_note}",
                  f"Hold mode from .ic, runs of {args.until:g} ns, a state passes when every storage node, X and Q are within 10 % of VDD of their held value by {args.limit:g} ns and stay there", ""]

        if not args.sweep:
            single, double = states()
            jobs, keys = [], []
            for corner in corners:
                for chosen in (single, double):
                    jobs += jobs_for(base_path, corner, loads_text, args.until, chosen, "check")
                    keys += [(corner, name, 1 - shared) for name, _ in chosen for shared in (1, 0)]
            sizing.progress(f"stability: {len(jobs)} runs ({len(corners)} corners, {len(single)} one-stage and {len(double)} two-stage states, 2 data values)")
            results = sizing.run_jobs(jobs, out / "runs", args.jobs)
            single_names = {name for name, _ in single}
            one = [(key, result) for key, result in zip(keys, results) if key[1] in single_names]
            two = [(key, result) for key, result in zip(keys, results) if key[1] not in single_names]
            lines += ["One stage wrong:", ""] + check_table([r for _, r in one], [k for k, _ in one], args.limit, args.until)
            lines += ["", "Two adjacent stages wrong, for the record:", ""] + check_table([r for _, r in two], [k for k, _ in two], args.limit, args.until)
            lines += ["", "| corner | one-stage states back by the limit | slowest recovery | two-stage states back by the end |", "|---|---|---|---|"]
            for corner in corners:
                mine = [result for key, result in one if key[0] == corner]
                back = sum(1 for seconds, _ in mine if outcome(seconds, args.limit) == "recovered")
                times = [seconds for seconds, _ in mine if seconds is not None]
                slowest = "never, some stay wrong" if len(times) < len(mine) else fmt_time(max(times))
                pairs = [result for key, result in two if key[0] == corner]
                lines.append(f"| {corner} | {back} of {len(mine)} | {slowest} | {sum(1 for seconds, _ in pairs if seconds is not None)} of {len(pairs)} |")
                failures += [f"{key[0]} {key[1]} D={key[2]}" for key, (seconds, _) in one
                             if key[0] == corner and outcome(seconds, args.limit) != "recovered"]
        else:
            group = args.sweep
            if group not in sizing.GROUPS and group not in sizing.SUBGROUPS:
                raise sizing.SizingError(f"unknown device group {group}")
            window = [corner for corner in corners if corner in WINDOW_CORNERS]
            if not window:
                raise sizing.SizingError(f"the window search needs at least one of {', '.join(WINDOW_CORNERS)}")
            low, high = (float(word) for word in args.range.split(","))
            centre = sizing.group_width(base, group)
            if not low < centre < high:
                raise sizing.SizingError(f"the width {centre:g} um of {group} is not inside the range {low:g} to {high:g} um")
            cache = {}

            def make_netlist(width):
                if width not in cache:
                    path = out / "netlists" / f"{group}_{width:.3f}.spice"
                    path.write_text(sizing.resize(base, {group: width}))
                    cache[width] = path
                return cache[width]

            searcher = Searcher(make_netlist, loads_text, args.until, args.limit, out, args.jobs)
            sizing.progress(f"stability: window of {group} around {centre:g} um between {low:g} and {high:g} um at {', '.join(corners)}")
            edges = search_edges(searcher, [(corner, None, side) for corner in corners for side in ("low", "high")], centre, low, high)
            lines += [f"Window of {group} in width, every one-stage-wrong state back by {args.limit:g} ns:", "",
                      "| corner | lowest passing (um) | highest passing (um) | margin below | margin above |", "|---|---|---|---|---|"]
            for corner in corners:
                below, above = margins(edges, [corner], centre)
                cells = []
                for side in ("low", "high"):
                    passing, failing = edges[(corner, None, side)]
                    if passing is None:
                        cells.append("centre fails")
                    elif failing is None:
                        cells.append(f"{passing:g} (end of range)")
                    else:
                        cells.append(f"{passing:g}")
                shown = [f"{value:.1%}" if value is not None else "-" for value in (below, above)]
                lines.append(f"| {corner} | {cells[0]} | {cells[1]} | {shown[0]} | {shown[1]} |")
            verdict, found = window_verdict(edges, corners, centre)
            lines += [""] + verdict
            failures += found
            below, _ = margins(edges, window, centre)

            # Mismatch samples at the corners that bound the window
            if args.mismatch and below is not None:
                low_corner, high_corner = binding(edges, window)
                lines += ["", f"Mismatch: {args.mismatch} samples of the kit's mismatch models (seeds {SEED_BASE + 1} to {SEED_BASE + args.mismatch}), the lower edge at {low_corner} and the upper edge at {high_corner}", "",
                          "| seed | lower edge at " + low_corner + " (um) | upper edge at " + high_corner + " (um) |", "|---|---|---|"]
                sampled = {"low": [], "high": []}
                failing_centre = {"low": 0, "high": 0}
                seeds = [SEED_BASE + sample for sample in range(1, args.mismatch + 1)]
                searches = [(low_corner, seed, "low") for seed in seeds] + [(high_corner, seed, "high") for seed in seeds]
                sizing.progress(f"stability: {len(searches)} edge searches over {args.mismatch} mismatch samples")
                found = search_edges(searcher, searches, centre, low, high)
                for seed in seeds:
                    cells = []
                    for side, corner in (("low", low_corner), ("high", high_corner)):
                        passing, failing = found[(corner, seed, side)]
                        if passing is None:
                            failing_centre[side] += 1
                            cells.append("centre fails")
                        elif failing is None:
                            cells.append(f"beyond {passing:g}")
                        else:
                            edge = (passing + failing) / 2
                            sampled[side].append(edge)
                            cells.append(f"{edge:.4f}")
                    lines.append(f"| {seed} | {cells[0]} | {cells[1]} |")
                lines.append("")
                failures += mismatch_verdict(failing_centre, args.mismatch, low_corner, high_corner)
                for side, corner in (("low", low_corner), ("high", high_corner)):
                    edge = "Lower" if side == "low" else "Upper"
                    if len(sampled[side]) < 2:
                        lines.append(f"{edge} edge at {corner}: {len(sampled[side])} samples found an edge, too few for a sigma; "
                                     f"the centre failed in {failing_centre[side]} of {args.mismatch} samples")
                        failures.append(f"{edge.lower()} edge at {corner} found in {len(sampled[side])} of {args.mismatch} mismatch samples, too few for a sigma")
                        continue
                    mean, spread, sigmas = sigma_margin(centre, sampled[side], side)
                    lines.append(f"{edge} edge at {corner}: mean {mean:.4f} um, sigma {spread:.4f} um over {len(sampled[side])} samples, "
                                 f"centre {sigmas:.1f} sigma inside; the centre failed in {failing_centre[side]} of {args.mismatch} samples")
            lines += ["", f"Runs: {searcher.runs} in {searcher.batches} batches"]
    except (sizing.SizingError, spice.SpiceError, ValueError) as error:
        print(f"stability: error: {error}", file=sys.stderr)
        return 1

    lines += ["", "Failures: " + ("; ".join(failures) if failures else "none")]
    report = "\n".join(lines) + "\n"
    (out / "report.md").write_text(report)
    print(report)
    return 1 if failures else 0


def parse_sizes(text):
    """group=um pairs from a comma-separated list."""
    sizes = {}
    for item in filter(None, text.split(",")):
        group, _, value = item.partition("=")
        if group not in sizing.GROUPS and group not in sizing.SUBGROUPS:
            raise sizing.SizingError(f"unknown device group {group}")
        try:
            sizes[group] = float(value)
        except ValueError:
            raise sizing.SizingError(f"cannot read the size '{item}'") from None
    return sizes


if __name__ == "__main__":
    sys.exit(main())
