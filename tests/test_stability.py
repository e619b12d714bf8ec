# Stability bench tests

import math
import re
import statistics

import pytest

from conftest import load_bench
from weft import sizing, spice
from weft.upset import topology

VDD = 1.2
stability = load_bench("stability")


def settle(start, end, at, time):
    """A wave that holds start, then steps linearly to end between two samples around at."""
    return [start if moment < at else end for moment in time]


def held_pair():
    return {"N1": 1, "N2": 0}


TIME = [index * 1e-10 for index in range(41)]


def test_node_just_inside_the_band_is_back():
    waves = {"N1": settle(0.2, 0.91 * VDD, 1e-9, TIME), "N2": [0.0] * len(TIME)}
    seconds, node = sizing.recovery_time(TIME, waves, held_pair(), VDD)
    assert node == "N1"
    assert 0.9e-9 <= seconds <= 1.0e-9


def test_node_just_outside_the_band_is_not_back():
    waves = {"N1": settle(0.2, 0.89 * VDD, 1e-9, TIME), "N2": [0.0] * len(TIME)}
    assert sizing.recovery_time(TIME, waves, held_pair(), VDD) == (None, ["N1"])


@pytest.mark.parametrize("first, second", [("N1", "N2"), ("N2", "N1")])
def test_recovery_is_the_last_node(first, second):
    # The node that comes back later sets the time, in either order
    held = held_pair()
    level = {"N1": (0.0, VDD), "N2": (VDD, 0.0)}
    waves = {first: settle(*level[first], 1e-9, TIME), second: settle(*level[second], 3e-9, TIME)}
    seconds, node = sizing.recovery_time(TIME, waves, held, VDD)
    assert node == second
    assert seconds == pytest.approx(2.99e-9, abs=1e-12)


def test_entry_is_interpolated():
    # A ramp from 0 to VDD over 4 ns enters the band at 0.9 of it
    time = [0.0, 4e-9, 5e-9]
    waves = {"N1": [0.0, VDD, VDD], "N2": [0.0, 0.0, 0.0]}
    seconds, _ = sizing.recovery_time(time, waves, held_pair(), VDD)
    assert seconds == pytest.approx(3.6e-9)


def test_nodes_that_never_left_count_from_the_start():
    waves = {"N1": [VDD] * len(TIME), "N2": [0.0] * len(TIME)}
    assert sizing.recovery_time(TIME, waves, held_pair(), VDD) == (0.0, None)


@pytest.mark.parametrize("change, message", [
    (lambda time, waves: (time, {"N1": waves["N1"]}), "differ in N2"),
    (lambda time, waves: (time, dict(waves, N2=waves["N2"][:-1])), "samples"),
    (lambda time, waves: (time[::-1], waves), "do not rise"),
    (lambda time, waves: ([], waves), "no time points"),
])
def test_garbled_waveforms_fail(change, message):
    waves = {"N1": [VDD] * len(TIME), "N2": [0.0] * len(TIME)}
    time, waves = change(TIME, waves)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.recovery_time(time, waves, held_pair(), VDD)


def test_outcome_at_the_limit():
    assert stability.outcome(2.99e-9, 3.0) == "recovered"
    assert stability.outcome(3.01e-9, 3.0) == "late"
    assert stability.outcome(None, 3.0) == "wrong"


def test_digest_needs_every_waveform():
    held = {"N1": 1, "Q": 0}
    read = stability.judge(held, VDD)
    with pytest.raises(sizing.SizingError, match="no waveforms"):
        read({}, None)
    with pytest.raises(sizing.SizingError, match="v\\(Q\\)"):
        read({}, {"time": TIME, "v(xdut.N1)": [VDD] * len(TIME)})


def test_deck_sets_one_stage_wrong():
    text, held = stability.deck((2,), 1, [], 20)
    line = next(line for line in text.split("\n") if line.startswith(".ic"))
    for node in topology.STORAGE + ["X"]:
        wrong = node in topology.stage_nodes(2)
        value = 1 - held[node] if wrong else held[node]
        assert f"v(xdut.{node})={{{value}*vdd}}" in line.split()
    assert "Vck CK 0 0" in text


def test_loads_go_on_every_storage_node():
    lines = sizing.load_lines({"shared": 10, "inner": 3}, "* no capacitors\n")
    assert len(lines) == 15
    assert "Cload_n1 xdut.N1 0 10f" in lines
    assert "Cload_n11 xdut.N11 0 3f" in lines


def test_loads_refused_on_an_extracted_netlist():
    text = ".subckt weft_pdice_lat_1 Q D CK VDD VSS\nC1 N1 VSS 1.2f\n.ends\n"
    with pytest.raises(sizing.SizingError, match="wiring capacitance"):
        sizing.load_lines({"shared": 10, "inner": 3}, text)
    assert sizing.load_lines({"shared": 0, "inner": 0}, text) == []


@pytest.mark.parametrize("text", ["shared=10", "shared=ten,inner=3", "outer=1,inner=3", "shared=10,inner=300"])
def test_garbled_loads_fail(text):
    with pytest.raises(sizing.SizingError):
        sizing.parse_loads(text)


def edges_of(lows, highs):
    edges = {}
    for corner, value in lows.items():
        edges[(corner, None, "low")] = (value, value - 0.005)
    for corner, value in highs.items():
        edges[(corner, None, "high")] = (value, value + 0.005)
    return edges


@pytest.mark.parametrize("lows, highs", [
    ({"sf": 0.40, "fs": 0.30}, {"sf": 0.50, "fs": 0.60}),
    ({"sf": 0.30, "fs": 0.40}, {"sf": 0.60, "fs": 0.50}),
])
def test_margins_take_the_tightest_corner(lows, highs):
    edges = edges_of(lows, highs)
    below, above = stability.margins(edges, ["sf", "fs"], 0.45)
    assert below == pytest.approx(0.05 / 0.45)
    assert above == pytest.approx(0.05 / 0.45)
    low, high = stability.binding(edges, ["sf", "fs"])
    assert lows[low] == 0.40 and highs[high] == 0.50


def test_margins_without_a_window():
    edges = edges_of({"sf": 0.4}, {"sf": 0.5})
    edges[("sf", None, "low")] = (None, 0.45)
    assert stability.margins(edges, ["sf"], 0.45) == (None, None)


def test_sigma_margin():
    mean, spread, sigmas = stability.sigma_margin(0.5, [0.38, 0.40, 0.42], "low")
    assert mean == pytest.approx(0.40)
    assert spread == pytest.approx(0.02)
    assert sigmas == pytest.approx(5.0)
    _, _, sigmas = stability.sigma_margin(0.5, [0.58, 0.60, 0.62], "high")
    assert sigmas == pytest.approx(5.0)
    with pytest.raises(sizing.SizingError, match="two samples"):
        stability.sigma_margin(0.5, [0.4], "low")


class StandIn:
    """A searcher whose pass rule is a window per corner, with no simulation."""

    def __init__(self, windows):
        self.windows = windows
        self.calls = 0

    def test(self, requests):
        self.calls += 1
        return [self.windows[corner][0] <= width <= self.windows[corner][1] for corner, width, _ in requests]


def test_search_finds_both_edges_on_the_grid():
    searcher = StandIn({"tt": (0.352, 0.771), "sf": (0.2, 0.5)})
    searches = [(corner, None, side) for corner in ("tt", "sf") for side in ("low", "high")]
    edges = stability.search_edges(searcher, searches, 0.45, 0.15, 2.0)
    assert edges[("tt", None, "low")] == (0.355, 0.35)
    assert edges[("tt", None, "high")] == (0.77, 0.775)
    assert edges[("sf", None, "low")] == (0.2, 0.195)
    assert edges[("sf", None, "high")] == (0.5, 0.505)
    assert searcher.calls <= 2 + math.ceil(math.log2((2.0 - 0.15) / 0.005))


def test_search_reports_a_failing_centre_and_a_passing_end():
    searcher = StandIn({"tt": (0.5, 0.9), "ss": (0.1, 0.6)})
    searches = [("tt", None, "low"), ("ss", None, "low"), ("ss", None, "high")]
    edges = stability.search_edges(searcher, searches, 0.45, 0.15, 2.0)
    assert edges[("tt", None, "low")] == (None, 0.45)
    assert edges[("ss", None, "low")] == (0.15, None)
    assert edges[("ss", None, "high")] == (0.6, 0.605)


def test_runs_shorter_than_the_limit_are_refused(exported_netlist_path, tmp_path):
    code = stability.main(["--netlist", str(exported_netlist_path), "--corners", "tt", "--until", "3", "--limit", "3", "--out", str(tmp_path)])
    assert code == 1


def test_missing_netlist_fails(tmp_path):
    assert stability.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1


def test_recovery_time_at_a_finer_step(exported_netlist_path, tmp_path):
    # One state at tt read from a run at the bench's 10 ps step and at 1 ps
    text, held = stability.deck((3,), 0, sizing.load_lines({"shared": 10, "inner": 3}, ""), 5)
    fine = text.replace(" 0 10p\n", " 0 1p\n")
    assert fine != text
    found = []
    for name, body in (("coarse", text), ("fine", fine)):
        deck = tmp_path / f"{name}.sp"
        deck.write_text(body)
        print(f"running stage 3 wrong at tt with the {name} step")
        spice.run(deck, "typ", [exported_netlist_path], tmp_path / name, waves=stability.WAVES)
        found.append(stability.judge(held, VDD)({}, spice.read_waves(tmp_path / name)))
    print(f"recovery {found[0][0] * 1e12:.1f} ps at 10 ps, {found[1][0] * 1e12:.1f} ps at 1 ps")
    assert found[0][1] == found[1][1]
    assert found[0][0] == pytest.approx(found[1][0], abs=5e-12)


def test_mismatch_draws_match_the_kit_sigma(tmp_path):
    # 40 diode-connected CCE nmos at 1 uA: the spread of their gate voltage is
    # the threshold sigma that the kit gives, 3.9 mV um / sqrt(W L)
    count, width, length = 40, 0.45, 0.20
    lines = ["* CCE nmos threshold spread"]
    for index in range(count):
        lines.append(f"I{index} 0 g{index} 1u")
        lines.append(f"XM{index} g{index} g{index} 0 0 sg13_lv_nmos w={width}u l={length}u ng=1 m=1")
    lines.append(".tran 1n 2n")
    lines += [f".meas tran v{index} find v(g{index}) at=1n" for index in range(count)]
    deck = tmp_path / "spread.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    found = {}
    for seed in (1001, 1002):
        print(f"drawing {count} devices with seed {seed}")
        values = spice.run(deck, "typ", [], tmp_path / f"seed{seed}", [f"v{index}" for index in range(count)], seed=seed, mismatch=True)
        found[seed] = [values[f"v{index}"] for index in range(count)]
    expected = 0.0039 / math.sqrt(width * length)
    for seed, volts in found.items():
        spread = statistics.stdev(volts)
        print(f"seed {seed}: sigma {spread * 1e3:.1f} mV against {expected * 1e3:.1f} mV from the kit's parameters")
        assert 0.7 * expected < spread < 1.4 * expected
    assert found[1001] != found[1002]
    nominal = spice.run(deck, "typ", [], tmp_path / "nominal", ["v0"])
    assert statistics.fmean(found[1001]) == pytest.approx(nominal["v0"], abs=3 * expected)


# Window verdict

def window_edges(centre, lows, highs):
    """Edges whose lowest and highest passing widths sit at given shares of the centre."""
    return edges_of({corner: round(centre * (1 - share), 6) for corner, share in lows.items()},
                    {corner: round(centre * (1 + share), 6) for corner, share in highs.items()})


@pytest.mark.parametrize("centre, lows, highs", [
    (0.7, {"tt": 0.05, "sf": 0.30}, {"tt": 0.30, "sf": 0.30}),
    (0.2, {"tt": 0.30, "sf": 0.30}, {"tt": 0.30, "sf": 0.05}),
], ids=["below", "above"])
def test_margin_of_five_percent_passes(centre, lows, highs):
    # 0.7 - 0.665 and 0.21 - 0.2 come out a few ulp under 5 % in floating point
    edges = window_edges(centre, lows, highs)
    below, above = stability.margins(edges, ["tt", "sf"], centre)
    print(f"margins {below!r} below and {above!r} above")
    assert min(below, above) < 0.05
    lines, failures = stability.window_verdict(edges, ["tt", "sf"], centre)
    print("\n".join(lines))
    assert failures == []


@pytest.mark.parametrize("centre, lows, highs, expected", [
    (0.7, {"tt": 0.0499, "sf": 0.30}, {"tt": 0.30, "sf": 0.30}, "margin below 4.99% at tt, under 5%"),
    (0.2, {"tt": 0.30, "sf": 0.30}, {"tt": 0.30, "sf": 0.0499}, "margin above 4.99% at sf, under 5%"),
], ids=["below", "above"])
def test_margin_of_4_99_percent_fails(centre, lows, highs, expected):
    lines, failures = stability.window_verdict(window_edges(centre, lows, highs), ["tt", "sf"], centre)
    print("\n".join(lines + failures))
    assert failures == [expected]


@pytest.mark.parametrize("lows, highs, expected", [
    ({"tt": 0.0499, "fs": 0.0500}, {"tt": 0.20, "fs": 0.06}, ["margin below 4.99% at tt, under 5%"]),
    ({"tt": 0.0500, "fs": 0.0499}, {"tt": 0.06, "fs": 0.20}, ["margin below 4.99% at fs, under 5%"]),
    ({"tt": 0.20, "fs": 0.06}, {"tt": 0.0499, "fs": 0.0500}, ["margin above 4.99% at tt, under 5%"]),
    ({"tt": 0.06, "fs": 0.20}, {"tt": 0.0500, "fs": 0.0499}, ["margin above 4.99% at fs, under 5%"]),
], ids=["below_tt", "below_fs", "above_tt", "above_fs"])
def test_margin_is_set_by_the_worst_corner(lows, highs, expected):
    lines, failures = stability.window_verdict(window_edges(0.7, lows, highs), ["tt", "fs"], 0.7)
    print("\n".join(lines + failures))
    assert failures == expected


def test_margin_short_on_both_sides_names_both():
    edges = window_edges(0.7, {"tt": 0.04}, {"tt": 0.03})
    _, failures = stability.window_verdict(edges, ["tt"], 0.7)
    assert failures == ["margin below 4.00% at tt, under 5%", "margin above 3.00% at tt, under 5%"]


def test_no_window_fails():
    edges = window_edges(0.7, {"tt": 0.1, "sf": 0.1}, {"tt": 0.1, "sf": 0.1})
    edges[("sf", None, "high")] = (None, 0.7)
    lines, failures = stability.window_verdict(edges, ["tt", "sf"], 0.7)
    assert failures == ["no window around 0.7 um at tt, sf"]


def test_cold_corner_that_fails_at_the_centre_fails():
    edges = window_edges(0.7, {"tt": 0.1, "cold": 0.1}, {"tt": 0.1, "cold": 0.1})
    assert stability.window_verdict(edges, ["tt", "cold"], 0.7)[1] == []
    edges[("cold", None, "low")] = (None, 0.7)
    lines, failures = stability.window_verdict(edges, ["tt", "cold"], 0.7)
    print("\n".join(lines))
    assert failures == ["0.7 um fails at tt and -40 C"]
    assert "Margin at tt and -40 C: 0.7 um fails" in lines


def test_cold_corner_is_not_part_of_the_window():
    # A narrow cold window that holds the centre is reported, not judged on the 5 %
    edges = window_edges(0.7, {"tt": 0.1, "cold": 0.01}, {"tt": 0.1, "cold": 0.01})
    lines, failures = stability.window_verdict(edges, ["tt", "cold"], 0.7)
    assert failures == []
    assert "Margin at tt and -40 C: 1.00% below and 1.00% above" in lines


def test_window_with_a_missing_edge_fails():
    edges = window_edges(0.7, {"tt": 0.1, "cold": 0.1}, {"tt": 0.1})
    with pytest.raises(sizing.SizingError, match="no window edge at cold high"):
        stability.window_verdict(edges, ["tt", "cold"], 0.7)
    with pytest.raises(sizing.SizingError, match="at least one of tt, ss, sf, fs"):
        stability.window_verdict(edges, ["cold"], 0.7)


@pytest.mark.parametrize("failing, expected", [
    ({"low": 0, "high": 0}, []),
    ({"low": 2, "high": 0}, ["the centre fails in 2 of 16 mismatch samples at tt (lower edge)"]),
    ({"low": 0, "high": 1}, ["the centre fails in 1 of 16 mismatch samples at sf (upper edge)"]),
    ({"low": 2, "high": 1}, ["the centre fails in 2 of 16 mismatch samples at tt (lower edge)",
                             "the centre fails in 1 of 16 mismatch samples at sf (upper edge)"]),
])
def test_mismatch_sample_that_fails_at_the_centre_fails(failing, expected):
    assert stability.mismatch_verdict(failing, 16, "tt", "sf") == expected


# Exit status of the sweep

class Windows:
    """A stand-in for the searcher: each corner, and each mismatch sample, passes inside its own window."""

    def __init__(self, windows, samples=None):
        self.windows = windows
        self.samples = samples or {}
        self.runs = 0
        self.batches = 0

    def test(self, requests):
        self.batches += 1
        self.runs += len(requests)
        found = []
        for corner, width, seed in requests:
            low, high = self.samples.get((corner, seed), self.windows[corner])
            found.append(low <= width <= high)
        return found


def sweep(monkeypatch, tmp_path, netlist, searcher, corners, mismatch=0):
    monkeypatch.setattr(stability, "Searcher", lambda *args: searcher)
    argv = ["--netlist", str(netlist), "--corners", corners, "--sweep", "cce_p", "--range", "0.5,3.0", "--out", str(tmp_path)]
    if mismatch:
        argv += ["--mismatch", str(mismatch)]
    print(f"stability sweep at {corners} with {mismatch} mismatch samples")
    return stability.main(argv)


def around(centre, below, above):
    return (centre * (1 - below), centre * (1 + above))


@pytest.fixture
def centre(exported_netlist):
    return sizing.group_width(exported_netlist, "cce_p")


def test_sweep_with_room_everywhere_passes(monkeypatch, tmp_path, exported_netlist_path, centre, capsys):
    windows = {corner: around(centre, 0.2, 0.2) for corner in ("tt", "sf", "cold")}
    status = sweep(monkeypatch, tmp_path, exported_netlist_path, Windows(windows), "tt,sf,cold", mismatch=3)
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    assert "Failures: none" in out


def test_sweep_with_a_failing_cold_corner_fails(monkeypatch, tmp_path, exported_netlist_path, centre, capsys):
    windows = {"tt": around(centre, 0.2, 0.2), "sf": around(centre, 0.2, 0.2), "cold": (centre * 1.02, centre * 1.3)}
    status = sweep(monkeypatch, tmp_path, exported_netlist_path, Windows(windows), "tt,sf,cold")
    out = capsys.readouterr().out
    print(out)
    assert status == 1
    assert f"Failures: {centre:g} um fails at tt and -40 C" in out


def test_sweep_with_a_short_margin_fails(monkeypatch, tmp_path, exported_netlist_path, centre, capsys):
    windows = {"tt": around(centre, 0.048, 0.3), "sf": around(centre, 0.3, 0.044)}
    status = sweep(monkeypatch, tmp_path, exported_netlist_path, Windows(windows), "tt,sf")
    out = capsys.readouterr().out
    print(out)
    assert status == 1
    # The search snaps the edges to the 5 nm grid, so the margins come out under 4.8 and 4.4 %
    assert re.search(r"Failures: margin below 4\.\d\d% at tt, under 5%; margin above [34]\.\d\d% at sf, under 5%", out)


def test_sweep_with_a_failing_mismatch_sample_fails(monkeypatch, tmp_path, exported_netlist_path, centre, capsys):
    # Seed 1002 moves the lower edge at tt above the centre; the other two samples pass
    windows = {"tt": around(centre, 0.1, 0.3), "sf": around(centre, 0.3, 0.1)}
    samples = {("tt", 1002): (centre * 1.01, centre * 1.3)}
    status = sweep(monkeypatch, tmp_path, exported_netlist_path, Windows(windows, samples), "tt,sf", mismatch=3)
    out = capsys.readouterr().out
    print(out)
    assert status == 1
    assert "Failures: the centre fails in 1 of 3 mismatch samples at tt (lower edge)" in out
    assert (tmp_path / "report.md").read_text().splitlines()[-1].startswith("Failures: the centre fails in 1 of 3")


def test_sweep_with_too_few_mismatch_edges_fails(monkeypatch, tmp_path, exported_netlist_path, centre, capsys):
    windows = {"tt": around(centre, 0.1, 0.3), "sf": around(centre, 0.3, 0.1)}
    samples = {("tt", 1001): (0.1, 5.0), ("tt", 1002): (0.1, 5.0)}
    status = sweep(monkeypatch, tmp_path, exported_netlist_path, Windows(windows, samples), "tt,sf", mismatch=2)
    out = capsys.readouterr().out
    print(out)
    assert status == 1
    assert "lower edge at tt found in 0 of 2 mismatch samples, too few for a sigma" in out


def test_sweep_without_a_window_corner_is_refused(monkeypatch, tmp_path, exported_netlist_path, capsys):
    status = sweep(monkeypatch, tmp_path, exported_netlist_path, Windows({}), "cold")
    assert status == 1
    assert "needs at least one of tt, ss, sf, fs" in capsys.readouterr().err
