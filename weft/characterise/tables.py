# Characterisation runs and tables

import dataclasses
import re
from pathlib import Path

import jinja2

from weft import sizing, spice
from weft.characterise.cell import CharacteriseError, when

DECKS = Path(__file__).with_name("decks")
STEP = "20p"
TRTOL = 0.05
LEAD_NS = 1.0
QUIET_NS = 0.5
SETTLE_NS = 6.0
LEAKAGE_NS = 20.0
SETTLED = 0.02
LAST_READ_NS = 0.1
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
KIT = "ihp-sg13g2"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# Liberty corners, each one of the runner's corners
CORNERS = {"typ": "weft_typ_1p20V_25C", "slow": "weft_slow_1p08V_125C"}

TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                               keep_trailing_newline=True, trim_blocks=False, lstrip_blocks=False)


def progress(message):
    print(f"characterise: {message}", flush=True)


def number(value):
    """A figure as Liberty and the decks write it: six significant digits, no trailing zeros."""
    return f"{value:.6g}"


# Index grid of the nearest kit cell

def drive_of(name):
    found = re.search(r"_(\d+)$", name)
    if not found:
        raise CharacteriseError(f"cannot read the drive of {name}")
    return int(found[1])


def kit_grid(library, kit_cell, drive):
    """Input slews (ns) and output loads (pF) of the kit cell's delay tables, the loads scaled by drive.

    The least load stays as it is, as it does between the kit's own drives.
    """
    found = library.get_groups("cell", kit_cell)
    if len(found) != 1:
        raise CharacteriseError(f"the kit's Liberty has no cell {kit_cell}" if not found else f"the kit's Liberty has {kit_cell} twice")
    cell = found[0]
    tables = [group for pin in cell.get_groups("pin") for timing in pin.get_groups("timing")
              for group in timing.get_groups("cell_rise")]
    if not tables:
        raise CharacteriseError(f"{kit_cell} has no cell_rise table in the kit's Liberty")
    slews = [float(word) for word in str(tables[0]["index_1"]).strip('[]" ').split(",")]
    loads = [float(word) for word in str(tables[0]["index_2"]).strip('[]" ').split(",")]
    scale = drive / drive_of(kit_cell)
    loads = [loads[0]] + [float(number(load * scale)) for load in loads[1:]]
    return slews, loads


# Runs of one cell at one corner

@dataclasses.dataclass
class Run:
    kind: str
    label: str
    deck: str
    required: list
    stop_ns: float
    meta: dict


def ramp_ns(slew):
    """Length of a straight ramp from 0 to 100 % whose 20 to 80 % time is the slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def ports(cell, nets):
    return " ".join(nets[name] for name in cell.pins)


def edges(slew):
    """Times of the rising and falling edge and the end of the run, in ns."""
    ramp = ramp_ns(slew)
    rise = LEAD_NS
    fall = rise + ramp + SETTLE_NS
    return ramp, rise, fall, fall + ramp + SETTLE_NS


def arc_runs(cell, output, slews, loads):
    """One run per input pin, sensitising side state and slew, with a copy of the cell per load.

    The first side state of each pin also carries one copy for every side
    state that leaves the output still, for the pin's passive energy.
    """
    sensitised, quiet = cell.arcs(output)
    runs = []
    for pin in cell.inputs:
        for number_, (side, sense) in enumerate(sensitised[pin]):
            for slew_index, slew in enumerate(slews):
                ramp, rise, fall, stop = edges(slew)
                copies = []
                for load_index, load in enumerate(loads):
                    nets = {name: "high" if side.get(name) else "low" for name in cell.inputs} | {pin: "in"}
                    nets |= {name: (f"out{len(copies)}" if name == output else f"spare{len(copies)}_{name}") for name in cell.outputs}
                    copies.append({"index": len(copies), "ports": ports(cell, nets), "load": number(load), "sensitised": True,
                                   "side": side, "load_index": load_index})
                if number_ == 0:
                    for still in quiet[pin]:
                        nets = {name: "high" if still.get(name) else "low" for name in cell.inputs} | {pin: "in"}
                        nets |= {name: (f"out{len(copies)}" if name == output else f"spare{len(copies)}_{name}") for name in cell.outputs}
                        copies.append({"index": len(copies), "ports": ports(cell, nets), "load": number(loads[0]),
                                       "sensitised": False, "side": still, "load_index": 0})
                first, second = ("rise", "fall") if sense == "positive" else ("fall", "rise")
                low_first, high_first = (SLEW_LOW, SLEW_HIGH) if first == "rise" else (SLEW_HIGH, SLEW_LOW)
                deck = TEMPLATES.get_template("arc.sp.j2").render(
                    cell=cell.name, pin=pin, output=output, side_text=when(side) or "no side input", slew=number(slew),
                    ramp=number(ramp), rise_at=number(rise), fall_at=number(fall), stop=number(stop), step=STEP,
                    last=number(stop - LAST_READ_NS), trtol=TRTOL,
                    quiet_from=number(QUIET_NS), copies=copies, first=first, second=second,
                    low_first=low_first, high_first=high_first, low_second=high_first, high_second=low_first)
                required = []
                for copy in copies:
                    index = copy["index"]
                    if copy["sensitised"]:
                        required += [f"{name}_{order}_{index}" for name in ("delay", "slew", "settled") for order in ("first", "second")]
                    required += [f"quiet_{index}", f"charge_first_{index}", f"charge_second_{index}"]
                label = f"{cell.name} {pin} to {output}, {when(side) or 'no side input'}, slew {number(slew)} ns"
                runs.append(Run("arc", label, deck, required, stop,
                                {"pin": pin, "output": output, "side": side, "sense": sense, "slew_index": slew_index,
                                 "copies": copies, "window": (fall - rise, stop - fall), "first": first}))
    return runs


def capacitance_run(cell, slews, loads):
    """One run with a copy of the cell per input pin and side state, each ramped on its own.

    Every side state is run, because a data input that is selected draws the
    charge of the stage it switches and one that is not selected does not.
    """
    slew = slews[min(1, len(slews) - 1)]
    ramp, rise, fall, stop = edges(slew)
    copies = []
    for pin in cell.inputs:
        for side in cell.states([name for name in cell.inputs if name != pin]):
            index = len(copies)
            nets = {name: "high" if side[name] else "low" for name in side} | {pin: f"in{index}"}
            nets |= {name: f"{name}{index}" for name in cell.outputs}
            copies.append({"index": index, "ports": ports(cell, nets), "pin": pin, "outputs": cell.outputs, "ic": ""})
    deck = TEMPLATES.get_template("capacitance.sp.j2").render(
        cell=cell.name, slew=number(slew), ramp=number(ramp), rise_at=number(rise), fall_at=number(fall),
        stop=number(stop), step=STEP, copies=copies, load=number(loads[0]))
    required = [f"charge_{edge}_{copy['index']}" for copy in copies for edge in ("rise", "fall")]
    return Run("capacitance", f"{cell.name} input capacitance", deck, required, stop, {"copies": copies})


def leakage_run(cell):
    """One run with a copy of the cell per input state."""
    copies = []
    for state in cell.states():
        index = len(copies)
        nets = {name: "high" if state[name] else "low" for name in cell.inputs}
        nets |= {name: f"{name}{index}" for name in cell.outputs}
        copies.append({"index": index, "ports": ports(cell, nets), "state": state, "ic": ""})
    deck = TEMPLATES.get_template("leakage.sp.j2").render(
        cell=cell.name, copies=copies, stop=number(LEAKAGE_NS), settle=number(LEAKAGE_NS / 2), step=STEP)
    return Run("leakage", f"{cell.name} leakage", deck, [f"current_{copy['index']}" for copy in copies], LEAKAGE_NS,
               {"copies": copies})


def plan(cell, slews, loads):
    """Every run of one cell at one corner, in a fixed order."""
    if cell.kind != "combinational":
        raise CharacteriseError(f"{cell.name}: the characteriser handles combinational cells only so far, not {cell.kind}")
    runs = []
    for output in cell.outputs:
        runs += arc_runs(cell, output, slews, loads)
    runs.append(capacitance_run(cell, slews, loads))
    runs.append(leakage_run(cell))
    return runs


def run_all(cell, corner, runs, netlist, folder, workers, cap):
    """Run every deck of the plan, stopping before any run beyond the cap."""
    if len(runs) > cap:
        raise CharacteriseError(f"{cell.name} at {corner}: the plan holds {len(runs)} runs, past the cap of {cap}")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacteriseError(f"{cell.name} at {corner}: no netlist {netlist}; run make extract")
    jobs = [sizing.Job(run.label, run.deck, corner, [netlist], run.required) for run in runs]
    try:
        results = sizing.run_jobs(jobs, folder, workers)
    except (sizing.SizingError, spice.SpiceError) as error:
        raise CharacteriseError(f"{cell.name} at {corner}: {error}") from None
    seconds = sum(job.usage.get("cpu_seconds", 0.0) for job in jobs)
    if any("cpu_seconds" not in job.usage for job in jobs):
        raise CharacteriseError(f"{cell.name} at {corner}: a run gave no CPU time")
    return results, seconds


# Tables from the runs

def settled(value, target, vdd, label):
    if abs(value - target * vdd) > SETTLED * vdd:
        raise CharacteriseError(f"{label}: the output stands at {value:.3f} V at the end of its window, "
                                f"not within {SETTLED:.0%} of VDD of {target * vdd:.2f} V; the window is too short")


def arc_tables(cell, output, runs, results, slews, loads, vdd):
    """Delay, slew and energy tables of every arc of one output.

    Returns {(pin, side state as a when text): {...}} where each value holds
    the sense and tables indexed [slew][load] in ns and pJ, the output's
    first edge being the one that follows the input's rise.
    """
    arcs, passive = {}, {}
    for run, values in zip(runs, results):
        if run.kind != "arc" or run.meta["output"] != output:
            continue
        meta = run.meta
        key = (meta["pin"], when(meta["side"]))
        arc = arcs.setdefault(key, {"pin": meta["pin"], "side": meta["side"], "sense": meta["sense"],
                                    "delay": {}, "slew": {}, "energy": {}})
        first_window, second_window = meta["window"]
        rises_first = meta["first"] == "rise"
        for copy in meta["copies"]:
            index = copy["index"]
            quiet = values[f"quiet_{index}"]

            # Supply energy of each edge less leakage, and less the load's CV2 where the supply charges it
            supply = [-(values[f"charge_{order}_{index}"] - quiet * window * 1e-9) * vdd * 1e12
                      for order, window in (("first", first_window), ("second", second_window))]
            if not copy["sensitised"]:
                passive.setdefault(meta["pin"], {}).setdefault(when(copy["side"]), {})[meta["slew_index"]] = supply
                continue
            load = loads[copy["load_index"]]
            charge = load * vdd * vdd
            if rises_first:
                energy = {"rise": supply[0] - charge, "fall": supply[1]}
            else:
                energy = {"fall": supply[0], "rise": supply[1] - charge}
            settled(values[f"settled_first_{index}"], 1 if rises_first else 0, vdd, run.label)
            settled(values[f"settled_second_{index}"], 0 if rises_first else 1, vdd, run.label)
            point = (meta["slew_index"], copy["load_index"])
            first, second = ("rise", "fall") if rises_first else ("fall", "rise")
            arc["delay"][(first,) + point] = values[f"delay_first_{index}"] * 1e9
            arc["delay"][(second,) + point] = values[f"delay_second_{index}"] * 1e9
            arc["slew"][(first,) + point] = values[f"slew_first_{index}"] * 1e9
            arc["slew"][(second,) + point] = values[f"slew_second_{index}"] * 1e9
            arc["energy"][("rise",) + point] = energy["rise"]
            arc["energy"][("fall",) + point] = energy["fall"]
    for arc in arcs.values():
        for table in ("delay", "slew", "energy"):
            if len(arc[table]) != 2 * len(slews) * len(loads):
                raise CharacteriseError(f"{cell.name} {arc['pin']} to {output}: {table} table has "
                                        f"{len(arc[table])} of {2 * len(slews) * len(loads)} entries")
    return arcs, passive


def slowest(arcs, edge, slews, loads):
    """Per table point, the delay and slew of the slowest of several side states, and the mean energy."""
    delay, slew, energy = [], [], []
    for slew_index in range(len(slews)):
        rows = [[], [], []]
        for load_index in range(len(loads)):
            point = (edge, slew_index, load_index)
            worst = max(arcs, key=lambda arc: (arc["delay"][point], when(arc["side"])))
            rows[0].append(worst["delay"][point])
            rows[1].append(worst["slew"][point])
            rows[2].append(sum(arc["energy"][point] for arc in arcs) / len(arcs))
        delay.append(rows[0])
        slew.append(rows[1])
        energy.append(rows[2])
    return delay, slew, energy


def timing_groups(cell, output, arcs, slews, loads):
    """Liberty timing and internal power groups of one output, as the kit writes them.

    An input whose side states all give one sense has one arc, the slowest
    side state at each point. An input with both senses has one arc per side
    state under its when, and a non-unate arc without when, the slowest of all.
    """
    groups = []
    for pin in cell.inputs:
        mine = [arc for (name, _), arc in sorted(arcs.items()) if name == pin]
        if not mine:
            continue
        senses = {arc["sense"] for arc in mine}
        if len(senses) == 1:
            variants = [(None, f"{senses.pop()}_unate", mine)]
        else:
            variants = [(when(arc["side"]), f"{arc['sense']}_unate", [arc]) for arc in mine]
            variants.append((None, "non_unate", mine))
        for condition, sense, members in variants:
            tables = {}
            for edge in ("rise", "fall"):
                tables[edge] = slowest(members, edge, slews, loads)
            groups.append({"pin": pin, "when": condition, "sense": sense,
                           "cell_rise": tables["rise"][0], "rise_transition": tables["rise"][1],
                           "cell_fall": tables["fall"][0], "fall_transition": tables["fall"][1],
                           "rise_power": tables["rise"][2], "fall_power": tables["fall"][2]})
    return groups


def passive_groups(passive, slews):
    """Internal power of an input pin in the side states that leave the outputs still, one group per state."""
    groups = {}
    for pin, states in passive.items():
        for condition, energies in sorted(states.items()):
            if sorted(energies) != list(range(len(slews))):
                raise CharacteriseError(f"passive energy of {pin} under {condition} misses a slew")
            groups.setdefault(pin, []).append({"when": condition,
                                               "rise_power": [energies[index][0] for index in range(len(slews))],
                                               "fall_power": [energies[index][1] for index in range(len(slews))]})
    return groups


def capacitances(run, values, vdd):
    """Rise and fall capacitance (pF) of each input, from the charge over each edge, the mean over its side states."""
    charges = {}
    for copy in run.meta["copies"]:
        index = copy["index"]
        edges = charges.setdefault(copy["pin"], {"rise": [], "fall": []})
        edges["rise"].append(abs(values[f"charge_rise_{index}"]) / vdd * 1e12)
        edges["fall"].append(abs(values[f"charge_fall_{index}"]) / vdd * 1e12)
    found = {}
    for pin, edges in charges.items():
        rise, fall = (sum(edges[edge]) / len(edges[edge]) for edge in ("rise", "fall"))
        found[pin] = {"rise": rise, "fall": fall, "mean": (rise + fall) / 2}
    return found


def leakages(run, values, vdd):
    """Leakage (pW) in each input state, as a when text."""
    found = {}
    for copy in run.meta["copies"]:
        current = values[f"current_{copy['index']}"]
        found[when(copy["state"])] = abs(current) * vdd * 1e12
    return found
