# Characteriser

import os
import re
import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from weft import spice
from weft.characterise import __main__ as characterise
from weft.characterise import cell as cellmod
from weft.characterise import tables

ROOT = Path(__file__).resolve().parents[1]
MUX = ROOT / "cells/weft_ckmux2_2/weft_ckmux2_2.toml"
KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "")) / tables.KIT / tables.KIT_LIBERTY


@pytest.fixture(scope="module")
def mux():
    return cellmod.read(MUX)


@pytest.fixture(scope="module")
def kit():
    print("reading the kit's Liberty")
    return parse_liberty(KIT_LIBERTY.read_text())


@pytest.fixture(scope="module")
def netlist(extracted_mux):
    return extracted_mux


def write(path, text):
    path.write_text(text)
    return path


# Liberty functions

@pytest.mark.parametrize("text, values, expected", [
    ("(!S*A0)+(S*A1)", {"S": 0, "A0": 1, "A1": 0}, True),
    ("(!S*A0)+(S*A1)", {"S": 1, "A0": 1, "A1": 0}, False),
    ("A ^ B", {"A": 1, "B": 1}, False),
    ("A'", {"A": 0}, True),
    ("A B | C", {"A": 1, "B": 0, "C": 1}, True),
    ("!(A&B)", {"A": 1, "B": 1}, False),
])
def test_functions_are_read(text, values, expected):
    assert cellmod.evaluate(cellmod.parse(text), values) is expected


@pytest.mark.parametrize("text", ["A +", "(A*B", "A $ B", "A)", ""])
def test_garbled_function_fails(text):
    with pytest.raises(cellmod.CharacteriseError):
        cellmod.parse(text)


def test_mux_arcs_and_quiet_states(mux):
    sensitised, quiet = mux.arcs("X")
    assert sensitised["A0"] == [({"A1": 0, "S": 0}, "positive"), ({"A1": 1, "S": 0}, "positive")]
    assert sensitised["S"] == [({"A0": 0, "A1": 1}, "positive"), ({"A0": 1, "A1": 0}, "negative")]
    assert quiet["S"] == [{"A0": 0, "A1": 0}, {"A0": 1, "A1": 1}]
    assert cellmod.when({"A0": 1, "A1": 0}) == "A0*!A1"


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('kind = "combinational"', 'kind = "sequential"'), "is not one of"),
    (lambda text: text.replace("drive = 2", "drive = 0"), "is not a whole number"),
    (lambda text: text.replace('function = "(!S*A0)+(S*A1)"', 'function = "(!S*A0)+(S*B)"'), "names B"),
    (lambda text: text.replace('kit_cell = "sg13g2_mux2_2"\n', ""), "has no kit_cell"),
    (lambda text: text.replace("[pins.S]", "[pins.S]\ndirection = \"sideways\"\n[pins.T]"), "direction"),
    (lambda text: text + "\n[[", "cannot read"),
])
def test_bad_description_fails(change, message, tmp_path):
    path = write(tmp_path / "cell.toml", change(MUX.read_text()))
    with pytest.raises(cellmod.CharacteriseError, match=message):
        cellmod.read(path)


def test_missing_description_fails(tmp_path):
    with pytest.raises(cellmod.CharacteriseError, match="no cell description"):
        cellmod.read(tmp_path / "none.toml")


# Index grid

def test_grid_is_the_kit_cells_with_loads_scaled_by_drive(kit):
    slews, loads = tables.kit_grid(kit, "sg13g2_mux2_2", 2)
    assert slews == [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    assert loads == [0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6]
    _, halved = tables.kit_grid(kit, "sg13g2_mux2_2", 1)
    assert halved == [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
    with pytest.raises(cellmod.CharacteriseError, match="no cell"):
        tables.kit_grid(kit, "nokit_mux2_2", 2)


# Side states

def arc(side, delays, slews, energy, sense="positive"):
    points = {("rise", 0, 0): 0, ("fall", 0, 0): 1}
    return {"pin": "A", "side": side, "sense": sense,
            "delay": {point: delays[index] for point, index in points.items()},
            "slew": {point: slews[index] for point, index in points.items()},
            "energy": {point: energy for point in points}}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_side_state_is_taken_in_either_order(order):
    fast = arc({"B": 0}, (0.10, 0.30), (0.05, 0.07), 1.0)
    slow = arc({"B": 1}, (0.20, 0.25), (0.09, 0.06), 3.0)
    arcs = [(fast, slow)[index] for index in order]
    delay, slew, energy = tables.slowest(arcs, "rise", [0.1], [0.01])
    assert delay == [[0.20]] and slew == [[0.09]] and energy == [[2.0]]
    delay, slew, _ = tables.slowest(arcs, "fall", [0.1], [0.01])
    assert delay == [[0.30]] and slew == [[0.07]]


def test_an_input_of_both_senses_gets_when_arcs_and_a_slowest_arc(mux):
    arcs = {("S", "!A0*A1"): arc({"A0": 0, "A1": 1}, (0.2, 0.2), (0.1, 0.1), 1.0),
            ("S", "A0*!A1"): arc({"A0": 1, "A1": 0}, (0.3, 0.1), (0.1, 0.1), 1.0, "negative")}
    for entry in arcs.values():
        entry["pin"] = "S"
    groups = tables.timing_groups(mux, "X", arcs, [0.1], [0.01])
    assert [(group["when"], group["sense"]) for group in groups] == [
        ("!A0*A1", "positive_unate"), ("A0*!A1", "negative_unate"), (None, "non_unate")]
    assert groups[2]["cell_rise"] == [[0.3]] and groups[2]["cell_fall"] == [[0.2]]


def test_unsettled_output_fails():
    with pytest.raises(cellmod.CharacteriseError, match="window is too short"):
        tables.settled(0.97, 1, 1.2, "run")
    tables.settled(1.18, 1, 1.2, "run")


# Runs

def test_plan_of_the_mux(mux, kit):
    slews, loads = tables.kit_grid(kit, "sg13g2_mux2_2", 2)
    runs = tables.plan(mux, slews, loads)
    print(f"{len(runs)} runs")
    assert len(runs) == 6 * len(slews) + 2
    assert [run.kind for run in runs[-2:]] == ["capacitance", "leakage"]


def test_cell_past_its_run_cap_fails(mux, netlist, tmp_path):
    runs = tables.plan(mux, [0.1], [0.01, 0.02])
    with pytest.raises(cellmod.CharacteriseError, match=f"holds {len(runs)} runs, past the cap of {len(runs) - 1}"):
        tables.run_all(mux, "typ", runs, netlist, tmp_path, 1, cap=len(runs) - 1)


def test_missing_netlist_fails(mux, tmp_path):
    runs = tables.plan(mux, [0.1], [0.01])
    with pytest.raises(cellmod.CharacteriseError, match="weft_ckmux2_2 at typ: no netlist"):
        tables.run_all(mux, "typ", runs, tmp_path / "none.spice", tmp_path, 1, cap=len(runs))


@pytest.mark.parametrize("edit, message", [
    (lambda deck: deck.replace(".meas tran delay_first_0 trig", ".meas tran delay_first_0 trog"), "delay_first_0"),
    (lambda deck: re.sub(r"(?m)^\.meas tran slew_second_0 .*$", "", deck), "slew_second_0 not printed"),
])
def test_garbled_or_missing_measurement_fails(edit, message, mux, netlist, tmp_path):
    run = tables.plan(mux, [0.1], [0.01])[0]
    run.deck = edit(run.deck)
    with pytest.raises(cellmod.CharacteriseError) as error:
        tables.run_all(mux, "typ", [run], netlist, tmp_path, 1, cap=1)
    print(error.value)
    assert "weft_ckmux2_2 at typ" in str(error.value) and run.label in str(error.value)
    assert message in str(error.value)


def test_delays_at_the_run_step_and_at_1_ps(mux, netlist, tmp_path):
    run = tables.plan(mux, [0.0966], [0.0468])[0]
    fine = run.deck.replace(" 0 20p\n", " 0 1p\n")
    assert fine != run.deck
    found = []
    for name, text in (("coarse", run.deck), ("fine", fine)):
        deck = write(tmp_path / f"{name}.sp", text)
        found.append(spice.run(deck, "typ", [netlist], tmp_path / name, run.required))
    for figure in ("delay_first_0", "delay_second_0"):
        print(figure, found[0][figure] * 1e12, found[1][figure] * 1e12)
        assert abs(found[0][figure] - found[1][figure]) < 1e-12
    for figure in ("slew_first_0", "slew_second_0"):
        assert abs(found[0][figure] - found[1][figure]) < 2e-12


def test_liberty_does_not_depend_on_the_workers(netlist, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    texts = []
    for workers in (1, 2):
        out = tmp_path / f"j{workers}"
        status = characterise.main(["weft_ckmux2_2", "--corners", "typ", "--slews", "2", "--loads", "2",
                                    "--netlists", str(netlist.parent), "-j", str(workers), "--out", str(out)])
        assert status == 0
        texts.append((out / "weft_typ_1p20V_25C.lib").read_text())
        assert "weft_ckmux2_2 typ" in (out / "runs.txt").read_text()
    assert texts[0] == texts[1]
    cell = parse_liberty(texts[0]).get_group("cell", "weft_ckmux2_2")
    assert len(cell.get_group("pin", "X").get_groups("timing")) == 5


def test_unknown_corner_and_cell_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert characterise.main(["weft_ckmux2_2", "--corners", "nokit", "--out", str(tmp_path)]) == 1
    assert "unknown corner nokit" in capsys.readouterr().err
    assert characterise.main(["weft_nocell_1", "--corners", "typ", "--out", str(tmp_path)]) == 1
    assert "no cell description" in capsys.readouterr().err


def test_area_is_read_from_the_kit_lef_too(tmp_path):
    kit_lef = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    assert characterise.area("sg13g2_mux2_2", kit_lef) == "19.9584"
    assert characterise.area("weft_ckmux2_2") == "21.7728"
    with pytest.raises(cellmod.CharacteriseError, match="no SIZE"):
        characterise.area("nokit_mux2_2", kit_lef)
    with pytest.raises(cellmod.CharacteriseError, match="no LEF"):
        characterise.area("weft_ckmux2_2", tmp_path / "none.lef")


def test_capacitance_is_the_mean_over_side_states(mux):
    run = tables.capacitance_run(mux, [0.0186, 0.0966], [0.001])
    pins = [copy["pin"] for copy in run.meta["copies"]]
    assert pins == ["A0"] * 4 + ["A1"] * 4 + ["S"] * 4
    values = {f"charge_{edge}_{index}": -(index + 1) * 1.2e-15 for index in range(12) for edge in ("rise", "fall")}
    found = tables.capacitances(run, values, 1.2)
    assert found["A0"]["mean"] == pytest.approx(2.5e-3)
    assert found["S"]["rise"] == pytest.approx(10.5e-3)
