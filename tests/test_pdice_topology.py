# P-DICE CCE table against the exported schematic

import re
from pathlib import Path

import pytest

from weft.upset import topology

ROOT = Path(__file__).parent.parent
DOC = ROOT / "doc/pdice.md"


def doc_table():
    """The CCE table of the P-DICE note as {number: (a, b)}, checked row by row."""
    lines = DOC.read_text().split("\n")
    start = next(i for i, line in enumerate(lines) if line.startswith("| CCE |"))
    table = {}
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        number, stage, nodes, p_gate, p_drain, n_gate, n_drain = cells
        a, b = [node.strip() for node in nodes.split(",")]
        assert (p_gate, p_drain, n_gate, n_drain) == (a, b, b, a), f"CCE {number} row is not in the CCE sense"
        assert int(stage) == topology.stage_of(int(number))
        table[int(number)] = (a, b)
    return table


@pytest.fixture(scope="module")
def netlist(exported_netlist_path):
    return exported_netlist_path


def check(path):
    graph, problems = topology.netlist_graph(path)
    return problems + topology.differences(graph, topology.paper_graph())


def edit(netlist, tmp_path, name, change):
    path = tmp_path / name
    path.write_text(change(netlist.read_text()))
    return path


def test_doc_table_is_the_topology():
    assert doc_table() == topology.cces()
    assert len(doc_table()) == 20


def test_stages_share_five_nodes():
    for stage in range(1, 6):
        nodes = topology.stage_nodes(stage)
        numbers = [k for k, pair in topology.cces().items() if set(pair) <= set(nodes)]
        assert len(numbers) == 4 and all(topology.stage_of(k) == stage for k in numbers)
    for node in topology.SHARED:
        assert sum(node in topology.stage_nodes(stage) for stage in range(1, 6)) == 2


def test_hold_state_is_stable():
    # Every CCE holds one node at each rail in hold mode
    for shared in (0, 1):
        values = topology.held_values(shared)
        for a, b in topology.cces().values():
            assert values[a] != values[b]


def test_paper_examples_on_and_off():
    # The CCEs that the paper lists as turned on and off by its worked examples, D = 1 in its terms
    values = topology.held_values(1)

    def turned(struck):
        on, off = set(), set()
        for number, (a, b) in topology.cces().items():
            for node in struck & {a, b}:
                # A node falling from 1 opens the CCE it gates as a, a node rising from 0 the one it gates as b
                opens = (node == a) == (values[node] == 1)
                (on if opens else off).add(number)
        return sorted(on), sorted(off - on)

    assert turned({"N1", "N3", "N5"}) == ([1, 3, 5, 12, 14, 20], [2, 4, 10, 11, 13, 15])
    assert turned({"N1", "N3", "N5", "N7"}) == ([1, 3, 5, 7, 12, 14, 16, 20], [2, 4, 6, 10, 11, 13, 15, 17])
    on, off = turned({"N1", "N2"})
    assert on == [1, 20] and {10, 11} <= set(off)


def test_schematic_matches_the_table(netlist):
    assert check(netlist) == []


def test_removed_cce_fails(netlist, tmp_path):
    broken = edit(netlist, tmp_path, "no_cce7.spice", lambda text: re.sub(r"(?m)^X[PN]C7 .*\n", "", text))
    found = check(broken)
    print("\n".join(found))
    assert "cce N7 -> N8: netlist has 0, table has 1" in found


def test_swapped_nodes_in_one_cce_fail(netlist, tmp_path):
    def swap(text):
        text = re.sub(r"(?m)^XPC7 N8 N7 ", "XPC7 N7 N8 ", text)
        return re.sub(r"(?m)^XNC7 N7 N8 ", "XNC7 N8 N7 ", text)

    broken = edit(netlist, tmp_path, "swap_cce7.spice", swap)
    assert broken.read_text() != netlist.read_text()
    found = check(broken)
    print("\n".join(found))
    assert "cce N7 -> N8: netlist has 0, table has 1" in found
    assert "cce N8 -> N7: netlist has 1, table has 0" in found


def test_swapped_nets_fail(netlist, tmp_path):
    broken = edit(netlist, tmp_path, "swap_n4_n12.spice", lambda text: re.sub(r"\bN(4|12)\b", lambda m: "N12" if m[1] == "4" else "N4", text))
    found = check(broken)
    print("\n".join(found))
    assert any(line.startswith("celement N12 -> X") for line in found)


def test_celement_input_on_another_node_fails(netlist, tmp_path):
    broken = edit(netlist, tmp_path, "celement_n11.spice", lambda text: re.sub(r"(?m)^(XNE3 \S+ )N\d+ ", r"\1N11 ", text))
    assert broken.read_text() != netlist.read_text()
    found = check(broken)
    print("\n".join(found))
    assert found


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(topology.TopologyError, match="no netlist"):
        topology.netlist_graph(tmp_path / "none.spice")


def test_garbled_netlist_fails(netlist, tmp_path):
    garbled = edit(netlist, tmp_path, "garbled.spice", lambda text: text.replace("XPC3 N4 N3 VDD VDD sg13_lv_pmos", "XPC3 N4 N3 VDD VDD"))
    with pytest.raises(topology.TopologyError, match="cannot read"):
        topology.netlist_graph(garbled)
    other = edit(netlist, tmp_path, "other.spice", lambda text: text.replace("weft_pdice_lat_1", "nokit_latch"))
    with pytest.raises(topology.TopologyError, match="no subcircuit"):
        topology.netlist_graph(other)
