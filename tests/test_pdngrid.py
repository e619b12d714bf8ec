# Power-grid block and its DRC report

from pathlib import Path

import klayout.db as db
import pytest

from weft import band, pdngrid, pinaccess

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def report_of(name):
    rules, markers = pdngrid.read_lyrdb(CASES / name)
    text, total = pdngrid.summarise(rules, markers, [], 1000, [f"report {name}"])
    print(text)
    return text, total


# DRC report

def test_clean_report_passes():
    text, total = report_of("pdngrid_clean.lyrdb")
    assert total == 0
    assert "no errors in 2 rules" in text
    assert text.splitlines()[-1] == "pdngrid PASS"


def test_one_error_fails_with_its_rule():
    text, total = report_of("pdngrid_one_error.lyrdb")
    assert total == 1
    assert "M2.b                 1  5.17. M2.b" in text
    assert "(30.120, 17.645; 30.320, 17.845)" in text
    assert text.splitlines()[-1] == "pdngrid FAIL: 1 error in 1 rule"


# One cell placed over the marker of pdngrid_one_error.lyrdb
PLACED = [{"name": "latch_n", "master": "weft_pdice_lat_1", "orient": "N", "box": (29000, 17000, 35000, 20780)}]


def listed_report(listed):
    rules, markers = pdngrid.read_lyrdb(CASES / "pdngrid_one_error.lyrdb")
    text, total = pdngrid.summarise(rules, markers, PLACED, 1000, ["report with a placed cell"], listed)
    print(text)
    return text, total


def test_error_in_a_listed_cell_is_a_listed_miss():
    text, total = listed_report({"weft_pdice_lat_1"})
    assert total == 0
    assert "listed miss: weft_pdice_lat_1 has 1 error" in text
    assert text.splitlines()[-1] == "pdngrid OPEN: 1 error, all in listed cells"


def test_error_in_another_cell_fails():
    text, total = listed_report({"weft_ckmux2_2"})
    assert total == 2
    assert "stale row: weft_ckmux2_2" in text
    assert text.splitlines()[-1] == "pdngrid FAIL: 1 error in 1 rule"


def test_listed_cell_without_an_error_fails():
    rules, markers = pdngrid.read_lyrdb(CASES / "pdngrid_clean.lyrdb")
    text, total = pdngrid.summarise(rules, markers, PLACED, 1000, ["clean report"], {"weft_pdice_lat_1"})
    print(text)
    assert total == 1
    assert text.splitlines()[-1] == "pdngrid FAIL: 1 listed cell without an error"


def test_listed_cells_come_from_the_pending_list(tmp_path):
    rows = tmp_path / "pending"
    rows.write_text("weft-plan:case:pdngrid-weft_pdice_lat_1  its Metal2 lies in the band\n"
                    "weft-plan:case:pdice-stability-cold  another row\n")
    assert pdngrid.listed_cells(rows) == {"weft_pdice_lat_1"}
    with pytest.raises(pdngrid.PdnGridError, match="missing pending list"):
        pdngrid.listed_cells(tmp_path / "none")
    rows.write_text("weft-plan:case:pdngrid-weft_pdice_lat_1\n")
    with pytest.raises(pdngrid.PdnGridError, match="needs a key and a reason"):
        pdngrid.listed_cells(rows)


@pytest.mark.parametrize("name, words", [
    ("pdngrid_garbled.lyrdb", "cannot parse DRC report"),
    ("pdngrid_no_rules.lyrdb", "lists no rule"),
    ("pdngrid_absent.lyrdb", "does not exist"),
])
def test_unreadable_report_fails(name, words):
    with pytest.raises(pdngrid.PdnGridError, match=words) as error:
        pdngrid.read_lyrdb(CASES / name)
    print(error.value)


def test_marker_of_an_unlisted_rule_fails(tmp_path):
    text = (CASES / "pdngrid_one_error.lyrdb").read_text().replace("<category>'M2.b'</category>",
                                                                    "<category>'M3.b'</category>")
    path = tmp_path / "unlisted.lyrdb"
    path.write_text(text)
    with pytest.raises(pdngrid.PdnGridError, match="unknown rule"):
        pdngrid.read_lyrdb(path)


def test_report_of_another_format_fails(tmp_path):
    path = tmp_path / "other.lyrdb"
    path.write_text("<?xml version='1.0'?>\n<testsuite><categories/><items/></testsuite>\n")
    with pytest.raises(pdngrid.PdnGridError, match="not a report database"):
        pdngrid.read_lyrdb(path)


# Block plan

def committed_macros():
    macros = {}
    for cell in pdngrid.drawn_cells():
        _, own = pinaccess.read_lef(ROOT / "lef" / f"{cell}.lef")
        macros[cell] = own[cell]
    return macros


def test_plan_puts_every_cell_under_both_nets_in_both_orientations():
    macros = committed_macros()
    cells = sorted(macros)
    placements, sites, rows = pdngrid.plan_block(cells, macros, (0.48, 3.78), 75.6, 1.84)
    print(f"{len(placements)} placements in {rows} rows of {sites} sites")
    for cell in cells:
        for orient in pdngrid.ORIENTATIONS:
            for net in pdngrid.NETS:
                offsets = [entry["offset"] for entry in placements
                           if (entry["master"], entry["orient"], entry["net"]) == (cell, orient, net)]
                spans = [(offset - 0.92, offset + 0.92) for offset in offsets]
                assert pdngrid.covered(spans, macros[cell]["size"][0]), (cell, orient, net, offsets)
    assert rows >= len(placements) and rows * 3.78 >= 75.6
    assert all(entry["orient"] == pdngrid.ORIENTATIONS[int(entry["row"][3:]) % 2] for entry in placements)


@pytest.mark.parametrize("spans, expected", [
    ([(0, 1), (1, 2)], True),
    ([(1, 2), (0, 1)], True),
    ([(0, 1), (1.001, 2)], False),
    ([(1.001, 2), (0, 1)], False),
    ([(0, 1), (1, 1.999)], False),
    ([(0.001, 2)], False),
])
def test_coverage_of_spans(spans, expected):
    assert pdngrid.covered(spans, 2) is expected


def test_pad_narrower_than_a_site_fails():
    macros = committed_macros()
    with pytest.raises(pdngrid.PdnGridError, match="narrower than a site"):
        pdngrid.plan_block(sorted(macros), macros, (0.48, 3.78), 75.6, 0.47)


# Block in OpenROAD, without the DRC

@pytest.fixture(scope="module")
def placed_block(tmp_path_factory):
    macros = committed_macros()
    cells = sorted(macros)
    paths = pdngrid.platform_files(["tech", "pdn", "config"])
    pad_width = band.load_template(band.DEFAULT_TEMPLATE)["power_grid"]["pad"]["width"]
    placements, sites, rows = pdngrid.plan_block(cells, macros, (0.48, 3.78), 75.6, pad_width)
    floorplan = pdngrid.floorplan_def((0.48, 3.78), sites, rows, pdngrid.core_margin(paths["config"]),
                                      [(entry["name"], entry["master"]) for entry in placements])
    folder = tmp_path_factory.mktemp("block")
    lefs = [pdngrid.kit_files(["lef"])["lef"], *(ROOT / "lef" / f"{cell}.lef" for cell in cells)]
    print(f"building the grid over {len(placements)} instances in {folder}")
    grid = pdngrid.run_grid(folder, paths["tech"], lefs, paths["pdn"], floorplan, placements)
    return cells, macros, placements, grid


def test_block_covers_every_cell(placed_block):
    cells, macros, placements, grid = placed_block
    spans = pdngrid.check_block(cells, [dict(entry) for entry in placements], grid, macros)
    for (cell, orient, net), pads in sorted(spans.items()):
        print(f"{cell} {orient} {net}: {len(pads)} pads from {min(pads)[0]:.2f} to {max(p[1] for p in pads):.2f} um")
    assert {key[0] for key in spans} == set(cells)


def test_cell_missing_from_the_block_fails(placed_block):
    cells, macros, placements, grid = placed_block
    dropped = placements[-1]["name"]
    thinned = dict(grid, insts=[inst for inst in grid["insts"] if inst["name"] != dropped])
    with pytest.raises(pdngrid.PdnGridError, match=f"missing from the block as {dropped}"):
        pdngrid.check_block(cells, [dict(entry) for entry in placements], thinned, macros)


def test_cell_left_out_of_the_plan_fails(placed_block):
    cells, macros, placements, grid = placed_block
    kept = [dict(entry) for entry in placements if entry["master"] != cells[0]]
    with pytest.raises(pdngrid.PdnGridError, match=f"drawn cell {cells[0]} is missing from the block"):
        pdngrid.check_block(cells, kept, grid, macros)


def test_unplaced_instance_fails(placed_block):
    cells, macros, placements, grid = placed_block
    name = placements[0]["name"]
    insts = [dict(inst, status="UNPLACED") if inst["name"] == name else inst for inst in grid["insts"]]
    with pytest.raises(pdngrid.PdnGridError, match=f"{name} is UNPLACED"):
        pdngrid.check_block(cells, [dict(entry) for entry in placements], dict(grid, insts=insts), macros)


# Streamed block

def test_stream_without_a_cell_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell(pdngrid.DESIGN)
    other = layout.create_cell("weft_ckmux2_2")
    other.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 100, 100))
    top.insert(db.CellInstArray(other.cell_index(), db.Trans()))
    path = tmp_path / "block.gds"
    layout.write(str(path))
    placements = [{"master": "weft_ckmux2_2"}, {"master": "weft_pdice_lat_1"}]
    with pytest.raises(pdngrid.PdnGridError, match="weft_pdice_lat_1 is missing"):
        pdngrid.check_stream(path, placements)


# Missing inputs

def test_missing_gds_fails(tmp_path, capsys):
    status = pdngrid.main(["--cells", "weft_ckmux2_2", "--gds-dir", str(tmp_path), "--out", str(tmp_path / "out")])
    err = capsys.readouterr().err
    print(err)
    assert status == 2 and "has no GDS" in err


def test_missing_kit_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    status = pdngrid.main(["--out", str(tmp_path / "out")])
    err = capsys.readouterr().err
    print(err)
    assert status == 2 and "missing kit file" in err


def test_missing_openroad_fails(tmp_path):
    paths = pdngrid.platform_files(["tech", "pdn"])
    with pytest.raises(pdngrid.PdnGridError, match="not on PATH"):
        pdngrid.run_grid(tmp_path, paths["tech"], [], paths["pdn"], "", openroad=str(tmp_path / "no-openroad"))


# Kit DRC run, with a stand-in for run_drc.py

STANDIN_HEAD = '''# Stand-in for the kit's run_drc.py
import argparse
import os
import signal
import sys
from pathlib import Path

parser = argparse.ArgumentParser()
for option in ("--path", "--topcell", "--run_dir", "--mp", "--density_thr"):
    parser.add_argument(option)
parser.add_argument("--no_density", action="store_true")
args = parser.parse_args()
folder = Path(args.run_dir)
stem = f"{Path(args.path).stem}_{args.topcell}"


def table(name, finished=True):
    text = f"Running table {name}\\n"
    if finished:
        text += f"KLayout DRC run for tables '{name}' completed in 1.5 seconds\\n"
    (folder / f"{stem}_{name}.log").write_text(text)


def report(name, case, cut=False):
    text = Path(case).read_text()
    (folder / f"{stem}_{name}.lyrdb").write_text(text[:len(text) // 2] if cut else text)


'''

CLEAN = CASES / "pdngrid_clean.lyrdb"
ONE_ERROR = CASES / "pdngrid_one_error.lyrdb"
TABLES = 'table("main")\ntable("sg13g2_maximal")\n'


def standin(folder, body):
    path = folder / "run_drc_standin.py"
    path.write_text(STANDIN_HEAD + body)
    return path


def run_standin(tmp_path, body):
    runner = standin(tmp_path, body)
    print(f"running the stand-in:\n{body}")
    return pdngrid.run_drc(runner, tmp_path / f"{pdngrid.DESIGN}.gds", tmp_path / "drc", 1)


@pytest.mark.parametrize("body, words", [
    (TABLES + f"report('full', {str(CLEAN)!r})\nsys.exit(2)\n", r"run_drc.py failed \(exit 2\)"),
    (TABLES + f"report('full', {str(CLEAN)!r})\nos.kill(os.getpid(), signal.SIGKILL)\n",
     r"run_drc.py failed \(exit -9\)"),
    (TABLES + f"report('full', {str(ONE_ERROR)!r})\n"
     "print('main generated an exception: Command klayout returned non-zero exit status 139.')\nsys.exit(1)\n",
     "did not run every table: main generated an exception"),
    (TABLES + f"report('full', {str(CLEAN)!r})\n"
     "print('Traceback (most recent call last):', file=sys.stderr)\nsys.exit(1)\n",
     "did not run every table: Traceback"),
    (TABLES + f"report('full', {str(CLEAN)!r})\n"
     "print(f\"ERROR   | Error parsing '{folder}/{stem}_main.lyrdb': no element found: line 9, column 0. "
     "Skipping.\")\n",
     "dropped a table report it could not parse: ERROR   | Error parsing"),
    (f"report('full', {str(CLEAN)!r})\n", "left no table log"),
    ('table("main")\ntable("sg13g2_maximal", finished=False)\n' + f"report('full', {str(CLEAN)!r})\n",
     f"did not finish {pdngrid.DESIGN}_{pdngrid.DESIGN}_sg13g2_maximal.log"),
    (TABLES + "print('KLayout did not generate any result database (.lyrdb).')\nsys.exit(1)\n",
     "left 0 report databases"),
    (TABLES + f"report('main', {str(CLEAN)!r})\nreport('full', {str(ONE_ERROR)!r})\nsys.exit(1)\n",
     "left 2 report databases"),
], ids=["exit 2", "killed", "table exception", "traceback", "report dropped by the merge", "no table log",
        "unfinished table", "no report", "two reports"])
def test_drc_run_that_cannot_be_trusted_fails(body, words, tmp_path):
    with pytest.raises(pdngrid.PdnGridError, match=words) as error:
        run_standin(tmp_path, body)
    print(error.value)


@pytest.mark.parametrize("body, status, count", [
    (TABLES + f"report('full', {str(CLEAN)!r})\n", 0, 0),
    (TABLES + f"report('full', {str(ONE_ERROR)!r})\nsys.exit(1)\n", 1, 1),
], ids=["clean", "one error"])
def test_finished_drc_run_gives_its_report(body, status, count, tmp_path):
    report, code, _ = run_standin(tmp_path, body)
    assert code == status
    assert report == tmp_path / "drc" / f"{pdngrid.DESIGN}_{pdngrid.DESIGN}_full.lyrdb"
    rules, markers = pdngrid.read_drc(report, code)
    print(f"exit {code}: {len(rules)} rules, {len(markers)} markers")
    assert len(rules) == 2 and len(markers) == count


def test_drc_exit_one_without_a_marker_fails(tmp_path):
    report, code, _ = run_standin(tmp_path, TABLES + f"report('full', {str(CLEAN)!r})\nsys.exit(1)\n")
    assert code == 1
    with pytest.raises(pdngrid.PdnGridError, match="run_drc.py failed but .* holds no marker") as error:
        pdngrid.read_drc(report, code)
    print(error.value)


def test_truncated_drc_report_fails(tmp_path):
    report, code, _ = run_standin(tmp_path, TABLES + f"report('full', {str(ONE_ERROR)!r}, cut=True)\nsys.exit(1)\n")
    with pytest.raises(pdngrid.PdnGridError, match="cannot parse DRC report") as error:
        pdngrid.read_drc(report, code)
    print(error.value)


def test_report_of_an_earlier_run_does_not_stand_in(tmp_path):
    run_standin(tmp_path, TABLES + f"report('full', {str(ONE_ERROR)!r})\nsys.exit(1)\n")
    body = "print(f\"The input GDS file path '{args.path}' does not exist. Please recheck.\")\nsys.exit(1)\n"
    with pytest.raises(pdngrid.PdnGridError, match="left no table log") as error:
        run_standin(tmp_path, body)
    print(error.value)
