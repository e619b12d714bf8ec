# Charge injection source tests

import math

import pytest

from weft import spice
from weft.upset import inject

CHARGE_FC = 20.0


def deck(tmp_path, held):
    """A 10 fF node held by 100 kOhm, struck at 1 ns through a 0 V sense source."""
    start = 1e-9
    level = "{vdd}" if held else "0"
    line = inject.source("hit", "sense", held, CHARGE_FC, start)
    lines = [
        "* Injection source check",
        f"Vhold hold 0 {level}",
        "Rhold hold node 100k",
        "Cnode node 0 10f",
        "Vsense sense node 0",
        line,
        ".tran 0.1p 6n 0 1p",
        ".meas tran q integ i(Vsense) from=0 to=6n",
        ".meas tran v_before find v(node) at=0.9n",
        ".meas tran v_low min v(node) from=1n to=2n",
        ".meas tran v_high max v(node) from=1n to=2n",
    ]
    path = tmp_path / f"inject_{held}.sp"
    path.write_text("\n".join(lines) + "\n.end\n")
    return path


@pytest.mark.parametrize("held", [1, 0])
def test_charge_and_sense(tmp_path, held):
    print(f"injecting {CHARGE_FC} fC into a node at {held}")
    values = spice.run(deck(tmp_path, held), "typ", [], tmp_path / f"run{held}", required=["q", "v_before", "v_low", "v_high"])

    # The sense source sees the current that leaves the node through the strike
    charge_fc = abs(values["q"]) * 1e15
    assert charge_fc == pytest.approx(CHARGE_FC, rel=0.01)
    if held:
        assert values["v_before"] == pytest.approx(1.2, abs=0.01)
        assert values["v_low"] < 0.6
    else:
        assert values["v_before"] == pytest.approx(0.0, abs=0.01)
        assert values["v_high"] > 0.6


def test_waveform_is_the_double_exponential():
    line = inject.source("hit", "n1", 1, CHARGE_FC, 2e-9)
    words = line.replace("(", " ").replace(")", " ").split()
    assert words[:4] == ["Ihit", "n1", "0", "EXP"]
    low, high, delay_rise, tau_rise, delay_fall, tau_fall = map(float, words[4:10])
    assert (low, delay_rise, delay_fall) == (0, 2e-9, 2e-9)
    assert (tau_rise, tau_fall) == (50e-12, 200e-12)

    # Integrate Eq. (1) numerically from the written values
    step = 0.1e-12
    total = sum(high * (math.exp(-k * step / tau_fall) - math.exp(-k * step / tau_rise)) * step for k in range(40000))
    assert total * 1e15 == pytest.approx(CHARGE_FC, rel=0.001)


def test_sense_follows_the_held_value():
    assert inject.source("a", "n1", 1, 5, 0).split()[1:3] == ["n1", "0"]
    assert inject.source("a", "n1", 0, 5, 0).split()[1:3] == ["0", "n1"]


@pytest.mark.parametrize("held, charge, start", [(2, 5, 0), (None, 5, 0), (1, 0, 0), (1, -3, 0), (1, 5, -1e-9)])
def test_bad_arguments_fail(held, charge, start):
    with pytest.raises(inject.InjectError):
        inject.source("a", "n1", held, charge, start)


def test_strike_needs_a_held_value():
    with pytest.raises(inject.InjectError, match="no held value for node N4"):
        inject.strikes(["N1", "N4"], {"N1": 1}, 5, 1e-9)
