# Stack generator against the kit's PCell

import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from weft.layout import Cell, LayoutError, Stack, contact_centres

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tests" / "cases" / "pcell_compare.py"
DEVICES = "nmos:0.74,pmos:1.12,nmos:0.3,pmos:2.0"


def compare(devices, offset=0.0):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(environment["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    result = subprocess.run(
        [klayout, "-zz", "-r", str(SCRIPT), "-rd", f"devices={devices}", "-rd", f"offset={offset}"],
        capture_output=True, text=True, env=environment, timeout=300)
    lines = [line for line in result.stdout.splitlines() if line.startswith("{")]
    assert result.returncode == 0 and lines, result.stdout + result.stderr
    return [json.loads(line) for line in lines]


def test_stack_device_equals_pcell():
    rows = compare(DEVICES)
    assert len(rows) == 4
    for row in rows:
        print("compared", row["device"])
        assert row["stack"] == row["kit"], row


def test_comparison_sees_a_wider_device():
    row = compare("nmos:0.74", offset=0.01)[0]
    assert row["stack"]["gate_area"] > row["kit"]["gate_area"]
    assert row["stack"]["gate_w"] == pytest.approx(0.75)


def test_contact_count_at_its_limits():
    assert len(contact_centres(0.0, 0.16)) == 1
    assert len(contact_centres(0.0, 0.499)) == 1
    assert len(contact_centres(0.0, 0.50)) == 2
    with pytest.raises(LayoutError):
        contact_centres(0.0, 0.159)


def test_stack_rejects_bad_plans():
    cell = Cell("plan", 4)
    with pytest.raises(LayoutError):
        Stack(cell, 0, 0, 0.74, ["A", "B"], ["G1", "G2"])
    with pytest.raises(LayoutError):
        Stack(cell, 0, 0, 0.74, ["_A", "B"], ["G"])


def test_inner_node_is_gate_space_long():
    cell = Cell("plan", 4)
    stack = Stack(cell, 0, 0, 0.74, ["A", "_n", "B"], ["G1", "G2"])
    assert stack.gate_x[1][0] - stack.gate_x[0][1] == pytest.approx(0.18)
    assert stack.right == pytest.approx(0.34 + 0.13 + 0.18 + 0.13 + 0.34)
