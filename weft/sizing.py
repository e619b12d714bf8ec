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
        raise SizingError(f"no netlist {path}; run make netlists")
    return path.read_text()


def widths(text, cell=CELL):
    """Width in um of every device of a subcircuit, by instance name. Widths must be written in um."""
    try:
        devices = topology.parse_devices(text, cell, units=("u",))
    except topology.TopologyError as error:
        raise SizingError(str(error)) from None
    return {device[0]: device[5] for device in devices}


def resize(text, sizes, cell=CELL):
    """The netlist with the widths of some device groups replaced, in um."""
    names = widths(text, cell)
    for group, width in sizes.items():
        if group not in GROUPS:
            raise SizingError(f"unknown device group {group}")
        if not 0.15 <= width <= 50:
            raise SizingError(f"width {width} um for {group} is outside 0.15 to 50 um")
        if not any(re.fullmatch(GROUPS[group], name) for name in names):
            raise SizingError(f"no device of group {group} in the netlist")

    def change(match):
        line = match[0]
        name = line.split()[0]
        for group, width in sizes.items():
            if re.fullmatch(GROUPS[group], name):
                return re.sub(r"\bw=[\d.]+u\b", f"w={width:.3f}u", line)
        return line

    return re.sub(r"(?m)^[Xx]\S+ .*$", change, text)


def group_width(text, group, cell=CELL):
    """The one width of a device group, which must be the same on all its devices."""
    found = {width for name, width in widths(text, cell).items() if re.fullmatch(GROUPS[group], name)}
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
