# Word16 block report

import importlib.util
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("word16_report", ROOT / "block/word16/report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)

STRIPES = [("VSS", kdb.DBox(10, 0, 12.2, 60)), ("VDD", kdb.DBox(47.8, 0, 50, 60))]


def block_folder(tmp_path, name, lyrdb, drc_log, design=None):
    """A result folder as the Makefile leaves it, built from the cases."""
    folder = tmp_path / name
    (folder / "drc").mkdir(parents=True)
    summary = (CASES / "word16_summary.txt").read_text()
    if design:
        summary = summary.replace("design word16\n", f"design {design}\n")
    (folder / "summary.txt").write_text(summary)
    shutil.copy(CASES / "word16_route_log.txt", folder / "flow.log")
    shutil.copy(CASES / lyrdb, folder / "drc" / f"block_{design or 'word16'}_full.lyrdb")
    shutil.copy(CASES / drc_log, folder / "drc.log")
    return folder


# DRC report database

def test_two_rules_are_counted():
    database = report.read_lyrdb(CASES / "word16_two_rules.lyrdb")
    counts = report.count_drc(database, STRIPES)
    print("rules", dict(counts["rules"]), "near", dict(counts["near_nets"]))
    assert counts["total"] == 3
    assert counts["rules"] == {"M3.b": 2, "V2.b": 1}
    assert counts["near"] == 2 and counts["near_nets"] == {"VSS": 1, "VDD": 1}


def test_subcell_marker_is_placed_in_the_top_cell():
    database = report.read_lyrdb(CASES / "word16_two_rules.lyrdb")
    boxes = sorted((box.left, box.bottom) for box in database["markers"][2]["boxes"])
    print("placements", boxes)
    assert boxes == [(20.0, 28.8), (47.0, 4.0)]


def test_clean_database_has_no_errors():
    database = report.read_lyrdb(CASES / "word16_clean.lyrdb")
    counts = report.count_drc(database, STRIPES)
    print("clean", counts["total"], "rules", len(database["rules"]))
    assert counts["total"] == 0 and counts["near"] == 0 and len(database["rules"]) == 3


@pytest.mark.parametrize("name", ["word16_garbled.lyrdb", "word16_missing.lyrdb"])
def test_garbled_or_missing_database_fails(name):
    with pytest.raises(report.ReportError) as error:
        report.read_lyrdb(CASES / name)
    print(error.value)


def test_marker_of_an_undeclared_rule_fails(tmp_path):
    path = tmp_path / "unknown.lyrdb"
    path.write_text((CASES / "word16_two_rules.lyrdb").read_text().replace("<category>'V2.b'", "<category>'V9.z'"))
    with pytest.raises(report.ReportError, match="unknown rule"):
        report.read_lyrdb(path)


# Distance to the stripes

@pytest.mark.parametrize("gap, near", [(1.39, 1), (1.41, 0)])
def test_stripe_distance_limit(gap, near):
    marker = {"rule": "M3.b", "boxes": [kdb.DBox(12.2 + gap, 5, 12.4 + gap, 5.2)]}
    counts = report.count_drc({"markers": [marker]}, STRIPES)
    print(f"gap {gap} um: near {counts['near']}")
    assert counts["near"] == near


@pytest.mark.parametrize("stripes", [STRIPES, STRIPES[::-1]])
def test_nearest_stripe_in_either_order(stripes):
    marker = {"rule": "M3.b", "boxes": [kdb.DBox(46.0, 5, 46.2, 5.2)]}
    gap, net = report.nearest_stripe(marker, stripes)
    print("nearest", net, round(gap, 3))
    assert net == "VDD" and gap == pytest.approx(1.6)


# Detailed route log

def test_route_log_is_read():
    route = report.read_route_log(CASES / "word16_route_log.txt")
    print(route)
    assert route["iterations"] == 3
    assert route["violations"] == 1
    assert route["wirelength"] == 120 and route["vias"] == 20
    assert route["layers"] == {"Metal1": 0, "Metal2": 51, "Metal3": 40, "Metal4": 29}


@pytest.mark.parametrize("last, expected", [("0", 0), ("30", 30)])
def test_violations_are_those_of_the_last_iteration(tmp_path, last, expected):
    path = tmp_path / "flow.log"
    text = (CASES / "word16_route_log.txt").read_text()
    path.write_text(text.replace("Number of violations = 1.", f"Number of violations = {last}."))
    route = report.read_route_log(path)
    print("counts 12, 3,", last, "->", route["violations"])
    assert route["violations"] == expected


def test_log_without_drt_summary_fails():
    with pytest.raises(report.ReportError, match="no DRT summary"):
        report.read_route_log(CASES / "word16_route_no_summary_log.txt")


@pytest.mark.parametrize("metal4, passes", [(31, True), (32, False)])
def test_layer_lengths_must_add_up_to_the_total(tmp_path, metal4, passes):
    path = tmp_path / "flow.log"
    text = (CASES / "word16_route_log.txt").read_text()
    path.write_text(text.replace("LAYER Metal4 = 29 um.\nTotal number of vias = 20.",
                                 f"LAYER Metal4 = {metal4} um.\nTotal number of vias = 20."))
    print(f"layers add up to {91 + metal4} um against 120 um over 4 layers")
    if passes:
        assert report.read_route_log(path)["layers"]["Metal4"] == metal4
    else:
        with pytest.raises(report.ReportError, match="add up"):
            report.read_route_log(path)


# Flow summary and DRC verdict

@pytest.mark.parametrize("old, new", [("cells 51", "cells many"), ("end\n", ""), ("stripe VDD", "strip VDD")])
def test_garbled_summary_fails(tmp_path, old, new):
    path = tmp_path / "summary.txt"
    path.write_text((CASES / "word16_summary.txt").read_text().replace(old, new))
    with pytest.raises(report.ReportError) as error:
        report.read_summary(path)
    print(error.value)


def test_drc_log_without_verdict_fails(tmp_path):
    path = tmp_path / "drc.log"
    path.write_text("Number of DRC errors for maximum rule set: 3\n")
    with pytest.raises(report.ReportError, match="did not finish"):
        report.read_drc_log(path)


# Both blocks

def test_report_of_two_blocks(tmp_path):
    weft = block_folder(tmp_path, "weft", "word16_two_rules.lyrdb", "word16_drc_failed_log.txt")
    kit = block_folder(tmp_path, "kit", "word16_clean.lyrdb", "word16_drc_passed_log.txt", design="word16_kit")
    out = tmp_path / "report.md"
    assert report.main([str(weft), str(kit), "--out", str(out)]) == 0
    text = out.read_text()
    print(text)
    assert text.startswith("<!-- Made by make -C block/word16")
    assert "| DRC M3.b | 2 | 0 |" in text
    assert "| DRC errors within 1.4 um of a TopMetal1 stripe | 2 (VDD 1, VSS 1) | 0 |" in text
    assert "| utilisation | 75.0 % | 75.0 % |" in text


def test_verdict_that_disagrees_with_the_database_fails(tmp_path, capsys):
    weft = block_folder(tmp_path, "weft", "word16_two_rules.lyrdb", "word16_drc_passed_log.txt")
    assert report.main([str(weft), "--out", str(tmp_path / "report.md")]) == 2
    assert "run_drc.py names" in capsys.readouterr().err


def test_database_count_that_disagrees_with_the_log_fails(tmp_path, capsys):
    weft = block_folder(tmp_path, "weft", "word16_two_rules.lyrdb", "word16_drc_failed_log.txt")
    summary = weft / "summary.txt"
    summary.write_text(summary.read_text().replace("violations 1", "violations 0"))
    assert report.main([str(weft), "--out", str(tmp_path / "report.md")]) == 2
    assert "DRT violations" in capsys.readouterr().err
