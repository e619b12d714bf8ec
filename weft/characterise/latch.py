# Latch characterisation

import dataclasses
import math
import os

from weft import sizing, spice
from weft.characterise.cell import CharacteriseError
from weft.characterise.tables import (LAST_READ_NS, LEAKAGE_NS, QUIET_NS, SETTLE_NS, SLEW_HIGH, SLEW_LOW, STEP,
                                      TEMPLATES, TRTOL, Run, capacitances, number, ports, progress, ramp_ns, run_all,
                                      settled)

# Constraint grid: the kit's first, second and last constraint slews
CONSTRAINT_POINTS = (0, 1, -1)

# Searches
BRACKET_PS = 32
WIDENINGS = 6
RESOLUTION_PS = 1
START_PS = {"setup": 100, "hold": 0, "width": 200}
RESERVE = 4

# Pass rule
PUSHOUT = 0.10
HOLD_AFTER_NS = 2.0
BAND = 0.10
LEAD_NS = 0.5


def constraint_slews(kit_constraint):
    return [kit_constraint[index] for index in CONSTRAINT_POINTS]


# Node values

def node_values(cell, data):
    """The value of Q and of every storage node when the latch holds data."""
    values = {node: data if value == "D" else 1 - data for node, value in cell.latch["storage"].items()}
    return values


def initial_conditions(cell, copy, data, vdd_text="{vdd}"):
    """An .ic line that sets a copy's storage nodes to hold data."""
    return " ".join(f"v(x{copy}.{node.lower()})={'{vdd}' if value else '0'}"
                    for node, value in node_values(cell, data).items())


def held(final, expected, vdd):
    """Whether every node stands within the band of its rail."""
    return all(abs(final[node] - value * vdd) <= BAND * vdd for node, value in expected.items())


# Delay tables

def data_runs(cell, slews, loads):
    """D to Q while the enable is high, one run per slew with a copy per load, as the combinational arcs."""
    enable, data = cell.latch["enable"], cell.latch["data_in"]
    output = cell.outputs[0]
    runs = []
    for slew_index, slew in enumerate(slews):
        ramp = ramp_ns(slew)
        rise = 1.0
        fall = rise + ramp + SETTLE_NS
        stop = fall + ramp + SETTLE_NS
        copies = []
        for load_index, load in enumerate(loads):
            nets = {enable: "high", data: "in", output: f"out{len(copies)}"}
            copies.append({"index": len(copies), "ports": ports(cell, nets), "load": number(load), "sensitised": True,
                           "side": {enable: 1}, "load_index": load_index})
        deck = TEMPLATES.get_template("arc.sp.j2").render(
            cell=cell.name, pin=data, output=output, side_text=f"{enable} high", slew=number(slew), ramp=number(ramp),
            rise_at=number(rise), fall_at=number(fall), stop=number(stop), step=STEP, last=number(stop - LAST_READ_NS),
            trtol=TRTOL, quiet_from=number(QUIET_NS), copies=copies, first="rise", second="fall",
            low_first=SLEW_LOW, high_first=SLEW_HIGH, low_second=SLEW_HIGH, high_second=SLEW_LOW)
        required = [f"{name}_{order}_{copy['index']}" for copy in copies for name in ("delay", "slew", "settled")
                    for order in ("first", "second")]
        required += [f"{name}_{copy['index']}" for copy in copies for name in ("quiet", "charge_first", "charge_second")]
        runs.append(Run("data", f"{cell.name} {data} to {output} with {enable} high, slew {number(slew)} ns", deck, required,
                        stop, {"slew_index": slew_index, "copies": copies, "window": (fall - rise, stop - fall)}))
    return runs


def clock_runs(cell, slews, loads):
    """Enable to Q on the opening edge, one run per slew with a copy per load.

    Each switching copy holds the inverse of D until the enable opens; the
    passive copies hold D itself, for the enable's energy with D steady.
    """
    enable, data = cell.latch["enable"], cell.latch["data_in"]
    output = cell.outputs[0]
    runs = []
    for slew_index, slew in enumerate(slews):
        ramp = ramp_ns(slew)
        open_first = 1.0
        close_first = open_first + ramp + SETTLE_NS
        data_change = close_first + ramp + 1.0
        open_second = data_change + 1.0
        stop = open_second + ramp + SETTLE_NS
        copies = []
        for load_index, load in enumerate(loads):
            index = len(copies)
            nets = {enable: "ck", data: "data", output: f"out{index}"}
            copies.append({"index": index, "ports": ports(cell, nets), "load": number(load), "sensitised": True,
                           "load_index": load_index, "ic": initial_conditions(cell, index, 0)})
        for value in (0, 1):
            index = len(copies)
            nets = {enable: "ck", data: "high" if value else "low", output: f"out{index}"}
            copies.append({"index": index, "ports": ports(cell, nets), "load": number(loads[0]), "sensitised": False,
                           "load_index": 0, "ic": initial_conditions(cell, index, value), "data": value})
        deck = TEMPLATES.get_template("clock.sp.j2").render(
            cell=cell.name, clock=enable, output=output, slew=number(slew), ramp=number(ramp),
            open_first=number(open_first), close_first=number(close_first), data_change=number(data_change),
            data_change_end=number(data_change + 0.05), open_second=number(open_second), stop=number(stop),
            last=number(stop - LAST_READ_NS), step=STEP, trtol=TRTOL, quiet_from=number(QUIET_NS), copies=copies,
            low=SLEW_LOW, high=SLEW_HIGH)
        required = []
        for copy in copies:
            index = copy["index"]
            if copy["sensitised"]:
                required += [f"{name}_{order}_{index}" for name in ("delay", "slew", "settled") for order in ("first", "second")]
            required += [f"{name}_{index}" for name in ("quiet", "charge_first", "charge_close", "charge_second")]
        runs.append(Run("clock", f"{cell.name} {enable} to {output}, slew {number(slew)} ns", deck, required, stop,
                        {"slew_index": slew_index, "copies": copies,
                         "window": (close_first - open_first, data_change - close_first, stop - open_second)}))
    return runs


def delay_tables(runs, results, kind, slews, loads, vdd):
    """Delay, slew and energy tables of the D or enable arc, indexed [slew][load], the first edge being Q rising."""
    tables = {name: {edge: [[None] * len(loads) for _ in slews] for edge in ("rise", "fall")}
              for name in ("delay", "slew", "energy")}
    passive = {}
    for run, values in zip(runs, results):
        if run.kind != kind:
            continue
        slew_index = run.meta["slew_index"]
        windows = run.meta["window"]
        for copy in run.meta["copies"]:
            index = copy["index"]
            quiet = values[f"quiet_{index}"]

            # Supply energy of each window less leakage
            def energy(name, window):
                return -(values[f"{name}_{index}"] - quiet * window * 1e-9) * vdd * 1e12

            if not copy["sensitised"]:
                passive[(copy["data"], slew_index)] = (energy("charge_first", windows[0]), energy("charge_close", windows[1]))
                continue
            load = loads[copy["load_index"]]
            settled(values[f"settled_first_{index}"], 1, vdd, run.label)
            settled(values[f"settled_second_{index}"], 0, vdd, run.label)
            point = (slew_index, copy["load_index"])
            tables["delay"]["rise"][point[0]][point[1]] = values[f"delay_first_{index}"] * 1e9
            tables["delay"]["fall"][point[0]][point[1]] = values[f"delay_second_{index}"] * 1e9
            tables["slew"]["rise"][point[0]][point[1]] = values[f"slew_first_{index}"] * 1e9
            tables["slew"]["fall"][point[0]][point[1]] = values[f"slew_second_{index}"] * 1e9
            second_window = windows[-1]
            tables["energy"]["rise"][point[0]][point[1]] = energy("charge_first", windows[0]) - load * vdd * vdd
            tables["energy"]["fall"][point[0]][point[1]] = energy("charge_second", second_window)
    for name, edges in tables.items():
        for edge, rows in edges.items():
            if any(value is None for row in rows for value in row):
                raise CharacteriseError(f"{kind} {name} table of Q {edge} is missing a point")
    return tables, passive


# Searches

@dataclasses.dataclass
class Search:
    """The least passing value of one constraint at one grid point, in ps, by bracket and bisection.

    Larger values pass. The bracket is centred on the result of the point
    before it in the fixed order, or on a start value for the first point.
    """
    kind: str
    edge: str
    data_slew: int
    clock_slew: int
    after: object = None
    terms: tuple = ()
    low: int = None
    high: int = None
    width: int = BRACKET_PS
    widenings: int = 0
    known: dict = dataclasses.field(default_factory=dict)
    result: int = None
    runs: int = 0
    floor: int = None

    @property
    def name(self):
        return f"{self.kind} of {self.edge} at slews {self.data_slew}, {self.clock_slew}"

    def ready(self):
        before = [self.after] if self.after is not None else [search for _, search in self.terms]
        return self.result is None and all(search.result is not None for search in before)

    def centre(self):
        """The bracket's centre: the point before, a sum of earlier results, or the start value."""
        if self.after is not None:
            return self.after.result
        if self.terms:
            return sum(sign * search.result for sign, search in self.terms)
        return START_PS[self.kind]

    def trials(self):
        """Values to run next, the two ends first and then one at a time."""
        if self.low is None:
            centre = self.centre()
            # A pulse cannot be shorter than the enable's ramp, so its search starts there at the least
            if self.floor is not None:
                centre = max(centre, self.floor + BRACKET_PS // 2)
            self.low, self.high = centre - BRACKET_PS // 2, centre + BRACKET_PS // 2
        return [value for value in (self.low, self.high) if value not in self.known] or [self.middle()]

    def middle(self):
        return (self.low + self.high) // 2

    def feed(self, outcomes):
        self.known.update(outcomes)
        self.runs += len(outcomes)
        if self.low not in self.known or self.high not in self.known:
            return
        low, high = self.known[self.low], self.known[self.high]
        if low and not high:
            raise CharacteriseError(f"{self.name}: {self.low} ps passes and {self.high} ps fails, so the rule is not monotonic here")

        # Widen by doubling until one end fails and the other passes
        if low == high:
            if self.widenings == WIDENINGS:
                raise CharacteriseError(f"{self.name}: no {'failing' if low else 'passing'} end within "
                                        f"{WIDENINGS} widenings of the bracket ({self.low} to {self.high} ps)")
            self.widenings += 1
            if low:
                self.high, self.low = self.low, self.low - self.width
            else:
                self.low, self.high = self.high, self.high + self.width
            self.width *= 2
            return

        # Bisect to the resolution
        if self.high - self.low <= RESOLUTION_PS:
            self.result = self.high
            return
        middle = self.middle()
        if middle in self.known:
            if self.known[middle]:
                self.high = middle
            else:
                self.low = middle
            self.feed({})


def searches(data_slews, clock_slews):
    """Every search in the fixed order, each from results earlier in that order.

    The first setup point starts from the start value, and the first hold
    point from the inverse of it, since data that moves just before the close
    is captured and just after it is not. Points along the first data slew
    and the first clock slew start from the point before them, a hold point
    shifted against the setup as its own setup moved. Every other point
    starts from the sum of the points of its row and column less the first
    point. Pulse widths start from the clock slew before.
    """
    found = []
    grids = {}
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            for data_index in range(len(data_slews)):
                for clock_index in range(len(clock_slews)):
                    search = Search(kind, edge, data_index, clock_index)
                    mine = {key[2:]: value for key, value in grids.items() if key[:2] == (kind, edge)}
                    before = (data_index - 1, 0) if data_index else (0, clock_index - 1)
                    if data_index and clock_index:
                        search.terms = ((1, mine[(data_index, 0)]), (1, mine[(0, clock_index)]), (-1, mine[(0, 0)]))
                    elif kind == "setup" and (data_index or clock_index):
                        search.after = mine[before]
                    elif kind == "hold":
                        setups = {key[2:]: value for key, value in grids.items() if key[:2] == ("setup", edge)}
                        if data_index or clock_index:
                            search.terms = ((1, mine[before]), (-1, setups[(data_index, clock_index)]),
                                            (1, setups[before]))
                        else:
                            search.terms = ((-1, setups[(0, 0)]),)
                    grids[(kind, edge, data_index, clock_index)] = search
                    found.append(search)
    for edge in ("rise", "fall"):
        before = None
        for clock_index in range(len(clock_slews)):
            before = Search("width", edge, 0, clock_index, after=before)
            found.append(before)
    return found


# Trial decks

NOMINAL_PS = 3000

# Most trials that share one ngspice process
BATCH = 8


def pwl(points):
    """A PWL source's points from (ns, level) pairs, the levels 0 or 1 of VDD."""
    return " ".join(f"{number(time)}n {'{vdd}' if level else '0'}" for time, level in points)


def trial(cell, search, value_ps, data_slews, clock_slews):
    """One trial of a search as a copy for a run: its sources, its title and the node values it must end with."""
    enable = cell.latch["enable"]
    value = value_ps * 1e-3
    clock_slew = clock_slews[search.clock_slew]
    clock_ramp = ramp_ns(clock_slew)
    new = 1 if search.edge == "rise" else 0
    stored = None

    if search.kind in ("setup", "hold"):
        data_slew = data_slews[search.data_slew]
        data_ramp = ramp_ns(data_slew)
        old = 1 - new
        # Both edges start after the lead, the earlier of them right at its end
        if search.kind == "setup":
            # Data moves to the new value before the enable closes
            close_mid = LEAD_NS + max(value + data_ramp / 2, clock_ramp / 2)
            data_mid = close_mid - value
            cause, expected = "data", new
        else:
            # Data moves away from the captured value after the enable closes
            close_mid = LEAD_NS + max(-value + data_ramp / 2, clock_ramp / 2)
            data_mid = close_mid + value
            cause, expected = "ck", old
        data_points = [(0, old), (data_mid - data_ramp / 2, old), (data_mid + data_ramp / 2, new)]
        clock_points = [(0, 1), (close_mid - clock_ramp / 2, 1), (close_mid + clock_ramp / 2, 0)]
        title = (f"{search.kind} of D {search.edge} at {value_ps} ps, D slew {number(data_slew)} ns, "
                 f"{enable} slew {number(clock_slew)} ns")
    else:
        # The enable opens on the inverse of D and closes after the pulse
        open_mid = LEAD_NS + clock_ramp
        close_mid = open_mid + value
        data_points = [(0, new)]
        clock_points = [(0, 0), (open_mid - clock_ramp / 2, 0), (open_mid + clock_ramp / 2, 1),
                        (close_mid - clock_ramp / 2, 1), (close_mid + clock_ramp / 2, 0)]
        stored = 1 - new
        cause, expected = "ck", new
        title = f"{enable} high for {value_ps} ps with D at {new}, {enable} slew {number(clock_slew)} ns"
    expected_nodes = {node.lower(): level for node, level in node_values(cell, expected).items()} | {"out": expected}
    return {"search": search, "value": value_ps, "title": title, "data_points": data_points,
            "clock_points": clock_points, "stored": stored, "cause": cause, "expected": expected_nodes,
            "read_at": close_mid + clock_ramp / 2 + HOLD_AFTER_NS}


def vector(points, vdd):
    """A PWL source's points as numbers, for alter."""
    return " ".join(f"{time * 1e-9:.6g} {level * vdd:.6g}" for time, level in points)


def trial_runs(cell, trials, load, vdd, kind="trial", workers=1):
    """Runs of trials, one analysis after another in one ngspice process, spread over the workers.

    Trials that start from a stored value share a run only with trials that
    start from the same one, since the value is set by .ic for the whole run.
    Each analysis starts from its own operating point, so a trial gives the
    same figures whichever trials share its run, and the split may follow
    the number of workers (tests/test_latch_rule.py compares them).
    """
    enable, data = cell.latch["enable"], cell.latch["data_in"]
    output = cell.outputs[0]
    nodes = [node.lower() for node in cell.latch["storage"]]
    groups = {}
    for entry in trials:
        groups.setdefault(entry["stored"], []).append(entry)
    runs = []
    for stored, members in groups.items():
        size = max(1, min(BATCH, math.ceil(len(members) / max(1, workers))))
        for start in range(0, len(members), size):
            batch = []
            for index, entry in enumerate(members[start:start + size]):
                batch.append(dict(entry, index=index, stop=number(entry["read_at"] + 0.1), read_at=number(entry["read_at"]),
                                  data_vector=vector(entry["data_points"], vdd),
                                  clock_vector=vector(entry["clock_points"], vdd)))
            title = batch[0]["title"] + (f" and {len(batch) - 1} more" if len(batch) > 1 else "")
            deck = TEMPLATES.get_template("trial.sp.j2").render(
                cell=cell.name, title=title, first={"data_points": pwl(batch[0]["data_points"]),
                                                    "clock_points": pwl(batch[0]["clock_points"])},
                ports=ports(cell, {enable: "ck", data: "data", output: "out"}), load=number(load),
                ic=initial_conditions(cell, 0, stored) if stored is not None else "", trtol=TRTOL, trials=batch,
                nodes=nodes, step=STEP, half=number(vdd / 2))
            required = [f"{name}_{entry['index']}" for entry in batch
                        for name in [f"final_{node}" for node in nodes] + ["final_out", "cause"]]
            if kind == "nominal":
                required += [f"effect_{entry['index']}" for entry in batch]
            runs.append(Run(kind, f"{cell.name} {title}", deck, required,
                            sum(entry["read_at"] + 0.1 for entry in members[start:start + size]), {"copies": batch}))
    return runs


def nominal_runs(cell, data_slews, clock_slews, load, vdd, workers=1):
    """D to Q with the enable open long before it closes, and the enable to Q with a long pulse, for the pushout rule."""
    trials = []
    for edge in ("rise", "fall"):
        for index in range(len(data_slews)):
            entry = trial(cell, Search("setup", edge, index, 0), NOMINAL_PS, data_slews, clock_slews)
            trials.append(entry | {"key": ("setup", edge, index)})
        for index in range(len(clock_slews)):
            entry = trial(cell, Search("width", edge, 0, index), NOMINAL_PS, data_slews, clock_slews)
            trials.append(entry | {"key": ("width", edge, index)})
    return trial_runs(cell, trials, load, vdd, kind="nominal", workers=workers)


def nominal_delays(runs, results):
    found = {}
    for run, values in zip(runs, results):
        if run.kind != "nominal":
            continue
        for entry in run.meta["copies"]:
            index = entry["index"]
            found[entry["key"]] = values[f"effect_{index}"] - values[f"cause_{index}"]
    return found


def judge(entry, values, nominal, vdd):
    """Whether a trial passes: the output moves in time where it should, and every node holds 2 ns after the close."""
    index = entry["index"]
    final = {name: values[f"final_{name}_{index}"] for name in entry["expected"]}
    if not held(final, entry["expected"], vdd):
        return False
    # Data that moves while the enable is still open must not carry Q across VDD/2 either
    if entry["search"].kind == "hold":
        return values.get(f"effect_{index}") is None
    effect = values.get(f"effect_{index}")
    if effect is None:
        return False
    return effect - values[f"cause_{index}"] <= (1 + PUSHOUT) * nominal


def run_searches(cell, corner, all_searches, data_slews, clock_slews, load, nominal, netlist, folder, workers, cap, tally):
    """Run every search in rounds; each round runs the next trials of every search that is ready, BATCH to a run.

    Stops before the trials pass the cap. Adds the runs, trials, CPU seconds and simulated ns to the tally.
    """
    vdd = spice.CORNERS[corner].vdd
    while any(search.result is None for search in all_searches):
        ready = [search for search in all_searches if search.ready()]
        if not ready:
            raise CharacteriseError(f"{cell.name} at {corner}: searches wait on each other")
        trials, outcomes = [], {}
        for search in ready:
            for value in search.trials():
                # A pulse shorter than the enable's ramp never reaches VDD, so it fails without a run
                if search.kind == "width" and value * 1e-3 < ramp_ns(clock_slews[search.clock_slew]):
                    outcomes.setdefault(id(search), (search, {}))[1][value] = False
                    continue
                trials.append(trial(cell, search, value, data_slews, clock_slews))
        runs = trial_runs(cell, trials, load, vdd, workers=workers or os.cpu_count() or 1)
        tally["trials"] += len(trials)
        tally["runs"] += len(runs)
        if tally["trials"] > cap:
            raise CharacteriseError(f"{cell.name} at {corner}: the searches need more than the cap of {cap} trials "
                                    f"(at {ready[0].name})")
        jobs = [sizing.Job(run.label, run.deck, corner, [netlist], run.required) for run in runs]
        try:
            results = sizing.run_jobs(jobs, folder, workers) if jobs else []
        except (sizing.SizingError, spice.SpiceError) as error:
            raise CharacteriseError(f"{cell.name} at {corner}: {error}") from None
        tally["seconds"] += sum(job.usage["cpu_seconds"] for job in jobs)
        tally["simulated_ns"] += sum(run.stop_ns for run in runs)
        for run, values in zip(runs, results):
            for entry in run.meta["copies"]:
                search = entry["search"]
                reference = None if search.kind == "hold" else nominal[
                    (search.kind, search.edge, search.data_slew if search.kind == "setup" else search.clock_slew)]
                outcomes.setdefault(id(search), (search, {}))[1][entry["value"]] = judge(entry, values, reference, vdd)
        for search, found in outcomes.values():
            search.feed(found)


def plan_size(count):
    """Trials that the searches may take: both ends, the bisection steps and a reserve for widening."""
    steps = 0
    width = BRACKET_PS
    while width > RESOLUTION_PS:
        width //= 2
        steps += 1
    return count * (2 + steps + RESERVE)


# Leakage and capacitance

def state_text(cell, data, enable, stored):
    names = (cell.latch["data_in"], cell.latch["enable"], cell.outputs[0])
    return "*".join(name if value else f"!{name}" for name, value in zip(names, (data, enable, stored)))


def leakage_run(cell):
    """One copy per state: open with Q at D, and closed with either stored value under either D."""
    enable, data = cell.latch["enable"], cell.latch["data_in"]
    states = [(0, 1, 0), (1, 1, 1)] + [(value, 0, stored) for value in (0, 1) for stored in (0, 1)]
    copies = []
    for value, open_, stored in states:
        index = len(copies)
        nets = {data: "high" if value else "low", enable: "high" if open_ else "low", cell.outputs[0]: f"q{index}"}
        copies.append({"index": index, "ports": ports(cell, nets), "ic": initial_conditions(cell, index, stored),
                       "when": state_text(cell, value, open_, stored)})
    deck = TEMPLATES.get_template("leakage.sp.j2").render(
        cell=cell.name, copies=copies, stop=number(LEAKAGE_NS), settle=number(LEAKAGE_NS / 2), step=STEP)
    return Run("leakage", f"{cell.name} leakage", deck, [f"current_{copy['index']}" for copy in copies], LEAKAGE_NS,
               {"copies": copies})


def leakages(run, values, vdd):
    return {copy["when"]: abs(values[f"current_{copy['index']}"]) * vdd * 1e12 for copy in run.meta["copies"]}


def capacitance_run(cell, slews, loads):
    """D open and closed on either stored value, and the enable under either D with Q at D or not."""
    enable, data = cell.latch["enable"], cell.latch["data_in"]
    output = cell.outputs[0]
    slew = slews[min(1, len(slews) - 1)]
    ramp = ramp_ns(slew)
    rise = 1.0
    fall = rise + ramp + SETTLE_NS
    stop = fall + ramp + SETTLE_NS
    cases = [(data, {enable: "high"}, 0), (data, {enable: "low"}, 0), (data, {enable: "low"}, 1)]
    cases += [(enable, {data: "high" if value else "low"}, stored) for value in (0, 1) for stored in (0, 1)]
    copies = []
    for pin, side, stored in cases:
        index = len(copies)
        nets = side | {pin: f"in{index}", output: f"{output}{index}"}
        copies.append({"index": index, "ports": ports(cell, nets), "pin": pin, "outputs": cell.outputs,
                       "ic": initial_conditions(cell, index, stored)})
    deck = TEMPLATES.get_template("capacitance.sp.j2").render(
        cell=cell.name, slew=number(slew), ramp=number(ramp), rise_at=number(rise), fall_at=number(fall),
        stop=number(stop), step=STEP, copies=copies, load=number(loads[0]))
    required = [f"charge_{edge}_{copy['index']}" for copy in copies for edge in ("rise", "fall")]
    return Run("capacitance", f"{cell.name} input capacitance", deck, required, stop, {"copies": copies})


# One latch at one corner

def kit_constraint(library, kit_cell):
    """Slews of the kit cell's setup table, of which the grid takes three."""
    for cell in library.get_groups("cell", kit_cell):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                if str(timing["timing_type"]).startswith("setup"):
                    table = timing.get_group("rise_constraint")
                    return [float(word) for word in str(table["index_1"]).strip('[]" ').split(",")]
    raise CharacteriseError(f"the kit's Liberty has no setup table for {kit_cell}")


def characterise(cell, corner, slews, loads, kit_slews, netlist, folder, workers, devices):
    """Tables of one latch at one corner, with the runs used, CPU seconds and device ns."""
    vdd = spice.CORNERS[corner].vdd
    grid = constraint_slews(kit_slews)
    load = loads[0]
    fixed = data_runs(cell, slews, loads) + clock_runs(cell, slews, loads)
    fixed += [capacitance_run(cell, slews, loads), leakage_run(cell)]
    fixed += nominal_runs(cell, grid, grid, load, vdd, workers or os.cpu_count() or 1)
    all_searches = searches(grid, grid)
    for search in all_searches:
        if search.kind == "width":
            search.floor = math.ceil(ramp_ns(grid[search.clock_slew]) * 1e3)
    cap = plan_size(len(all_searches))
    progress(f"{cell.name} at {corner}: plan of {len(fixed)} runs and {len(all_searches)} searches of at most "
             f"{cap} trials, up to {BATCH} to a run")

    # Delay tables, capacitance, leakage and the nominal delays
    results, seconds = run_all(cell, corner, fixed, netlist, folder, workers, cap=len(fixed))
    nominal = nominal_delays(fixed, results)

    # Data that moves less than one D to Q delay before the close carries Q across VDD/2, so a hold starts there at the least
    for search in all_searches:
        if search.kind == "hold":
            search.floor = -math.floor(nominal[("setup", search.edge, search.data_slew)] * 1e12) - BRACKET_PS // 2
    data_tables, _ = delay_tables(fixed, results, "data", slews, loads, vdd)
    clock_tables, passive = delay_tables(fixed, results, "clock", slews, loads, vdd)
    by_kind = {run.kind: values for run, values in zip(fixed, results) if run.kind in ("capacitance", "leakage")}
    runs_by_kind = {run.kind: run for run in fixed if run.kind in ("capacitance", "leakage")}
    capacitance = capacitances(runs_by_kind["capacitance"], by_kind["capacitance"], vdd)
    leakage = leakages(runs_by_kind["leakage"], by_kind["leakage"], vdd)

    # Searches, in rounds
    tally = {"seconds": seconds, "simulated_ns": 0.0, "runs": 0, "trials": 0}
    run_searches(cell, corner, all_searches, grid, grid, load, nominal, netlist, folder, workers, cap, tally)
    constraints = {(search.kind, search.edge, search.data_slew, search.clock_slew): search.result * 1e-3
                   for search in all_searches}
    progress(f"{cell.name} at {corner}: {tally['trials']} trials in {tally['runs']} runs for {len(all_searches)} searches")
    device_ns = (sum(run.stop_ns * (1 if run.kind == "nominal" else len(run.meta["copies"])) for run in fixed)
                 + tally["simulated_ns"]) * devices
    found = {"data": data_tables, "clock": clock_tables, "passive": passive, "capacitance": capacitance,
             "leakage": leakage, "constraints": constraints, "grid": grid}
    return found, len(fixed) + tally["runs"], tally["seconds"], device_ns
