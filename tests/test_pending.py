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


def complete_rows(cells=(), benches=(), faults=(), studies=()):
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
    for study in pending.PLAN_STUDIES:
        if study not in studies:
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
    targets = pending.make_targets(makefile)
    assert {"upset", "liberty"} <= targets
    assert "VAR" not in targets
    cells, benches, faults, studies = pending.built(config, makefile, tmp_path)
    assert cells == {"weft_ckmux2_2"}
    assert studies == {"upset", "characterise"}
    with pytest.raises(pending.PendingError, match="missing"):
        pending.built(config, tmp_path / "none", tmp_path)


# Every planned row of the committed list, each of which must be needed
KINDS = ("cell", "bench", "fault", "study")
COMMITTED = pending.read(ROOT / "signoff/pending")
PLANNED_ROWS = [key for key in COMMITTED if key.startswith(tuple(f"weft-plan:{kind}:" for kind in KINDS))]

# Studies that no make target builds, and the file or folder of each
FILE_STUDIES = {
    "verilog-specify": "weft/verilog.py",
    "datasheets": "doc/datasheets",
    "upset-model": "weft/upset/model.py",
    "spacing": "weft/upset/spacing.py",
}


def check(pending_path, root=ROOT):
    return pending.main([str(pending_path), "--config", str(ROOT / "signoff/weft.toml"),
                         "--makefile", str(ROOT / "Makefile"), "--root", str(root)])


def without(rows, key):
    return "".join(f"{name}  {reason}\n" for name, reason in rows.items() if name != key)


def test_every_kind_of_planned_row_is_listed():
    for kind in KINDS:
        assert any(key.startswith(f"weft-plan:{kind}:") for key in PLANNED_ROWS), kind


@pytest.mark.parametrize("key", PLANNED_ROWS)
def test_each_planned_row_is_needed(tmp_path, capsys, key):
    print(f"dropping {key}")
    copy = write(tmp_path / "pending", without(COMMITTED, key))
    assert check(copy) == 1
    assert f"weft.pending: {key} is not built and has no row" in capsys.readouterr().err


def touch(path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("")


def built_root(tmp_path, study):
    """A project folder with the sizing benches, the studies built in the repository and one more study."""
    for path in pending.OWN_BENCHES.values():
        touch(tmp_path / path)
    for name in {FILE_STUDIES[study]} | {path for path in FILE_STUDIES.values() if (ROOT / path).exists()}:
        name = Path(name)
        touch(tmp_path / name if name.suffix else tmp_path / name / "weft_ckmux2_2.md")
    return tmp_path


@pytest.mark.parametrize("study", FILE_STUDIES)
def test_built_study_must_leave_the_list(tmp_path, capsys, study):
    key = f"weft-plan:study:{study}"
    root = built_root(tmp_path / "project", study)
    print(f"{study} built, its row kept")
    kept = "" if key in COMMITTED else f"{key}  kept after the study was built\n"
    stale = write(tmp_path / "stale", without(COMMITTED, None) + kept)
    assert check(stale, root) == 1
    assert capsys.readouterr().err.splitlines() == [f"weft.pending: {key} is built, so its row must go"]

    print(f"{study} built, its row dropped")
    done = write(tmp_path / "done", without(COMMITTED, key))
    assert check(done, root) == 0


def test_row_of_no_planned_item_fails(tmp_path, capsys):
    copy = write(tmp_path / "pending", without(COMMITTED, None) + "weft-plan:study:nokit-study  not built yet\n")
    assert check(copy) == 1
    assert capsys.readouterr().err.splitlines() == ["weft.pending: weft-plan:study:nokit-study names no item of the plan"]


@pytest.mark.parametrize("reason, stale", [
    ("weft_pdice_lat_1 and its single-node upset bench are not built yet", True),
    ("comes with weft_pdice_lat_1, not built yet", True),
    ("weft_pdice_lat_1 is not built yet", True),
    ("the single-node upset bench of weft_pdice_lat_1 is not built yet", False),
    ("the bench is not built yet; weft_pdice_lat_1 is drawn", False),
    ("weft_dice_lat_1 and its single-node upset bench are not built yet", False),
])
def test_reason_that_calls_a_built_cell_unbuilt_is_found(reason, stale):
    found = pending.stale_reasons({"weft:spec:snu_x": reason}, {"weft_pdice_lat_1", "weft_ckmux2_2"})
    assert bool(found) == stale
