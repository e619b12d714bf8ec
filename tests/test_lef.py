"""LEF writer tests."""

import os
import random
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import klayout.db as db
import pytest

from weft import lef

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
FIXTURES = REPO / "tests" / "fixtures"


def netlist_path(name):
    """Port lists copied from the kit are fixtures; the broken ones are cases."""
    fixture = FIXTURES / f"{name}.spice"
    return fixture if fixture.exists() else CASES / f"{name}.spice"

KIT_CELLS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_GDS = KIT_CELLS / "gds" / "sg13g2_stdcell.gds"
KIT_LEF = KIT_CELLS / "lef" / "sg13g2_stdcell.lef"
INV = "sg13g2_inv_1"
MUX = "sg13g2_mux2_2"
FLOP = "sg13g2_dfrbp_1"


def run_lef(gds, netlist, out, cell=INV, cwd=REPO):
    environment = dict(os.environ, PYTHONPATH=str(REPO))
    command = [sys.executable, "-m", "weft.lef", str(gds), "--cell", cell, "--netlist", str(netlist), "--out", str(out)]
    print("running", " ".join(command[3:]))
    return subprocess.run(command, cwd=cwd, env=environment, capture_output=True, text=True, timeout=120)


def read_macro(text, name):
    macro = {"pins": {}, "obs": [], "order": []}
    inside = False
    pin = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "MACRO":
            inside = words[1] == name
            continue
        if not inside:
            continue
        if words[:2] == ["END", name]:
            break
        if words[0] == "SIZE":
            macro["size"] = (words[1], words[3])
        elif words[0] == "PIN":
            pin = {"rects": []}
            macro["pins"][words[1]] = pin
            macro["order"].append(words[1])
        elif words[0] == "OBS":
            pin = None
        elif words[0] in ("DIRECTION", "USE", "ANTENNAGATEAREA", "ANTENNADIFFAREA"):
            pin[words[0]] = words[1]
        elif words[0] == "RECT":
            box = db.Box(*(round(float(value) * 1000) for value in words[1:5]))
            (pin["rects"] if pin is not None else macro["obs"]).append(box)
    assert "size" in macro, f"no MACRO {name} found"
    return macro


def region(boxes):
    result = db.Region()
    for box in boxes:
        result.insert(box)
    return result


# kit cells copied into single-cell GDS files
@pytest.fixture(scope="module")
def kit_layout():
    layout = db.Layout()
    layout.read(str(KIT_GDS))
    return layout


@pytest.fixture(scope="module")
def layers():
    return lef.kit_layers()


@pytest.fixture
def kit_cell(kit_layout, layers, tmp_path):
    def make(name=INV, change=None):
        layout = db.Layout()
        layout.dbu = kit_layout.dbu
        cell = layout.create_cell(name)
        cell.copy_tree(kit_layout.cell(name))
        if change:
            change(layout, cell, layers)
        path = tmp_path / f"{name}.gds"
        layout.write(str(path))
        return path

    return make


@pytest.fixture(scope="module")
def kit_lef_text():
    return KIT_LEF.read_text()


# agreement with the kit abstracts
@pytest.mark.parametrize("name", [INV, MUX, FLOP])
def test_pins_and_size_match_kit(name, kit_cell, kit_lef_text, tmp_path):
    out = tmp_path / f"{name}.lef"
    result = run_lef(kit_cell(name), netlist_path(name), out, cell=name)
    assert result.returncode == 0, result.stderr
    ours = read_macro(out.read_text(), name)
    kit = read_macro(kit_lef_text, name)

    assert ours["size"] == kit["size"]
    assert sorted(ours["pins"]) == sorted(kit["pins"])
    for pin, shapes in kit["pins"].items():
        difference = region(ours["pins"][pin]["rects"]) ^ region(shapes["rects"])
        assert difference.is_empty(), f"{name} pin {pin} differs from the kit: {difference}"
        assert ours["pins"][pin]["DIRECTION"] == shapes["DIRECTION"]
        assert ours["pins"][pin]["USE"] == shapes["USE"]
    assert (region(ours["obs"]) ^ region(kit["obs"])).is_empty()


@pytest.mark.parametrize(
    "name, pin, keyword",
    [
        (INV, "A", "ANTENNAGATEAREA"),
        (INV, "Y", "ANTENNADIFFAREA"),
        (MUX, "A0", "ANTENNAGATEAREA"),
        (MUX, "A1", "ANTENNAGATEAREA"),
        (MUX, "S", "ANTENNAGATEAREA"),
        (MUX, "X", "ANTENNADIFFAREA"),
        (FLOP, "RESET_B", "ANTENNAGATEAREA"),
        (FLOP, "Q_N", "ANTENNADIFFAREA"),
    ],
)
def test_antenna_areas_match_kit(name, pin, keyword, kit_cell, kit_lef_text, tmp_path):
    out = tmp_path / f"{name}.lef"
    result = run_lef(kit_cell(name), netlist_path(name), out, cell=name)
    assert result.returncode == 0, result.stderr
    ours = float(read_macro(out.read_text(), name)["pins"][pin][keyword])
    kit = float(read_macro(kit_lef_text, name)["pins"][pin][keyword])
    assert kit > 0
    assert abs(ours - kit) <= 0.01 * kit, f"{name} {pin} {keyword}: {ours} against kit {kit}"


def test_inv_1_antenna_values(kit_cell, tmp_path):
    out = tmp_path / "inv.lef"
    assert run_lef(kit_cell(), netlist_path(INV), out).returncode == 0
    pins = read_macro(out.read_text(), INV)["pins"]
    assert pins["A"]["ANTENNAGATEAREA"] == "0.2418"
    assert pins["Y"]["ANTENNADIFFAREA"] == "0.6324"
    assert "ANTENNADIFFAREA" not in pins["A"]
    assert "ANTENNAGATEAREA" not in pins["Y"]


# output form
def test_output_is_deterministic(kit_cell, tmp_path):
    gds = kit_cell(MUX)
    netlist = netlist_path(MUX)
    first = run_lef(gds.name, netlist, "first.lef", cell=MUX, cwd=tmp_path)
    second = run_lef(gds.name, netlist, "second.lef", cell=MUX, cwd=tmp_path)
    assert first.returncode == 0 and second.returncode == 0, first.stderr + second.stderr
    assert first.stdout.strip() == f"writing LEF for {MUX}: 6 pins, 18 OBS rectangles"

    data = (tmp_path / "first.lef").read_bytes()
    assert data == (tmp_path / "second.lef").read_bytes()
    text = data.decode()
    assert text.splitlines()[0] == (
        f"# Generated by make lef (python -m weft.lef) from {MUX}.gds; do not edit"
    )
    assert str(tmp_path) not in text
    assert "NETEXPR" not in text and "PROPERTY" not in text
    assert text.endswith("END LIBRARY\n")


def test_pins_follow_pininfo_order(kit_cell, tmp_path):
    out = tmp_path / "mux.lef"
    assert run_lef(kit_cell(MUX), netlist_path(MUX), out, cell=MUX).returncode == 0
    text = out.read_text()
    assert read_macro(text, MUX)["order"] == ["A0", "A1", "S", "X", "VDD", "VSS"]
    assert "    USE POWER ;\n    SHAPE ABUTMENT ;" in text
    assert "    USE GROUND ;\n    SHAPE ABUTMENT ;" in text


@pytest.mark.parametrize(
    "value, expected",
    [("0.855", "0.855"), ("3.780", "3.78"), ("0.000", "0"), ("-0.220", "-0.22"), ("-0", "0"), ("5.0", "5")],
)
def test_number_format(value, expected):
    assert lef.number(Decimal(value)) == expected


def test_kit_layer_numbers(layers):
    assert layers["active"] == (1, 0)
    assert layers["poly"] == (5, 0)
    assert layers["contact"] == (6, 0)
    assert layers["metal1"] == (8, 0)
    assert layers["metal1_text"] == (8, 25)
    assert layers["boundary"] == (189, 4)


def test_layer_file_without_a_needed_layer(tmp_path):
    path = tmp_path / "short.lyp"
    path.write_text(
        "<layer-properties><properties><name>Activ.drawing</name><source>1/0@1</source></properties>"
        "</layer-properties>\n"
    )
    with pytest.raises(lef.LefError, match="GatPoly.drawing"):
        lef.kit_layers(path)


def test_garbled_layer_file(tmp_path):
    path = tmp_path / "garbled.lyp"
    path.write_bytes(random.Random(3).randbytes(2000))
    with pytest.raises(lef.LefError, match="cannot read layer properties"):
        lef.kit_layers(path)


# cell size limits
def set_boundary(width, height):
    def change(layout, cell, layers):
        index = layout.find_layer(*layers["boundary"])
        cell.shapes(index).clear()
        cell.shapes(index).insert(db.Box(0, 0, width, height))

    return change


@pytest.mark.parametrize("width", [1440, 1920, 480])
def test_whole_sites_are_accepted(width, kit_cell, tmp_path):
    out = tmp_path / "inv.lef"
    result = run_lef(kit_cell(change=set_boundary(width, 3780)), netlist_path(INV), out)
    assert result.returncode == 0, result.stderr
    expected = lef.number(Decimal(width) / 1000)
    assert f"  SIZE {expected} BY 3.78 ;" in out.read_text()


# error cases
def move_label(layout, cell, layers):
    shapes = cell.shapes(layout.find_layer(*layers["metal1_text"]))
    for shape in list(shapes.each()):
        if shape.text_string == "A":
            shape.text = db.Text("A", db.Trans(200, 2600))


def join_a_and_y(layout, cell, layers):
    cell.shapes(layout.find_layer(*layers["metal1"])).insert(db.Box(600, 1600, 900, 1700))


def extra_label(layout, cell, layers):
    cell.shapes(layout.find_layer(*layers["metal1_text"])).insert(db.Text("B", db.Trans(980, 1000)))


def drop_boundary(layout, cell, layers):
    cell.shapes(layout.find_layer(*layers["boundary"])).clear()


def add_slanted_metal(layout, cell, layers):
    points = [db.Point(x, y) for x, y in [(1200, 2400), (1400, 2400), (1400, 2600)]]
    cell.shapes(layout.find_layer(*layers["metal1"])).insert(db.Polygon(points))


def drop_vss_label(layout, cell, layers):
    shapes = cell.shapes(layout.find_layer(*layers["metal1_text"]))
    for shape in list(shapes.each()):
        if shape.text_string == "VSS":
            shape.delete()


@pytest.mark.parametrize(
    "change, netlist, message",
    [
        (move_label, INV, "label A at (0.2, 2.6) um has no Metal1 under it"),
        (join_a_and_y, INV, "ports A and Y are shorted on one Metal1 piece"),
        (extra_label, INV, "label B at (0.98, 1) um is not a port of sg13g2_inv_1"),
        (drop_vss_label, INV, "port VSS has no label on Metal1.text"),
        (None, "sg13g2_inv_1_extra_port", "port B has no label on Metal1.text"),
        (None, "sg13g2_inv_1_no_pininfo", "has no *.PININFO line for sg13g2_inv_1"),
        (None, "sg13g2_inv_1_bad_direction", "cannot parse PININFO entry 'A:X'"),
        (None, MUX, "has no subcircuit sg13g2_inv_1"),
        (drop_boundary, INV, "cell has no prBoundary"),
        (add_slanted_metal, INV, "is not Manhattan"),
        (set_boundary(1450, 3780), INV, "cell width 1.45 um is not a whole number of 0.48 um sites"),
        (set_boundary(1430, 3780), INV, "cell width 1.43 um is not a whole number of 0.48 um sites"),
        (set_boundary(1440, 3790), INV, "cell height 3.79 um is not 3.78 um"),
        (set_boundary(1440, 3770), INV, "cell height 3.77 um is not 3.78 um"),
    ],
)
def test_layout_and_netlist_errors(change, netlist, message, kit_cell, tmp_path):
    out = tmp_path / "inv.lef"
    result = run_lef(kit_cell(change=change), netlist_path(netlist), out)
    assert result.returncode == 1
    assert message in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert not out.exists()
    assert not list(tmp_path.glob("*.partial"))


def test_garbled_gds(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(1).randbytes(4096))
    out = tmp_path / "garbled.lef"
    result = run_lef(gds, netlist_path(INV), out)
    assert result.returncode == 1
    assert f"cannot read GDS {gds}" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert not out.exists()


def test_missing_gds(tmp_path):
    out = tmp_path / "missing.lef"
    result = run_lef(tmp_path / "missing.gds", netlist_path(INV), out)
    assert result.returncode == 1
    assert "missing.gds does not exist" in result.stderr
    assert not out.exists()


def test_missing_cell(kit_cell, tmp_path):
    netlist = tmp_path / "weft_missing.spice"
    netlist.write_text("* weft_missing\n.subckt weft_missing A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n.ends\n")
    out = tmp_path / "missing.lef"
    result = run_lef(kit_cell(), netlist, out, cell="weft_missing")
    assert result.returncode == 1
    assert "cell weft_missing is not in" in result.stderr
    assert not out.exists()


def test_missing_netlist(kit_cell, tmp_path):
    out = tmp_path / "missing.lef"
    result = run_lef(kit_cell(), tmp_path / "missing.spice", out)
    assert result.returncode == 1
    assert "missing.spice does not exist" in result.stderr
    assert not out.exists()


def test_garbled_netlist(kit_cell, tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_bytes(random.Random(2).randbytes(4096))
    out = tmp_path / "garbled.lef"
    result = run_lef(kit_cell(), netlist, out)
    assert result.returncode == 1
    assert "cannot read netlist" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert not out.exists()


# PININFO parsing
def test_pininfo_order_and_directions():
    ports = lef.read_pininfo(netlist_path(MUX), MUX)
    assert ports == [("A0", "I"), ("A1", "I"), ("S", "I"), ("X", "O"), ("VDD", "B"), ("VSS", "B")]


def test_pininfo_of_the_named_subcircuit(tmp_path):
    netlist = tmp_path / "two.spice"
    netlist.write_text(
        "* two subcircuits\n"
        ".subckt other Z VDD VSS\n*.PININFO Z:O VDD:B VSS:B\n.ends\n"
        ".subckt cell Q D\n+ VDD VSS\n*.PININFO Q:O D:I VDD:B VSS:B\n.ends\n.end\n"
    )
    assert lef.read_pininfo(netlist, "cell") == [("Q", "O"), ("D", "I"), ("VDD", "B"), ("VSS", "B")]
    assert lef.read_pininfo(netlist, "other") == [("Z", "O"), ("VDD", "B"), ("VSS", "B")]


@pytest.mark.parametrize(
    "body, message",
    [
        (".subckt cell A Y\n*.PININFO A:I A:O\n.ends\n", "port A appears twice"),
        (".subckt cell A Y\n*.PININFO A:I\n.ends\n", "differ from subcircuit ports"),
        (".subckt cell A Y\n*.PININFO A:I Y\n.ends\n", "cannot parse PININFO entry 'Y'"),
        (".subckt cell\n*.PININFO\n.ends\n", "lists no ports"),
        (".subckt cell A\n*.PININFO A:I\n*.PININFO A:I\n.ends\n", "more than one"),
        ("", "has no *.PININFO line"),
    ],
)
def test_pininfo_errors(body, message, tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* cell\n" + body)
    with pytest.raises(lef.LefError, match=message.replace("*", r"\*").replace("(", r"\(")):
        lef.read_pininfo(netlist, "cell")


# upper metals inside a large cell
def add_upper_metals(layout, cell, layers):
    cell.shapes(layout.layer(*layers["metal2"])).insert(db.Box(300, 1000, 500, 2600))
    cell.shapes(layout.layer(*layers["metal3"])).insert(db.Box(100, 1700, 1300, 1900))


def test_upper_metals_are_obstructions(kit_cell, tmp_path):
    out = tmp_path / "inv.lef"
    result = run_lef(kit_cell(change=add_upper_metals), netlist_path(INV), out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text.rstrip().endswith("END sg13g2_inv_1\n\nEND LIBRARY")
    obs = text[text.index("  OBS"):text.index("END sg13g2_inv_1")]
    assert "    LAYER Metal2 ;\n      RECT 0.3 1 0.5 2.6 ;" in obs
    assert "    LAYER Metal3 ;\n      RECT 0.1 1.7 1.3 1.9 ;" in obs
    for name, pin in read_macro(text, INV)["pins"].items():
        assert all(box != db.Box(300, 1000, 500, 2600) for box in pin["rects"]), name


def test_kit_cell_has_no_upper_obstructions(kit_cell, tmp_path):
    out = tmp_path / "inv.lef"
    result = run_lef(kit_cell(), netlist_path(INV), out)
    assert result.returncode == 0, result.stderr
    assert "LAYER Metal2" not in out.read_text()
