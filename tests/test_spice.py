# ngspice runner tests

import math
from pathlib import Path

import pytest

from weft import spice

CASES = Path(__file__).parent / "cases"
RC_DELAY_PS = 1e3 * math.log(2)


def run_case(name, folder, corner="typ", **options):
    print(f"running {name} at {corner}")
    return spice.run(CASES / name, corner, [], folder / "run", **options)


def test_figures_are_read(tmp_path):
    values = run_case("spice_rc.sp", tmp_path, required=["rc_delay_ps", "supply_v"])
    assert values["rc_delay_ps"] == pytest.approx(RC_DELAY_PS, abs=1)
    assert values["t_half"] == pytest.approx(RC_DELAY_PS * 1e-12, abs=1e-12)
    assert values["supply_v"] == pytest.approx(1.2)
    assert "never" not in values


def test_slow_corner_header(tmp_path):
    values = run_case("spice_rc.sp", tmp_path, corner="slow", required=["supply_v"])
    assert values["supply_v"] == pytest.approx(1.08)
    deck = (tmp_path / "run" / "run.sp").read_text()
    assert " mos_ss" in deck and ".temp 125" in deck
    assert "Doing analysis at TEMP = 125" in (tmp_path / "run" / "run.log").read_text()
    assert (tmp_path / "run" / ".spiceinit").is_file()


def test_missing_required_figure(tmp_path):
    with pytest.raises(spice.SpiceError, match="nothere not printed"):
        run_case("spice_rc.sp", tmp_path, required=["rc_delay_ps", "nothere"])


def test_failed_required_measure(tmp_path):
    with pytest.raises(spice.SpiceError, match="measure never failed"):
        run_case("spice_rc.sp", tmp_path, required=["never"])


def test_garbled_figure(tmp_path):
    with pytest.raises(spice.SpiceError, match="foo is not a number"):
        run_case("spice_garbled.sp", tmp_path)


def test_nonzero_exit(tmp_path):
    with pytest.raises(spice.SpiceError, match="exited with status"):
        run_case("spice_exit.sp", tmp_path)


def test_unknown_corner(tmp_path):
    with pytest.raises(spice.SpiceError, match="unknown corner"):
        run_case("spice_rc.sp", tmp_path, corner="ff")


def test_deck_with_own_temperature(tmp_path):
    deck = tmp_path / "own_temp.sp"
    deck.write_text((CASES / "spice_rc.sp").read_text().replace(".end", ".temp 27\n.end"))
    with pytest.raises(spice.SpiceError, match="belongs to the corner"):
        spice.run(deck, "typ", [], tmp_path / "run")


def test_point_limit_before_run(tmp_path):
    with pytest.raises(spice.SpiceError, match="asks for at least 1000 time points"):
        run_case("spice_rc.sp", tmp_path, max_points=999)


def test_point_limit_after_run(tmp_path):
    # The deck asks for 1000 points, and the edge at 1 ns adds more.
    with pytest.raises(spice.SpiceError, match="took .* time points"):
        run_case("spice_rc.sp", tmp_path, max_points=1000)


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice is not installed"):
        run_case("spice_rc.sp", tmp_path)


def test_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="no ihp-sg13g2 kit"):
        run_case("spice_rc.sp", tmp_path)


def test_waveforms(tmp_path):
    run_case("spice_rc.sp", tmp_path, required=["rc_delay_ps"], waves=["v(in)", "v(out)"])
    waves = spice.read_waves(tmp_path / "run")
    assert set(waves) == {"time", "v(in)", "v(out)"}
    assert waves["time"][-1] == pytest.approx(5e-9)
    assert waves["v(out)"][-1] == pytest.approx(1.2 * (1 - math.exp(-4)), abs=0.01)


def test_missing_waveforms(tmp_path):
    with pytest.raises(spice.SpiceError, match="no waveforms"):
        spice.read_waves(tmp_path)


def test_command_line(tmp_path, capsys):
    assert spice.main([str(CASES / "spice_rc.sp"), "--run", str(tmp_path / "run"), "--require", "rc_delay_ps"]) == 0
    assert "rc_delay_ps = 693.1" in capsys.readouterr().out
    assert spice.main([str(CASES / "spice_garbled.sp"), "--run", str(tmp_path / "bad")]) == 1
