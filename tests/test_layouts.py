# Layout scripts

import os
import runpy
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from weft.layout import LayoutError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "cells" / "weft_ckmux2_2" / "weft_ckmux2_2_layout.py"
PDICE = ROOT / "cells" / "weft_pdice_lat_1" / "weft_pdice_lat_1_layout.py"
PDICE_ROUTES = PDICE.parent / "weft_pdice_lat_1.routes"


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


# Failed routes

def test_a_failed_pdice_route_leaves_no_gds(tmp_path):
    # With no iteration every net stays unrouted, which fails in seconds
    # where a real route takes many minutes
    main = runpy.run_path(str(PDICE), run_name="layout_under_test")["main"]
    routes = tmp_path / "weft_pdice_lat_1.routes"
    main.__globals__.update(ROUTE=True, ITERATIONS=0, ROUTES=routes)
    out = tmp_path / "weft_pdice_lat_1.gds"
    out.write_bytes(b"stale")
    committed = PDICE_ROUTES.read_bytes()
    with pytest.raises(LayoutError, match="unrouted") as error:
        main(str(out))
    print(error.value)
    assert not out.exists()
    assert not routes.exists()
    assert PDICE_ROUTES.read_bytes() == committed


def test_a_failed_pdice_route_under_klayout_leaves_no_gds(tmp_path):
    out = tmp_path / "weft_pdice_lat_1.gds"
    out.write_bytes(b"stale")
    committed = PDICE_ROUTES.read_bytes()
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    command = ["klayout", "-zz", "-r", str(PDICE), "-rd", f"out={out}", "-rd", "route=1", "-rd", "iterations=0"]
    print("running", " ".join(command))
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert result.returncode != 0
    assert not out.exists()
    assert "unrouted after 0 iterations" in result.stdout + result.stderr
    assert PDICE_ROUTES.read_bytes() == committed


def test_a_failed_make_routes_removes_the_gds(tmp_path):
    # A stand-in for klayout writes the GDS it was given and then fails, as
    # a layout script that stops after writing would
    cell = tmp_path / "cells" / "weft_pdice_lat_1"
    cell.mkdir(parents=True)
    shutil.copy(PDICE, cell)
    log = tmp_path / "klayout.log"
    stub = tmp_path / "klayout"
    stub.write_text("#!/bin/sh\n"
                    f'echo "$*" >> {log}\n'
                    'for arg in "$@"; do case "$arg" in out=*) printf stale > "${arg#out=}";; esac; done\n'
                    "exit 1\n")
    stub.chmod(0o755)
    env = dict(os.environ, PDK_ROOT=os.environ["PDK_ROOT"], FLOW_HOME=os.environ["FLOW_HOME"])
    command = ["make", "--no-print-directory", "-f", str(ROOT / "Makefile"), "routes", f"KLAYOUT={stub}"]
    print("running", " ".join(command), "in", tmp_path)
    result = subprocess.run(command, cwd=tmp_path, env=env, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "out=build/gds/weft_pdice_lat_1.gds -rd route=1" in log.read_text()
    assert not (tmp_path / "build" / "gds" / "weft_pdice_lat_1.gds").exists()


class BrokenLayout:
    """A layout whose write stops half way, as a full disc or a crash would."""

    def write(self, path, options):
        Path(path).write_bytes(b"\x00\x06\x00\x02")
        raise OSError("disc full")


def test_a_crashed_write_leaves_the_old_gds_and_no_partial_file(tmp_path):
    from weft.layout import Cell

    cell = Cell("write_test", 4)
    out = tmp_path / "write_test.gds"
    cell.write(out)
    before = out.read_bytes()
    cell.layout = BrokenLayout()
    with pytest.raises(OSError, match="disc full"):
        cell.write(out)
    assert out.read_bytes() == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["write_test.gds"]


def test_a_crashed_first_write_leaves_no_gds(tmp_path):
    from weft.layout import Cell

    cell = Cell("write_test", 4)
    cell.layout = BrokenLayout()
    with pytest.raises(OSError, match="disc full"):
        cell.write(tmp_path / "write_test.gds")
    assert list(tmp_path.iterdir()) == []
