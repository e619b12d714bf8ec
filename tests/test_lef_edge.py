# Metal2 tracks beside the obstruction edges

import os
from pathlib import Path

import klayout.db as db
import pytest

from weft import lef

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
TRACKS = Path(os.environ.get("FLOW_HOME", "")) / "platforms/ihp-sg13g2/make_tracks.tcl"
STEP = 10


@pytest.fixture(scope="module")
def rules():
    return lef.read_rules()


@pytest.fixture(scope="module")
def pitch():
    offset, pitch = lef.read_tracks(TRACKS)
    print(f"Metal2 tracks every {pitch / 2000} um from {offset / 2000} um")
    return pitch


def macro(boxes, landings=(), width=4000):
    return {"name": "edge_case", "size": (width, 7560), "metal2": [db.Box(*box) for box in boxes],
            "landings": [("A", db.Box(*box)) for box in landings], "channels": []}


@pytest.mark.parametrize("path", sorted((ROOT / "lef").glob("*.lef")), ids=lambda path: path.stem)
def test_committed_lef_leaves_no_track_half_usable(path, rules, pitch):
    for cell in lef.read_macros(path):
        found = lef.edge_tracks(cell, rules, pitch, STEP)
        print(f"{cell['name']}: {len(found)} tracks within a space of the obstruction")
        assert found == []


def test_obstruction_short_of_the_edges_is_found(rules, pitch):
    # The abstract of 393c656 stops 0.12 um inside the left edge and 0.485 um inside the right one
    cell, = lef.read_macros(CASES / "weft_pdice_lat_1_393c656.lef")
    found = lef.edge_tracks(cell, rules, pitch, STEP)
    tracks = {(orient, track) for orient, _, track, *_ in found}
    print(f"{len(found)} tracks, least {min(track for _, track in tracks) / 2000} um")
    assert ("N", 0) in tracks and ("FN", 0) not in tracks
    assert {orient for orient, _ in tracks} == {"N", "FN"}


def test_track_one_space_clear_passes_and_one_step_closer_fails(rules):
    # The box is 1.5 um wide and 3.07 um high, so the space is 0.24 um; the wire is 0.21 um
    cell = macro([(1000, 710, 4000, 6850)])
    found = lef.edge_tracks(cell, rules, 8000, STEP)
    tracks = sorted({track for orient, _, track, *_ in found if orient == "N"})
    print("flagged from", tracks[0], "to", tracks[-1])
    assert tracks == list(range(320, 800, STEP))
    assert all(gap < space for *_, gap, space in found)


def test_mirrored_cell_is_tried_too(rules):
    # A box that ends 1 um short of the right edge meets the tracks right of it, and mirrored those on its left
    cell = macro([(0, 710, 3000, 6850)])
    found = lef.edge_tracks(cell, rules, 8000, STEP)
    assert {track for orient, _, track, *_ in found if orient == "N"} == set(range(3210, 3690, STEP))
    assert {track for orient, _, track, *_ in found if orient == "FN"} == set(range(320, 800, STEP))


def test_landing_beside_the_box_is_left_out(rules):
    cell = macro([(1000, 710, 4000, 6850)], landings=[(300, 710, 600, 6850)])
    tracks = {track for orient, _, track, *_ in lef.edge_tracks(cell, rules, 8000, STEP) if orient == "N"}
    assert tracks == set(range(320, 800, STEP)) - set(range(300, 610, STEP))


def test_tracks_file_must_hold_one_readable_metal2_line(tmp_path):
    assert lef.read_tracks(TRACKS) == (0, 840)
    for name, text in {"none": "make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48\n",
                       "twice": "make_tracks Metal2 -x_offset 0 -x_pitch 0.42\nmake_tracks Metal2 -x_offset 0 -x_pitch 0.42\n",
                       "garbled": "make_tracks Metal2 -x_offset 0.0 -x_pitch\n",
                       "zero": "make_tracks Metal2 -x_offset 0.0 -x_pitch 0\n"}.items():
        path = tmp_path / f"{name}.tcl"
        path.write_text(text)
        with pytest.raises(lef.LefError):
            lef.read_tracks(path)
    with pytest.raises(lef.LefError):
        lef.read_tracks(tmp_path / "absent.tcl")


def test_macro_without_size_fails(rules):
    cell = macro([(1000, 710, 4000, 6850)])
    del cell["size"]
    with pytest.raises(lef.LefError, match="has no SIZE"):
        lef.edge_tracks(cell, rules, 840, STEP)
