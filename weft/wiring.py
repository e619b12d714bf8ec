# Wiring capacitance of the storage nodes

import argparse
import math
import re
import sys
from pathlib import Path

from weft.upset import topology

CELL = "weft_pdice_lat_1"
NODES = topology.STORAGE + [topology.OUTPUT]
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)(f?)")


class WiringError(Exception):
    pass


def farads(word):
    """A capacitor value in farads; a scale suffix may be followed by F, as in 1.2fF."""
    found = VALUE.fullmatch(word.lower())
    if not found:
        raise WiringError(f"cannot read the value {word!r}")
    value = float(found[1]) * SCALE[found[2]]
    if not math.isfinite(value) or value < 0:
        raise WiringError(f"the value {word!r} is not a capacitance")
    return value


def logical_lines(text):
    """Lines with their SPICE continuations joined, as (line number, text)."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def subcircuit(path, cell=CELL):
    """The ports and body lines of one subcircuit, as (ports, [(line number, text)])."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no netlist at {path}")
    ports, body, inside, seen = None, [], False, 0
    for number, line in logical_lines(path.read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            seen += 1
            inside, ports = True, words[2:]
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append((number, line))
    if seen == 0:
        raise WiringError(f"{path} has no subcircuit {cell}")
    if seen > 1:
        raise WiringError(f"{path} has {seen} subcircuits named {cell}")
    if inside:
        raise WiringError(f"{path}: subcircuit {cell} has no .ends")
    return ports, body


def wiring(path, cell=CELL):
    """Capacitance in fF on every storage node, from every capacitor of the cell that touches it."""
    ports, body = subcircuit(path, cell)
    nets = {port.lower() for port in ports}
    totals = {node.lower(): 0.0 for node in NODES}
    capacitors = 0

    # Sum the capacitors on each side
    for number, line in body:
        words = line.split()
        nets |= {word.lower() for word in words[1:] if "=" not in word}
        if not words[0].lower().startswith("c"):
            continue
        if len(words) != 4:
            raise WiringError(f"{path}:{number}: a capacitor line needs name, two nets and a value: {line.strip()!r}")
        try:
            value = farads(words[3])
        except WiringError as error:
            raise WiringError(f"{path}:{number}: {error}") from None
        capacitors += 1
        for net in {words[1].lower(), words[2].lower()}:
            if net in totals:
                totals[net] += value * 1e15

    # Refuse an unextracted cell or a renamed node
    if capacitors == 0:
        raise WiringError(f"{path}: subcircuit {cell} has no capacitors; is it extracted?")
    if missing := [node for node in NODES if node.lower() not in nets]:
        raise WiringError(f"{path}: storage node {', '.join(missing)} not in subcircuit {cell}")
    return {node: totals[node.lower()] for node in NODES}


def table(values):
    rows = ["| net | wiring (fF) |", "| --- | ---: |"]
    rows += [f"| {node} | {value:.2f} |" for node, value in values.items()]
    return "\n".join(rows)


def over_limit(values, limit):
    """Shared nodes above the limit, as (node, value) in the order of the table."""
    # Allow for rounding in the sum, so that 10.00 fF passes a 10 fF limit.
    return [(node, values[node]) for node in topology.SHARED if values[node] > limit * (1 + 1e-9)]


def shown(value, limit):
    text = f"{value:.2f}"
    return text if float(text) > limit else f"{value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m weft.wiring", description="Print the wiring capacitance of each storage node from an extracted netlist.")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--limit-shared", type=float, help="most wiring in fF allowed on a shared node")
    args = parser.parse_args(argv)
    if args.limit_shared is not None and not (math.isfinite(args.limit_shared) and args.limit_shared > 0):
        parser.error(f"--limit-shared must be a positive number of fF, not {args.limit_shared:g}")
    try:
        values = wiring(args.netlist, args.cell)
    except WiringError as error:
        print(f"weft.wiring: error: {error}", file=sys.stderr)
        return 2
    print(table(values))
    if args.limit_shared is None:
        return 0

    # Judge the shared nodes
    found = over_limit(values, args.limit_shared)
    for node, value in found:
        print(f"{node} has {shown(value, args.limit_shared)} fF of wiring, over the limit of {args.limit_shared:g} fF")
    if not found:
        print(f"every shared node is within {args.limit_shared:g} fF")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
