# Layout scripts

import os
import runpy
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from weft.layout import LayoutError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "cells" / "weft_ckmux2_2" / "weft_ckmux2_2_layout.py"


def load():
    return runpy.run_path(str(SCRIPT), run_name="layout_under_test")["main"]


def test_ckmux2_2_is_twelve_sites(tmp_path):
    main = load()
    out = tmp_path / "weft_ckmux2_2.gds"
    main(str(out))
    layout = db.Layout()
    layout.read(str(out))
    cell = layout.cell("weft_ckmux2_2")
    boundary = db.Region(cell.shapes(layout.layer(189, 4))).bbox()
    print("boundary", boundary)
    assert boundary == db.Box(0, 0, 5760, 3780)


def test_ckmux2_2_refuses_eleven_sites(tmp_path):
    main = load()
    main.__globals__["SITES"] = 11
    with pytest.raises(LayoutError, match="does not fit in 11 sites"):
        main(str(tmp_path / "eleven.gds"))


def test_a_layout_error_fails_klayout(tmp_path):
    # A script that stops with an error must fail the klayout run, so make stops
    script = tmp_path / "broken_layout.py"
    script.write_text("from weft.layout import LayoutError\nraise LayoutError('broken on purpose')\n")
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run(["klayout", "-zz", "-r", str(script)], env=env, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
