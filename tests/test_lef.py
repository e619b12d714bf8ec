"""LEF writer tests."""

import importlib.util
import json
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


def run_lef(gds, netlist, out, cell=INV, cwd=REPO, extra=()):
    environment = dict(os.environ, PYTHONPATH=str(REPO))
    command = [sys.executable, "-m", "weft.lef", str(gds), "--cell", cell, "--netlist", str(netlist), "--out", str(out)]
    command += [str(word) for word in extra]
    print("running", " ".join(command[3:]))
    return subprocess.run(command, cwd=cwd, env=environment, capture_output=True, text=True)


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
    width = round(float(kit["size"][0]) * 1000)
    straps, signal = db.Region(), db.Region()
    for pin, shapes in kit["pins"].items():
        assert ours["pins"][pin]["DIRECTION"] == shapes["DIRECTION"]
        assert ours["pins"][pin]["USE"] == shapes["USE"]
        if shapes["USE"] == "SIGNAL":
            difference = region(ours["pins"][pin]["rects"]) ^ region(shapes["rects"])
            assert difference.is_empty(), f"{name} pin {pin} differs from the kit: {difference}"
            signal += region(shapes["rects"])
            continue

        # A power pin keeps only its rail, the kit's full-width rectangle
        rails = [box for box in shapes["rects"] if box.left == 0 and box.right == width]
        assert len(rails) == 1 and ours["pins"][pin]["rects"] == rails, f"{name} pin {pin} is not the kit's rail"
        straps += region(shapes["rects"]) - region(rails)

    # The obstruction covers the kit's own and the straps, and near a signal pin it is the kit's own
    obstruction = region(ours["obs"])
    assert (region(kit["obs"]) + straps - obstruction).is_empty()
    assert (obstruction & signal).is_empty()
    assert ((obstruction - region(kit["obs"]) - straps) & signal.sized(469)).is_empty()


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
    assert first.stdout.strip() == f"writing LEF for {MUX}: 6 pins, 29 OBS rectangles"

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

        # Carry both rails over the new width, as a row cell must
        metal = cell.shapes(layout.find_layer(*layers["metal1"]))
        metal.insert(db.Box(0, -220, width, 220))
        metal.insert(db.Box(0, height - 220, width, height + 220))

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


# Metal2 as solid obstruction
CASE_CELL = "weft_lefcase"


def load_case_cell():
    spec = importlib.util.spec_from_file_location("lef_case_cell", CASES / "lef_case_cell.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def case_cell():
    return load_case_cell()


@pytest.fixture
def band_template(tmp_path):
    path = tmp_path / "row.json"
    path.write_text(json.dumps({"power_grid": {"band": 0.355}, "rails": {"width": 0.44, "vss_y": 0.0, "vdd_y": 3.78}}))
    return path


def run_case(case_cell, tmp_path, variant="plain", template=None, extra=()):
    gds = case_cell.draw(tmp_path / f"{variant}.gds", variant)
    netlist = case_cell.write_netlist(tmp_path / f"{CASE_CELL}.spice")
    out = tmp_path / f"{variant}.lef"
    options = list(extra) + (["--template", template] if template else [])
    return run_lef(gds, netlist, out, cell=CASE_CELL, extra=options), out


def metal2_obs(text):
    """Metal2 RECTs of the OBS section, in dbu."""
    boxes = []
    layer = None
    inside = False
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if words[:1] == ["OBS"]:
            inside = True
        elif inside and words[:1] == ["LAYER"]:
            layer = words[1]
        elif inside and words[:1] == ["END"]:
            inside = False
        elif inside and layer == "Metal2" and words[:1] == ["RECT"]:
            boxes.append(db.Box(*(round(float(value) * 1000) for value in words[1:5])))
    return boxes


def test_metal2_is_one_solid_run_with_a_landing_at_a(case_cell, band_template, tmp_path):
    result, out = run_case(case_cell, tmp_path, template=band_template)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    text = out.read_text()

    # Metal2 from edge to edge over the height between the bands, less a landing at each pin
    run = db.Region(db.Box(0, 355, 3840, 3425))
    landings = db.Region(db.Box(660, 555, 1350, 3195)) + db.Region(db.Box(2760, 555, 3450, 3195))
    obs = region(metal2_obs(text))
    print("Metal2 OBS", obs.merged())
    assert (obs ^ (run - landings)).is_empty()
    assert "  # Metal2 obstruction channels: none\n" in text
    assert "  # Metal2 obstruction landing A 0.66 0.555 1.35 3.195\n" in text
    assert "  # Metal2 obstruction landing Y 2.76 0.555 3.45 3.195\n" in text
    assert "space 0.24 um" in result.stdout and "band 0.355 um" in result.stdout

    # Metal1 pins and their order are as before
    macro = read_macro(text, CASE_CELL)
    assert macro["order"] == ["A", "Y", "VDD", "VSS"]
    assert macro["pins"]["A"]["rects"] == [db.Box(900, 1200, 1110, 2400)]


def test_metal2_obstruction_is_deterministic(case_cell, band_template, tmp_path):
    first, out = run_case(case_cell, tmp_path, template=band_template)
    data = out.read_bytes()
    second, out = run_case(case_cell, tmp_path, template=band_template)
    assert first.returncode == 0 and second.returncode == 0
    assert out.read_bytes() == data


def test_named_channel_stays_open(case_cell, band_template, tmp_path):
    result, out = run_case(case_cell, tmp_path, template=band_template, extra=["--channel", "1.2:1.5"])
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "  # Metal2 obstruction channels: 1.2 1.5\n" in text
    obs = region(metal2_obs(text))
    assert (obs & db.Region(db.Box(1200, 0, 1500, 3780))).is_empty()
    assert not (obs & db.Region(db.Box(400, 355, 600, 3425))).is_empty()
    assert not (obs & db.Region(db.Box(1600, 355, 1800, 3425))).is_empty()


@pytest.mark.parametrize(
    "variant, message",
    [
        ("metal3", "weft_lefcase has shapes on Metal3 (1); cells may use Metal1 and Metal2 only "
                   "(first Metal3 shape at (1.5, 1) um)"),
        ("via2", "weft_lefcase has shapes on Via2 (1); cells may use Metal1 and Metal2 only"),
        ("topmetal2", "weft_lefcase has shapes on TopMetal2 (1)"),
        ("band", "Metal2 at (0.4, 0.2) um lies within 0.355 um of a rail centre"),
        ("blocked", "pin A has no Via1 landing"),
    ],
)
def test_case_cell_is_refused(variant, message, case_cell, band_template, tmp_path):
    result, out = run_case(case_cell, tmp_path, variant, template=band_template)
    print(result.stderr)
    assert result.returncode == 1
    assert message in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert not out.exists()


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_first_upper_shape_is_the_lowest_in_either_order(order, kit_cell, tmp_path):
    boxes = [db.Box(700, 1500, 900, 1700), db.Box(300, 900, 500, 1100)]

    def add_metal3(layout, cell, layers):
        number = next(number for number, name in lef.upper_layers().items() if name == "Metal3")
        for index in order:
            cell.shapes(layout.layer(number, 0)).insert(boxes[index])

    out = tmp_path / "inv.lef"
    result = run_lef(kit_cell(change=add_metal3), netlist_path(INV), out)
    print(result.stderr)
    assert result.returncode == 1
    assert "shapes on Metal3 (2)" in result.stderr
    assert "(first Metal3 shape at (0.3, 0.9) um)" in result.stderr


@pytest.mark.parametrize(
    "channel, message",
    [
        ("0.5:0.7", "channel 0.5 to 0.7 um crosses the cell's Metal2 at (0.4, 0.8) um"),
        ("3.7:3.9", "channel 3.7 to 3.9 um is not inside the cell, 0 to 3.84 um"),
        ("1.5:1.2", "channel 1.5 to 1.2 um is not inside the cell"),
    ],
)
def test_bad_channel_is_refused(channel, message, case_cell, band_template, tmp_path):
    result, out = run_case(case_cell, tmp_path, template=band_template, extra=["--channel", channel])
    print(result.stderr)
    assert result.returncode == 1
    assert message in result.stderr
    assert not out.exists()


@pytest.mark.parametrize(
    "content, message",
    [
        ('{"site": {}}', "has no power_grid band"),
        ('{"power_grid": {"band": -0.1}}', "is not a positive length"),
        ('{"power_grid": ', "cannot read template"),
        (None, "does not exist"),
    ],
)
def test_band_from_a_bad_template_fails(content, message, case_cell, tmp_path):
    template_path = tmp_path / "row.json"
    if content is not None:
        template_path.write_text(content)
    result, out = run_case(case_cell, tmp_path, template=template_path)
    print(result.stderr)
    assert result.returncode == 1
    assert message in result.stderr
    assert not out.exists()


def test_metal2_needs_the_tech_lef(case_cell, band_template, tmp_path):
    result, out = run_case(case_cell, tmp_path, template=band_template,
                           extra=["--tech-lef", tmp_path / "missing_tech.lef"])
    print(result.stderr)
    assert result.returncode == 1
    assert "missing_tech.lef does not exist" in result.stderr
    assert not out.exists()


def test_kit_cell_has_no_metal2_obstruction(kit_cell, tmp_path):
    out = tmp_path / "inv.lef"
    result = run_lef(kit_cell(), netlist_path(INV), out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "LAYER Metal2" not in text
    assert "Metal2 obstruction" not in text


# Metal2 rules from the platform tech LEF
def test_rules_from_the_tech_lef():
    rules = lef.read_rules()
    print({key: rules[key] for key in ("grid", "pitch", "width", "area", "landings", "wire")})
    assert rules["pitch"] == Decimal("0.48")
    assert (Decimal("0.29"), Decimal("0.21")) in rules["landings"]
    assert lef.spacing(rules, Decimal("3.07"), Decimal("3.07")) == Decimal("0.24")
    assert lef.spacing(rules, Decimal("0.2"), Decimal("3.07")) == Decimal("0.21")


def test_garbled_tech_lef_fails(tmp_path):
    path = tmp_path / "tech.lef"
    path.write_text("LAYER Metal2\n  PITCH 0.48 ;\nEND Metal2\n")
    with pytest.raises(lef.LefError, match="no MANUFACTURINGGRID"):
        lef.read_rules(path)
    path.write_text("MANUFACTURINGGRID 0.005 ;\nLAYER Metal2\n  PITCH 0.48 ;\n  WIDTH 0.2 ;\n  AREA 0.144 ;\n"
                    "  SPACINGTABLE PARALLELRUNLENGTH 0 1 WIDTH 0 0.21 ;\nEND Metal2\n")
    with pytest.raises(lef.LefError, match="cannot read the Metal2 SPACINGTABLE"):
        lef.read_rules(path)


# Gap check of written LEF files
def run_gaps(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(REPO))
    command = [sys.executable, "-m", "weft.lef", "gaps", *(str(argument) for argument in arguments)]
    print("running", " ".join(command[3:]))
    result = subprocess.run(command, cwd=REPO, env=environment, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


@pytest.mark.parametrize(
    "name, code, line",
    [
        ("lef_gap_track_plus_5nm.lef", 1,
         "gaps: weft_gapcase: opening 0.485 um across at 2 0.355 2.485 3.425 um is wider than a 0.48 um Metal2 track"),
        ("lef_gap_under_track.lef", 0,
         "gaps: weft_gapcase: widest other opening 0.475 um across at 2 0.355 2.475 3.425 um, against a 0.48 um track"),
        ("lef_gap_landing.lef", 0, "gaps: weft_gapcase: no other opening"),
    ],
)
def test_gap_cases(name, code, line):
    result = run_gaps(CASES / name)
    assert result.returncode == code
    assert line in result.stdout.splitlines()


def test_landing_without_its_name_fails(tmp_path):
    path = tmp_path / "unnamed.lef"
    text = (CASES / "lef_gap_landing.lef").read_text()
    path.write_text(text.replace("  # Metal2 obstruction landing A 1.86 0.9 2.55 2.9\n", ""))
    result = run_gaps(path)
    assert result.returncode == 1
    assert "opening 0.69 um across at 1.86 0.9 2.55 2.9 um is wider" in result.stdout


def test_named_channel_passes(tmp_path):
    path = tmp_path / "channel.lef"
    text = (CASES / "lef_gap_track_plus_5nm.lef").read_text()
    path.write_text(text.replace("channels: none", "channels: 2 2.485"))
    result = run_gaps(path)
    assert result.returncode == 0
    assert "gaps: weft_gapcase: no other opening" in result.stdout


@pytest.mark.parametrize(
    "landing, message",
    [
        ("B 1.86 0.9 2.55 2.9", "landing B names no signal pin"),
        ("VDD 1.86 0.9 2.55 2.9", "landing VDD names no signal pin"),
        ("A 2.6 0.9 3.2 2.9", "landing of A at 2.6 0.9 3.2 2.9 um is not over its Metal1"),
        ("A 1.86 0.355 2.55 3.425", "crosses the whole obstruction"),
        ("A 0.4 0.9 2.55 2.9", "reaches past a Via1 landing"),
        ("A 1.86 0.9 2.55", "cannot read"),
    ],
)
def test_bad_landing_fails(landing, message, tmp_path):
    path = tmp_path / "landing.lef"
    text = (CASES / "lef_gap_landing.lef").read_text()
    path.write_text(text.replace("landing A 1.86 0.9 2.55 2.9", f"landing {landing}"))
    result = run_gaps(path)
    assert result.returncode == 2
    assert message in result.stderr


def test_garbled_missing_and_cut_lef_fail(tmp_path):
    result = run_gaps(CASES / "lef_gap_garbled.lef")
    assert result.returncode == 2
    assert "lef_gap_garbled.lef:43: cannot read 'RECT 2.485 0.355 4 ;'" in result.stderr

    result = run_gaps(tmp_path / "weft_none.lef")
    assert result.returncode == 2
    assert "weft_none.lef does not exist" in result.stderr

    cut = tmp_path / "cut.lef"
    text = (CASES / "lef_gap_under_track.lef").read_text()
    cut.write_text(text[:text.index("END weft_gapcase")])
    result = run_gaps(cut)
    assert result.returncode == 2
    assert "macro weft_gapcase has no END weft_gapcase" in result.stderr

    noise = tmp_path / "noise.lef"
    noise.write_bytes(random.Random(4).randbytes(2000))
    assert run_gaps(noise).returncode == 2


def test_gap_check_without_the_tech_lef_fails(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(REPO))
    environment.pop("FLOW_HOME", None)
    command = [sys.executable, "-m", "weft.lef", "gaps", str(CASES / "lef_gap_under_track.lef")]
    result = subprocess.run(command, cwd=REPO, env=environment, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 2
    assert "FLOW_HOME is not set" in result.stderr
    result = run_gaps("--tech-lef", tmp_path / "none.lef", CASES / "lef_gap_under_track.lef")
    assert result.returncode == 2
    assert "none.lef does not exist" in result.stderr


# Committed LEF and what the writer records about Metal2
COMMITTED = {cell: REPO / "lef" / f"{cell}.lef" for cell in ("weft_pdice_lat_1", "weft_ckmux2_2")}


def strip_metal2(text, keep=()):
    """The LEF text less its Metal2 obstruction and every opening line not kept."""
    lines = []
    obstruction = False
    for line in text.splitlines(keepends=True):
        words = line.split()
        if line.strip().startswith(lef.OPENING_PREFIX) and not any(word in line for word in keep):
            continue
        if words == ["LAYER", "Metal2", ";"]:
            obstruction = True
            continue
        if obstruction and words[:1] == ["RECT"]:
            continue
        obstruction = False
        lines.append(line)
    return "".join(lines)


@pytest.mark.parametrize("cell, line", [
    ("weft_pdice_lat_1", "gaps: weft_pdice_lat_1: 9 Metal2 OBS rectangles over 0 0.355 72.48 3.425 um, "
                         "4 landings, channels none"),
    ("weft_ckmux2_2", "gaps: weft_ckmux2_2: no Metal2 in the cell"),
])
def test_committed_lef_passes(cell, line):
    result = run_gaps(COMMITTED[cell])
    assert result.returncode == 0
    assert line in result.stdout.splitlines()
    assert result.stdout.splitlines()[-1].endswith("PASS")


@pytest.mark.parametrize("keep, message", [
    ((), "macro weft_pdice_lat_1 does not say whether the cell has Metal2"),
    (("channels:",), "macro weft_pdice_lat_1 has a channels line but no Metal2 obstruction"),
], ids=["openings removed", "channels line kept"])
def test_lef_without_its_metal2_obstruction_fails(keep, message, tmp_path):
    text = COMMITTED["weft_pdice_lat_1"].read_text()
    stripped = strip_metal2(text, keep)
    assert "LAYER Metal2" in text and "LAYER Metal2" not in stripped
    path = tmp_path / "weft_pdice_lat_1.lef"
    path.write_text(stripped)
    result = run_gaps(path)
    assert result.returncode == 2
    assert message in result.stderr
    assert "PASS" not in result.stdout


@pytest.mark.parametrize("name, line", [
    ("lef_gap_garbage_before_macro.lef", 5),
    ("lef_gap_garbage_in_macro.lef", 14),
    ("lef_gap_garbage_after_macro.lef", 46),
])
def test_garbage_line_fails_with_its_place(name, line):
    result = run_gaps(CASES / name)
    assert result.returncode == 2
    assert f"{CASES / name}:{line}: cannot read 'kq7 ]] 0.355 zz'" in result.stderr
    assert "PASS" not in result.stdout


def test_missing_lef_fails(tmp_path):
    result = run_gaps(COMMITTED["weft_pdice_lat_1"], tmp_path / "weft_ckmux2_2.lef")
    assert result.returncode == 2
    assert f"LEF {tmp_path / 'weft_ckmux2_2.lef'} does not exist" in result.stderr
    assert "PASS" not in result.stdout


RECORD = "  # No Metal2 in the cell\n"


@pytest.mark.parametrize("old, new, message", [
    (RECORD, "", "does not say whether the cell has Metal2"),
    (RECORD, RECORD * 2, "a second '# No Metal2 in the cell' line for weft_ckmux2_2"),
    (RECORD, RECORD + "  # Metal2 obstruction channels: none\n", "both says it has no Metal2 and names Metal2 openings"),
    (RECORD, "  # No Metal2 in the cell yet\n", "cannot read '# No Metal2 in the cell yet'"),
    ("  OBS\n", "  OBS\n    LAYER Metal2 ;\n      RECT 1 0.355 2 3.425 ;\n",
     "says it has no Metal2 but has a Metal2 obstruction"),
], ids=["no record", "record twice", "record and channels", "garbled record", "record and obstruction"])
def test_record_of_no_metal2_must_agree(old, new, message, tmp_path):
    text = COMMITTED["weft_ckmux2_2"].read_text()
    assert text.count(old) == 1
    path = tmp_path / "weft_ckmux2_2.lef"
    path.write_text(text.replace(old, new))
    result = run_gaps(path)
    assert result.returncode == 2
    assert message in result.stderr


def test_writer_records_a_cell_without_metal2(kit_cell, tmp_path):
    out = tmp_path / "inv.lef"
    result = run_lef(kit_cell(), netlist_path(INV), out)
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert lines[lines.index(f"MACRO {INV}") + 1] == f"  {lef.NO_METAL2}"
    gaps = run_gaps(out)
    assert gaps.returncode == 0
    assert f"gaps: {INV}: no Metal2 in the cell" in gaps.stdout.splitlines()


def test_writer_gives_a_cell_with_metal2_no_record_of_none(case_cell, band_template, tmp_path):
    result, out = run_case(case_cell, tmp_path, template=band_template)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert lef.NO_METAL2 not in text
    assert f"  {lef.OPENING_PREFIX} channels: none\n" in text
    assert run_gaps(out).returncode == 0


@pytest.mark.parametrize("gaps, wider", [(("1 1.3", "2.6 3"), 2600), (("1 1.4", "2.6 2.9"), 1000)])
def test_two_gaps_report_the_wider_in_either_order(gaps, wider, tmp_path):
    (left, right), (second_left, second_right) = (gap.split() for gap in gaps)
    body = (f"      RECT 0.4 0.355 {left} 3.425 ;\n"
            f"      RECT {right} 0.355 {second_left} 3.425 ;\n"
            f"      RECT {second_right} 0.355 4 3.425 ;\n")
    text = (CASES / "lef_gap_under_track.lef").read_text()
    path = tmp_path / "two.lef"
    path.write_text(text.replace("      RECT 0.4 0.355 2 3.425 ;\n      RECT 2.475 0.355 4 3.425 ;\n", body))
    (result,) = [lef.macro_gaps(macro, lef.read_rules()) for macro in lef.read_macros(path)]
    best = lef.widest(result["openings"])
    print(gaps, [opening["across"] for opening in result["openings"]], "widest", best["across"], best["box"])
    assert best["across"] == 800
    assert best["box"].left == wider * 2
    assert result["too_wide"] == []


def test_widest_of_unequal_openings_in_either_order():
    openings = [{"across": 600, "box": db.Box()}, {"across": 900, "box": db.Box()}]
    assert lef.widest(openings)["across"] == 900
    assert lef.widest(openings[::-1])["across"] == 900


@pytest.mark.parametrize("width, expected", [(970, 970), (960, 960), (950, 950)])
def test_across_of_a_strip(width, expected):
    assert lef.across(db.Polygon(db.Box(0, 0, width, 6000))) == expected


# Every drawn cell, built afresh from its layout script
DRAWN = sorted(path.parent.name for path in (REPO / "cells").glob("*/*_layout.py"))


@pytest.mark.parametrize("cell", DRAWN)
def test_drawn_cell_lef_has_no_gap(cell, tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(REPO),
                       KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"))
    gds = tmp_path / f"{cell}.gds"
    script = REPO / "cells" / cell / f"{cell}_layout.py"
    print(f"drawing {cell}")
    drawn = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"out={gds}"],
                           cwd=REPO, env=environment, capture_output=True, text=True)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr

    print(f"exporting {cell}")
    exported = subprocess.run([sys.executable, "-m", "weft.xschem", str(REPO / "cells" / cell / f"{cell}.sch"),
                               "--out", str(tmp_path)], cwd=REPO, env=environment, capture_output=True, text=True)
    assert exported.returncode == 0, exported.stdout + exported.stderr

    out = tmp_path / f"{cell}.lef"
    result = run_lef(gds, tmp_path / f"{cell}.spice", out, cell=cell)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr
    gaps = run_gaps(out)
    assert gaps.returncode == 0


def test_a_landing_next_to_the_band_opens_up_to_it(case_cell, band_template, tmp_path):
    # A closed landing would leave less than a wire of obstruction between
    # it and the band, so the landing reaches the band edge instead
    result, out = run_case(case_cell, tmp_path, "top_landing", template=band_template)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stderr
    landings = [line.split()[5:] for line in out.read_text().splitlines() if "# Metal2 obstruction landing A" in line]
    assert len(landings) == 1
    left, bottom, right, top = (float(value) for value in landings[0])
    assert top == 3.425
    assert bottom >= 2.7
    obs = region(metal2_obs(out.read_text()))
    assert (obs & db.Region(db.Box(round(left * 1000), round(bottom * 1000), round(right * 1000), 3425))).is_empty()


# solid Metal1 obstruction
def metal1_obs(text):
    """Metal1 RECTs of the OBS section, in dbu."""
    section = text[text.index("  OBS"):]
    section = section[:section.index("LAYER Metal2")] if "LAYER Metal2" in section else section
    return [db.Box(*(round(float(value) * 1000) for value in line.split()[1:5]))
            for line in section.splitlines() if line.strip().startswith("RECT")]


def test_metal1_is_one_obstruction_less_the_signal_pins(case_cell, band_template, tmp_path):
    result, out = run_case(case_cell, tmp_path, "corner_metal1", template=band_template)
    assert result.returncode == 0, result.stderr
    text = out.read_text()

    # Between the rails from A to Y, less a ring of 0.18 + 0.29 um around each signal pin
    pin_a = db.Box(900, 1200, 1110, 2400)
    inner = db.Box(1240, 2530, 1400, 2700)
    expected = db.Region(db.Box(900, 220, 3210, 3560))
    for pin in (pin_a, db.Box(3000, 1200, 3210, 2400)):
        expected -= db.Region(pin).sized(470)
    expected += db.Region(inner)
    obstruction = region(metal1_obs(text))
    print("Metal1 obstruction", metal1_obs(text))
    assert (obstruction ^ expected.merged()).is_empty()

    # Inner Metal1 just clear of A's corner stays covered, and A stays open
    assert (db.Region(inner) - obstruction).is_empty()
    assert (obstruction & db.Region(pin_a)).is_empty()

    # Each power pin is its rail alone
    pins = read_macro(text, CASE_CELL)["pins"]
    assert pins["VSS"]["rects"] == [db.Box(0, -220, 3840, 220)]
    assert pins["VDD"]["rects"] == [db.Box(0, 3560, 3840, 4000)]


def test_cell_without_inner_metal1_has_no_metal1_obstruction(case_cell, band_template, tmp_path):
    result, out = run_case(case_cell, tmp_path, template=band_template)
    assert result.returncode == 0, result.stderr
    assert metal1_obs(out.read_text()) == []


def short_rail(layout, cell, layers):
    index = layout.find_layer(*layers["boundary"])
    cell.shapes(index).clear()
    cell.shapes(index).insert(db.Box(0, 0, 1920, 3780))


def test_rail_short_of_the_cell_is_refused(kit_cell, tmp_path):
    result = run_lef(kit_cell(change=short_rail), netlist_path(INV), tmp_path / "inv.lef")
    assert result.returncode != 0
    assert "does not hold the whole rail from 0 to 1.92 um" in result.stderr


@pytest.mark.parametrize("rails, message", [
    (None, "has no rails width"),
    ({"width": 0.44, "vss_y": 0.0}, "has no rails vdd_y"),
    ({"width": "0.44", "vss_y": 0.0, "vdd_y": 3.78}, "has no rails width"),
    ({"width": 0.44, "vss_y": 3.78, "vdd_y": 0.0}, "do not describe two rails"),
])
def test_rails_from_a_bad_template_fail(rails, message, case_cell, tmp_path):
    template = tmp_path / "row.json"
    row = {"power_grid": {"band": 0.355}}
    if rails is not None:
        row["rails"] = rails
    template.write_text(json.dumps(row))
    result, _ = run_case(case_cell, tmp_path, template=template)
    assert result.returncode != 0
    assert message in result.stderr


def test_metal1_rules_from_the_tech_lef(tmp_path):
    assert lef.metal1_rules() == {"space": Decimal("0.18"), "pad": Decimal("0.29")}
    garbled = tmp_path / "tech.lef"
    garbled.write_text("LAYER Metal1\n  WIDTH 0.16 ;\nEND Metal1\n")
    with pytest.raises(lef.LefError, match="Metal1 has no SPACINGTABLE"):
        lef.metal1_rules(garbled)
    no_via = tmp_path / "no_via.lef"
    no_via.write_text("LAYER Metal1\n  SPACINGTABLE\n  PARALLELRUNLENGTH 0.00\n  WIDTH 0.00 0.18 ;\nEND Metal1\n")
    with pytest.raises(lef.LefError, match="no single-cut Via1"):
        lef.metal1_rules(no_via)
    with pytest.raises(lef.LefError):
        lef.metal1_rules(tmp_path / "absent.lef")
