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

# Bench corners by process name, each one of the runner's corners
CORNERS = {corner.process: name for name, corner in spice.CORNERS.items()}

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


class SizingError(Exception):
    pass


def progress(message):
    print(message, flush=True)


def corner_list(text):
    """Process corners from a comma-separated list, each of them known."""
    corners = text.split(",")
    if unknown := [corner for corner in corners if corner not in CORNERS]:
        raise SizingError(f"unknown corner {unknown[0]}; known are {', '.join(CORNERS)}")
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
    clock = "NCK" if kind == "p" else "CKI"
    if gate == clock and "DN" in ends and len(ends - {"DN"}) == 1 and ends - {"DN"} <= written:
        return f"tg_{kind}"
    for stage, (data, out) in {"d1": ("D", "DB"), "d2": ("DB", "DM"), "d3": ("DM", "DN")}.items():
        if gate == data and ends == {rail, out}:
            return f"{stage}_{kind}"
    return None


def device_groups(text, cell=CELL):
    """Group of every device by instance name.  A netlist exported from the
    schematic keeps the schematic's instance names; an extracted one does
    not, so its devices are grouped by what they connect."""
    found = devices(text, cell)
    by_name = {name: next((group for group, pattern in GROUPS.items() if re.fullmatch(pattern, name)), None)
               for name, *_ in found}
    if any(by_name.values()):
        return by_name
    return {name: topology_group(kind, drain, gate, source) for name, kind, drain, gate, source, _ in found}


def resize(text, sizes, cell=CELL):
    """The netlist with the width of every device of some groups replaced, in um."""
    groups = device_groups(text, cell)
    for group, width in sizes.items():
        if group not in GROUPS:
            raise SizingError(f"unknown device group {group}")
        if not 0.15 <= width <= 50:
            raise SizingError(f"width {width} um for {group} is outside 0.15 to 50 um")
        if group not in groups.values():
            raise SizingError(f"no device of group {group} in the netlist")

    def change(match):
        line = match[0]
        group = groups.get(line.split()[0])
        if group in sizes:
            return re.sub(r"\bw=[\d.]+u\b", f"w={sizes[group]:.3f}u", line)
        return line

    return re.sub(r"(?m)^[Xx]\S+ .*$", change, text)


def group_width(text, group, cell=CELL):
    """The one width of a device group, which must be the same on all its devices."""
    groups = device_groups(text, cell)
    found = {width for name, width in widths(text, cell).items() if groups[name] == group}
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


def run_jobs(jobs, root, workers=None):
    """Run every job, one ngspice run at a time in each worker's own folder. Results come back in job order."""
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
                values = spice.run(deck, job.corner, job.netlists, folder, job.required, announce=False)
            except spice.SpiceError as error:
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
