# Row template reader tests

import os
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from weft import pdngrid, template

REPO = Path(__file__).resolve().parent.parent
COMMITTED = REPO / "template" / "sg13g2_row.json"


def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must point at the PDK for these tests"
    return Path(root)


def kit_file(key):
    return kit_root() / template.KIT / template.FILES[key]


def run(*args, env=None):
    print("running python -m weft.template", *args)
    return subprocess.run(
        [sys.executable, "-m", "weft.template", *map(str, args)],
        cwd=REPO, env=env, capture_output=True, text=True)


def run_here(capsys, *args):
    print("calling weft.template.main", *args)
    status = template.main([str(arg) for arg in args])
    output = capsys.readouterr()
    return status, output.out, output.err


def assert_failed(status, stderr, *words):
    assert status == 1
    assert "Traceback" not in stderr
    message = stderr.strip().splitlines()[-1]
    assert message.startswith("weft.template: error:")
    for word in words:
        assert word in message


def flow_home():
    home = os.environ.get("FLOW_HOME")
    assert home, "FLOW_HOME must point at OpenROAD-flow-scripts' flow folder for these tests"
    return Path(home)


def flow_tree(tmp_path, skip=(), replace=None):
    # Link the platform files that the grid reads into a private flow folder.
    replace = replace or {}
    root = tmp_path / "flow"
    for key in template.GRID_FILES:
        relative = pdngrid.PLATFORM_FILES[key]
        target = root / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        if key in skip:
            continue
        if key in replace:
            target.write_text(replace[key])
        else:
            target.symlink_to(flow_home() / relative)
    return root


def platform_text(key):
    return (flow_home() / pdngrid.PLATFORM_FILES[key]).read_text()


def kit_tree(tmp_path, skip=(), replace=None):
    # Link the kit files into a private tree, leaving out or replacing some of them.
    replace = replace or {}
    root = tmp_path / "pdk"
    for key, relative in template.FILES.items():
        target = root / template.KIT / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        if key in skip:
            continue
        if key in replace:
            content = replace[key]
            if callable(content):
                content(target)
            else:
                target.write_bytes(content)
        else:
            target.symlink_to(kit_file(key))
    return root


# GDS planting

@pytest.fixture(scope="module")
def layers():
    return template.read_layers(kit_file("layers"))


def planted(layers, edit):
    def write(target):
        layout = db.Layout()
        layout.read(str(kit_file("gds")))
        edit(layout, layers)
        layout.write(str(target))
    return write


def box(layout, left, bottom, right, top):
    return db.DBox(left, bottom, right, top).to_itype(layout.dbu)


def cut(cell_name, names, left, bottom, right, top):
    def edit(layout, layers):
        cell = layout.cell(cell_name)
        for name in names:
            shapes = cell.shapes(layout.layer(*layers[name]))
            kept = db.Region(shapes) - db.Region(box(layout, left, bottom, right, top))
            shapes.clear()
            shapes.insert(kept)
    return edit


def replace_boxes(cell_name, name, *boxes):
    def edit(layout, layers):
        shapes = layout.cell(cell_name).shapes(layout.layer(*layers[name]))
        shapes.clear()
        for corners in boxes:
            shapes.insert(box(layout, *corners))
    return edit


def shift_tap_contacts(cell_name, dx):
    def edit(layout, layers):
        cell = layout.cell(cell_name)
        height = cell.bbox().height()
        shapes = cell.shapes(layout.layer(*layers["Cont.drawing"]))
        contacts = db.Region(shapes)
        rails = db.Region(box(layout, -1, -0.2, 100, 0.2)) + db.Region(box(layout, -1, 3.58, 100, 3.98))
        moved = contacts.inside(rails).moved(round(dx / layout.dbu), 0)
        shapes.clear()
        shapes.insert(contacts.outside(rails) + moved)
        assert cell.bbox().height() == height
    return edit


def chain(*edits):
    def edit(layout, layers):
        for step in edits:
            step(layout, layers)
    return edit


def delete_cell(cell_name):
    def edit(layout, layers):
        layout.delete_cell(layout.cell(cell_name).cell_index())
    return edit


# Fresh read

def test_reads_are_identical_and_start_with_command(tmp_path, capsys):
    first, second = tmp_path / "first.json", tmp_path / "second.json"
    for out in (first, second):
        status, _, stderr = run_here(capsys, "--pdk-root", kit_root(), "--out", out)
        assert status == 0, stderr
    assert first.read_bytes() == second.read_bytes()

    # Check the first field names the command
    assert first.read_text().splitlines()[1].startswith('  "generated_by": "make template')


def test_row_values():
    row = template.load(COMMITTED)
    assert row["site"] == {"name": "CoreSite", "width": 0.48, "height": 3.78}
    assert row["rails"]["width"] == 0.44
    assert (row["rails"]["vss_y"], row["rails"]["vdd_y"]) == (0.0, 3.78)
    assert row["taps"]["substrate"]["bottom"] == -0.15
    assert row["taps"]["nwell"]["top"] == 3.93
    assert row["nwell"]["bottom_range"] == [1.595, 1.75]


def test_power_grid_values():
    grid = template.load(COMMITTED)["power_grid"]
    print("power_grid", grid)
    assert grid["band"] == 0.355
    assert grid["pad"] == {"layer": "Metal2", "width": 1.84, "height": 0.29, "reach": 0.145}
    assert grid["space"] == 0.21
    assert grid["band"] == round(grid["pad"]["reach"] + grid["space"], 3)
    stripes = grid["stripes"]
    assert (stripes["layer"], stripes["width"], stripes["pitch"], stripes["offset"]) == ("TopMetal1", 2.2, 75.6, 13.6)
    assert stripes["vdd_to_vss"] == 37.8
    assert grid["files"]["pdn"] == "$FLOW_HOME/platforms/ihp-sg13g2/pdn.tcl"
    assert grid["stacks_measured"] > 0


# Missing and garbled inputs

def test_empty_pdk_root(tmp_path):
    result = run("--pdk-root", tmp_path)
    assert_failed(result.returncode, result.stderr, "kit directory", template.KIT)


def test_absent_pdk_root(tmp_path, capsys):
    status, _, stderr = run_here(capsys, "--pdk-root", tmp_path / "absent")
    assert_failed(status, stderr, "PDK root", "absent")


def test_unset_pdk_root():
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run(env=env)
    assert_failed(result.returncode, result.stderr, "PDK_ROOT")


def test_unknown_kit():
    result = run("--kit", "nokit")
    assert_failed(result.returncode, result.stderr, "nokit")


@pytest.mark.parametrize("key", sorted(template.FILES))
def test_missing_kit_file(tmp_path, key):
    root = kit_tree(tmp_path, skip=[key])
    result = run("--pdk-root", root)
    assert_failed(result.returncode, result.stderr, "missing", Path(template.FILES[key]).name)


def garbage(size=4096):
    return random.Random(7).randbytes(size)


@pytest.mark.parametrize("key, words", [
    ("gds", ["cannot read GDS", "sg13g2_stdcell.gds"]),
    ("lef", ["macro sg13g2_inv_1 not found", "sg13g2_stdcell.lef"]),
    ("layers", ["cannot read layer properties", "sg13g2.lyp"]),
])
def test_garbled_kit_file(tmp_path, key, words):
    root = kit_tree(tmp_path, replace={key: garbage()})
    result = run("--pdk-root", root)
    assert_failed(result.returncode, result.stderr, *words)


def test_truncated_gds(tmp_path, capsys):
    whole = kit_file("gds").read_bytes()
    root = kit_tree(tmp_path, replace={"gds": whole[:len(whole) // 2]})
    status, _, stderr = run_here(capsys, "--pdk-root", root)
    assert_failed(status, stderr, "cannot read GDS")


def test_layer_missing_from_properties(tmp_path, capsys):
    text = kit_file("layers").read_text()
    assert text.count("<name>NWell.drawing</name>") == 1
    text = text.replace("<name>NWell.drawing</name>", "<name>NWell.unused</name>")
    root = kit_tree(tmp_path, replace={"layers": text.encode()})
    status, _, stderr = run_here(capsys, "--pdk-root", root)
    assert_failed(status, stderr, "NWell.drawing", "sg13g2.lyp")


def test_lef_size_differs_from_boundary(tmp_path, capsys):
    text = kit_file("lef").read_text()
    start = text.index("MACRO sg13g2_mux2_2\n")
    end = text.index("END sg13g2_mux2_2\n", start)
    macro = text[start:end]
    assert macro.count("SIZE 5.28 BY 3.78 ;") == 1
    text = text[:start] + macro.replace("SIZE 5.28 BY 3.78 ;", "SIZE 5.76 BY 3.78 ;") + text[end:]
    root = kit_tree(tmp_path, replace={"lef": text.encode()})
    status, _, stderr = run_here(capsys, "--pdk-root", root)
    assert_failed(status, stderr, "sg13g2_mux2_2", "LEF SIZE", "prBoundary")


def test_missing_cell(tmp_path, capsys, layers):
    root = kit_tree(tmp_path, replace={"gds": planted(layers, delete_cell("sg13g2_dlhq_1"))})
    status, _, stderr = run_here(capsys, "--pdk-root", root)
    assert_failed(status, stderr, "sg13g2_dlhq_1", "not found")


@pytest.mark.parametrize("edit, words", [
    (replace_boxes("sg13g2_inv_1", "pSD.drawing"), ["sg13g2_inv_1", "pSD.drawing"]),
    (replace_boxes("sg13g2_mux2_2", "Cont.drawing"), ["sg13g2_mux2_2", "Cont.drawing"]),
    (replace_boxes("sg13g2_dlhq_1", "prBoundary.boundary"), ["sg13g2_dlhq_1", "prBoundary.boundary"]),
    (replace_boxes("sg13g2_inv_1", "Metal1.text"), ["sg13g2_inv_1", "VSS label"]),
    (cut("sg13g2_inv_1", ["Activ.drawing"], -1, -0.2, 0.7, 0.2), ["sg13g2_inv_1", "substrate tap strip"]),
    (cut("sg13g2_mux2_2", ["NWell.drawing"], -1, 1.7, 0.3, 4.2), ["sg13g2_mux2_2", "NWell tap strip"]),
    (cut("sg13g2_dlhq_1", ["pSD.drawing"], 8.0, 1.5, 9, 3.7), ["sg13g2_dlhq_1", "pSD.drawing inside", "both sides"]),
    (cut("sg13g2_inv_1", ["pSD.drawing"], -1, -0.3, 0.5, 0.3), ["sg13g2_inv_1", "pSD.drawing", "substrate tap"]),
], ids=["no-psd", "no-cont", "no-boundary", "no-labels", "broken-tap", "short-nwell", "short-p-band", "short-tap-psd"])
def test_missing_shape(tmp_path, capsys, layers, edit, words):
    root = kit_tree(tmp_path, replace={"gds": planted(layers, edit)})
    status, _, stderr = run_here(capsys, "--pdk-root", root)
    assert_failed(status, stderr, *words)


# Planted disagreements

METAL = ["Metal1.drawing", "Metal1.pin"]


@pytest.mark.parametrize("edit, words", [
    (cut("sg13g2_mux2_2", METAL, -1, 3.96, 100, 4.1), ["sg13g2_mux2_2", "VDD rail is 0.4"]),
    (cut("sg13g2_mux2_2", METAL, -1, 3.999, 100, 4.1), ["sg13g2_mux2_2", "VDD rail is 0.439"]),
    (chain(*(cut("sg13g2_dlhq_1", METAL, -1, bottom, 100, top)
             for bottom, top in ((-0.3, -0.2), (0.2, 0.22), (3.56, 3.58), (3.98, 4.1)))),
     ["VSS rail differs", "sg13g2_dlhq_1 [-0.2, 0.2]"]),
    (cut("sg13g2_dlhq_1", ["Activ.drawing"], -1, 0.149, 100, 0.15), ["substrate tap strip differs", "sg13g2_dlhq_1"]),
    (shift_tap_contacts("sg13g2_mux2_2", 0.01), ["tap contact placement differs", "sg13g2_mux2_2"]),
    (cut("sg13g2_inv_1", ["Metal1.pin"], -1, 3.56, 100, 3.561), ["sg13g2_inv_1", "Metal1.pin differs"]),
], ids=["vdd-0.40", "vdd-one-dbu", "both-rails", "tap-strip", "tap-contacts", "pin-rail"])
def test_disagreement(tmp_path, capsys, layers, edit, words):
    root = kit_tree(tmp_path, replace={"gds": planted(layers, edit)})
    out = tmp_path / "row.json"
    status, _, stderr = run_here(capsys, "--pdk-root", root, "--out", out)
    assert_failed(status, stderr, *words)
    assert not out.exists()


# Ranges over the read cells

def read_planted(tmp_path, layers, edit):
    root = kit_tree(tmp_path, replace={"gds": planted(layers, edit)})
    return template.read_row(root)


@pytest.mark.parametrize("corners, bottom, bottom_range, overhang, overhang_range", [
    ((-0.24, 1.50, 1.68, 4.17), 1.5, [1.5, 1.75], 0.24, [0.24, 0.3]),
    ((-0.24, 1.80, 1.68, 4.17), 1.8, [1.595, 1.8], 0.24, [0.24, 0.3]),
    ((-0.30, 1.75, 1.68, 4.17), 1.75, [1.595, 1.75], 0.24, [0.24, 0.3]),
    ((-0.24, 1.75, 1.74, 4.17), 1.75, [1.595, 1.75], 0.24, [0.24, 0.3]),
    ((-0.40, 1.75, 1.84, 4.17), 1.75, [1.595, 1.75], 0.4, [0.24, 0.4]),
    ((-0.20, 1.75, 1.64, 4.17), 1.75, [1.595, 1.75], 0.2, [0.2, 0.3]),
], ids=["low-first", "high-first", "wide-left", "wide-right", "widest-first", "narrowest-first"])
def test_nwell_range(tmp_path, layers, corners, bottom, bottom_range, overhang, overhang_range):
    row = read_planted(tmp_path, layers, replace_boxes("sg13g2_inv_1", "NWell.drawing", corners))
    nwell = row["nwell"]
    assert (nwell["bottom"], nwell["bottom_range"]) == (bottom, bottom_range)
    assert (nwell["overhang"], nwell["overhang_range"]) == (overhang, overhang_range)


@pytest.mark.parametrize("p_bottom, bottom_range", [(1.50, [1.5, 1.76]), (1.80, [1.6, 1.8])])
def test_psd_range(tmp_path, layers, p_bottom, bottom_range):
    edit = replace_boxes("sg13g2_inv_1", "pSD.drawing", (-0.07, -0.18, 1.51, 0.18), (-0.07, p_bottom, 1.51, 3.60))
    row = read_planted(tmp_path, layers, edit)
    assert row["psd"]["p_band"]["bottom"] == p_bottom
    assert row["psd"]["p_band"]["bottom_range"] == bottom_range


# Power grid inputs

def test_missing_openroad_fails(tmp_path, capsys):
    out = tmp_path / "row.json"
    status, _, stderr = run_here(capsys, "--openroad", tmp_path / "no-openroad", "--out", out)
    assert_failed(status, stderr, "no-openroad", "not on PATH")
    assert not out.exists()


def test_unset_flow_home(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = run("--out", tmp_path / "row.json", env=env)
    assert_failed(result.returncode, result.stderr, "FLOW_HOME")


@pytest.mark.parametrize("key", template.GRID_FILES)
def test_missing_platform_file(tmp_path, capsys, key):
    status, _, stderr = run_here(capsys, "--flow-home", flow_tree(tmp_path, skip=[key]))
    assert_failed(status, stderr, "missing platform file", Path(pdngrid.PLATFORM_FILES[key]).name)


def test_grid_without_rail_stacks_fails(tmp_path, capsys):
    text = platform_text("pdn")
    assert text.count("add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}") == 1
    text = text.replace("add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}", "")
    out = tmp_path / "row.json"
    status, _, stderr = run_here(capsys, "--flow-home", flow_tree(tmp_path, replace={"pdn": text}), "--out", out)
    assert_failed(status, stderr, "crossings hold no Metal2 via pad")
    assert not out.exists()


def test_pdn_without_topmetal1_stripe_fails(tmp_path, capsys):
    text, count = re.subn(r"add_pdn_stripe [^\n]*-layer \{TopMetal1\}[^\n]*\\\n[^\n]*\n", "", platform_text("pdn"))
    assert count == 1
    status, _, stderr = run_here(capsys, "--flow-home", flow_tree(tmp_path, replace={"pdn": text}))
    assert_failed(status, stderr, "0 add_pdn_stripe lines on TopMetal1")


def test_tech_lef_without_metal2_space_fails(tmp_path, capsys):
    text = platform_text("tech")
    start = text.index("LAYER Metal2\n")
    end = text.index("END Metal2\n", start)
    layer = text[start:end]
    cut = layer[:layer.index("  SPACINGTABLE")] + layer[layer.index("  MINIMUMCUT"):]
    root = flow_tree(tmp_path, replace={"tech": text[:start] + cut + text[end:]})
    status, _, stderr = run_here(capsys, "--flow-home", root)
    assert_failed(status, stderr, "Metal2 no spacing")


# Band measurement on made-up grids

def grid_with(stacks, nets=("VDD", "VSS")):
    # One stripe per net crossing one rail of its own net, each with the given Metal2 pads.
    grid = {"units": 1000, "core": (0, 0, 100000, 10000), "wires": [], "vias": [], "insts": []}
    for index, net in enumerate(nets):
        rail = 3780 * index
        grid["wires"].append({"net": net, "layer": "TopMetal1", "shape": "STRIPE",
                              "box": (10000 + 40000 * index, 0, 12200 + 40000 * index, 10000)})
        grid["wires"].append({"net": net, "layer": "Metal1", "shape": "FOLLOWPIN",
                              "box": (0, rail - 220, 100000, rail + 220)})
        for below, above in stacks.get(net, []):
            grid["vias"].append({"net": net, "via": "via1_2", "layer": "Metal2",
                                 "box": (10180 + 40000 * index, rail - below, 12020 + 40000 * index, rail + above)})
    return grid


@pytest.mark.parametrize("order", ["vdd-wider", "vss-wider"])
def test_widest_reach_in_either_order(order):
    wide, narrow = (145, 145), (100, 100)
    stacks = {"VDD": [wide], "VSS": [narrow]} if order == "vdd-wider" else {"VDD": [narrow], "VSS": [wide]}
    found = pdngrid.rail_stacks(grid_with(stacks))
    for listing in (found, found[::-1]):
        stack, reach = pdngrid.widest_reach(listing)
        print(order, [entry["net"] for entry in listing], "->", stack["net"], reach)
        assert reach == 145
        assert stack["net"] == ("VDD" if order == "vdd-wider" else "VSS")


@pytest.mark.parametrize("below, above", [(100, 200), (200, 100)])
def test_reach_takes_the_far_side_of_an_offset_pad(below, above):
    stacks = pdngrid.rail_stacks(grid_with({"VDD": [(below, above)], "VSS": [(145, 145)]}))
    stack, reach = pdngrid.widest_reach(stacks)
    assert reach == 200 and stack["net"] == "VDD"


def test_crossing_without_a_pad_fails():
    with pytest.raises(pdngrid.PdnGridError, match="1 stripe and rail crossings hold no Metal2 via pad"):
        pdngrid.rail_stacks(grid_with({"VDD": [(145, 145)]}))


def test_grid_with_no_stack_on_one_net_fails():
    with pytest.raises(pdngrid.PdnGridError, match="no via stack on a VSS rail"):
        pdngrid.rail_stacks(grid_with({"VDD": [(145, 145)]}, nets=("VDD",)))


def test_no_stack_measures_nothing():
    with pytest.raises(pdngrid.PdnGridError, match="no via stack"):
        pdngrid.widest_reach([])


# Build only and output safety

def test_make_template_only_builds():
    # Force every step, so that a comparison is printed even when the build is up to date
    environment = dict(os.environ, PDK_ROOT=str(kit_root()), FLOW_HOME=str(flow_home()))
    result = subprocess.run(["make", "-n", "-B", "template"], cwd=REPO, env=environment, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stderr
    assert "-m weft.template --out build/template/sg13g2_row.json" in result.stdout
    assert "cmp " not in result.stdout
    assert "--check" not in result.stdout
    assert "template/sg13g2_row.json differs" not in result.stdout


def test_check_option_is_refused(tmp_path):
    result = run("--check", COMMITTED.relative_to(REPO), "--out", tmp_path / "row.json")
    assert result.returncode == 2
    assert "unrecognized arguments: --check" in result.stderr
    assert not (tmp_path / "row.json").exists()


def test_error_leaves_output_alone(tmp_path, capsys):
    out = tmp_path / "row.json"
    status, _, stderr = run_here(capsys, "--kit", "nokit", "--out", out)
    assert_failed(status, stderr, "nokit")
    assert not out.exists()

    # Keep an earlier file as it was
    out.write_text("earlier\n")
    status, _, stderr = run_here(capsys, "--kit", "nokit", "--out", out)
    assert status == 1
    assert out.read_text() == "earlier\n"
    assert [path.name for path in tmp_path.iterdir()] == ["row.json"]
