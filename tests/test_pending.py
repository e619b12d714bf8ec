# Pending list against the plan

from pathlib import Path

import pytest

from weft import pending

ROOT = Path(__file__).resolve().parents[1]


def write(path, text):
    path.write_text(text)
    return path


def test_committed_list_names_every_unbuilt_item():
    print("checking signoff/pending")
    assert pending.main([str(ROOT / "signoff/pending"), "--config", str(ROOT / "signoff/weft.toml"),
                         "--makefile", str(ROOT / "Makefile"), "--root", str(ROOT)]) == 0


def test_missing_and_garbled_lists_fail(tmp_path):
    with pytest.raises(pending.PendingError):
        pending.read(tmp_path / "none")
    with pytest.raises(pending.PendingError):
        pending.read(write(tmp_path / "bare", "weft:routed\n"))
    with pytest.raises(pending.PendingError):
        pending.read(write(tmp_path / "twice", "a:b  one reason\na:b  another reason\n"))
    assert pending.main([str(tmp_path / "bare"), "--config", str(ROOT / "signoff/weft.toml"),
                         "--makefile", str(ROOT / "Makefile")]) == 1


def test_garbled_config_fails(tmp_path):
    config = write(tmp_path / "weft.toml", "[library\ncells = [\n")
    with pytest.raises(pending.PendingError):
        pending.built(config, ROOT / "Makefile", ROOT)


def complete_rows(cells=(), benches=(), faults=(), targets=()):
    rows = {}
    for cell in pending.PLAN_CELLS:
        if cell not in cells:
            rows[f"weft-plan:cell:{cell}"] = "not built"
    for bench in pending.PLAN_BENCHES:
        if bench not in benches:
            rows[f"weft-plan:bench:{bench}"] = "not built"
    for fault in pending.PLAN_FAULTS:
        if fault not in faults:
            rows[f"weft-plan:fault:{fault}"] = "not built"
    for study, target in pending.PLAN_STUDIES.items():
        if target not in targets:
            rows[f"weft-plan:study:{study}"] = "not built"
    return rows


def test_unbuilt_cell_without_row_is_found():
    rows = complete_rows()
    assert pending.problems(rows, set(), set(), set(), set()) == []
    del rows["weft-plan:cell:weft_dice_lat_1"]
    found = pending.problems(rows, set(), set(), set(), set())
    assert found == ["weft-plan:cell:weft_dice_lat_1 is not built and has no row"]


def test_built_items_must_leave_the_list():
    rows = complete_rows()
    found = pending.problems(rows, {"weft_ckmux2_2"}, {"skew_ckmux2_2"}, {"cut_select_ckmux2_2"}, {"upset"})
    assert sorted(found) == sorted([
        "weft-plan:cell:weft_ckmux2_2 is built, so its row must go",
        "weft-plan:bench:skew_ckmux2_2 is built, so its row must go",
        "weft-plan:fault:cut_select_ckmux2_2 is built, so its row must go",
        "weft-plan:study:upset is built, so its row must go",
    ])


def test_make_targets_are_read(tmp_path):
    makefile = write(tmp_path / "Makefile", "VAR := 1\nupset: build/x\n\tdo\nliberty:\n")
    config = write(tmp_path / "weft.toml", '[library]\ncells = ["weft_ckmux2_2"]\n')
    cells, benches, faults, targets = pending.built(config, makefile, tmp_path)
    assert cells == {"weft_ckmux2_2"}
    assert {"upset", "liberty"} <= targets
    assert "VAR" not in targets
