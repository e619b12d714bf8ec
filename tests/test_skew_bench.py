# Skew bench tests

import os
from pathlib import Path

import numpy
import pytest

from weft import spice, xschem

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
BENCH = ROOT / "benches" / "skew_ckmux2_2.sp"
SCHEMATIC = ROOT / "cells" / "weft_ckmux2_2" / "weft_ckmux2_2.sch"
STANDIN = CASES / "skew_standin.spice"
DELAYS = ["tpd_a0_rise_ps", "tpd_a0_fall_ps", "tpd_a1_rise_ps", "tpd_a1_fall_ps"]
FIGURES = DELAYS + ["gap_a0_ps", "gap_a1_ps", "gap_a0_pct", "gap_a1_pct"]


def run_standin(folder, a0_rise, a0_fall, a1_rise, a1_fall):
    print(f"stand-in: A0 {a0_rise}/{a0_fall} ps, A1 {a1_rise}/{a1_fall} ps")
    delays = folder / "delays.spice"
    delays.write_text(f".param a0_rise={a0_rise}p a0_fall={a0_fall}p a1_rise={a1_rise}p a1_fall={a1_fall}p\n")
    return spice.run(BENCH, "typ", [STANDIN, delays], folder / "run", required=FIGURES)


def share(first, second):
    return 200 * abs(first - second) / (first + second)


@pytest.mark.parametrize("a0_rise, a0_fall, a1_rise, a1_fall", [(150, 120, 90, 100), (120, 150, 100, 90)])
def test_standin_delays(tmp_path, a0_rise, a0_fall, a1_rise, a1_fall):
    values = run_standin(tmp_path, a0_rise, a0_fall, a1_rise, a1_fall)
    for name, built in zip(DELAYS, (a0_rise, a0_fall, a1_rise, a1_fall)):
        assert values[name] == pytest.approx(built, abs=1), name
    assert values["gap_a0_ps"] == pytest.approx(abs(a0_rise - a0_fall), abs=1)
    assert values["gap_a1_ps"] == pytest.approx(abs(a1_rise - a1_fall), abs=1)
    assert values["gap_a0_pct"] == pytest.approx(share(a0_rise, a0_fall), abs=0.05)
    assert values["gap_a1_pct"] == pytest.approx(share(a1_rise, a1_fall), abs=0.05)
    assert min(values[name] for name in FIGURES) > 0


def test_standin_gap_around_limit(tmp_path):
    # A0 is built 5.07 % apart and A1 4.88 %, each in its own order.
    values = run_standin(tmp_path, 100, 105.2, 105, 100)
    assert values["gap_a0_pct"] > 5
    assert values["gap_a1_pct"] < 5


def test_kit_mux2_2_over_limit(tmp_path):
    kit_cells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    values = spice.run(BENCH, "typ", [kit_cells, CASES / "kit_mux2_2_as_weft_ckmux2_2.spice"], tmp_path / "run", required=FIGURES)
    print(f"sg13g2_mux2_2: gap {values['gap_a0_pct']:.2f} % on A0, {values['gap_a1_pct']:.2f} % on A1")
    assert values["gap_a0_pct"] > 5 and values["gap_a1_pct"] > 5

    # The pin charge includes the Miller charge that Liberty leaves out, so it
    # reads some 25 % over the kit's 2.77 fF for A0; a factor of 2 must show.
    print(f"sg13g2_mux2_2: cap_a0_ff {values['cap_a0_ff']:.2f}, Liberty 2.77")
    assert 2.77 <= values["cap_a0_ff"] <= 2.77 * 1.4


# Schematic at typ

def crossing(time, volts, level, after, rising):
    above = volts > level
    edges = numpy.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))[0]
    if not len(edges):
        raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level} V after {after:.4g} s")
    k = edges[0]
    return time[k] + (level - volts[k]) * (time[k + 1] - time[k]) / (volts[k + 1] - volts[k])


@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    netlist = xschem.export(SCHEMATIC, folder / "netlist")
    values = spice.run(BENCH, "typ", [netlist], folder / "run", required=FIGURES, waves=["v(a0)", "v(a1)", "v(x)"])
    waves = {name: numpy.array(column) for name, column in spice.read_waves(folder / "run").items()}
    return netlist, values, waves


def test_export_port_order(schematic_run):
    netlist = schematic_run[0]
    assert ".subckt weft_ckmux2_2 X A0 A1 S VDD VSS" in netlist.read_text()
    assert "*.PININFO X:O A0:I A1:I S:I VDD:B VSS:B" in netlist.read_text()


@pytest.mark.parametrize("pin", ["a0", "a1"])
def test_schematic_delays_from_waveform(schematic_run, pin):
    values, waves = schematic_run[1:]
    time, source, output = waves["time"], waves[f"v({pin})"], waves["v(x)"]
    half = spice.CORNERS["typ"].vdd / 2

    # Find both edges of the pin and of X
    pin_up = crossing(time, source, half, 0, True)
    x_up = crossing(time, output, half, pin_up, True)
    pin_down = crossing(time, source, half, pin_up, False)
    x_down = crossing(time, output, half, pin_down, False)
    rise, fall = (x_up - pin_up) * 1e12, (x_down - pin_down) * 1e12
    print(f"{pin}: rise {rise:.2f} ps, fall {fall:.2f} ps from the waveform")

    # Compare to 0.01 ps. The cell's own gap is only about 1 ps at typ, so a looser margin
    # would hide a doubled gap or a swapped edge on the schematic.
    assert values[f"tpd_{pin}_rise_ps"] == pytest.approx(rise, abs=0.01)
    assert values[f"tpd_{pin}_fall_ps"] == pytest.approx(fall, abs=0.01)
    assert values[f"gap_{pin}_ps"] == pytest.approx(abs(rise - fall), abs=0.01)
    assert values[f"gap_{pin}_pct"] == pytest.approx(share(rise, fall), abs=0.005)


# Export checks

def test_export_wrong_port_order(tmp_path, capsys):
    assert xschem.main([str(SCHEMATIC), "--out", str(tmp_path), "--ports", "X A1 A0 S VDD VSS"]) == 1
    assert "port order is X A0 A1 S VDD VSS" in capsys.readouterr().err


def test_export_missing_schematic(tmp_path, capsys):
    assert xschem.main([str(tmp_path / "weft_ckmux2_2.sch"), "--out", str(tmp_path)]) == 1
    assert "no schematic" in capsys.readouterr().err


def test_export_without_subckt():
    with pytest.raises(xschem.ExportError, match="no .subckt"):
        xschem.subckt_ports("** sch_path: weft_ckmux2_2.sch\nXM1 X XN VSS VSS sg13_lv_nmos\n", "weft_ckmux2_2")
