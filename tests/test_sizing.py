# Sizing bench support tests

import re

import pytest

from conftest import load_bench
from weft import sizing
from weft.upset import topology

VDD = 1.2
NETLIST = """* two CCE devices and a gate of the C-element
.subckt weft_pdice_lat_1 Q D CK VDD VSS
XPC1 N2 N1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XNC1 N1 N2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPC12 N11 N3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XPE1 ep1 N2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
.ends
"""


def held_volts(shared):
    values = topology.held_values(shared) | {"Q": 1 - shared}
    return {node: value * VDD for node, value in values.items()}, values


def test_node_state_limits():
    # 10 % of VDD from a rail is the edge of settled
    assert sizing.node_state(0.11 * VDD, 0, VDD) == "between"
    assert sizing.node_state(0.09 * VDD, 0, VDD) == "right"
    assert sizing.node_state(0.91 * VDD, 0, VDD) == "wrong"
    assert sizing.node_state(0.89 * VDD, 1, VDD) == "between"
    assert sizing.node_state(0.91 * VDD, 1, VDD) == "right"


def test_classify_outcomes():
    volts, held = held_volts(1)
    assert sizing.classify(volts, held, VDD) == ("recovered", [])

    struck = dict(volts, N2=VDD)
    assert sizing.classify(struck, held, VDD) == ("blocked", ["N2"])

    middle = dict(volts, N4=0.5 * VDD)
    assert sizing.classify(middle, held, VDD) == ("blocked", ["N4"])

    # Q just past VDD/2 on either side
    assert sizing.classify(dict(volts, Q=0.51 * VDD), held, VDD)[0] == "flipped"
    assert sizing.classify(dict(volts, Q=0.49 * VDD), held, VDD) == ("blocked", ["Q"])


def test_classify_refuses_missing_nodes():
    volts, held = held_volts(0)
    del volts["N7"]
    with pytest.raises(sizing.SizingError, match="N7"):
        sizing.classify(volts, held, VDD)


def test_resize_changes_one_group():
    text = sizing.resize(NETLIST, {"cce_p": 0.4})
    widths = sizing.widths(text)
    assert widths == {"XPC1": 0.4, "XNC1": 0.15, "XPC12": 0.4, "XPE1": 1.2}
    assert sizing.group_width(text, "cce_p") == 0.4


@pytest.mark.parametrize("sizes, message", [
    ({"cce_q": 0.4}, "unknown device group"),
    ({"tg_n": 0.4}, "no device of group tg_n"),
    ({"cce_p": 0.1}, "outside"),
])
def test_resize_refuses(sizes, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.resize(NETLIST, sizes)


def test_group_width_must_be_one_value():
    text = NETLIST.replace("XPC12 N11 N3 VDD VDD sg13_lv_pmos w=0.45u", "XPC12 N11 N3 VDD VDD sg13_lv_pmos w=0.5u")
    with pytest.raises(sizing.SizingError, match="widths"):
        sizing.group_width(text, "cce_p")


def test_garbled_widths_fail():
    with pytest.raises(sizing.SizingError, match="no width"):
        sizing.widths(NETLIST.replace("w=0.15u", "w=0.15"))
    with pytest.raises(sizing.SizingError, match="no subcircuit"):
        sizing.widths(NETLIST.replace("weft_pdice_lat_1", "nokit_cell"))
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.widths(NETLIST.replace(".ends", "R1 N1 N2 10\n.ends"))


def test_wiring_capacitance_is_passed_over():
    assert sizing.widths(NETLIST.replace(".ends", "C1 N1 VSS 1f\n.ends")) == sizing.widths(NETLIST)


def test_failed_run_stops_the_pool(tmp_path):
    bad = sizing.Job("bad deck", "* no analysis\nR1 a 0 1k\n.end\n", "typ", [], [])
    with pytest.raises(sizing.SizingError, match="bad deck"):
        sizing.run_jobs([bad], tmp_path, 1)


def contention_values(pair, shared, before=None, after=None, hit=None):
    volts, held = held_volts(shared)
    values = {}
    for node in topology.STORAGE + ["X"]:
        values[f"pre_{node.lower()}"] = (before or volts)[node]
        values[f"end_{node.lower()}"] = (after or volts)[node]
    values["pre_q"] = (before or volts)["Q"]
    values["end_q"] = (after or volts)["Q"]
    for node in pair:
        values[f"hit_{node.lower()}"] = (hit or {}).get(node, (1 - held[node]) * VDD)
    return values, held


def test_contention_judge():
    contention = load_bench("contention")
    pair = ("N1", "N2")
    values, held = contention_values(pair, 1)
    assert contention.judge(values, pair, held, 0, VDD, "case") == ("recovered", [])

    # A strike that leaves N1 just on its own side is not an upset
    values, held = contention_values(pair, 1, hit={"N1": 0.51 * VDD})
    assert contention.judge(values, pair, held, 0, VDD, "case") == ("not upset", ["N1"])
    values, held = contention_values(pair, 1, hit={"N1": 0.49 * VDD})
    assert contention.judge(values, pair, held, 0, VDD, "case")[0] == "recovered"

    # A wrong start stops the bench
    volts, _ = held_volts(1)
    values, held = contention_values(pair, 1, before=dict(volts, N5=0))
    with pytest.raises(sizing.SizingError, match="N5"):
        contention.judge(values, pair, held, 0, VDD, "case")


def test_contention_window_and_margins():
    contention = load_bench("contention")
    pairs = [("N1", "N2")]
    outcomes = {}
    for ratio, good in ((2.0, {"tt"}), (2.5, {"tt", "ss"}), (3.0, {"ss"})):
        for corner in ("tt", "ss"):
            for data in (0, 1):
                outcomes[(ratio, corner, pairs[0], data)] = ("recovered", []) if corner in good else ("blocked", ["N1"])

    class Args:
        pairs = "classes"
        charge = 150
        netlist = "case"
        until = 20

    times = {key: (1e-9, "N1") for key in outcomes}
    text = contention.render(outcomes, [2.0, 2.5, 3.0], ["tt", "ss"], pairs, 2.5, 0.15, Args, times, {"shared": 0, "inner": 0})
    print(text)
    assert [line for line in text.splitlines() if line.startswith("Ratios")] == ["Ratios that recover every pair at tt and ss: 2.5"]
    assert "- tt: recovers every pair; below: no failing ratio below in the sweep; above: +0.5 to the failing ratio 3" in text
    assert "- ss: recovers every pair; below: +0.5 to the failing ratio 2; above: no failing ratio above" in text


class WindowArgs:
    pairs = "classes"
    charge = 150
    netlist = "case"
    until = 20


@pytest.mark.parametrize("corners, labels", [
    (["tt"], ["Ratios that recover every pair at tt: 2.5, 3"]),
    (["ss"], ["Ratios that recover every pair at ss: 2.5, 3"]),
    (["tt", "sf"], ["Ratios that recover every pair at tt and sf: 2.5"]),
    (["tt", "ss", "sf", "fs"], ["Ratios that recover every pair at tt, ss, sf and fs: 2.5",
                                "Ratios that recover every pair at tt and ss: 2.5, 3"]),
    (["sf", "ss", "tt"], ["Ratios that recover every pair at sf, ss and tt: 2.5",
                          "Ratios that recover every pair at tt and ss: 2.5, 3"]),
], ids=["tt", "ss", "tt-sf", "four", "three"])
def test_contention_window_names_the_corners_that_ran(corners, labels):
    # tt and ss pass from 2.5 up, sf and fs at 2.5 alone
    contention = load_bench("contention")
    pairs = [("N1", "N2")]
    outcomes = {}
    for ratio in (2.0, 2.5, 3.0):
        for corner in corners:
            good = ratio >= 2.5 if corner in ("tt", "ss") else ratio == 2.5
            for data in (0, 1):
                outcomes[(ratio, corner, pairs[0], data)] = ("recovered", []) if good else ("blocked", ["N1"])
    times = {key: (1e-9, "N1") for key in outcomes}
    text = contention.render(outcomes, [2.0, 2.5, 3.0], corners, pairs, 2.5, 0.15, WindowArgs, times, {"shared": 0, "inner": 0})
    print(text)
    assert [line for line in text.splitlines() if line.startswith("Ratios")] == labels
    assert "four corners" not in text


@pytest.mark.parametrize("slow", [("N1", "N2"), ("N1", "N3")])
def test_contention_reports_the_slowest_recovery(slow):
    contention = load_bench("contention")
    pairs = [("N1", "N2"), ("N1", "N3")]
    outcomes, times = {}, {}
    for pair in pairs:
        for data in (0, 1):
            late = pair == slow and data == 1
            outcomes[(2.5, "tt", pair, data)] = ("blocked", ["N1"]) if late else ("recovered", [])
            times[(2.5, "tt", pair, data)] = (6.2e-9 if late else 1.1e-9, "N1")
    outcomes[(2.5, "tt", pairs[0], 0)] = ("blocked", ["N3"])
    times[(2.5, "tt", pairs[0], 0)] = (None, ["N3"])

    class Args:
        pairs = "classes"
        charge = 150
        netlist = "case"
        until = 20

    text = contention.render(outcomes, [2.5], ["tt"], pairs, 2.5, 0.15, Args, times, {"shared": 10, "inner": 3})
    print(text)
    assert f"| tt | 4 | 6.20 ns | {', '.join(slow)} D=1 | 1 | 1 |" in text
    assert "| tt | N1, N2 | 0 | blocked | N3 | still wrong at 20 ns |" in text
    assert "10 fF on each shared node" in text


def test_contention_recovery_counts_from_the_strike():
    contention = load_bench("contention")
    held = topology.held_values(1)
    time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9]
    columns = {"time": time, "v(Q)": [0.0] * 6}
    for node in topology.STORAGE + ["X"]:
        columns[f"v(xdut.{node})"] = [held[node] * VDD] * 6
    # N1 is struck at 2 ns and is back in its band between 3 and 4 ns
    columns["v(xdut.N1)"] = [VDD, VDD, VDD, 0.0, VDD, VDD]
    _, seconds, node = contention.recovery(held, 0, VDD)({}, columns)
    assert node == "N1"
    assert seconds == pytest.approx(3.9e-9 - 2e-9)
    with pytest.raises(sizing.SizingError, match="no waveform"):
        contention.recovery(held, 0, VDD)({}, {key: value for key, value in columns.items() if key != "v(Q)"})


def write_values(expected, crossings, finals=None):
    values = {"t_d": 1.5e-9, "q_d": -3e-15}
    for node, value in expected.items():
        values[f"end_{node.lower()}"] = (finals or {}).get(node, value * VDD)
        values[f"t_{node.lower()}"] = crossings.get(node, 1.6e-9)
    return values


@pytest.mark.parametrize("new_d", [1, 0])
def test_write_deck_expects_the_new_value(new_d):
    write = load_bench("write")
    text, expected = write.deck(new_d)
    assert expected["Q"] == new_d and expected["X"] == 1 - new_d
    assert expected["N1"] == 1 - new_d and expected["N2"] == new_d and expected["N11"] == new_d
    start = f"v(xdut.N1)={{{new_d}*vdd}}"
    assert start in text and f"v(Q)={{{1 - new_d}*vdd}}" in text


def test_write_judge_takes_the_last_node():
    write = load_bench("write")
    _, expected = write.deck(1)
    for late, early in (("N7", "X"), ("X", "N7")):
        values = write_values(expected, {late: 1.9e-9, early: 1.7e-9})
        written, time, off = write.judge(values, expected, VDD)
        assert written and time == pytest.approx(400) and off == []


def test_write_judge_fails_a_node_left_behind():
    write = load_bench("write")
    _, expected = write.deck(0)
    values = write_values(expected, {}, finals={"N5": (1 - expected["N5"]) * VDD})
    assert write.judge(values, expected, VDD)[0] is False
    values = write_values(expected, {})
    del values["t_n9"]
    assert write.judge(values, expected, VDD)[:2] == (False, None)
    del values["end_n9"]
    with pytest.raises(sizing.SizingError, match="missing"):
        write.judge(values, expected, VDD)


def test_contention_deck_strikes_against_the_held_value():
    contention = load_bench("contention")
    text, held, held_q = contention.deck(("N1", "N2"), 1, 150)
    assert held["N1"] == 1 and held["N2"] == 0 and held_q == 0
    assert "Istrike_n1 xdut.N1 0 EXP" in text
    assert "Istrike_n2 0 xdut.N2 EXP" in text
    assert "v(xdut.N1)={1*vdd}" in text and "v(Q)={0*vdd}" in text
    assert "Vd D 0 0\n" in text


def test_classes_cover_every_pair_once():
    contention = load_bench("contention")
    classes, order = topology.symmetry_classes(2)
    assert order == 5 and len(classes) == 21
    members = [pair for group in classes for pair in group]
    assert len(members) == 105 == len(set(members))
    chosen = contention.pairs("classes")
    assert ("N1", "N7") in chosen and ("N2", "N11") in chosen and ("N1", "N11") in chosen
    assert len(contention.pairs("all")) == 105


FUNCTION_NETLIST = """.subckt weft_pdice_lat_1 Q D CK VDD VSS
XPE5 ep5 N10 ep4 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XNE5 en5 N10 en4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XPK4 kp3 CKI VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XNK4 kn3 NCK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
"""


def test_blocked_copy_moves_the_n10_gates():
    function = load_bench("function")
    text = function.hold_open(FUNCTION_NETLIST)
    assert "XPE5 ep5 BLK ep4" in text and "XNE5 en5 BLK en4" in text
    assert "XPK4 kp3 CKI VDD" in text
    text = function.hold_open(FUNCTION_NETLIST, keeper=False)
    assert "XPK4 kp3 VDD VDD" in text and "XNK4 kn3 VSS VSS" in text


def test_blocked_copy_needs_its_devices():
    function = load_bench("function")
    with pytest.raises(sizing.SizingError, match="not found"):
        function.hold_open(FUNCTION_NETLIST.replace("XNE5 en5 N10", "XNE5 en5 N8"))
    with pytest.raises(sizing.SizingError, match="not found"):
        function.hold_open(FUNCTION_NETLIST.replace("XPE5 ep5 N10", "XPE5 ep5 N8"))
    with pytest.raises(sizing.SizingError, match="not found"):
        function.hold_open(FUNCTION_NETLIST.replace("XPK4 kp3 CKI VDD", "XPK4 kp3 CKI kp2"), keeper=False)


EXTRACTED_NETLIST = """.subckt weft_pdice_lat_1 Q D CK VDD VSS
X3 ep1 n10 ep2 VDD sg13_lv_pmos ad=0.288p pd=1.68u as=0.288p ps=1.68u w=1.2u l=0.13u pre_layout=0
X6 en2 n10 en1 VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.12p ps=0.98u w=0.5u l=0.13u pre_layout=0
X8 VDD n10 n1 VDD sg13_lv_pmos ad=0.44832p pd=1.925u as=0.41995p ps=3.01u w=1.135u l=0.2u pre_layout=0
X9 a_1 cki VDD VDD sg13_lv_pmos ad=13.5f pd=0.33u as=47.25f ps=0.78u w=0.15u l=0.13u pre_layout=0
X12 VSS nck a_2 VSS sg13_lv_nmos ad=13.5f pd=0.33u as=47.25f ps=0.78u w=0.15u l=0.13u pre_layout=0
X14 cki nck VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17575p ps=1.23u w=0.5u l=0.13u pre_layout=0
X15 ckia nck VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17575p ps=1.23u w=0.45u l=0.13u pre_layout=0
.ends
"""


def test_blocked_copy_of_an_extracted_netlist():
    # Extracted devices carry no schematic names; the CCE device on N10 and
    # the clock buffer's n device are left alone
    function = load_bench("function")
    text = function.hold_open(EXTRACTED_NETLIST, keeper=False)
    print(text)
    assert "X3 ep1 BLK ep2" in text and "X6 en2 BLK en1" in text
    assert "X8 VDD n10 n1" in text and "X14 cki nck VSS" in text and "X15 ckia nck VSS" in text
    assert "X9 a_1 VDD VDD" in text and "X12 VSS VSS a_2" in text


@pytest.mark.parametrize("limit", [0.31, 0.55, 0.97])
def test_least_scale_brackets_the_limit(limit):
    write = load_bench("write")
    tried = []

    def writes(scale, tag):
        tried.append(scale)
        return scale >= limit

    least = write.least_scale(writes)
    assert least >= limit and least - limit <= 0.8 / 2 ** write.SEARCH_STEPS
    assert len(tried) == 1 + write.SEARCH_STEPS


def test_least_scale_when_the_floor_writes():
    write = load_bench("write")
    assert write.least_scale(lambda scale, tag: True) is None


def test_ratio_must_fall_on_the_width_grid():
    contention = load_bench("contention")
    assert contention.ratio_width(2.7, 0.15) == pytest.approx(0.405)
    assert contention.ratio_width(2.733, 0.15) == pytest.approx(0.41)
    with pytest.raises(sizing.SizingError, match="off the 5 nm grid"):
        contention.ratio_width(2.75, 0.15)


# An extracted netlist loses the schematic's instance names
TOPOLOGY_GROUPS = ("cce_p", "cce_n", "tg_p", "tg_n", "d1_p", "d1_n", "d2_p", "d2_n", "d3_p", "d3_n")


def extracted_like(text):
    """The exported schematic as an extraction writes it: numbered instances,
    one line per finger, lower-case nets and drain and source swapped on
    every other device."""
    lines, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx" or words[0].lower().startswith("x1"):
            lines.append(line)
            continue
        fingers = int(next(word for word in words if word.startswith("ng="))[3:])
        width = float(next(word for word in words if word.startswith("w="))[2:-1])
        length = next(word for word in words if word.startswith("l="))
        drain, gate, source, bulk = (word.lower() for word in words[1:5])
        for _ in range(fingers):
            if count % 2:
                drain, source = source, drain
            lines.append(f"X{count} {drain} {gate} {source} {bulk} {words[5]} w={width / fingers:.3f}u {length} pre_layout=0")
            count += 1
    lines.insert(-1, "C0 n1 VSS 0.5f")
    return "\n".join(lines) + "\n"


def test_extracted_devices_are_grouped_by_topology(exported_netlist):
    named = sizing.device_groups(exported_netlist)
    text = extracted_like(exported_netlist)
    found = sizing.device_groups(text)
    assert not any(name.startswith("XP") for name in found)
    print("groups found:", sorted(set(found.values()) - {None}))
    for group in TOPOLOGY_GROUPS:
        assert sum(1 for value in found.values() if value == group) >= sum(1 for value in named.values() if value == group), group
    assert sizing.group_width(text, "cce_p") == pytest.approx(sizing.group_width(exported_netlist, "cce_p"))
    fingers = int(re.search(r"^XPT1 .* ng=(\d+)", exported_netlist, re.M)[1])
    assert sizing.group_width(text, "tg_p") == pytest.approx(sizing.group_width(exported_netlist, "tg_p") / fingers)
    assert sizing.group_length(text, "cce_n") == pytest.approx(sizing.group_length(exported_netlist, "cce_n"))


def test_extracted_resize_follows_the_topology(exported_netlist):
    text = sizing.resize(extracted_like(exported_netlist), {"cce_p": 0.5})
    assert sizing.group_width(text, "cce_p") == pytest.approx(0.5)
    assert sizing.group_width(text, "cce_n") == pytest.approx(sizing.group_width(exported_netlist, "cce_n"))


def rename(text, old, new):
    """The netlist with one instance renamed, the rest as it was."""
    renamed, count = re.subn(rf"(?m)^{old} ", f"{new} ", text)
    assert count == 1, old
    return renamed


def test_exported_names_agree_with_the_topology(exported_netlist):
    named = sizing.device_groups(exported_netlist)
    found = sizing.devices(exported_netlist)
    connected = {name: sizing.topology_group(kind, drain, gate, source) for name, kind, drain, gate, source, _ in found}
    for group in TOPOLOGY_GROUPS:
        count = sum(value == group for value in connected.values())
        print(f"{group}: {count} devices")
        assert count > 0
        assert sorted(name for name, value in named.items() if value == group) == sorted(
            name for name, value in connected.items() if value == group), group
    text = sizing.resize(exported_netlist, {"cce_p": 0.5})
    assert sizing.group_width(text, "cce_p") == pytest.approx(0.5)


def test_renamed_cce_is_not_passed_over(exported_netlist):
    # XPCB7 matches no name pattern, so it would keep its width
    text = rename(exported_netlist, "XPC7", "XPCB7")
    with pytest.raises(sizing.SizingError, match="XPCB7 connects as cce_p but its name puts it in no group"):
        sizing.resize(text, {"cce_p": 0.5})


@pytest.mark.parametrize("old, new, message", [
    ("XNT1", "XNC21", "XNC21 connects as tg_n but its name puts it in cce_n"),
    ("XPE1", "XPC21", r"XPC21 connects as celement_p but its name puts it in cce_p \(celement_p holds 5 devices by name and 6"),
    ("XPD1", "XPD9", "XPD9 connects as d1_p but its name puts it in no group"),
    ("XNB2", "XNT7", "XNT7 connects as no group but its name puts it in tg_n"),
    ("XPE3", "XPEB3", "XPEB3 connects as celement_p but its name puts it in no group"),
    ("XNE6", "XNEB6", "XNEB6 connects as celement_n but its name puts it in no group"),
    ("XPK2", "XPKB2", "XPKB2 connects as keeper_p but its name puts it in no group"),
    ("XNK4", "XNZ4", "XNZ4 connects as keeper_n but its name puts it in no group"),
], ids=["tg-named-cce", "celement-named-cce", "driver-unnamed", "buffer-named-tg", "celement-unnamed", "clocked-celement-unnamed",
        "keeper-unnamed", "clocked-keeper-unnamed"])
def test_device_moved_by_name_only_fails(exported_netlist, old, new, message):
    text = rename(exported_netlist, old, new)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.resize(text, {"cce_p": 0.5})


def test_swapped_driver_names_fail(exported_netlist):
    text = rename(rename(rename(exported_netlist, "XPD2", "XPDX"), "XPD3", "XPD2"), "XPDX", "XPD3")
    with pytest.raises(sizing.SizingError, match="connects as d2_p but its name puts it in d3_p"):
        sizing.group_width(text, "d3_p")


def test_device_listed_twice_fails(exported_netlist):
    with pytest.raises(sizing.SizingError, match="XPC1 is listed twice"):
        sizing.resize(rename(exported_netlist, "XPC7", "XPC1"), {"cce_p": 0.5})


def test_resize_keeps_to_the_cell():
    other = ".subckt nokit_cell A VDD\nXPC1 A A VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1\n.ends\n"
    text = sizing.resize(other + NETLIST, {"cce_p": 0.4})
    assert text.startswith(other)
    assert sizing.widths(text) == {"XPC1": 0.4, "XNC1": 0.15, "XPC12": 0.4, "XPE1": 1.2}


def test_a_cce_turned_round_is_not_a_cce():
    # p device gated by N2 pulling N1 up is CCE 1 reversed
    assert sizing.topology_group("p", "N1", "N2", "VDD") is None
    assert sizing.topology_group("p", "N2", "N1", "VDD") == "cce_p"
    assert sizing.topology_group("p", "VDD", "n1", "n2") == "cce_p"
    assert sizing.topology_group("n", "N1", "N2", "VSS") == "cce_n"
    assert sizing.topology_group("n", "N2", "N1", "VSS") is None
    assert sizing.topology_group("p", "DN", "NCK", "N5") == "tg_p"
    assert sizing.topology_group("p", "DN", "NCK", "N2") is None
    assert sizing.topology_group("n", "DN", "NCK", "N5") is None


def test_resize_sets_gate_lengths():
    text = sizing.resize(NETLIST, {}, lengths={"cce_p": 0.2})
    assert sizing.group_length(text, "cce_p") == pytest.approx(0.2)
    assert sizing.group_length(text, "cce_n") == pytest.approx(0.13)
    assert "XPE1 ep1 N2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u" in text
    with pytest.raises(sizing.SizingError, match="outside"):
        sizing.resize(NETLIST, {}, lengths={"cce_p": 0.12})


def test_subgroups_split_by_the_driven_node():
    # XNC1 pulls down shared N1; XPC1 drives N2 and XPC12 drives N11
    text = sizing.resize(NETLIST, {"cce_n_shared": 0.3, "cce_p_inner": 0.6})
    assert sizing.widths(text) == {"XPC1": 0.6, "XNC1": 0.3, "XPC12": 0.6, "XPE1": 1.2}
    with pytest.raises(sizing.SizingError, match="no device of group cce_p_shared"):
        sizing.resize(NETLIST, {"cce_p_shared": 0.6})
    with pytest.raises(sizing.SizingError, match="both given"):
        sizing.resize(NETLIST, {"cce_p": 0.5, "cce_p_inner": 0.6})


def test_group_length_must_be_one_value():
    text = NETLIST.replace("XPC12 N11 N3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u", "XPC12 N11 N3 VDD VDD sg13_lv_pmos w=0.45u l=0.2u")
    with pytest.raises(sizing.SizingError, match="gate lengths"):
        sizing.group_length(text, "cce_p")


def test_corner_given_twice_fails():
    with pytest.raises(sizing.SizingError, match="tt is given twice"):
        sizing.corner_list("tt,ss,tt")
    assert sizing.corner_list("tt,ss") == ["tt", "ss"]
