# Liberty comparison tool

import os
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from weft import compare

ROOT = Path(__file__).resolve().parents[1]
KIT_LIBERTY = (Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
               / "sg13g2_stdcell_typ_1p20V_25C.lib")
WEFT_LIBERTY = ROOT / "lib" / "weft_typ_1p20V_25C.lib"

# Made-up tables, 2 by 2 at slews 0.05 and 0.15 ns and loads 0.01 and 0.03 pF
SLEWS = "0.05, 0.15"
LOADS = "0.01, 0.03"
TABLES = {
    "A0": {"cell_rise": ((0.10, 0.14), (0.12, 0.18)), "cell_fall": ((0.20, 0.24), (0.22, 0.30)),
           "rise_transition": ((0.04, 0.08), (0.06, 0.10)), "fall_transition": ((0.03, 0.05), (0.05, 0.07))},
    "S": {"cell_rise": ((0.13, 0.15), (0.15, 0.17)), "cell_fall": ((0.18, 0.20), (0.20, 0.22)),
          "rise_transition": ((0.04, 0.08), (0.06, 0.10)), "fall_transition": ((0.03, 0.05), (0.05, 0.07))},
    "S !A0*A1": {"cell_rise": ((0.15, 0.17), (0.17, 0.19)), "cell_fall": ((0.16, 0.18), (0.18, 0.20)),
                 "rise_transition": ((0.04, 0.08), (0.06, 0.10)), "fall_transition": ((0.03, 0.05), (0.05, 0.07))},
    "S A0*!A1": {"cell_rise": ((0.14, 0.16), (0.16, 0.18)), "cell_fall": ((0.23, 0.25), (0.25, 0.27)),
                 "rise_transition": ((0.04, 0.08), (0.06, 0.10)), "fall_transition": ((0.03, 0.05), (0.05, 0.07))},
}
POWER = {"rise_power": ((0.008, 0.010), (0.010, 0.012)), "fall_power": ((0.003, 0.004), (0.004, 0.005))}


def values(rows):
    return ", ".join(f'"{", ".join(str(value) for value in row)}"' for row in rows)


def table(name, rows, template="delay_2x2"):
    return f'{name} ({template}) {{ index_1 ("{SLEWS}"); index_2 ("{LOADS}"); values ({values(rows)}); }}\n'


def arc(key, tables):
    related, _, condition = key.partition(" ")
    when = f'when : "{condition}";' if condition else ""
    sense = "positive_unate" if related == "A0" else "non_unate"
    body = "".join(table(name, rows) for name, rows in tables.items())
    return f'timing () {{ related_pin : "{related}"; {when} timing_sense : {sense}; {body} }}\n'


def made_up(arcs=None, power=None, header=None, cell="made_mux2_2", pins=None, cell_body=None):
    """A small Liberty text; each argument replaces one part of it."""
    arcs = TABLES if arcs is None else arcs
    power = POWER if power is None else power
    header = header if header is not None else (
        'time_unit : "1ns"; voltage_unit : "1V"; leakage_power_unit : "1nW"; capacitive_load_unit (1,pf);')
    pins = pins if pins is not None else (
        'pin (A0) { direction : input; capacitance : 0.0031; }\n'
        'pin (A1) { direction : input; capacitance : 0.0029; }\n'
        'pin (S) { direction : input; capacitance : 0.0052; }\n')
    cell_body = cell_body if cell_body is not None else "area : 21.7728; cell_leakage_power : 0.25;"
    timing = "".join(arc(key, tables) for key, tables in arcs.items())
    energy = "".join(table(name, rows, "power_2x2") for name, rows in power.items())
    return (f"library (made_up) {{\n{header}\n"
            "lu_table_template (delay_2x2) { variable_1 : input_net_transition; "
            f'variable_2 : total_output_net_capacitance; index_1 ("{SLEWS}"); index_2 ("{LOADS}"); }}\n'
            "power_lut_template (power_2x2) { variable_1 : input_transition_time; "
            f'variable_2 : total_output_net_capacitance; index_1 ("{SLEWS}"); index_2 ("{LOADS}"); }}\n'
            f"cell ({cell}) {{\n{cell_body}\n{pins}"
            f'pin (X) {{ direction : output; function : "(!S*A0)+(S*A1)";\n{timing}'
            f'internal_power () {{ related_pin : "A0"; {energy} }}\n}}\n}}\n}}\n')


def figures_of(text, slew=100.0, load=20.0, cell="made_mux2_2"):
    rows, notes = compare.figures(parse_liberty(text), cell, slew, load)
    print(f"figures: {rows}")
    return {name: value for name, _, value in rows}, notes


def fails(text, match, cell="made_mux2_2"):
    with pytest.raises(compare.CompareError, match=match) as error:
        compare.figures(parse_liberty(text), cell, 100.0, 20.0)
    print(f"refused: {error.value}")


# Interpolation

def test_interpolation_by_hand():
    slews, loads, grid = [0.1, 0.3], [0.01, 0.05], [[1.0, 2.0], [3.0, 5.0]]

    # Between the grid values: a quarter of the way along each axis
    # low row 1 * 0.75 + 2 * 0.25 = 1.25, high row 3 * 0.75 + 5 * 0.25 = 3.5, 1.25 * 0.75 + 3.5 * 0.25 = 1.8125
    print("interpolating at 0.15 ns and 0.02 pF")
    assert compare.interpolate(slews, loads, grid, 0.15, 0.02) == pytest.approx(1.8125, abs=1e-12)

    # On grid values, off the diagonal so that swapped axes show
    print("reading the grid points")
    assert compare.interpolate(slews, loads, grid, 0.3, 0.01) == pytest.approx(3.0, abs=1e-12)
    assert compare.interpolate(slews, loads, grid, 0.1, 0.05) == pytest.approx(2.0, abs=1e-12)
    assert compare.interpolate(slews, loads, grid, 0.3, 0.05) == pytest.approx(5.0, abs=1e-12)
    assert compare.interpolate(slews, loads, grid, 0.1, 0.01) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("slew, load, what", [(0.3 + 1e-9, 0.02, "input slew"), (0.1 - 1e-9, 0.02, "input slew"),
                                              (0.15, 0.05 + 1e-9, "load"), (0.15, 0.01 - 1e-9, "load")])
def test_point_just_outside_the_grid_fails(slew, load, what):
    print(f"interpolating at {slew!r} ns and {load!r} pF")
    with pytest.raises(compare.CompareError, match=f"{what} .* lies outside the table.*does not extrapolate"):
        compare.interpolate([0.1, 0.3], [0.01, 0.05], [[1.0, 2.0], [3.0, 5.0]], slew, load)


def test_interpolation_between_inner_grid_values():
    slews, loads = [0.1, 0.2, 0.4], [0.01, 0.02, 0.04]
    grid = [[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [7.0, 11.0, 19.0]]

    # Between the second and third entries of each axis: half of the way and a quarter
    # low row 5 * 0.75 + 9 * 0.25 = 6, high row 11 * 0.75 + 19 * 0.25 = 13, mean 9.5
    print("interpolating at 0.3 ns and 0.025 pF")
    assert compare.interpolate(slews, loads, grid, 0.3, 0.025) == pytest.approx(9.5, abs=1e-12)
    assert compare.interpolate(slews, loads, grid, 0.2, 0.02) == pytest.approx(5.0, abs=1e-12)


# Figures of a made-up cell

def test_figures_by_hand():
    found, notes = figures_of(made_up())

    # The point lies at the middle of every table, so each figure is the mean of its four entries
    assert found["A0 to X delay, X rise"] == pytest.approx(135.0)
    assert found["A0 to X delay, X fall"] == pytest.approx(240.0)
    assert found["X rise transition from A0"] == pytest.approx(70.0)
    assert found["X fall transition from A0"] == pytest.approx(50.0)
    assert found["S to X delay, X rise, arc without when"] == pytest.approx(150.0)
    assert found["S to X delay, X fall, arc without when"] == pytest.approx(200.0)
    assert found["S to X delay, X rise, slowest arc"] == pytest.approx(170.0)
    assert found["S to X delay, X fall, slowest arc"] == pytest.approx(250.0)
    assert notes == ["X rise from S is slowest under !A0*A1", "X fall from S is slowest under A0*!A1"]

    # rise_power 0.010 pJ and fall_power 0.004 pJ make 14 fJ
    assert found["internal energy per A0 cycle"] == pytest.approx(14.0)
    assert found["A0 capacitance"] == pytest.approx(3.1)
    assert found["A1 capacitance"] == pytest.approx(2.9)
    assert found["S capacitance"] == pytest.approx(5.2)
    assert found["leakage (cell_leakage_power)"] == pytest.approx(250.0)
    assert found["area"] == pytest.approx(21.7728)


def test_units_in_ps_and_ff_give_the_same_figures():
    scaled = {key: {name: tuple(tuple(value * 1000 for value in row) for row in rows) for name, rows in tables.items()}
              for key, tables in TABLES.items()}
    header = 'time_unit : "1ps"; voltage_unit : "1V"; leakage_power_unit : "1pW"; capacitive_load_unit (1,ff);'
    pins = ('pin (A0) { direction : input; capacitance : 3.1; }\npin (A1) { direction : input; capacitance : 2.9; }\n'
            'pin (S) { direction : input; capacitance : 5.2; }\n')
    text = made_up(arcs=scaled, power={name: tuple(tuple(value * 1000 for value in row) for row in rows)
                                       for name, rows in POWER.items()},
                   header=header, pins=pins, cell_body="area : 21.7728; cell_leakage_power : 250;")
    text = text.replace(f'"{SLEWS}"', '"50, 150"').replace(f'"{LOADS}"', '"10, 30"')
    scaled_found, scaled_notes = figures_of(text)
    found, notes = figures_of(made_up())
    assert scaled_notes == notes and list(scaled_found) == list(found)
    for name, value in found.items():
        assert scaled_found[name] == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_slowest_arc_in_both_orders(order):
    keys = ["S", "S !A0*A1", "S A0*!A1"]
    if order == "reversed":
        keys.reverse()
    found, notes = figures_of(made_up(arcs={"A0": TABLES["A0"]} | {key: TABLES[key] for key in keys}))
    assert found["S to X delay, X rise, slowest arc"] == pytest.approx(170.0)
    assert found["S to X delay, X fall, slowest arc"] == pytest.approx(250.0)
    assert notes == ["X rise from S is slowest under !A0*A1", "X fall from S is slowest under A0*!A1"]


def test_arc_without_when_that_is_slowest():
    slow = {"cell_rise": ((0.25, 0.27), (0.27, 0.29)), "cell_fall": ((0.30, 0.32), (0.32, 0.34)),
            "rise_transition": ((0.04, 0.08), (0.06, 0.10)), "fall_transition": ((0.03, 0.05), (0.05, 0.07))}
    found, notes = figures_of(made_up(arcs=TABLES | {"S": slow}))
    assert found["S to X delay, X rise, slowest arc"] == pytest.approx(270.0)
    assert found["S to X delay, X fall, slowest arc"] == pytest.approx(320.0)
    assert notes == ["X rise from S is slowest in the arc without when", "X fall from S is slowest in the arc without when"]

    # An arc under when that equals the arc without when is named
    found, notes = figures_of(made_up(arcs=TABLES | {"S": TABLES["S !A0*A1"]}))
    assert found["S to X delay, X rise, slowest arc"] == pytest.approx(170.0)
    assert notes[0] == "X rise from S is slowest under !A0*A1"


# Missing and garbled input

def test_missing_cell_fails():
    fails(made_up(), "0 cells named other_mux2_2", cell="other_mux2_2")


@pytest.mark.parametrize("key", ["A0", "S"])
def test_missing_arc_fails(key):
    arcs = {name: tables for name, tables in TABLES.items() if name != key}
    fails(made_up(arcs=arcs), f"0 timing groups from {key} without when")


def test_missing_table_or_power_fails():
    arcs = TABLES | {"A0": {name: rows for name, rows in TABLES["A0"].items() if name != "cell_fall"}}
    fails(made_up(arcs=arcs), "has 0 cell_fall tables")
    arcs = TABLES | {"S A0*!A1": {name: rows for name, rows in TABLES["S A0*!A1"].items() if name != "cell_rise"}}
    fails(made_up(arcs=arcs), "under A0\\*!A1 has 0 cell_rise tables")
    fails(made_up(power={"rise_power": POWER["rise_power"]}), "has 0 fall_power tables")
    fails(made_up().replace('internal_power () { related_pin : "A0";', 'internal_power () { related_pin : "A1";'),
          "0 internal_power groups from A0")


def test_missing_attribute_fails():
    fails(made_up(pins='pin (A0) { direction : input; }\npin (S) { direction : input; capacitance : 0.005; }\n'),
          "pin A0 gives capacitance 0 times")
    fails(made_up(cell_body="area : 21.7728;"), "gives cell_leakage_power 0 times")
    fails(made_up(cell_body="cell_leakage_power : 0.25;"), "gives area 0 times")
    fails(made_up(header='voltage_unit : "1V"; leakage_power_unit : "1nW"; capacitive_load_unit (1,pf);'),
          "gives time_unit 0 times")
    fails(made_up(pins=""), "has no input pin")
    fails(made_up().replace("pin (X)", "pin (Y)"), "has no pin X")


@pytest.mark.parametrize("header, match", [
    ('time_unit : "1s"; voltage_unit : "1V"; leakage_power_unit : "1nW"; capacitive_load_unit (1,pf);', "time_unit"),
    ('time_unit : "1ns"; voltage_unit : "1mV"; leakage_power_unit : "1nW"; capacitive_load_unit (1,pf);', "voltage_unit"),
    ('time_unit : "1ns"; voltage_unit : "1V"; leakage_power_unit : "1W"; capacitive_load_unit (1,pf);', "leakage_power_unit"),
    ('time_unit : "1ns"; voltage_unit : "1V"; leakage_power_unit : "1nW"; capacitive_load_unit (1,nf);', "capacitive_load_unit"),
])
def test_unknown_unit_fails(header, match):
    fails(made_up(header=header), match)


def test_garbled_table_fails():
    text = made_up()
    fails(text.replace('"0.12, 0.18"', '"0.12, 0.1x8"', 1), "'0.1x8' is not a number")
    fails(text.replace('"0.12, 0.18"', '"0.12, nan"', 1), "'nan' is not a finite number")
    fails(text.replace('"0.12, 0.18"', '"0.12, 0.18, 0.2"', 1), "values are not 2 by 2")
    fails(text.replace(f'index_2 ("{LOADS}"); values', 'index_2 ("0.03, 0.01"); values', 1), "does not rise")
    fails(text.replace("variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;",
                       "variable_1 : total_output_net_capacitance; variable_2 : input_net_transition;"),
          "not an input slew and total_output_net_capacitance")
    fails(text.replace("cell_rise (delay_2x2)", "cell_rise (delay_3x3)", 1), "0 templates named delay_3x3")


def test_garbled_or_missing_liberty_fails(tmp_path, capsys):
    cut = tmp_path / "cut.lib"
    text = made_up()
    cut.write_text(text[:len(text) // 2])
    with pytest.raises(compare.CompareError, match="cannot read Liberty"):
        compare.read_liberty(cut)
    with pytest.raises(compare.CompareError, match="does not exist"):
        compare.read_liberty(tmp_path / "nothere.lib")

    print("running the command on the cut Liberty")
    whole = tmp_path / "made_up.lib"
    whole.write_text(text)
    assert compare.main([str(whole), "made_mux2_2", str(cut), "made_mux2_2"]) == 1
    assert "cannot read Liberty" in capsys.readouterr().err
    assert compare.main([str(whole), "made_mux2_2", str(whole), "made_mux2_2", "--slew", "200"]) == 1
    assert "does not extrapolate" in capsys.readouterr().err


def test_cells_with_other_figures_fail():
    first, _ = compare.figures(parse_liberty(made_up()), "made_mux2_2", 100.0, 20.0)
    other = made_up(pins='pin (A0) { direction : input; capacitance : 0.0031; }\n'
                         'pin (B) { direction : input; capacitance : 0.0029; }\n'
                         'pin (S) { direction : input; capacitance : 0.0052; }\n')
    second, _ = compare.figures(parse_liberty(other), "made_mux2_2", 100.0, 20.0)
    with pytest.raises(compare.CompareError, match="A1 capacitance, B capacitance"):
        compare.compare(first, second)
    with pytest.raises(compare.CompareError, match="same figures"):
        compare.compare(first, first[:-1])


# Committed WEFT and kit Liberty files

def test_committed_liberty_files(capsys):
    if not KIT_LIBERTY.is_file():
        pytest.fail(f"no kit Liberty at {KIT_LIBERTY}; PDK_ROOT must hold ihp-sg13g2")
    print(f"comparing weft_ckmux2_2 in {WEFT_LIBERTY} with sg13g2_mux2_2 in {KIT_LIBERTY}")
    assert compare.main([str(WEFT_LIBERTY), "weft_ckmux2_2", str(KIT_LIBERTY), "sg13g2_mux2_2"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "interpolated bilinearly" in out and "100 ps and a load of 20 fF" in out
    rows = {line.split(" | ")[0].strip("| "): line.split(" | ")[2:4] for line in out.splitlines()
            if line.startswith("| ") and not line.startswith("| figure")}
    assert len(rows) == 14

    # OpenSTA 3.1.0 report_dcalc on the kit's Liberty with set_input_transition 0.1 and set_load 0.02 gave these (ns)
    kit = {"A0 to X delay, X rise": 0.16136, "A0 to X delay, X fall": 0.18856, "X rise transition from A0": 0.05957,
           "X fall transition from A0": 0.06260, "S to X delay, X rise, slowest arc": 0.19421,
           "S to X delay, X fall, slowest arc": 0.22696}
    found, _ = figures_of(KIT_LIBERTY.read_text(), cell="sg13g2_mux2_2")
    for name, value in kit.items():
        assert found[name] == pytest.approx(value * 1000, abs=0.005)
        assert float(rows[name][1]) == pytest.approx(value * 1000, abs=0.01)

    # The kit's arc without when is its !A0*A1 arc, faster than A0*!A1
    assert "sg13g2_mux2_2 (sg13g2_stdcell_typ_1p20V_25C): X rise from S is slowest under (A0 * !A1)" in out
    assert float(rows["S to X delay, X rise, arc without when"][1]) < float(rows["S to X delay, X rise, slowest arc"][1])

    # The characteriser writes the slowest side state as the arc without when
    for edge in ("rise", "fall"):
        assert rows[f"S to X delay, X {edge}, arc without when"][0] == rows[f"S to X delay, X {edge}, slowest arc"][0]


def test_kit_grid_point_reads_the_table_entry():
    if not KIT_LIBERTY.is_file():
        pytest.fail(f"no kit Liberty at {KIT_LIBERTY}; PDK_ROOT must hold ihp-sg13g2")

    # The kit's A0 to X cell_rise of sg13g2_mux2_2 holds 0.205887 ns at 0.0966 ns and 0.0468 pF, and its
    # cell_fall 0.150593 ns at 0.0966 ns and 0.001 pF
    found, _ = figures_of(KIT_LIBERTY.read_text(), slew=96.6, load=46.8, cell="sg13g2_mux2_2")
    assert found["A0 to X delay, X rise"] == pytest.approx(205.887, abs=1e-6)
    found, _ = figures_of(KIT_LIBERTY.read_text(), slew=96.6, load=1.0, cell="sg13g2_mux2_2")
    assert found["A0 to X delay, X fall"] == pytest.approx(150.593, abs=1e-6)
