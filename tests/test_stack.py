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

# The figures measure the gate, the contacts and the Activ length, not where
# a narrow device sits on its contact pads: the PCell centres it on them and
# the stack keeps it on its base edge, so the 0.15 um device is compared on
# the figures alone
LONG_DEVICES = "nmos:0.15:0.3,pmos:0.47:0.3,pmos:1.0:0.2"


def compare(devices, offset=0.0):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(environment["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    result = subprocess.run(
        [klayout, "-zz", "-r", str(SCRIPT), "-rd", f"devices={devices}", "-rd", f"offset={offset}"],
        capture_output=True, text=True, env=environment)
    lines = [line for line in result.stdout.splitlines() if line.startswith("{")]
    assert result.returncode == 0 and lines, result.stdout + result.stderr
    return [json.loads(line) for line in lines]


@pytest.mark.parametrize("devices, count", [(DEVICES, 4), (LONG_DEVICES, 3)])
def test_stack_device_equals_pcell(devices, count):
    rows = compare(devices)
    assert len(rows) == count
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


def test_long_gate_moves_the_next_gate_and_right_edge():
    cell = Cell("plan", 4)
    stack = Stack(cell, 0, 0, 0.47, ["A", "B", "C"], ["G1", "G2"], lengths=[0.30, 0.13])
    print("gates", stack.gate_x, "right", stack.right)
    assert stack.gate_x[0] == pytest.approx((0.34, 0.64))
    assert stack.gate_x[1] == pytest.approx((0.64 + 0.38, 0.64 + 0.38 + 0.13))
    assert stack.right == pytest.approx(0.34 + 0.30 + 0.38 + 0.13 + 0.34)
    assert stack.gate_centre(0) == pytest.approx(0.49)


def test_shorter_gate_is_centred_in_its_slot():
    cell = Cell("plan", 4)
    p = Stack(cell, 0, 3.3, 0.47, ["A", "VDD", "C"], ["G1", "G2"], hang=True, lengths=[0.20] * 2, slots=[0.30] * 2,
              clearance=0.14)
    n = Stack(cell, 0, 0.48, 0.15, ["A", "VSS", "C"], ["G1", "G2"], lengths=[0.30] * 2, slots=[0.30] * 2, clearance=0.14)
    assert p.right == pytest.approx(n.right)
    for index in range(2):
        assert p.gate_centre(index) == pytest.approx(n.gate_centre(index))
        assert p.gate_x[index][1] - p.gate_x[index][0] == pytest.approx(0.20)
    for index in range(3):
        assert p.contact_x(index) == pytest.approx(n.contact_x(index))


def test_stack_rejects_bad_lengths():
    cell = Cell("plan", 4)
    with pytest.raises(LayoutError):
        Stack(cell, 0, 0, 0.74, ["A", "B"], ["G"], lengths=[0.12])
    with pytest.raises(LayoutError):
        Stack(cell, 0, 0, 0.74, ["A", "B"], ["G"], lengths=[0.30], slots=[0.20])
    with pytest.raises(LayoutError):
        Stack(cell, 0, 0, 0.74, ["A", "B"], ["G"], lengths=[0.13], slots=[0.135])
    with pytest.raises(LayoutError):
        Stack(cell, 0, 0, 0.74, ["A", "B", "C"], ["G1", "G2"], lengths=[0.13])
