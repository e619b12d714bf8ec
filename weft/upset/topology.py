# P-DICE topology

import re
from itertools import combinations
from pathlib import Path

import networkx as nx

STAGES = 5
SHARED = ["N1", "N3", "N5", "N7", "N9"]
CELEMENT_INPUTS = ["N2", "N4", "N6", "N8", "N10"]
STORAGE = [f"N{index}" for index in range(1, 16)]
OUTPUT = "X"
CLOCKS = {"p": "CKI", "n": "NCK"}
SUPPLY = {"p": "VDD", "n": "VSS"}


class TopologyError(Exception):
    pass


def outer(index):
    return f"N{(index - 1) % 10 + 1}"


def cces():
    """The twenty CCEs as {number: (a, b)}.

    In CCE (a, b) the p-channel device is gated by a and pulls b up, and the
    n-channel device is gated by b and pulls a down. The outer ring runs
    N1 to N10, and each stage's inner node closes its four-node loop.
    """
    table = {}
    for index in range(1, 11):
        table[index] = (outer(index), outer(index + 1))
    for stage in range(1, STAGES + 1):
        inner = f"N{10 + stage}"
        table[9 + 2 * stage] = (inner, outer(2 * stage - 1))
        table[10 + 2 * stage] = (outer(2 * stage + 1), inner)
    return table


def stage_of(number):
    return (number + 1) // 2 if number <= 10 else (number - 9) // 2


def stage_nodes(stage):
    return [outer(2 * stage - 1), outer(2 * stage), outer(2 * stage + 1), f"N{10 + stage}"]


def paper_graph():
    """CCE and C-element graph: an edge a -> b for every CCE, and C-element inputs -> X."""
    graph = nx.MultiDiGraph()
    graph.add_nodes_from(STORAGE + [OUTPUT])
    for a, b in cces().values():
        graph.add_edge(a, b, kind="cce", p_gate=a, p_drain=b, n_gate=b, n_drain=a)
    for node in CELEMENT_INPUTS:
        graph.add_edge(node, OUTPUT, kind="celement")
    return graph


def held_values(shared):
    """Every storage node's value in hold mode, given the value of the shared nodes."""
    other = 1 - shared
    values = {node: other for node in STORAGE}
    values.update({node: shared for node in SHARED})
    values[OUTPUT] = shared
    return values


def symmetry_classes(nodes=2):
    """Orbits of the node sets of one size under the graph's automorphisms, each sorted, first member first."""
    graph = paper_graph()
    plain = nx.DiGraph()
    plain.add_nodes_from(graph.nodes)
    plain.add_edges_from((a, b, {"kind": data["kind"]}) for a, b, data in graph.edges(data=True))
    matcher = nx.algorithms.isomorphism.DiGraphMatcher(plain, plain, edge_match=lambda x, y: x["kind"] == y["kind"])
    maps = list(matcher.isomorphisms_iter())
    order = {node: index for index, node in enumerate(STORAGE)}
    seen, classes = set(), []
    for group in combinations(STORAGE, nodes):
        if frozenset(group) in seen:
            continue
        orbit = {frozenset(mapping[node] for node in group) for mapping in maps}
        seen |= orbit
        members = sorted((tuple(sorted(item, key=order.get)) for item in orbit), key=lambda item: [order[n] for n in item])
        classes.append(members)
    return classes, len(maps)


# Netlist reading

def read_devices(path, cell):
    """The MOS devices of one subcircuit in a netlist file."""
    path = Path(path)
    if not path.is_file():
        raise TopologyError(f"no netlist {path}")
    return parse_devices(path.read_text(), cell, path)


def parse_devices(text, cell, source="netlist", units=("u", "n", None)):
    """The MOS devices of one subcircuit as (name, kind, drain, gate, source, width_um).

    units lists the width suffixes that are accepted (None for metres).
    """
    text = re.sub(r"\n\+", " ", text)
    inside, found, devices = False, False, []
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        # Wiring capacitance of an extracted netlist leaves the devices as they are
        if not inside or head[0] == "c":
            continue
        model = next((word for word in words if re.fullmatch(r"sg13_(lv|hv)_[np]mos", word)), None)
        if head[0] not in "xm" or model is None or len(words) < 6:
            raise TopologyError(f"{source}: cannot read the line '{line.strip()}'")
        width = re.search(r"\bw=([\d.]+)(u|n)?\b", line, re.I)
        unit = width and width[2] and width[2].lower()
        if not width or unit not in units:
            shown = " or ".join(f"w=...{suffix or ''}" for suffix in units)
            raise TopologyError(f"{source}: no width as {shown} on '{line.strip()}'")
        scale = {"u": 1.0, "n": 1e-3, None: 1e6}[unit]
        kind = "p" if model.endswith("pmos") else "n"
        devices.append((words[0], kind, words[1], words[2], words[3], float(width[1]) * scale))
    if not found:
        raise TopologyError(f"{source}: no subcircuit {cell}")
    if not devices:
        raise TopologyError(f"{source}: subcircuit {cell} holds no devices")
    return devices


def celement_stacks(devices, kind):
    """Every series path of one channel type from its supply to X through devices gated by storage nodes or the clock."""
    allowed = set(STORAGE) | {CLOCKS[kind]}
    pool = [device for device in devices if device[1] == kind and device[3] in allowed]
    paths = []

    def walk(node, path):
        if node == OUTPUT:
            paths.append(path)
            return
        for device in pool:
            if device in path or node not in (device[2], device[4]):
                continue
            following = device[4] if device[2] == node else device[2]
            if following in STORAGE or following == SUPPLY[kind]:
                continue
            walk(following, path + [device])

    walk(SUPPLY[kind], [])
    return paths


def netlist_graph(path, cell="weft_pdice_lat_1"):
    """Read the CCE and C-element graph of an exported P-DICE netlist.

    A p-channel device from VDD onto a storage node and an n-channel device
    from VSS onto a storage node, both gated by storage nodes, pair into a
    CCE when they span the same two nodes in the CCE sense. Every other
    device gated by a storage node must be in a C-element stack.
    Returns the graph and a list of problems.
    """
    devices = read_devices(path, cell)
    storage = set(STORAGE)
    graph = nx.MultiDiGraph()
    graph.add_nodes_from(STORAGE + [OUTPUT])
    problems = []

    # Pair the CCE devices
    p_edges, n_edges, claimed = [], [], set()
    for name, kind, drain, gate, source, _ in devices:
        if gate in storage and drain in storage and source == SUPPLY[kind]:
            (p_edges if kind == "p" else n_edges).append(((gate, drain) if kind == "p" else (drain, gate), name))
    spare = list(n_edges)
    for edge, name in p_edges:
        partner = next((item for item in spare if item[0] == edge), None)
        if partner is None:
            problems.append(f"{name}: p-channel device gated by {edge[0]} onto {edge[1]} has no n-channel partner")
            continue
        spare.remove(partner)
        claimed |= {name, partner[1]}
        graph.add_edge(*edge, kind="cce", p_gate=edge[0], p_drain=edge[1], n_gate=edge[1], n_drain=edge[0])
    problems += [f"{name}: n-channel device gated by {b} onto {a} has no p-channel partner" for (a, b), name in spare]
    claimed |= {name for _, name in p_edges + n_edges}

    # Trace the C-element stacks
    inputs = {}
    for kind in "pn":
        paths = celement_stacks(devices, kind)
        if len(paths) != 1:
            problems.append(f"{len(paths)} {kind}-channel C-element stacks from {SUPPLY[kind]} to {OUTPUT}, expected 1")
            continue
        gates = [device[3] for device in paths[0]]
        clocks = [gate for gate in gates if gate == CLOCKS[kind]]
        if len(clocks) != 1:
            problems.append(f"{kind}-channel C-element stack holds {len(clocks)} devices gated by {CLOCKS[kind]}, expected 1")
        inputs[kind] = sorted(gate for gate in gates if gate in storage)
        claimed |= {device[0] for device in paths[0]}
    if len(inputs) == 2 and inputs["p"] != inputs["n"]:
        problems.append(f"C-element inputs differ: p-channel stack {inputs['p']}, n-channel stack {inputs['n']}")
    for gate in inputs.get("p", inputs.get("n", [])):
        graph.add_edge(gate, OUTPUT, kind="celement")

    # Refuse any other device gated by a storage node
    for name, kind, drain, gate, source, _ in devices:
        if gate in storage and name not in claimed:
            problems.append(f"{name} is gated by storage node {gate} but is neither in a CCE nor in the C-element")
    return graph, problems


def differences(graph, reference):
    """Edges in one graph and not the other, as readable lines; empty when they are the same."""
    def edges(g):
        counted = {}
        for a, b, data in g.edges(data=True):
            key = (data["kind"], a, b)
            counted[key] = counted.get(key, 0) + 1
        return counted

    found, wanted = edges(graph), edges(reference)
    lines = []
    for key in sorted(set(found) | set(wanted)):
        have, need = found.get(key, 0), wanted.get(key, 0)
        if have != need:
            kind, a, b = key
            lines.append(f"{kind} {a} -> {b}: netlist has {have}, table has {need}")
    return lines
