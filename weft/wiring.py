# Wiring capacitance of the storage nodes

import argparse
import math
import re
import sys
from pathlib import Path

from weft import pending, sizing
from weft.upset import topology

CELL = "weft_pdice_lat_1"
LISTED = f"{pending.PREFIX}:case:wiring-"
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


def limits(shared=sizing.SHARED_LOAD_FF, inner=sizing.INNER_LOAD_FF):
    """Most wiring in fF on each node, as {node: fF}."""
    # Take each limit from the capacitor that the sizing benches add, so that
    # a node they load with nothing (X) has no limit here.
    found = {}
    for line in sizing.load_lines({"shared": shared, "inner": inner}, "", prefix=""):
        _, node, _, value = line.split()
        found[node] = float(value.removesuffix("f"))
    return found


def over_limit(values, limit_of):
    """Nodes above their limit, as (node, value, limit) in the order of the table."""
    # Allow for rounding in the sum, so that 10.00 fF passes a 10 fF limit.
    return [(node, value, limit_of[node]) for node, value in values.items()
            if node in limit_of and value > limit_of[node] * (1 + 1e-9)]


def shown(value, limit):
    text = f"{value:.2f}"
    return text if float(text) > limit else f"{value:.6g}"


def listed_nodes(path):
    """Nodes whose wiring above the limit stands in the pending list as a known miss."""
    try:
        rows = pending.read(path)
    except pending.PendingError as error:
        raise WiringError(str(error)) from None
    return {key[len(LISTED):] for key in rows if key.startswith(LISTED)}


def plural(count, word, words=None):
    return f"{count} {word}" if count == 1 else f"{count} {words or word + 's'}"


def verdict(values, limit_of, listed=()):
    """Report lines and the count of findings that fail the check.

    A node over its limit that the pending list names is a listed miss and
    does not fail the check, but a listed node within its limit does, so that
    its row goes.
    """
    lines = []
    found = over_limit(values, limit_of)
    for node, value, limit in found:
        kind = "a shared node" if node in topology.SHARED else "an inner node"
        lines.append(f"{node} has {shown(value, limit)} fF of wiring, over the limit of {limit:g} fF for {kind}")
    for node, value in values.items():
        if node not in limit_of:
            lines.append(f"{node} has {value:.2f} fF of wiring and no limit, because the sizing benches put no load on it")

    # Sort the findings into listed misses, failures and stale rows
    over = [node for node, _, _ in found]
    misses = [node for node in over if node in listed]
    failing = [node for node in over if node not in listed]
    stale = [node for node in values if node in listed and node not in over]
    stale += sorted(node for node in listed if node not in values)
    for node in misses:
        lines.append(f"listed miss: {node} (signoff/pending, {LISTED}{node})")
    for node in stale:
        if node in limit_of:
            lines.append(f"stale row: {LISTED}{node} is listed in signoff/pending but {node} is within its limit here; remove its row")
        else:
            lines.append(f"stale row: {LISTED}{node} is listed in signoff/pending but names no node with a limit; remove its row")

    if failing:
        text = f"FAIL: {plural(len(failing), 'node')} above the limit ({', '.join(failing)})"
        if misses:
            text += f" besides {plural(len(misses), 'listed miss', 'listed misses')}"
        if stale:
            text += f", and {plural(len(stale), 'stale row')}"
    elif stale:
        text = f"FAIL: {plural(len(stale), 'stale row')} ({', '.join(stale)})"
    elif misses:
        text = f"OPEN: {plural(len(misses), 'node')} above the limit, all listed"
    else:
        text = f"PASS: all {len(limit_of)} nodes with a limit are within it"
    lines.append(f"wiring {text}")
    return lines, len(failing) + len(stale)


def positive(text):
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"must be a positive number of fF, not {text}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m weft.wiring", description="Judge the wiring capacitance of each storage node of an extracted netlist against the loads of the sizing.")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--limit-shared", type=positive, default=sizing.SHARED_LOAD_FF,
                        help="most wiring in fF on a shared node (default: the sizing's shared load)")
    parser.add_argument("--limit-inner", type=positive, default=sizing.INNER_LOAD_FF,
                        help="most wiring in fF on every other storage node (default: the sizing's inner load)")
    parser.add_argument("--pending", help="pending list whose wiring rows are known misses (default: none)")
    args = parser.parse_args(argv)
    try:
        values = wiring(args.netlist, args.cell)
        listed = listed_nodes(args.pending) if args.pending else set()
    except WiringError as error:
        print(f"weft.wiring: error: {error}", file=sys.stderr)
        return 2
    print(table(values))

    # Judge every node that the sizing loads
    lines, failing = verdict(values, limits(args.limit_shared, args.limit_inner), listed)
    print("\n".join(lines))
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
