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


# Made-up latch: delays on the 2 by 2 grid above, constraints 3 by 3 and the pulse width at slews 0.06, 0.08 and
# 0.12 ns, passive power at 0.05 and 0.15 ns
STEPS = "0.06, 0.08, 0.12"
LATCH_ARCS = {"D": {"cell_rise": ((0.20, 0.24), (0.22, 0.30)), "cell_fall": ((0.18, 0.22), (0.20, 0.24))},
              "CK": {"cell_rise": ((0.26, 0.30), (0.28, 0.32)), "cell_fall": ((0.15, 0.19), (0.17, 0.25))}}
CONSTRAINTS = {
    "setup": {"rise_constraint": ((0.05, 0.04, 0.02), (0.07, 0.06, 0.03), (0.11, 0.09, 0.05)),
              "fall_constraint": ((0.08, 0.09, 0.12), (0.10, 0.11, 0.14), (0.12, 0.13, 0.18))},
    "hold": {"rise_constraint": ((-0.02, 0.00, 0.04), (-0.03, -0.01, 0.02), (-0.05, -0.03, 0.01)),
             "fall_constraint": ((0.01, 0.03, 0.06), (0.00, 0.02, 0.05), (-0.02, 0.01, 0.03))},
}
WIDTH = (0.30, 0.34, 0.46)
PASSIVE = {"D*Q": {"rise_power": (0.020, 0.030), "fall_power": (0.040, 0.050)},
           "!D*!Q": {"rise_power": (0.006, 0.010), "fall_power": (0.011, 0.015)},
           "": {"rise_power": (0.020, 0.030), "fall_power": (0.040, 0.050)}}
LATCH_GROUP = 'latch (IQ,IQN) { data_in : "D"; enable : "CK"; }'


def scaled(rows, factor):
    if isinstance(rows, tuple):
        return tuple(scaled(row, factor) for row in rows)
    return rows * factor


def latch_text(arcs=None, constraints=None, passive=None, latch=LATCH_GROUP, factor=1, header=None, template="constraint_3x3"):
    """A small latch Liberty in ns, pF and nW, or in ps, fF and pW with factor 1000."""
    arcs = LATCH_ARCS if arcs is None else arcs
    constraints = CONSTRAINTS if constraints is None else constraints
    passive = PASSIVE if passive is None else passive
    header = header if header is not None else (
        'time_unit : "1ns"; voltage_unit : "1V"; leakage_power_unit : "1nW"; capacitive_load_unit (1,pf);')
    slews, loads = (SLEWS, LOADS) if factor == 1 else ("50, 150", "10, 30")
    steps = STEPS if factor == 1 else "60, 80, 120"
    passive_slews = SLEWS if factor == 1 else "50, 150"

    def delay(name, rows):
        return (f'{name} (delay_2x2) {{ index_1 ("{slews}"); index_2 ("{loads}"); '
                f'values ({values(scaled(rows, factor))}); }}\n')

    sense = {"D": "timing_sense : positive_unate; timing_type : combinational;",
             "CK": "timing_sense : non_unate; timing_type : rising_edge;"}
    output = "".join(f'timing () {{ related_pin : "{pin}"; {sense[pin]}\n'
                     + "".join(delay(name, rows) for name, rows in tables.items()) + "}\n"
                     for pin, tables in arcs.items())
    checks = "".join(f'timing () {{ related_pin : "CK"; timing_type : {kind}_falling;\n'
                     + "".join(f"{name} ({template}) {{ values ({values(scaled(rows, factor))}); }}\n"
                               for name, rows in tables.items()) + "}\n"
                     for kind, tables in constraints.items())
    power = ""
    for when, tables in passive.items():
        condition = f'when : "{when}"; ' if when else ""
        power += (f"internal_power () {{ {condition}"
                  + "".join(f'{name} (passive_2) {{ values ("{", ".join(str(value) for value in scaled(rows, factor))}"); }} '
                            for name, rows in tables.items()) + "}\n")
    width = ", ".join(str(value * factor) for value in WIDTH)
    return (f"library (made_latch) {{\n{header}\n"
            "lu_table_template (delay_2x2) { variable_1 : input_net_transition; "
            f'variable_2 : total_output_net_capacitance; index_1 ("{slews}"); index_2 ("{loads}"); }}\n'
            "lu_table_template (constraint_3x3) { variable_1 : constrained_pin_transition; "
            f'variable_2 : related_pin_transition; index_1 ("{steps}"); index_2 ("{steps}"); }}\n'
            "lu_table_template (swapped_3x3) { variable_1 : related_pin_transition; "
            f'variable_2 : constrained_pin_transition; index_1 ("{steps}"); index_2 ("{steps}"); }}\n'
            f'lu_table_template (width_3) {{ variable_1 : constrained_pin_transition; index_1 ("{steps}"); }}\n'
            f'power_lut_template (passive_2) {{ variable_1 : input_transition_time; index_1 ("{passive_slews}"); }}\n'
            f"cell (made_lat_1) {{\narea : 273.974; cell_leakage_power : {3.2 * factor:g};\n"
            f'pin (Q) {{ direction : output; function : "IQ";\n{output}}}\n'
            f"pin (D) {{ direction : input; capacitance : {0.0025 * factor:g};\n{checks}}}\n"
            f"pin (CK) {{ clock : true; direction : input; capacitance : {0.0049 * factor:g};\n"
            f'timing () {{ related_pin : "CK"; timing_type : min_pulse_width; rise_constraint (width_3) {{ values ("{width}"); }} }}\n'
            f"{power}}}\n{latch}\n}}\n}}\n")


def latch_figures(text, slew=100.0, load=20.0):
    return figures_of(text, slew, load, cell="made_lat_1")


def latch_fails(text, match, slew=100.0):
    with pytest.raises(compare.CompareError, match=match) as error:
        compare.figures(parse_liberty(text), "made_lat_1", slew, 20.0)
    print(f"refused: {error.value}")


def setup_group(text):
    cell = compare.find_cell(parse_liberty(text), "made_lat_1")
    return compare.only_timing(compare.pins(cell)["D"], "CK", "setup_falling", "made_lat_1 pin D")


# Latch figures

def test_latch_figures_by_hand():
    found, notes = latch_figures(latch_text())
    assert notes == ["data D, enable CK, output Q"]
    assert len(found) == 14

    # At 0.1 ns and 0.02 pF every delay is the mean of its four entries
    assert found["data to output delay, output rise"] == pytest.approx(240.0)
    assert found["data to output delay, output fall"] == pytest.approx(210.0)
    assert found["enable to output delay, output rise"] == pytest.approx(290.0)
    assert found["enable to output delay, output fall"] == pytest.approx(190.0)

    # 0.1 ns lies half way between 0.08 and 0.12 on both constraint axes, so each is the mean of the lower right block
    # setup rise (0.06 + 0.03 + 0.09 + 0.05) / 4, fall (0.11 + 0.14 + 0.13 + 0.18) / 4
    # hold rise (-0.01 + 0.02 - 0.03 + 0.01) / 4, fall (0.02 + 0.05 + 0.01 + 0.03) / 4
    assert found["setup, data rise"] == pytest.approx(57.5)
    assert found["setup, data fall"] == pytest.approx(140.0)
    assert found["hold, data rise"] == pytest.approx(-2.5)
    assert found["hold, data fall"] == pytest.approx(27.5)
    assert found["least high pulse width of enable"] == pytest.approx(400.0)

    # The when !D*!Q gives rise 0.008 pJ and fall 0.013 pJ at 0.1 ns, not the 70 fJ of D*Q or of the group without when
    assert found["data capacitance"] == pytest.approx(2.5)
    assert found["enable capacitance"] == pytest.approx(4.9)
    assert found["clock energy per enable cycle, data and output low"] == pytest.approx(21.0)
    assert found["leakage (cell_leakage_power)"] == pytest.approx(3200.0)
    assert found["area"] == pytest.approx(273.974)


def test_latch_between_points_off_centre():
    found, _ = latch_figures(latch_text(), slew=90.0)

    # A quarter of the way from 0.08 to 0.12 ns on both axes
    # setup rise: 0.06 * 0.75 + 0.03 * 0.25 = 0.0525, 0.09 * 0.75 + 0.05 * 0.25 = 0.08, 0.0525 * 0.75 + 0.08 * 0.25
    # setup fall: 0.11 * 0.75 + 0.14 * 0.25 = 0.1175, 0.13 * 0.75 + 0.18 * 0.25 = 0.1425, 0.1175 * 0.75 + 0.1425 * 0.25
    assert found["setup, data rise"] == pytest.approx(59.375)
    assert found["setup, data fall"] == pytest.approx(123.75)
    assert found["least high pulse width of enable"] == pytest.approx(370.0)

    # 0.4 of the way from 0.05 to 0.15 ns: rise 0.0076 pJ and fall 0.0126 pJ
    assert found["clock energy per enable cycle, data and output low"] == pytest.approx(20.2)

    # Delay rows at load middle: 0.22 * 0.6 + 0.26 * 0.4
    assert found["data to output delay, output rise"] == pytest.approx(236.0)


@pytest.mark.parametrize("slew, expected", [
    (80.0, {"setup, data rise": 60.0, "setup, data fall": 110.0, "hold, data rise": -10.0, "hold, data fall": 20.0,
            "least high pulse width of enable": 340.0}),
    (60.0, {"setup, data rise": 50.0, "setup, data fall": 80.0, "hold, data rise": -20.0, "hold, data fall": 10.0,
            "least high pulse width of enable": 300.0}),
    (120.0, {"setup, data rise": 50.0, "setup, data fall": 180.0, "hold, data rise": 10.0, "hold, data fall": 30.0,
             "least high pulse width of enable": 460.0}),
])
def test_latch_on_a_table_point(slew, expected):
    found, _ = latch_figures(latch_text(), slew=slew)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=1e-9)


@pytest.mark.parametrize("slew, shown", [(120.001, "0.120001"), (59.999, "0.059999")])
def test_latch_slew_just_outside_the_constraint_table_fails(slew, shown):
    # The delay and power tables reach from 0.05 to 0.15 ns, so only the constraints refuse
    latch_fails(latch_text(), f"made_lat_1 setup of D rise_constraint: data slew {shown} lies outside the table.*"
                "does not extrapolate", slew=slew)


@pytest.mark.parametrize("template", ["constraint_3x3", "swapped_3x3"])
def test_constraint_axes_with_unequal_slews_in_both_orders(template):
    constraints = CONSTRAINTS
    if template == "swapped_3x3":
        constraints = {kind: {name: tuple(zip(*rows)) for name, rows in tables.items()}
                       for kind, tables in CONSTRAINTS.items()}
    text = latch_text(constraints=constraints, template=template)
    group = setup_group(text)
    library = parse_liberty(text)

    # Data 0.07 ns, half way down the first two rows, and enable 0.09 ns, a quarter across the last two columns:
    # 0.04 * 0.75 + 0.02 * 0.25 = 0.035, 0.06 * 0.75 + 0.03 * 0.25 = 0.0525, mean 0.04375
    value = compare.constraint(library, group, "rise_constraint", 0.07, 0.09, "setup")
    print(f"setup rise at data 0.07 ns and enable 0.09 ns: {value}")
    assert value == pytest.approx(0.04375, abs=1e-12)

    # Data 0.09 ns and enable 0.07 ns: (0.07 + 0.06) / 2 = 0.065, (0.11 + 0.09) / 2 = 0.10, 0.065 * 0.75 + 0.10 * 0.25
    value = compare.constraint(library, group, "rise_constraint", 0.09, 0.07, "setup")
    print(f"setup rise at data 0.09 ns and enable 0.07 ns: {value}")
    assert value == pytest.approx(0.07375, abs=1e-12)


def test_latch_units_in_ps_and_ff_give_the_same_figures():
    header = 'time_unit : "1ps"; voltage_unit : "1V"; leakage_power_unit : "1pW"; capacitive_load_unit (1,ff);'
    scaled_found, scaled_notes = latch_figures(latch_text(factor=1000, header=header))
    found, notes = latch_figures(latch_text())
    assert scaled_notes == notes and list(scaled_found) == list(found)
    for name, value in found.items():
        assert scaled_found[name] == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("order", ["as written", "reversed"])
@pytest.mark.parametrize("spelling", ["!D*!Q", "(!Q & !D)", "D' * Q'"])
def test_clock_energy_state_in_both_orders(order, spelling):
    passive = {(spelling if when == "!D*!Q" else when): tables for when, tables in PASSIVE.items()}
    if order == "reversed":
        passive = dict(reversed(passive.items()))
    found, _ = latch_figures(latch_text(passive=passive))
    assert found["clock energy per enable cycle, data and output low"] == pytest.approx(21.0)


# Missing and garbled latches

def test_latch_without_latch_group_fails():
    latch_fails(latch_text(latch=""),
                "made_lat_1 has hold_falling, min_pulse_width, rising_edge, setup_falling arcs but no latch group")
    latch_fails(latch_text(latch=LATCH_GROUP + LATCH_GROUP), "2 latch groups")


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_latch_without_setup_or_hold_fails(kind):
    latch_fails(latch_text(constraints={name: tables for name, tables in CONSTRAINTS.items() if name != kind}),
                f"pin D has 0 {kind}_falling timing groups from CK")
    for edge in ("rise", "fall"):
        tables = {name: rows for name, rows in CONSTRAINTS[kind].items() if name != f"{edge}_constraint"}
        latch_fails(latch_text(constraints=CONSTRAINTS | {kind: tables}), f"{kind} of D has 0 {edge}_constraint tables")


def test_latch_without_an_arc_width_or_power_fails():
    latch_fails(latch_text(arcs={"CK": LATCH_ARCS["CK"]}), "0 combinational timing groups from D")
    latch_fails(latch_text(arcs={"D": LATCH_ARCS["D"]}), "0 rising_edge timing groups from CK")
    latch_fails(latch_text(arcs=LATCH_ARCS | {"D": {"cell_rise": LATCH_ARCS["D"]["cell_rise"]}}), "has 0 cell_fall tables")
    latch_fails(latch_text().replace("timing_type : min_pulse_width;", "timing_type : minimum_period;"),
                "0 min_pulse_width timing groups from CK")
    latch_fails(latch_text(passive={when: tables for when, tables in PASSIVE.items() if when != "!D*!Q"}),
                "0 internal_power groups under a when of !D\\*!Q")
    latch_fails(latch_text(passive=PASSIVE | {"!Q*!D": PASSIVE["!D*!Q"]}), "2 internal_power groups under a when of !D\\*!Q")
    latch_fails(latch_text(passive=PASSIVE | {"!D*!Q": {"rise_power": PASSIVE["!D*!Q"]["rise_power"]}}),
                "under !D\\*!Q has 0 fall_power tables")
    latch_fails(latch_text().replace("capacitance : 0.0049;", ""), "pin CK gives capacitance 0 times")


@pytest.mark.parametrize("when", ["!D+!Q", "!(D*Q)", "!D*!D", "!D'*!Q", "!D*!Q*", "(!D*!Q)'"])
def test_garbled_when_fails(when):
    latch_fails(latch_text(passive=PASSIVE | {when: PASSIVE["!D*!Q"]}), "is not a product of pins")


def test_latch_with_other_pins_or_senses_fails():
    latch_fails(latch_text(latch='latch (IQ,IQN) { data_in : "D"; enable : "!CK"; }'), "transparent while the enable is high")
    latch_fails(latch_text(latch='latch (IQ,IQN) { data_in : "D"; enable : "CK\'"; }'), "transparent while the enable is high")
    latch_fails(latch_text(latch='latch (IQ,IQN) { data_in : "E"; enable : "CK"; }'), "data_in is 'E', not an input pin")
    latch_fails(latch_text(latch='latch (IQ,IQN) { data_in : "D"; enable : "Q"; }'), "enable is 'Q', not an input pin")
    latch_fails(latch_text(latch='latch (IQ,IQN) { enable : "CK"; }'), "latch gives data_in 0 times")
    latch_fails(latch_text().replace('function : "IQ";', 'function : "IQN";'), "0 output pins whose function is IQ")
    latch_fails(latch_text().replace("positive_unate", "negative_unate"), "arc from D is negative_unate, not positive_unate")
    latch_fails(latch_text().replace("timing_type : rising_edge;", "timing_type : falling_edge;"),
                "0 rising_edge timing groups from CK")
    latch_fails(latch_text().replace("timing_type : setup_falling;", 'timing_type : setup_falling; when : "Q";'),
                "setup_falling arc from CK holds a when")


def test_garbled_latch_tables_fail():
    latch_fails(latch_text().replace("variable_1 : constrained_pin_transition; variable_2 : related_pin_transition;",
                                     "variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;"),
                "the axes are input_net_transition and total_output_net_capacitance, "
                "not constrained_pin_transition and related_pin_transition")
    square = values(CONSTRAINTS["setup"]["rise_constraint"])
    latch_fails(latch_text().replace('rise_constraint (width_3) { values ("0.3, 0.34, 0.46"); }',
                                     f"rise_constraint (constraint_3x3) {{ values ({square}); }}"),
                "pulse width of CK rise_constraint: the table has 2 axes, not one")
    latch_fails(latch_text().replace("(passive_2) { variable_1 : input_transition_time;",
                                          "(passive_2) { variable_1 : constrained_pin_transition;"), "rise_power: the axis is constrained_pin_transition, "
                "not input_transition_time")
    latch_fails(latch_text().replace('"0.07, 0.06, 0.03"', '"0.07, 0.0x6, 0.03"'), "'0.0x6' is not a number")
    latch_fails(latch_text().replace('"0.07, 0.06, 0.03"', '"0.07, 0.06"'), "values are not 3 by 3")
    latch_fails(latch_text().replace('values ("0.3, 0.34, 0.46")', 'values ("0.3, 0.34")'), "values are not 1 by 3")


def test_latch_pins_given_or_kinds_mixed_fail(tmp_path, capsys):
    with pytest.raises(compare.CompareError, match="is a latch, whose pins come from its latch group"):
        compare.figures(parse_liberty(latch_text()), "made_lat_1", 100.0, 20.0, data="D")

    latch, mux = tmp_path / "latch.lib", tmp_path / "mux.lib"
    latch.write_text(latch_text())
    mux.write_text(made_up())
    print("running the command on a latch and a mux")
    assert compare.main([str(latch), "made_lat_1", str(mux), "made_mux2_2"]) == 1
    assert "made_lat_1 (made_latch) is a latch and made_mux2_2 (made_up) is no latch" in capsys.readouterr().err
    assert compare.main([str(latch), "made_lat_1", str(latch), "made_lat_1", "--data", "D"]) == 1
    assert "whose pins come from its latch group" in capsys.readouterr().err


# The kit's latch and the committed WEFT latch

KIT_SLOW = KIT_LIBERTY.with_name("sg13g2_stdcell_slow_1p08V_125C.lib")
WEFT_SLOW = ROOT / "lib" / "weft_slow_1p08V_125C.lib"


def table_rows(out):
    return {line.split(" | ")[0].strip("| "): line.split(" | ")[2:5] for line in out.splitlines()
            if line.startswith("| ") and not line.startswith("| figure")}


@pytest.mark.parametrize("kit", [KIT_LIBERTY, KIT_SLOW], ids=["typ", "slow"])
def test_kit_latch_against_itself(kit, capsys):
    if not kit.is_file():
        pytest.fail(f"no kit Liberty at {kit}; PDK_ROOT must hold ihp-sg13g2")
    print(f"comparing sg13g2_dlhq_1 in {kit} with itself")
    assert compare.main([str(kit), "sg13g2_dlhq_1", str(kit), "sg13g2_dlhq_1"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "data slew and an enable slew of 100 ps each" in out
    assert "sg13g2_dlhq_1 (" in out and ": data D, enable GATE, output Q." in out
    rows = table_rows(out)
    assert len(rows) == 14
    for name, (left, right, difference) in rows.items():
        assert left == right and float(difference) == 0.0


def test_kit_latch_by_hand():
    if not KIT_LIBERTY.is_file():
        pytest.fail(f"no kit Liberty at {KIT_LIBERTY}; PDK_ROOT must hold ihp-sg13g2")
    found, _ = figures_of(KIT_LIBERTY.read_text(), cell="sg13g2_dlhq_1")

    # Delays: 0.1 ns lies 0.043928 of the way from 0.0966 to 0.174 ns and 0.02 pF 0.848214 from 0.001 to 0.0234 pF
    # D to Q rise: 0.210095 + 0.066749 * 0.848214 = 0.266712, 0.231604 + 0.066806 * 0.848214 = 0.288270,
    # 0.266712 + 0.021557 * 0.043928 = 0.267659 ns
    # GATE to Q fall: 0.194937 + 0.056638 * 0.848214 = 0.242978, 0.216938 + 0.056626 * 0.848214 = 0.264969,
    # 0.242978 + 0.021991 * 0.043928 = 0.243944 ns
    assert found["data to output delay, output rise"] == pytest.approx(267.659, abs=0.002)
    assert found["data to output delay, output fall"] == pytest.approx(238.502, abs=0.002)
    assert found["enable to output delay, output rise"] == pytest.approx(241.772, abs=0.002)
    assert found["enable to output delay, output fall"] == pytest.approx(243.944, abs=0.002)

    # Constraints: 0.1 ns lies 0.163533 of the way from 0.0186 to 0.51636 ns on both axes
    # setup rise: 0.102698 - 0.0150976 * 0.163533 = 0.100229, 0.214394 - 0.023409 * 0.163533 = 0.210566,
    # 0.100229 + 0.110337 * 0.163533 = 0.118273 ns
    # hold fall: -0.0366779 + 0.1162978 * 0.163533 = -0.017659, -0.147007 + 0.1215424 * 0.163533 = -0.127131,
    # -0.017659 - 0.109472 * 0.163533 = -0.035562 ns
    assert found["setup, data rise"] == pytest.approx(118.273, abs=0.002)
    assert found["setup, data fall"] == pytest.approx(44.658, abs=0.002)
    assert found["hold, data rise"] == pytest.approx(-108.567, abs=0.002)
    assert found["hold, data fall"] == pytest.approx(-35.562, abs=0.002)

    # Pulse width: 0.0798035 + 0.7722475 * 0.163533 = 0.206091 ns
    assert found["least high pulse width of enable"] == pytest.approx(206.091, abs=0.002)

    # Clock energy under (!D * !Q), 0.043928 of the way from 0.0966 to 0.174 ns:
    # rise 0.00804969 - 0.00003012 * 0.043928 = 0.00804837 pJ, fall 0.0148754 + 0.0000507 * 0.043928 = 0.01487763 pJ
    assert found["clock energy per enable cycle, data and output low"] == pytest.approx(22.926, abs=0.001)
    assert found["data capacitance"] == pytest.approx(2.28262, abs=1e-6)
    assert found["enable capacitance"] == pytest.approx(2.28336, abs=1e-6)
    assert found["leakage (cell_leakage_power)"] == pytest.approx(368.537, abs=1e-6)
    assert found["area"] == pytest.approx(30.8448, abs=1e-6)


# Hand values from the WEFT tables at 0.1 ns, 0.163533 of the way from 0.0186 to 0.51636 ns and 0.043928 of the
# way from 0.0966 to 0.174 ns
# typ setup fall: 0.383 + 0.071 * 0.163533 = 0.394611, 0.57 + 0.069 * 0.163533 = 0.581284,
# 0.394611 + 0.186673 * 0.163533 = 0.425138 ns; pulse width 0.394 + 0.467 * 0.163533 = 0.470370 ns;
# clock energy 0.0841611 - 0.0001556 * 0.043928 + 0.057029 - 0.0000259 * 0.043928 = 0.141182 pJ
# slow setup fall: 0.584 + 0.047 * 0.163533 = 0.591686, 0.801 + 0.048 * 0.163533 = 0.808850,
# 0.591686 + 0.217164 * 0.163533 = 0.627199 ns; pulse width 0.609 + 0.289 * 0.163533 = 0.656261 ns;
# clock energy 0.0670951 - 0.0000782 * 0.043928 + 0.0458865 - 0.0000533 * 0.043928 = 0.112976 pJ
WEFT_BY_HAND = {"typ": {"setup, data fall": 425.138, "least high pulse width of enable": 470.370,
                        "clock energy per enable cycle, data and output low": 141.182},
                "slow": {"setup, data fall": 627.199, "least high pulse width of enable": 656.261,
                         "clock energy per enable cycle, data and output low": 112.976}}


@pytest.mark.parametrize("weft, kit, corner", [(WEFT_LIBERTY, KIT_LIBERTY, "typ"), (WEFT_SLOW, KIT_SLOW, "slow")],
                         ids=["typ", "slow"])
def test_committed_latch_against_the_kit(weft, kit, corner, capsys):
    if not kit.is_file():
        pytest.fail(f"no kit Liberty at {kit}; PDK_ROOT must hold ihp-sg13g2")
    print(f"comparing weft_pdice_lat_1 in {weft} with sg13g2_dlhq_1 in {kit}")
    assert compare.main([str(weft), "weft_pdice_lat_1", str(kit), "sg13g2_dlhq_1"]) == 0
    out = capsys.readouterr().out
    print(out)
    rows = table_rows(out)
    assert len(rows) == 14
    assert ": data D, enable CK, output Q." in out
    assert float(rows["area"][0]) == pytest.approx(151 * 0.48 * 3.78, abs=0.01)
    for name, value in WEFT_BY_HAND[corner].items():
        assert float(rows[name][0]) == pytest.approx(value, abs=0.006)
