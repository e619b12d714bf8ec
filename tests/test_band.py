# Power-grid band over the rails

import json
import os
import subprocess
from pathlib import Path

import pytest

from weft import band, pending

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "metal2_in_band.py"
LAYOUT_SCRIPTS = sorted(ROOT.glob("cells/*/*_layout.py"))

# A cell that the pending list names under this key is a listed miss: its
# case still runs and must still fail, so that the row goes once it passes
MISS = f"{pending.PREFIX}:case:band-"
LISTED = {key[len(MISS):]: reason for key, reason in pending.read(ROOT / "signoff" / "pending").items()
          if key.startswith(MISS)}


def build(script, out, **values):
    env = dict(os.environ, PYTHONPATH=str(ROOT),
               KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"))
    command = ["klayout", "-zz", "-r", str(script), "-rd", f"out={out}"]
    for name, value in values.items():
        command += ["-rd", f"{name}={value}"]
    print("running", " ".join(command))
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert result.returncode == 0 and Path(out).is_file(), f"{script.name} did not write {out}"
    return Path(out)


def run_check(capsys, *args):
    status = band.main([str(arg) for arg in args])
    output = capsys.readouterr()
    print(output.out, output.err)
    return status, output.out, output.err


# Drawn cells

@pytest.mark.parametrize("script", LAYOUT_SCRIPTS, ids=[path.parent.name for path in LAYOUT_SCRIPTS])
def test_drawn_cell_keeps_out_of_the_band(tmp_path, capsys, script):
    cell = script.parent.name
    gds = build(script, tmp_path / f"{cell}.gds")
    status, out, err = run_check(capsys, gds, "--cell", cell)
    assert status != 2, err
    found = [line for line in out.splitlines() if " comes " in line]
    print(f"{cell}: {len(found)} Metal2 or Via1 shapes inside the band")
    if cell in LISTED:
        print(f"{cell}: listed miss, {LISTED[cell]}")
        assert status == 1 and found, f"{cell} keeps out of the band now; remove its row from signoff/pending"
        return
    assert status == 0 and not found


def test_every_drawn_cell_is_checked():
    print("layout scripts", [path.name for path in LAYOUT_SCRIPTS], "listed misses", sorted(LISTED))
    assert LAYOUT_SCRIPTS
    assert set(LISTED) <= {path.parent.name for path in LAYOUT_SCRIPTS}


# Planted cases

@pytest.mark.parametrize("variant, layer, net", [
    ("metal2_vss", "Metal2.drawing", "VSS"),
    ("metal2_vdd", "Metal2.drawing", "VDD"),
    ("via1_vdd", "Via1.drawing", "VDD"),
])
def test_shape_just_inside_the_band_fails(tmp_path, capsys, variant, layer, net):
    gds = build(CASE, tmp_path / f"{variant}.gds", variant=variant)
    status, out, _ = run_check(capsys, gds, "--cell", "weft_band_case")
    assert status == 1
    found = [line for line in out.splitlines() if " comes " in line]
    assert len(found) == 1
    assert layer in found[0] and f"band over {net}" in found[0] and "comes 0.005 um inside" in found[0]


def test_shapes_on_the_band_edge_pass(tmp_path, capsys):
    gds = build(CASE, tmp_path / "edge.gds", variant="edge")
    status, out, _ = run_check(capsys, gds, "--cell", "weft_band_case")
    assert status == 0
    assert "weft_band_case PASS" in out


# Missing and garbled inputs

@pytest.fixture(scope="module")
def edge_gds(tmp_path_factory):
    return build(CASE, tmp_path_factory.mktemp("edge") / "edge.gds", variant="edge")


def test_missing_gds_fails(tmp_path, capsys):
    status, _, err = run_check(capsys, tmp_path / "absent.gds", "--cell", "weft_band_case")
    assert status == 2 and "does not exist" in err


def test_gds_without_the_cell_fails(capsys, edge_gds):
    status, _, err = run_check(capsys, edge_gds, "--cell", "weft_ckmux2_2")
    assert status == 2 and "has no cell weft_ckmux2_2" in err


def test_garbled_gds_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    status, _, err = run_check(capsys, garbled, "--cell", "weft_band_case")
    assert status == 2 and "cannot read GDS" in err


@pytest.mark.parametrize("edit", ["drop", "zero", "text"])
def test_template_without_a_band_fails(tmp_path, capsys, edge_gds, edit):
    row = json.loads(band.DEFAULT_TEMPLATE.read_text())
    if edit == "drop":
        del row["power_grid"]
    elif edit == "zero":
        row["power_grid"]["band"] = 0
    else:
        row["power_grid"]["band"] = "0.355"
    template = tmp_path / "row.json"
    template.write_text(json.dumps(row))
    status, _, err = run_check(capsys, edge_gds, "--cell", "weft_band_case", "--template", template)
    assert status == 2 and "no power_grid band" in err


def test_garbled_template_fails(tmp_path, capsys, edge_gds):
    template = tmp_path / "row.json"
    template.write_text(band.DEFAULT_TEMPLATE.read_text()[:200])
    status, _, err = run_check(capsys, edge_gds, "--cell", "weft_band_case", "--template", template)
    assert status == 2 and "cannot read template" in err
