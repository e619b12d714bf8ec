# Sizing bench support

import dataclasses
import os
import queue
import re
import threading
from pathlib import Path

from weft import spice
from weft.upset import topology

CELL = "weft_pdice_lat_1"
SETTLED = 0.1

# Bench corners, each one of the runner's corners; cold is tt at -40 C
CORNERS = {"tt": "typ", "ss": "slow", "sf": "sf", "fs": "fs", "cold": "cold"}

# Wiring loads (fF) that the schematic benches put on the storage nodes
SHARED_LOAD_FF = 10.0
INNER_LOAD_FF = 3.0

# Device groups of weft_pdice_lat_1 by instance name
GROUPS = {
    "cce_p": r"XPC\d+",
    "cce_n": r"XNC\d+",
    "celement_p": r"XPE\d",
    "celement_n": r"XNE\d",
    "tg_p": r"XPT\d",
    "tg_n": r"XNT\d",
    "d1_p": r"XPD1",
    "d1_n": r"XND1",
    "d2_p": r"XPD2",
    "d2_n": r"XND2",
    "d3_p": r"XPD3",
    "d3_n": r"XND3",
    "keeper_p": r"XPK\d",
    "keeper_n": r"XNK\d",
}

# Groups that topology_group finds from the connections alone
TOPOLOGY_GROUPS = set(GROUPS)

# CCE devices split by the node they drive: a shared node, or any other
SUBGROUPS = {
    "cce_p_shared": ("cce_p", True),
    "cce_p_inner": ("cce_p", False),
    "cce_n_shared": ("cce_n", True),
    "cce_n_inner": ("cce_n", False),
}


class SizingError(Exception):
    pass


def progress(message):
    print(message, flush=True)


def corner_list(text):
    """Process corners from a comma-separated list, each of them known."""
    corners = text.split(",")
    if unknown := [corner for corner in corners if corner not in CORNERS]:
        raise SizingError(f"unknown corner {unknown[0]}; known are {', '.join(CORNERS)}")
    if twice := [corner for index, corner in enumerate(corners) if corner in corners[:index]]:
        raise SizingError(f"corner {twice[0]} is given twice")
    return corners


def supply(corner):
    return spice.CORNERS[CORNERS[corner]].vdd


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no netlist {path}; run make netlists, or make extract for the extracted one")
    return path.read_text()


def devices(text, cell=CELL):
    """MOS devices of the cell; widths must be written in um."""
    try:
        return topology.parse_devices(text, cell, units=("u",))
    except topology.TopologyError as error:
        raise SizingError(str(error)) from None


def widths(text, cell=CELL):
    """Width in um of every device of a subcircuit, by instance name."""
    return {device[0]: device[5] for device in devices(text, cell)}


def topology_group(kind, drain, gate, source):
    """Group of a device found from its type, gate and the nets on its two sides."""
    ends = {drain.upper(), source.upper()}
    gate = gate.upper()
    rail = "VDD" if kind == "p" else "VSS"
    for a, b in topology.cces().values():
        if (kind, gate, ends) in (("p", a, {rail, b}), ("n", b, {rail, a})):
            return f"cce_{kind}"
    written = {node.upper() for node in topology.SHARED} | {topology.OUTPUT}
    # Each group of n-channel transmission gates has its own CKI inverter
    clock = gate == "NCK" if kind == "p" else gate.startswith("CKI")
    if clock and "DN" in ends and len(ends - {"DN"}) == 1 and ends - {"DN"} <= written:
        return f"tg_{kind}"
    for stage, (data, out) in {"d1": ("D", "DB"), "d2": ("DB", "DM"), "d3": ("DM", "DN")}.items():
        if gate == data and ends == {rail, out}:
            return f"{stage}_{kind}"

    # C-element: series devices between the rail and X, the clocked one next to X
    storage = {node.upper() for node in topology.STORAGE} | {topology.OUTPUT, "DN", "Q"}
    inputs = {node.upper() for node in topology.CELEMENT_INPUTS}
    hold_clock = "CKI" if kind == "p" else "NCK"
    if gate in inputs and not ends & storage:
        return f"celement_{kind}"
    if gate == hold_clock and topology.OUTPUT in ends and not ends & {"DN", rail}:
        return f"celement_{kind}"

    # Keeper: three devices gated by Q and a clocked one at the rail
    if gate == "Q" and "Q" not in ends:
        return f"keeper_{kind}"
    if gate == hold_clock and rail in ends and not any(end.startswith("CK") or end == "NCK" or end in storage for end in ends - {rail}):
        return f"keeper_{kind}"
    return None


def device_groups(text, cell=CELL):
    """Group of every device by instance name.  A netlist exported from the
    schematic keeps the schematic's instance names; an extracted one does
    not, so its devices are grouped by what they connect.

    Names are checked against the connections in every group that the
    connections show, so a renamed device cannot drop out of its group.
    """
    found = devices(text, cell)
    names = [name for name, *_ in found]
    if twice := sorted({name for name in names if names.count(name) > 1}):
        raise SizingError(f"device {twice[0]} is listed twice in {cell}")
    by_topology = {name: topology_group(kind, drain, gate, source) for name, kind, drain, gate, source, _ in found}
    by_name = {name: next((group for group, pattern in GROUPS.items() if re.fullmatch(pattern, name)), None)
               for name in names}
    if not any(by_name.values()):
        return by_topology

    # Check the names against the connections
    for name in names:
        named, connected = by_name[name], by_topology[name]
        if named == connected or not connected and named not in TOPOLOGY_GROUPS:
            continue
        group = connected or named
        count = {"name": sum(value == group for value in by_name.values()),
                 "connection": sum(value == group for value in by_topology.values())}
        raise SizingError(f"device {name} connects as {connected or 'no group'} but its name puts it in {named or 'no group'}"
                          f" ({group} holds {count['name']} devices by name and {count['connection']} by connection)")
    return by_name


def members(text, cell=CELL):
    """Every group and subgroup that each device belongs to, by instance name."""
    groups = device_groups(text, cell)
    found = {}
    for name, kind, drain, gate, source, _ in devices(text, cell):
        group = groups[name]
        found[name] = {group} if group else set()
        for sub, (main, shared) in SUBGROUPS.items():
            if group == main:
                driven = ({drain.upper(), source.upper()} - {"VDD", "VSS"})
                if (driven <= set(topology.SHARED)) == shared:
                    found[name].add(sub)
    return found


def resize(text, sizes, cell=CELL, lengths=None):
    """The netlist with the width, and the gate length where lengths names the group, of every device of some groups replaced, in um."""
    membership = members(text, cell)
    held = set().union(*membership.values())
    lengths = lengths or {}
    for group in list(sizes) + list(lengths):
        if group not in GROUPS and group not in SUBGROUPS:
            raise SizingError(f"unknown device group {group}")
        if group not in held:
            raise SizingError(f"no device of group {group} in the netlist")
    for chosen in (sizes, lengths):
        for group in chosen:
            if group in SUBGROUPS and SUBGROUPS[group][0] in chosen:
                raise SizingError(f"{group} and {SUBGROUPS[group][0]} are both given")
    for group, width in sizes.items():
        if not 0.15 <= width <= 50:
            raise SizingError(f"width {width} um for {group} is outside 0.15 to 50 um")
    for group, length in lengths.items():
        if not 0.13 <= length <= 10:
            raise SizingError(f"gate length {length} um for {group} is outside 0.13 to 10 um")

    # Replace the sizes inside the cell's own subcircuit
    wanted = set(sizes) | set(lengths)
    lines, inside = text.split("\n"), False
    for index, line in enumerate(lines):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif head == ".ends":
            inside = False
        if not inside or not membership.get(words[0], set()) & wanted:
            continue
        mine = membership[words[0]]
        width = next((sizes[group] for group in mine if group in sizes), None)
        length = next((lengths[group] for group in mine if group in lengths), None)
        if width is not None:
            line, count = re.subn(r"\bw=[\d.]+u\b", f"w={width:.3f}u", line)
            if count != 1:
                raise SizingError(f"no width in um on '{line}'")
        if length is not None:
            line, count = re.subn(r"\bl=[\d.]+u\b", f"l={length:.3f}u", line)
            if count != 1:
                raise SizingError(f"no gate length in um on '{line}'")
        lines[index] = line
    return "\n".join(lines)


def group_length(text, group, cell=CELL):
    """The one gate length (um) of a device group or subgroup, read from its instance lines."""
    membership = members(text, cell)
    found = set()
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        words = line.split()
        if words and group in membership.get(words[0], ()):
            length = re.search(r"\bl=([\d.]+)u\b", line)
            if not length:
                raise SizingError(f"no gate length in um on '{line.strip()}'")
            found.add(float(length[1]))
    if len(found) != 1:
        raise SizingError(f"group {group} has gate lengths {sorted(found) or 'none'}")
    return found.pop()


# Testbench around the cell

def bench_lines(clock, data, q_load="2f"):
    """Supplies, CK and D sources, the cell as Xdut and the load on Q."""
    return [
        "Vvdd VDD 0 {vdd}",
        "Vvss VSS 0 0",
        f"Vck CK 0 {clock}",
        f"Vd D 0 {data}",
        f"Xdut Q D CK VDD VSS {CELL}",
        f"Cq Q 0 {q_load}",
    ]


# Wiring loads of the schematic benches

def parse_loads(text):
    """Loads in fF from 'shared=10,inner=3', or none."""
    if text.strip().lower() == "none":
        return {"shared": 0.0, "inner": 0.0}
    loads = {}
    for item in text.split(","):
        name, _, value = item.partition("=")
        name = name.strip()
        if name not in ("shared", "inner") or name in loads:
            raise SizingError(f"cannot read the load '{item}'; give shared=FF,inner=FF or none")
        try:
            loads[name] = float(value)
        except ValueError:
            raise SizingError(f"cannot read the load '{item}'; give shared=FF,inner=FF or none") from None
        if not 0 <= loads[name] <= 100:
            raise SizingError(f"load {loads[name]:g} fF on the {name} nodes is outside 0 to 100 fF")
    if set(loads) != {"shared", "inner"}:
        raise SizingError(f"loads '{text}' name {', '.join(sorted(loads)) or 'nothing'}; give both shared and inner")
    return loads


def load_lines(loads, netlist_text, prefix="xdut."):
    """Capacitors to ground on every storage node: shared nodes take one load, all other storage nodes the other.

    A netlist that holds wiring capacitance already carries its loads, so
    adding more to it is refused.
    """
    if not any(loads.values()):
        return []
    if wiring_capacitors(netlist_text):
        raise SizingError("the netlist holds wiring capacitance; run it with --loads none")
    lines = []
    for node in topology.STORAGE:
        value = loads["shared"] if node in topology.SHARED else loads["inner"]
        if value:
            lines.append(f"Cload_{node.lower()} {prefix}{node} 0 {value:g}f")
    return lines


def wiring_capacitors(text, cell=CELL):
    """Number of capacitor lines inside the cell's subcircuit."""
    inside, count = False, 0
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif head == ".ends":
            inside = False
        elif inside and head[0] == "c":
            count += 1
    return count


def group_width(text, group, cell=CELL):
    """The one width of a device group, which must be the same on all its devices."""
    membership = members(text, cell)
    found = {width for name, width in widths(text, cell).items() if group in membership[name]}
    if len(found) != 1:
        raise SizingError(f"group {group} has widths {sorted(found) or 'none'}")
    return found.pop()


# Outcome of a strike

def node_state(volts, held, vdd):
    """right or wrong when within 10 % of VDD of a rail, between otherwise."""
    if abs(volts - held * vdd) <= SETTLED * vdd:
        return "right"
    if abs(volts - (1 - held) * vdd) <= SETTLED * vdd:
        return "wrong"
    return "between"


def natural(name):
    """Sort key that puts N2 before N10."""
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def recovery_time(time, waves, held, vdd):
    """When the last node entered the band of its held value for good, as (seconds, node).

    time and waves are the sampled waveforms, waves and held map node names
    to volts and to 0 or 1. A node that never left its band counts from the
    first sample. Returns (None, nodes outside the band at the end) when some
    node has not come back.
    """
    if not time:
        raise SizingError("no time points in the waveforms")
    if set(waves) != set(held):
        missing = sorted(set(held) ^ set(waves))
        raise SizingError(f"waveforms and held values differ in {', '.join(missing)}")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise SizingError("the time points of the waveforms do not rise")
    last, node_last, late = time[0], None, []
    for node in sorted(waves, key=natural):
        wave = waves[node]
        if len(wave) != len(time):
            raise SizingError(f"{node} has {len(wave)} samples against {len(time)} time points")
        outside = [index for index, volts in enumerate(wave) if node_state(volts, held[node], vdd) != "right"]
        if not outside:
            continue
        index = outside[-1]
        if index == len(time) - 1:
            late.append(node)
            continue

        # Interpolate the entry into the band
        edge = (1 - SETTLED) * vdd if held[node] else SETTLED * vdd
        before, after = wave[index], wave[index + 1]
        share = (edge - before) / (after - before) if after != before else 1.0
        share = min(max(share, 0.0), 1.0)
        entered = time[index] + share * (time[index + 1] - time[index])
        if node_last is None or entered > last:
            last, node_last = entered, node
    if late:
        return None, late
    return last, node_last


def node_waves(columns, nodes, prefix="xdut."):
    """The waveform of each node from wrdata columns: Q at the top level, the rest inside the cell."""
    if columns is None or "time" not in columns:
        raise SizingError("the run wrote no waveforms")
    waves = {}
    for node in nodes:
        name = "v(Q)" if node == "Q" else f"v({prefix}{node})"
        if name not in columns:
            raise SizingError(f"no waveform {name}")
        waves[node] = columns[name]
    return waves


def classify(final, held, vdd, output="Q"):
    """recovered, blocked or flipped, with the nodes that are not right.

    final and held map node names to volts and to 0 or 1, and must cover the
    same nodes. Q is flipped when it is on the wrong side of VDD/2.
    """
    if set(final) != set(held):
        missing = sorted(set(held) ^ set(final))
        raise SizingError(f"node voltages and held values differ in {', '.join(missing)}")
    if output not in final:
        raise SizingError(f"no voltage for {output}")
    off = sorted(node for node in final if node_state(final[node], held[node], vdd) != "right")
    if (final[output] > vdd / 2) != bool(held[output]):
        return "flipped", off
    return ("recovered" if not off else "blocked"), off


# Worker pool

@dataclasses.dataclass
class Job:
    label: str
    deck: str
    corner: str
    netlists: list
    required: list
    waves: tuple = ()
    digest: object = None
    seed: int = 1
    mismatch: bool = False
    usage: dict = dataclasses.field(default_factory=dict)


def run_jobs(jobs, root, workers=None):
    """Run every job, one ngspice run at a time in each worker's own folder. Results come back in job order.

    A job with a digest returns what the digest makes of its figures and waveforms.
    """
    workers = max(1, min(workers or os.cpu_count() or 1, len(jobs)))
    root = Path(root)
    pending = queue.Queue()
    for index, job in enumerate(jobs):
        pending.put((index, job))
    results = [None] * len(jobs)
    failures = []
    done = [0]
    every = max(1, min(50, len(jobs) // 20))
    lock = threading.Lock()

    def work(number):
        folder = root / f"worker{number}"
        folder.mkdir(parents=True, exist_ok=True)
        while not failures:
            try:
                index, job = pending.get_nowait()
            except queue.Empty:
                return
            deck = folder / "deck.sp"
            deck.write_text(job.deck)
            try:
                values = spice.run(deck, job.corner, job.netlists, folder, job.required, waves=job.waves,
                                   announce=False, seed=job.seed, mismatch=job.mismatch, usage=job.usage)
                # Waveforms are read in the worker, before its next run overwrites them
                if job.digest is not None:
                    values = job.digest(values, spice.read_waves(folder) if job.waves else None)
            except (spice.SpiceError, SizingError) as error:
                failures.append(f"{job.label}: {error}")
                return
            results[index] = values
            with lock:
                done[0] += 1
                if done[0] % every == 0 or done[0] == len(jobs):
                    progress(f"sizing: {done[0]} of {len(jobs)} runs done")

    threads = [threading.Thread(target=work, args=(number,)) for number in range(workers)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise SizingError(failures[0])
    return results
