# Verilog models from the typical Liberty

import itertools
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.boolean_functions import parse_boolean_function
from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group

from weft import verilog

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT_LIBERTY = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
               / "sg13g2_stdcell_typ_1p20V_25C.lib")
KIT_CELLS = ("sg13g2_mux2_2", "sg13g2_dlhq_1")
EDGE_TYPES = {"rising_edge": "posedge", "falling_edge": "negedge"}
SENSES = {"positive_unate": "+", "negative_unate": "-", "non_unate": ""}
CHECK_TYPES = {"setup_rising": ("setup", "posedge"), "setup_falling": ("setup", "negedge"),
               "hold_rising": ("hold", "posedge"), "hold_falling": ("hold", "negedge")}
DATA_EDGES = {"rise_constraint": "posedge", "fall_constraint": "negedge"}


@pytest.fixture(scope="session")
def kit_text():
    """The kit's typical Liberty cut down to its templates and the two cells."""
    print(f"reading {KIT_LIBERTY}")
    library = parse_liberty(KIT_LIBERTY.read_text())
    kept = [group for group in library.groups
            if group.group_name.endswith("_template") or group.group_name == "cell" and group.args[0] in KIT_CELLS]
    assert len([group for group in kept if group.group_name == "cell"]) == len(KIT_CELLS)
    return str(Group("library", library.args, library.attributes, kept, library.defines))


@pytest.fixture(scope="session")
def kit_library(kit_text):
    return parse_liberty(kit_text)


def description(cell):
    return verilog.read_description(CASES / f"kit_{cell}.toml")


def write_model(library, cell, source="kit.lib"):
    print(f"writing the model of {cell}")
    text, _ = verilog.model(library, description(cell), source)
    return text


def cell_group(library, cell):
    return library.get_group("cell", cell)


def timing(library, cell, pin, related, kind):
    found = [group for group in cell_group(library, cell).get_group("pin", pin).get_groups("timing")
             if group["related_pin"].value == related and group.get("timing_type", "combinational") == kind]
    return found


# Verilog conditions, read with Verilog's own precedence

LEVELS = ("||", "&&", "|", "^", "&")


def evaluate(expression, values):
    tokens = re.findall(r"1'b[01]|\w+|&&|\|\||[!~&|^()]", expression)
    if "".join(tokens) != expression.replace(" ", ""):
        raise ValueError(f"cannot read condition {expression!r}")
    position = 0

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def unary():
        token = take()
        if token in ("!", "~"):
            return not unary()
        if token == "(":
            value = level(0)
            if take() != ")":
                raise ValueError(f"unbalanced {expression!r}")
            return value
        if token in ("1'b0", "1'b1"):
            return token == "1'b1"
        return values[token]

    def level(number):
        if number == len(LEVELS):
            return unary()
        value = level(number + 1)
        while position < len(tokens) and tokens[position] == LEVELS[number]:
            take()
            right = level(number + 1)
            value = {"||": value or right, "&&": value and right, "|": value or right,
                     "^": value != right, "&": value and right}[LEVELS[number]]
        return value

    value = level(0)
    if position != len(tokens):
        raise ValueError(f"trailing tokens in {expression!r}")
    return value


def inputs(library, cell):
    return sorted(group.args[0] for group in cell_group(library, cell).get_groups("pin")
                  if group["direction"].value == "input")


def liberty_truth(expression, names):
    tree = parse_boolean_function(expression)
    return tuple(bool(tree.subs({name: value for name, value in zip(names, row)}))
                 for row in itertools.product((False, True), repeat=len(names)))


def verilog_truth(expression, names):
    return tuple(evaluate(expression, dict(zip(names, row)))
                 for row in itertools.product((False, True), repeat=len(names)))


# Read-back of a written specify block against the Liberty tables

PATH = re.compile(r"^(?:if \((?P<when>.+)\) |(?P<ifnone>ifnone) )?"
                  r"\((?P<route>.+)\) = \((?P<rise>\S+), (?P<fall>\S+)\);$")
SIMPLE = re.compile(r"^(?P<source>\w+) (?P<sense>[+-]?)=> (?P<sink>\w+)$")
EDGE = re.compile(r"^(?P<edge>posedge|negedge) (?P<source>\w+) => \((?P<sink>\w+) (?P<sense>[+-]?): (?P<data>\w+)\)$")
SETUPHOLD = re.compile(r"^\$setuphold\((\w+) (\w+), (\w+) (\w+), (\S+), (\S+)\);$")
SETUP = re.compile(r"^\$setup\((\w+) (\w+), (\w+) (\w+), (\S+)\);$")
HOLD = re.compile(r"^\$hold\((\w+) (\w+), (\w+) (\w+), (\S+)\);$")
WIDTH = re.compile(r"^\$width\((\w+) (\w+), (\S+)\);$")
LABEL = re.compile(r"^// .* at index_1 (\S+) ns(?:, index_2 (\S+) \w+)?$")


def written_entries(text, names):
    """Every specify line of a model as a key and its numbers, with the index values its label states."""
    lines = text.split("\n")
    body = [line.strip() for line in lines[lines.index("\tspecify") + 1:lines.index("\tendspecify")]]
    entries, label = {}, None
    for line in body:
        if line.startswith("//"):
            found = LABEL.match(line)
            if found is None:
                raise AssertionError(f"unread label {line!r}")
            label = tuple(float(value) for value in found.groups() if value is not None)
            continue
        if label is None:
            raise AssertionError(f"{line!r} has no label above it")
        if path := PATH.match(line):
            route = path["route"]
            if simple := SIMPLE.match(route):
                key = ("path", simple["source"], simple["sink"], None, simple["sense"], None)
            elif edge := EDGE.match(route):
                key = ("path", edge["source"], edge["sink"], edge["edge"], edge["sense"], edge["data"])
            else:
                raise AssertionError(f"unread path {line!r}")
            when = verilog_truth(path["when"], names) if path["when"] else "ifnone" if path["ifnone"] else None
            pairs = [(key + (when,), (float(path["rise"]), float(path["fall"])))]
        elif found := SETUPHOLD.match(line):
            reference, data = found.group(1, 2), found.group(3, 4)
            pairs = [(("setup",) + reference + data, float(found[5])), (("hold",) + reference + data, float(found[6]))]
        elif found := SETUP.match(line):
            pairs = [(("setup",) + found.group(3, 4) + found.group(1, 2), float(found[5]))]
        elif found := HOLD.match(line):
            pairs = [(("hold",) + found.group(1, 2) + found.group(3, 4), float(found[5]))]
        elif found := WIDTH.match(line):
            pairs = [(("width", found[1], found[2]), float(found[3]))]
        else:
            raise AssertionError(f"unread specify line {line!r}")
        for key, value in pairs:
            if key in entries:
                raise AssertionError(f"{line!r} repeats {key}")
            entries[key] = (value, label)
    return entries


def second(table):
    """A table's entry at the second index values, read with the package's own array reader."""
    values = table.get_array("values")
    index_1 = table.get_array("index_1")[0]
    if "index_2" in table:
        return values[1][1], (index_1[1], table.get_array("index_2")[0][1])
    return values[0][1], (index_1[1],)


def expected_entries(library, cell):
    """What the Liberty tables say every specify line must hold."""
    names = inputs(library, cell)
    group = cell_group(library, cell)
    latch = group.get_group("latch")["data_in"].value if group.get_groups("latch") else None
    entries = {}
    for pin in group.get_groups("pin"):
        sink = pin.args[0]
        arcs = pin.get_groups("timing")
        for arc in arcs:
            related = arc["related_pin"].value
            kind = arc.get("timing_type", "combinational")
            tables = {table.group_name: table for table in arc.groups}
            if kind in ("combinational", *EDGE_TYPES):
                siblings = [other for other in arcs if other is not arc and other["related_pin"].value == related]
                if "when" in arc:
                    when = liberty_truth(arc["when"].value, names)
                else:
                    when = "ifnone" if any("when" in other for other in siblings) else None
                edge = EDGE_TYPES.get(kind)
                key = ("path", related, sink, edge, SENSES[arc["timing_sense"]], latch if edge else None, when)
                (rise, rise_at), (fall, fall_at) = second(tables["cell_rise"]), second(tables["cell_fall"])
                assert rise_at == fall_at, f"{key}: rise and fall tables have other indices"
                entries[key] = ((rise, fall), rise_at)
            elif kind in CHECK_TYPES:
                check, reference = CHECK_TYPES[kind]
                for name, data_edge in DATA_EDGES.items():
                    if name in tables:
                        value, at = second(tables[name])
                        entries[(check, reference, related, data_edge, sink)] = (value, at)
            elif kind == "min_pulse_width":
                for name, edge in DATA_EDGES.items():
                    if name in tables:
                        value, at = second(tables[name])
                        entries[("width", edge, sink)] = (value, at)
            else:
                raise AssertionError(f"{cell}: timing type {kind} is not read here")
    return entries


def mismatches(text, library, cell):
    written = written_entries(text, inputs(library, cell))
    expected = expected_entries(library, cell)
    found = [f"{key}: written {written[key]}, table {expected[key]}"
             for key in expected if key in written and written[key] != expected[key]]
    found += [f"{key}: missing" for key in expected if key not in written]
    found += [f"{key}: not in the tables" for key in written if key not in expected]
    return found


def swapped(text):
    """A copy of Liberty text with every rise and fall table renamed as the other."""
    for rise, fall in (("cell_rise", "cell_fall"), ("rise_constraint", "fall_constraint")):
        text = text.replace(rise, "@swap@").replace(fall, rise).replace("@swap@", fall)
    return text


# Written models against the tables

@pytest.mark.parametrize("cell, paths, checks, widths", [
    ("sg13g2_mux2_2", 5, 0, 0),
    ("sg13g2_dlhq_1", 2, 2, 1),
])
def test_every_number_is_its_table_entry(kit_library, cell, paths, checks, widths):
    text, arcs = verilog.model(kit_library, description(cell), "kit.lib")
    print(text)
    assert (len(arcs.paths), len(arcs.checks), len(arcs.widths)) == (paths, checks, widths)
    assert mismatches(text, kit_library, cell) == []


def test_mux_select_paths_keep_their_conditions(kit_library):
    lines = [line.strip() for line in write_model(kit_library, "sg13g2_mux2_2").split("\n")]
    select = [line for line in lines if "(S " in line]
    print("\n".join(select))
    assert [line.split(" (S")[0].split(" ")[0] for line in select] == ["if", "ifnone", "if"]
    assert "ifnone (S => X)" in select[1]
    assert "(S +=> X)" in select[0] and "(S -=> X)" in select[2]


def test_latch_model_form(kit_library):
    text = write_model(kit_library, "sg13g2_dlhq_1")
    lines = text.split("\n")
    assert lines[0] == "// Generated by make verilog (python -m weft.verilog) from kit.lib; do not edit"
    assert lines[2:4] == ["`timescale 1ns/1ps", "`celldefine"]
    assert "module sg13g2_dlhq_1 (Q, D, GATE);" in lines
    assert "\toutput Q;" in lines and "\tinput D, GATE;" in lines
    assert "\t\t(posedge GATE => (Q : D)) = (0.250949, 0.251575);" in lines
    assert "\t\t$width(posedge GATE, 0.852051);" in lines
    assert lines[-3:] == ["", "`endcelldefine", ""]


@pytest.mark.parametrize("cell", KIT_CELLS)
def test_swapped_rise_and_fall_fail_the_check(kit_text, kit_library, cell):
    library = parse_liberty(swapped(kit_text))
    print(f"checking {cell} against a Liberty with rise and fall swapped")
    keys = [str(key) for key in expected_entries(kit_library, cell)]
    found = mismatches(write_model(kit_library, cell), library, cell)
    print("\n".join(found))
    assert all(any(line.startswith(key) for line in found) for key in keys)

    print("checking the model from the swapped Liberty against the kit's")
    found = mismatches(write_model(library, cell), kit_library, cell)
    print("\n".join(found))
    assert all(any(line.startswith(key) for line in found) for key in keys)


def test_check_refuses_a_changed_model(kit_library):
    text = write_model(kit_library, "sg13g2_mux2_2")
    dropped = "\n".join(line for line in text.split("\n") if "(A1 +=> X)" not in line)
    assert mismatches(dropped, kit_library, "sg13g2_mux2_2") == [
        "('path', 'A1', 'X', None, '+', None, None): missing"]
    with pytest.raises(AssertionError, match="unread specify line"):
        mismatches(text.replace("(A0 +=> X) =", "(A0 +=> X) ="[:-1] + "=="), kit_library, "sg13g2_mux2_2")
    with pytest.raises(AssertionError, match="unread label"):
        mismatches(text.replace("index_1 0.0966 ns", "index_1 fast"), kit_library, "sg13g2_mux2_2")


# Conditions

@pytest.mark.parametrize("expression", [
    "(!A0 * A1)", "(A0 * !A1)", "A0 & A1", "A0 A1'", "!(A0 | A1)", "A0 + A1 * S", "A0 ^ A1 * S", "A0 ^ !(A1 + S)",
])
def test_condition_keeps_the_function(expression):
    names = ["A0", "A1", "S"]
    written = verilog.condition(expression, names, "test")
    print(f"{expression} -> {written}")
    assert verilog_truth(written, names) == liberty_truth(expression, names)


def test_condition_of_unknown_pin_or_garbled_text_fails():
    with pytest.raises(verilog.VerilogError, match="no pin of the cell"):
        verilog.condition("A0 * B", ["A0", "A1"], "test")
    with pytest.raises(verilog.VerilogError, match="cannot read"):
        verilog.condition("A0 * (A1", ["A0", "A1"], "test")


# Refused inputs

def fresh(kit_text):
    return parse_liberty(kit_text)


def refused(library, cell, match, given=None):
    with pytest.raises(verilog.VerilogError, match=match) as error:
        verilog.model(library, given or description(cell), "kit.lib")
    print(f"refused: {error.value}")


def test_missing_cell_fails(kit_text, tmp_path, capsys):
    library = fresh(kit_text)
    library.groups.remove(cell_group(library, "sg13g2_mux2_2"))
    refused(library, "sg13g2_mux2_2", "0 cells named sg13g2_mux2_2")

    print("running the command on the cut Liberty")
    liberty = tmp_path / "cut.lib"
    liberty.write_text(str(library))
    out = tmp_path / "sg13g2_mux2_2.v"
    assert verilog.main(["--liberty", str(liberty), "--description", str(CASES / "kit_sg13g2_mux2_2.toml"),
                         "--out", str(out)]) == 2
    assert "0 cells named sg13g2_mux2_2" in capsys.readouterr().err
    assert not out.exists()


def test_pin_missing_on_either_side_fails(kit_library, tmp_path):
    case = (CASES / "kit_sg13g2_mux2_2.toml").read_text()
    extra = tmp_path / "extra.toml"
    extra.write_text(case.replace("[verilog]", '[pins.Y]\ndirection = "input"\n\n[verilog]'))
    refused(kit_library, "sg13g2_mux2_2", "pin Y of the description is missing", verilog.read_description(extra))

    short = tmp_path / "short.toml"
    short.write_text(case.replace('[pins.S]\ndirection = "input"\n', ""))
    refused(kit_library, "sg13g2_mux2_2", "pin S of cell sg13g2_mux2_2 in the Liberty is missing",
            verilog.read_description(short))

    turned = tmp_path / "turned.toml"
    turned.write_text(case.replace('[pins.S]\ndirection = "input"', '[pins.S]\ndirection = "output"'))
    refused(kit_library, "sg13g2_mux2_2", "pin S is an output in the description", verilog.read_description(turned))


def test_description_without_body_fails(tmp_path):
    case = (CASES / "kit_sg13g2_mux2_2.toml").read_text()
    for name, text in (("none", case.split("[verilog]")[0]), ("empty", case.split("body =")[0] + 'body = "\\n"\n')):
        path = tmp_path / f"{name}.toml"
        path.write_text(text)
        print(f"reading the description with {name} body")
        with pytest.raises(verilog.VerilogError, match="has no \\[verilog\\] body"):
            verilog.read_description(path)
    with pytest.raises(verilog.VerilogError, match="does not exist"):
        verilog.read_description(tmp_path / "nothere.toml")
    (tmp_path / "garbled.toml").write_text(case.replace("[pins.X]", "[pins.X"))
    with pytest.raises(verilog.VerilogError, match="cannot read description"):
        verilog.read_description(tmp_path / "garbled.toml")


def test_garbled_liberty_fails(kit_text, tmp_path):
    cut = tmp_path / "cut.lib"
    cut.write_text(kit_text[:len(kit_text) // 2])
    with pytest.raises(verilog.VerilogError, match="cannot read Liberty"):
        verilog.read_liberty(cut)
    with pytest.raises(verilog.VerilogError, match="does not exist"):
        verilog.read_liberty(tmp_path / "nothere.lib")

    print("reading a table with a word among its numbers")
    library = fresh(kit_text)
    table = timing(library, "sg13g2_mux2_2", "X", "A0", "combinational")[0].get_group("cell_fall")
    rows = [row.value for row in table["values"]]
    rows[1] = rows[1].replace("0.239095", "0.2390x5")
    table["values"] = [EscapedString(row) for row in rows]
    refused(library, "sg13g2_mux2_2", "'0.2390x5' is not a number")


def cut_table(table, entries):
    """A table kept to its first entries of index_1 and index_2."""
    index_1 = [float(value) for value in table["index_1"][0].value.split(",")][:entries]
    index_2 = [float(value) for value in table["index_2"][0].value.split(",")][:entries]
    rows = [row.value.split(",")[:entries] for row in table["values"]][:entries]
    table["index_1"] = [EscapedString(", ".join(map(str, index_1)))]
    table["index_2"] = [EscapedString(", ".join(map(str, index_2)))]
    table["values"] = [EscapedString(",".join(row)) for row in rows]


def test_table_needs_a_second_entry(kit_text):
    library = fresh(kit_text)
    arc = timing(library, "sg13g2_mux2_2", "X", "A0", "combinational")[0]
    rise = float(second(arc.get_group("cell_rise"))[0])
    cut_table(arc.get_group("cell_rise"), 2)
    cut_table(arc.get_group("cell_fall"), 2)
    text, _ = verilog.model(library, description("sg13g2_mux2_2"), "kit.lib")
    assert f"(A0 +=> X) = ({rise!r}, " in text
    assert mismatches(text, library, "sg13g2_mux2_2") == []

    cut_table(arc.get_group("cell_fall"), 1)
    refused(library, "sg13g2_mux2_2", "cell_fall: index_1 has 1 entry, so no second one")


def test_arc_without_fall_table_fails(kit_text):
    library = fresh(kit_text)
    arc = timing(library, "sg13g2_mux2_2", "X", "A1", "combinational")[0]
    arc.groups.remove(arc.get_group("cell_fall"))
    refused(library, "sg13g2_mux2_2", "has 0 cell_fall tables")


def test_table_with_short_row_fails(kit_text):
    library = fresh(kit_text)
    table = timing(library, "sg13g2_dlhq_1", "D", "GATE", "setup_falling")[0].get_group("rise_constraint")
    rows = [row.value for row in table["values"]]
    table["values"] = [EscapedString(row) for row in rows[:-1]]
    refused(library, "sg13g2_dlhq_1", "values are not 4 by 4")


def test_transposed_template_fails(kit_text):
    library = fresh(kit_text)
    template = library.get_group("lu_table_template", "TIMING_DELAY_7x7ds1")
    template["variable_1"], template["variable_2"] = "total_output_net_capacitance", "input_net_transition"
    refused(library, "sg13g2_mux2_2", "has variable_1 total_output_net_capacitance, not input_net_transition")


def test_time_unit_other_than_ns_fails(kit_text):
    library = fresh(kit_text)
    library["time_unit"] = EscapedString("1ps")
    refused(library, "sg13g2_mux2_2", "time_unit is \"1ps\"")


def test_unknown_timing_type_fails(kit_text):
    library = fresh(kit_text)
    timing(library, "sg13g2_dlhq_1", "D", "GATE", "setup_falling")[0]["timing_type"] = "recovery_falling"
    refused(library, "sg13g2_dlhq_1", "timing type recovery_falling has no Verilog form")


def test_repeated_arc_fails(kit_text):
    library = fresh(kit_text)
    pin = cell_group(library, "sg13g2_mux2_2").get_group("pin", "X")
    pin.groups.append(timing(library, "sg13g2_mux2_2", "X", "A0", "combinational")[0])
    refused(library, "sg13g2_mux2_2", "stands twice with the same condition")


def test_edge_arc_needs_the_latch_group(kit_text):
    library = fresh(kit_text)
    cell = cell_group(library, "sg13g2_dlhq_1")
    cell.groups.remove(cell.get_group("latch"))
    refused(library, "sg13g2_dlhq_1", "needs one latch or ff group")


# Setup or hold alone

def set_second(table, value):
    rows = [row.value.split(",") for row in table["values"]]
    rows[1][1] = f" {value}"
    table["values"] = [EscapedString(",".join(row)) for row in rows]


def without_check(kit_text, kind):
    library = fresh(kit_text)
    pin = cell_group(library, "sg13g2_dlhq_1").get_group("pin", "D")
    pin.groups.remove(timing(library, "sg13g2_dlhq_1", "D", "GATE", kind)[0])
    return library


def test_setup_alone_is_a_setup_check(kit_text, kit_library):
    library = without_check(kit_text, "hold_falling")
    text, _ = verilog.model(library, description("sg13g2_dlhq_1"), "kit.lib")
    print(text)
    assert "$setup(posedge D, negedge GATE, 0.190985);" in text and "$setuphold" not in text
    assert mismatches(text, library, "sg13g2_dlhq_1") == []


def test_hold_alone_must_not_be_negative(kit_text):
    library = without_check(kit_text, "setup_falling")
    refused(library, "sg13g2_dlhq_1", "hold limit -0.173159 is negative")

    print("hold at zero")
    arc = timing(library, "sg13g2_dlhq_1", "D", "GATE", "hold_falling")[0]
    set_second(arc.get_group("rise_constraint"), "0")
    set_second(arc.get_group("fall_constraint"), "0.001")
    text, _ = verilog.model(library, description("sg13g2_dlhq_1"), "kit.lib")
    assert "$hold(negedge GATE, posedge D, 0.0);" in text and "$hold(negedge GATE, negedge D, 0.001);" in text
    assert mismatches(text, library, "sg13g2_dlhq_1") == []

    print("hold just below zero")
    set_second(arc.get_group("rise_constraint"), "-0.000001")
    refused(library, "sg13g2_dlhq_1", "hold limit -1e-06 is negative")


# The command on the kit's whole Liberty

def test_command_on_the_kit_liberty(kit_library, tmp_path):
    out = tmp_path / "verilog" / "sg13g2_dlhq_1.v"
    assert verilog.main(["--liberty", str(KIT_LIBERTY), "--description", str(CASES / "kit_sg13g2_dlhq_1.toml"),
                         "--out", str(out)]) == 0
    text = out.read_text()
    assert text.split("\n")[0] == (f"// Generated by make verilog (python -m weft.verilog) from {KIT_LIBERTY}; "
                                   "do not edit")
    assert mismatches(text, kit_library, "sg13g2_dlhq_1") == []


# The cells' own descriptions

DESCRIPTIONS = sorted(ROOT.glob("cells/*/*.toml"))


@pytest.mark.parametrize("path", DESCRIPTIONS, ids=[path.stem for path in DESCRIPTIONS])
def test_cell_description_matches_its_committed_model(path):
    print(f"reading {path.relative_to(ROOT)}")
    cell = verilog.read_description(path)
    committed = (path.parent / f"{path.stem}.v").read_text()
    assert f"module {cell['cell']} ({', '.join(cell['pins'])});" in committed


def test_clock_mux_model_from_the_kit_mux_tables(kit_text, tmp_path):
    # Until the characteriser writes its Liberty, the kit's sg13g2_mux2_2 stands in for weft_ckmux2_2
    library = fresh(kit_text)
    cell_group(library, "sg13g2_mux2_2").args = ["weft_ckmux2_2"]
    cell = verilog.read_description(ROOT / "cells" / "weft_ckmux2_2" / "weft_ckmux2_2.toml")
    text, arcs = verilog.model(library, cell, "stand-in.lib")
    print(text)
    assert len(arcs.paths) == 5 and "\tassign X = S ? A1 : A0;" in text
    assert mismatches(text, library, "weft_ckmux2_2") == []

    (tmp_path / "model.v").write_text(text)
    bench = tmp_path / "bench.v"
    bench.write_text("module bench; wire X; reg A0, A1, S; weft_ckmux2_2 dut (X, A0, A1, S); endmodule\n")
    command = [iverilog(), "-g2005", "-gspecify", "-o", str(tmp_path / "bench.vvp"),
               str(tmp_path / "model.v"), str(bench)]
    print("running", " ".join(command))
    assert subprocess.run(command).returncode == 0


# Icarus Verilog

def iverilog():
    path = shutil.which("iverilog")
    if path is None:
        pytest.fail("iverilog is not installed")
    return path


def compile_model(model, cell, folder, bench=None):
    pins = list(description(cell)["pins"])
    if bench is None:
        bench = f"module bench; wire {pins[0]}; reg {', '.join(pins[1:])}; {cell} dut ({', '.join(pins)}); endmodule\n"
    (folder / "model.v").write_text(model)
    (folder / "bench.v").write_text(bench)
    command = [iverilog(), "-g2005", "-gspecify", "-o", str(folder / "bench.vvp"),
               str(folder / "model.v"), str(folder / "bench.v")]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


@pytest.mark.parametrize("cell", KIT_CELLS)
def test_model_compiles(kit_library, tmp_path, cell):
    model = write_model(kit_library, cell)
    assert compile_model(model, cell, tmp_path).returncode == 0

    print("compiling the model with a garbled delay")
    assert compile_model(model.replace(") = (", ") = (,", 1), cell, tmp_path).returncode != 0


def test_simulated_delays_are_rise_then_fall(kit_library, tmp_path):
    bench = """`timescale 1ns/1ps
module bench;
	wire X;
	reg A0 = 0, A1 = 0, S = 0;
	real start;
	sg13g2_mux2_2 dut (X, A0, A1, S);
	initial begin
		#5 start = $realtime; A0 = 1;
		@(X) $display("rise %.6f", $realtime - start);
		#5 start = $realtime; A0 = 0;
		@(X) $display("fall %.6f", $realtime - start);
	end
endmodule
"""
    assert compile_model(write_model(kit_library, "sg13g2_mux2_2"), "sg13g2_mux2_2", tmp_path, bench).returncode == 0
    if shutil.which("vvp") is None:
        pytest.fail("vvp is not installed")
    run = subprocess.run(["vvp", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    print(run.stdout, run.stderr)
    figures = dict(line.split() for line in run.stdout.splitlines() if line.startswith(("rise ", "fall ")))
    arc = timing(kit_library, "sg13g2_mux2_2", "X", "A0", "combinational")[0]

    # The 1 ps time precision rounds each delay
    assert float(figures["rise"]) == pytest.approx(second(arc.get_group("cell_rise"))[0], abs=0.0005)
    assert float(figures["fall"]) == pytest.approx(second(arc.get_group("cell_fall"))[0], abs=0.0005)
