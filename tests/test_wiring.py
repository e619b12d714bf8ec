# Storage-node wiring capacitance

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from weft import wiring

CASE = Path(__file__).parent / "cases" / "wiring_pdice.spice"

# Sums of the case's capacitors in fF, by hand
HAND = {
    "N1": 4.0 + 3.5 + 2.5, "N2": 1.25 + 0.6, "N3": 2.5 + 4.1, "N4": 2.0, "N5": 5.25 + 1.5,
    "N6": 1.5 + 1.0, "N7": 9.0 + 0.75, "N8": 1.75, "N9": 7.2 + 0.8, "N10": 2.25,
    "N11": 0.5 + 1.5, "N12": 0.5 + 1.2, "N13": 1.3, "N14": 1.4, "N15": 1.6, "X": 0.8 + 1.1,
}
CURRENT_A = 1e-6
MEASURE_AT_S = 1e-9


def variant(tmp_path, replace=None, drop=None, sub=None):
    """The case with capacitor lines replaced or dropped by name, or with a regex substitution."""
    text = CASE.read_text()
    for name, line in (replace or {}).items():
        text, count = re.subn(rf"(?m)^{name} .*$", line, text)
        assert count == 1, f"no line {name} in the case"
    if drop:
        text = "\n".join(line for line in text.splitlines() if not re.match(drop, line))
    if sub:
        text = re.sub(sub[0], sub[1], text)
    path = tmp_path / "case.spice"
    path.write_text(text)
    return path


def run_check(capsys, *args):
    status = wiring.main([str(arg) for arg in args])
    output = capsys.readouterr()
    print(output.out, output.err)
    return status, output.out, output.err


# Sums

def test_sums_match_hand_sums():
    values = wiring.wiring(CASE)
    for node, value in values.items():
        print(f"{node}: {value:.3f} fF, by hand {HAND[node]:.3f} fF")
    assert list(values) == list(HAND)
    assert values == pytest.approx(HAND, abs=1e-9)


def test_coupling_counts_toward_both(tmp_path):
    before = wiring.wiring(CASE)
    after = wiring.wiring(variant(tmp_path, drop=r"Cw2 "))
    for node in ("N1", "N3"):
        print(f"{node}: {before[node]:.2f} fF with the N1-N3 coupling, {after[node]:.2f} fF without")
        assert before[node] - after[node] == pytest.approx(2.5)
    assert {node: value for node, value in after.items() if node not in ("N1", "N3")} == \
        {node: value for node, value in before.items() if node not in ("N1", "N3")}


def test_table(capsys):
    status, out, _ = run_check(capsys, CASE)
    assert status == 0
    assert out.splitlines()[:3] == ["| net | wiring (fF) |", "| --- | ---: |", "| N1 | 10.00 |"]
    assert "| N3 | 6.60 |" in out and "| X | 1.90 |" in out


@pytest.mark.parametrize("word, femtofarads", [
    ("1.2e-15", 1.2), ("1.2f", 1.2), ("1.2fF", 1.2), ("1.2F", 1.2), ("0.0012p", 1.2), ("0.0012pF", 1.2),
    ("1.2e-6n", 1.2), ("1.2e-9u", 1.2), ("1.2e-12m", 1.2), (".5f", 0.5),
])
def test_values(word, femtofarads):
    print(f"{word} reads as {wiring.farads(word) * 1e15:g} fF")
    assert wiring.farads(word) * 1e15 == pytest.approx(femtofarads)


@pytest.mark.parametrize("word", ["1.2k", "1.2meg", "1.2x", "1.2fFF", "abc", "f", "1.2.3f", "-1f", "nan"])
def test_refused_values(word):
    with pytest.raises(wiring.WiringError, match="value"):
        wiring.farads(word)


# Limit on the shared nodes

def test_shared_node_at_limit_passes(capsys):
    status, out, _ = run_check(capsys, CASE, "--limit-shared", 10)
    assert status == 0
    assert "| N1 | 10.00 |" in out and "over the limit" not in out


def test_shared_node_just_over_limit_fails(tmp_path, capsys):
    status, out, _ = run_check(capsys, variant(tmp_path, replace={"Cw0": "Cw0 n1 VSS 4.01f"}), "--limit-shared", 10)
    assert status == 1
    assert "N1 has 10.01 fF of wiring, over the limit of 10 fF" in out
    assert len([line for line in out.splitlines() if "over the limit" in line]) == 1


@pytest.mark.parametrize("n3, n5", [("10.0f", "9.75f"), ("8.75f", "11.0f")], ids=["n3_worse", "n5_worse"])
def test_two_shared_nodes_over_limit(tmp_path, capsys, n3, n5):
    path = variant(tmp_path, replace={"Cw3": f"Cw3 n3 VSS {n3}", "Cw4": f"Cw4 n5 VSS {n5}"})
    status, out, _ = run_check(capsys, path, "--limit-shared", 10)
    expected = {"N3": 12.5, "N5": 11.25} if n3 == "10.0f" else {"N3": 11.25, "N5": 12.5}
    assert status == 1
    for node, value in expected.items():
        assert f"{node} has {value:.2f} fF of wiring, over the limit" in out
    assert len([line for line in out.splitlines() if "over the limit" in line]) == 2


def test_refused_limit(capsys):
    with pytest.raises(SystemExit) as stop:
        wiring.main([str(CASE), "--limit-shared", "nan"])
    assert stop.value.code == 2
    assert "positive number" in capsys.readouterr().err


# Limit on the inner nodes

def test_limits_are_the_loads_of_the_sizing():
    limits = wiring.limits()
    print(limits)
    assert limits == {node: 10.0 if node in ("N1", "N3", "N5", "N7", "N9") else 3.0 for node in [f"N{index}" for index in range(1, 16)]}
    assert wiring.limits(12, 4)["N4"] == 4 and wiring.limits(12, 4)["N5"] == 12


def test_inner_node_at_limit_passes(tmp_path, capsys):
    status, out, _ = run_check(capsys, variant(tmp_path, replace={"Cw12": "Cw12 n4 VSS 3.0f"}))
    assert status == 0
    assert "| N4 | 3.00 |" in out and "over the limit" not in out
    assert out.splitlines()[-1] == "wiring PASS: all 15 nodes with a limit are within it"


@pytest.mark.parametrize("flags", [[], ["--limit-shared", 10], ["--limit-shared", 10, "--limit-inner", 3]],
                         ids=["default", "shared_flag", "both_flags"])
def test_inner_node_just_over_limit_fails(tmp_path, capsys, flags):
    status, out, _ = run_check(capsys, variant(tmp_path, replace={"Cw12": "Cw12 n4 VSS 3.01f"}), *flags)
    assert status == 1
    assert "N4 has 3.01 fF of wiring, over the limit of 3 fF for an inner node" in out
    assert len([line for line in out.splitlines() if "over the limit" in line]) == 1
    assert out.splitlines()[-1] == "wiring FAIL: 1 node above the limit (N4)"


def test_inner_limit_from_the_flag(tmp_path, capsys):
    path = variant(tmp_path, replace={"Cw12": "Cw12 n4 VSS 3.01f"})
    assert run_check(capsys, path, "--limit-inner", 3.01)[0] == 0
    assert run_check(capsys, path, "--limit-inner", 3.005)[0] == 1


@pytest.mark.parametrize("n4, n8", [("3.5f", "3.25f"), ("3.25f", "3.5f")], ids=["n4_worse", "n8_worse"])
def test_two_inner_nodes_over_limit(tmp_path, capsys, n4, n8):
    path = variant(tmp_path, replace={"Cw12": f"Cw12 n4 VSS {n4}", "Cw14": f"Cw14 n8 VSS {n8}"})
    status, out, _ = run_check(capsys, path)
    assert status == 1
    for node, value in (("N4", n4), ("N8", n8)):
        assert f"{node} has {float(value[:-1]):.2f} fF of wiring, over the limit of 3 fF" in out
    assert out.splitlines()[-1] == "wiring FAIL: 2 nodes above the limit (N4, N8)"


@pytest.mark.parametrize("n3, n6", [("8.0f", "1.75f"), ("7.75f", "2.0f")], ids=["shared_worse", "inner_worse"])
def test_shared_and_inner_node_over_limit(tmp_path, capsys, n3, n6):
    # N3 adds its 2.5 fF coupling to N1, N6 its 1.5 fF coupling to N5
    path = variant(tmp_path, replace={"Cw3": f"Cw3 n3 VSS {n3}", "Cw13": f"Cw13 n6 VDD {n6}"})
    status, out, _ = run_check(capsys, path)
    n3_total, n6_total = 2.5 + float(n3[:-1]), 1.5 + float(n6[:-1])
    assert status == 1
    assert f"N3 has {n3_total:.2f} fF of wiring, over the limit of 10 fF for a shared node" in out
    assert f"N6 has {n6_total:.2f} fF of wiring, over the limit of 3 fF for an inner node" in out
    assert out.splitlines()[-1] == "wiring FAIL: 2 nodes above the limit (N3, N6)"


def test_output_node_has_no_limit(tmp_path, capsys):
    status, out, _ = run_check(capsys, variant(tmp_path, replace={"Cw22": "Cw22 x VSS 20f"}))
    assert status == 0
    assert "X has 20.80 fF of wiring and no limit, because the sizing benches put no load on it" in out


# Rows of the pending list

def pending_list(tmp_path, *nodes, extra=""):
    path = tmp_path / "pending"
    rows = [f"weft-plan:case:wiring-{node}  over its limit on the case" for node in nodes]
    path.write_text("weft:routed  another row\n" + "".join(row + "\n" for row in rows) + extra)
    return path


def values_with(**changes):
    values = {node: 1.0 for node in wiring.NODES}
    values.update(changes)
    return values


def test_listed_node_over_limit_is_a_listed_miss(tmp_path, capsys):
    path = variant(tmp_path, replace={"Cw12": "Cw12 n4 VSS 3.01f", "Cw0": "Cw0 n1 VSS 4.01f"})
    status, out, _ = run_check(capsys, path, "--pending", pending_list(tmp_path, "N1", "N4"))
    assert status == 0
    assert "listed miss: N1 (signoff/pending, weft-plan:case:wiring-N1)" in out
    assert "listed miss: N4 (signoff/pending, weft-plan:case:wiring-N4)" in out
    assert out.splitlines()[-1] == "wiring OPEN: 2 nodes above the limit, all listed"


def test_unlisted_node_over_limit_fails_beside_a_listed_one(tmp_path, capsys):
    path = variant(tmp_path, replace={"Cw12": "Cw12 n4 VSS 3.01f", "Cw0": "Cw0 n1 VSS 4.01f"})
    status, out, _ = run_check(capsys, path, "--pending", pending_list(tmp_path, "N1"))
    assert status == 1
    assert out.splitlines()[-1] == "wiring FAIL: 1 node above the limit (N4) besides 1 listed miss"


@pytest.mark.parametrize("listed", ["N4", "N1"])
def test_listed_node_within_limit_is_a_stale_row(tmp_path, capsys, listed):
    path = variant(tmp_path, replace={"Cw12": "Cw12 n4 VSS 3.0f"})
    status, out, _ = run_check(capsys, path, "--pending", pending_list(tmp_path, listed))
    assert status == 1
    assert f"stale row: weft-plan:case:wiring-{listed} is listed in signoff/pending but {listed} is within its limit here; remove its row" in out
    assert out.splitlines()[-1] == f"wiring FAIL: 1 stale row ({listed})"


@pytest.mark.parametrize("listed", ["X", "N16", "n4"])
def test_row_of_a_node_without_a_limit_is_stale(tmp_path, capsys, listed):
    status, out, _ = run_check(capsys, CASE, "--pending", pending_list(tmp_path, listed))
    assert status == 1
    assert f"stale row: weft-plan:case:wiring-{listed} is listed in signoff/pending but names no node with a limit" in out


def test_verdict_counts_failures_and_stale_rows():
    limits = wiring.limits()
    lines, failing = wiring.verdict(values_with(N2=3.01, N3=10.0, N5=10.01), limits, {"N3", "N5"})
    print("\n".join(lines))
    assert failing == 2
    assert lines[-1] == "wiring FAIL: 1 node above the limit (N2) besides 1 listed miss, and 1 stale row"
    lines, failing = wiring.verdict(values_with(N2=3.0, N3=10.0), limits, set())
    assert (failing, lines[-1]) == (0, "wiring PASS: all 15 nodes with a limit are within it")


@pytest.mark.parametrize("text, message", [
    ("weft-plan:case:wiring-N4\n", r"a row needs a key and a reason"),
    ("weft-plan:case:wiring-N4  over\nweft-plan:case:wiring-N4  over again\n", r"listed twice"),
], ids=["no_reason", "twice"])
def test_garbled_pending_list_fails(tmp_path, capsys, text, message):
    path = tmp_path / "pending"
    path.write_text(text)
    status, out, err = run_check(capsys, CASE, "--pending", path)
    assert status == 2 and out == ""
    assert re.search(message, err)


def test_missing_pending_list_fails(tmp_path, capsys):
    status, out, err = run_check(capsys, CASE, "--pending", tmp_path / "none")
    assert status == 2 and out == ""
    assert "missing pending list" in err


# Inputs that must fail

@pytest.mark.parametrize("edit, message", [
    ({"replace": {"Cw5": "Cw5 n5 n6 1.5q"}}, r":19: cannot read the value '1.5q'"),
    ({"replace": {"Cw5": "Cw5 n5 n6 one"}}, r"cannot read the value 'one'"),
    ({"replace": {"Cw5": "Cw5 n5 1.5f"}}, r":19: a capacitor line needs name, two nets and a value"),
    ({"replace": {"Cw5": "Cw5 n5 n6 1.5f 2f"}}, r"a capacitor line needs name, two nets and a value"),
    ({"sub": (r"\bn15\b", "n16")}, r"storage node N15 not in subcircuit weft_pdice_lat_1"),
    ({"drop": r"Cw\d+ "}, r"subcircuit weft_pdice_lat_1 has no capacitors"),
    ({"sub": (r"\.subckt weft_pdice_lat_1 ", ".subckt weft_dice_lat_1 ")}, r"has no subcircuit weft_pdice_lat_1$"),
    ({"drop": r"\.ends weft_pdice_lat_1$"}, r"subcircuit weft_pdice_lat_1 has no \.ends"),
], ids=["garbled_value", "word_value", "three_words", "five_words", "missing_node", "no_capacitors", "no_subcircuit", "no_ends"])
def test_bad_netlist_fails(tmp_path, capsys, edit, message):
    status, out, err = run_check(capsys, variant(tmp_path, **edit), "--limit-shared", 10)
    assert status == 2 and out == ""
    assert re.search(message, err.strip())


def test_missing_file_fails(tmp_path, capsys):
    status, _, err = run_check(capsys, tmp_path / "missing.spice")
    assert status == 2 and "no netlist at" in err


def test_other_cell_fails(capsys):
    status, _, err = run_check(capsys, CASE, "--cell", "weft_dice_lat_1")
    assert status == 2 and "has no subcircuit weft_dice_lat_1" in err


# Transient measurement

def transient_deck(path, node):
    """The cell's capacitors alone, every other net held at 0 V and a constant current into the node."""
    ports, body = wiring.subcircuit(path)
    kept = [line for _, line in body if not line.split()[0].lower().startswith(("x", "m"))]
    nets = {port.lower() for port in ports} | {word.lower() for line in kept for word in line.split()[1:3]}
    lines = [f"* Wiring of {node} by charging it with {CURRENT_A:g} A", *kept]
    lines += [f"Vhold{index} {net} 0 0" for index, net in enumerate(sorted(nets - {node.lower()}))]
    lines += [
        f"Iprobe 0 {node.lower()} DC {CURRENT_A:g}",
        ".options num_threads=1",
        f".tran 10p {MEASURE_AT_S:g} 0 10p uic",
        f".meas tran v_end find v({node.lower()}) at={MEASURE_AT_S:g}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transient_capacitance(path, node, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed or not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "wiring.sp").write_text(transient_deck(path, node))
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    print(f"ngspice: charging {node} in {folder}")
    done = subprocess.run(["ngspice", "-b", "wiring.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "wiring.log").write_text(log)
    assert done.returncode == 0, f"ngspice exited with status {done.returncode}; see {folder / 'wiring.log'}"
    assert not re.search(r"(?mi)^\s*(error|fatal)\b", log), f"ngspice reported an error; see {folder / 'wiring.log'}"
    found = re.search(r"(?m)^v_end\s*=\s*(\S+)", done.stdout)
    assert found, f"ngspice printed no v_end; see {folder / 'wiring.log'}"
    volts = float(found[1])
    assert volts > 0, f"v_end is {volts} V"
    return CURRENT_A * MEASURE_AT_S / volts * 1e15


@pytest.mark.parametrize("node", wiring.NODES)
def test_transient_agrees_with_table(tmp_path, node):
    rows = dict(re.findall(r"(?m)^\| (\w+) \| ([\d.]+) \|$", wiring.table(wiring.wiring(CASE))))
    figure = float(rows[node])
    measured = transient_capacitance(CASE, node, tmp_path / "run")
    print(f"{node}: {measured:.3f} fF from the transient, {figure:.2f} fF in the table")
    assert measured == pytest.approx(figure, rel=0.02)


def test_transient_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="ngspice is not installed"):
        transient_capacitance(CASE, "N1", tmp_path / "run")
