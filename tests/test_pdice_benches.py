# P-DICE bench figures against a second simulation

import shutil
from pathlib import Path

import numpy as np
import pytest

from conftest import load_bench
from weft import sizing, spice, xschem

ROOT = Path(__file__).parent.parent
SCHEMATIC = ROOT / "cells/weft_pdice_lat_1/weft_pdice_lat_1.sch"
VDD = 1.2


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed")
    return xschem.export(SCHEMATIC, tmp_path_factory.mktemp("netlist"))


def fine(text):
    """The same deck with a 2 ps maximum step, five times finer than the benches."""
    assert " 0 10p\n" in text
    return text.replace(" 0 10p\n", " 0 2p\n")


def run(tmp_path, name, text, netlists, corner="typ", waves=()):
    deck = tmp_path / f"{name}.sp"
    deck.write_text(text)
    print(f"running {name} at {corner}")
    return spice.run(deck, corner, netlists, tmp_path / name, waves=waves)


def crossing(time, wave, level, after, rising):
    """First time after a point where a wave crosses a level in one sense, by linear interpolation."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        low, high = wave[index - 1], wave[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return time[index - 1] + (level - low) / (high - low) * (time[index] - time[index - 1])
    raise AssertionError("no crossing")


def test_write_time_from_waveforms(netlist, tmp_path):
    write = load_bench("write")
    text, expected = write.deck(0)
    values = run(tmp_path, "coarse", text, [netlist])
    written, time_ps, _ = write.judge(values, expected, VDD)
    assert written

    # Read the last crossing of the storage nodes from a 2 ps run
    nodes = [node for node in expected if node != "Q"]
    waves = ["v(D)"] + [f"v(xdut.{node})" for node in nodes]
    run(tmp_path, "fine", fine(text), [netlist], waves=waves)
    columns = spice.read_waves(tmp_path / "fine")
    time = np.array(columns["time"])
    start = crossing(time, columns["v(D)"], VDD / 2, 1.4e-9, rising=False)
    last = max(crossing(time, columns[f"v(xdut.{node})"], VDD / 2, 1.4e-9, rising=expected[node] == 1) for node in nodes)
    print(f"write time {time_ps:.1f} ps from .meas at 10 ps, {(last - start) * 1e12:.1f} ps from waveforms at 2 ps")
    assert (last - start) * 1e12 == pytest.approx(time_ps, rel=0.05)


def small_signal_ff(netlist, folder, pin, others):
    """The small-signal capacitance of one pin integrated over its swing, the other pins held."""
    steps = 24
    sources = {"D": "Vd", "CK": "Vck"}
    jobs = []
    for index in range(steps + 1):
        bias = VDD * index / steps
        lines = [f"* {pin} pin small-signal capacitance at {bias:.3f} V", "Vvdd VDD 0 {vdd}", "Vvss VSS 0 0"]
        for name, level in others.items():
            lines.append(f"{sources[name]} {name} 0 {level}")
        lines += [
            f"{sources[pin]} {pin} 0 DC {bias:.4f} AC 1",
            "Xdut Q D CK VDD VSS weft_pdice_lat_1",
            ".tran 1n 2n",
            ".control",
            "ac lin 1 1meg 1meg",
            f"let cap = -imag(i({sources[pin].lower()}))/(2*pi*1e6)",
            "print cap",
            ".endc",
        ]
        jobs.append(sizing.Job(f"ac {pin} {bias:.3f} V", "\n".join(lines) + "\n.end\n", "typ", [netlist], ["cap"]))
    caps = [values["cap"] for values in sizing.run_jobs(jobs, folder, 2)]
    return np.trapezoid(caps, dx=VDD / steps) / VDD * 1e15


def test_d_pin_against_small_signal(netlist, tmp_path):
    write = load_bench("write")
    text, _ = write.deck(1)
    values = run(tmp_path, "write", text, [netlist])
    charge_ff = abs(values["q_d"]) / VDD * 1e15

    # Integrate the small-signal capacitance of D over its swing, the latch in hold
    small_ff = small_signal_ff(netlist, tmp_path / "ac", "D", {"CK": 0})
    print(f"D pin {charge_ff:.2f} fF from the charge over an edge, {small_ff:.2f} fF from the small-signal capacitance over the swing")
    assert small_ff == pytest.approx(charge_ff, rel=0.05)


def test_ck_pin_against_small_signal(netlist, tmp_path):
    function = load_bench("function")
    values = run(tmp_path, "transparent", function.transparent_deck(), [netlist])
    charge_ff = function.figures(values, VDD)["ck_pin_ff"]

    # D is low while CK rises in the function bench
    small_ff = small_signal_ff(netlist, tmp_path / "ac", "CK", {"D": 0})
    print(f"CK pin {charge_ff:.2f} fF from the charge over an edge, {small_ff:.2f} fF from the small-signal capacitance over the swing")
    assert small_ff == pytest.approx(charge_ff, rel=0.05)


def test_d_to_q_from_waveforms(netlist, tmp_path):
    function = load_bench("function")
    text = function.transparent_deck()
    values = run(tmp_path, "coarse", text, [netlist])
    # Both edges of Q under CK high come before 5 ns
    short = fine(text).replace(".tran 1p 15n 0 2p", ".tran 1p 5n 0 2p")
    short = "\n".join(line for line in short.split("\n") if not line.startswith(".meas"))
    run(tmp_path, "fine", short, [netlist], waves=["v(D)", "v(Q)"])
    columns = spice.read_waves(tmp_path / "fine")
    time = np.array(columns["time"])
    d_rise = crossing(time, columns["v(D)"], VDD / 2, 0, rising=True)
    q_rise = crossing(time, columns["v(Q)"], VDD / 2, 0, rising=True)
    d_fall = crossing(time, columns["v(D)"], VDD / 2, 0, rising=False)
    q_fall = crossing(time, columns["v(Q)"], VDD / 2, 0, rising=False)
    reported = function.figures(values, VDD)
    assert (q_rise - d_rise) * 1e12 == pytest.approx(reported["d_to_q_rise_ps"], rel=0.05)
    assert (q_fall - d_fall) * 1e12 == pytest.approx(reported["d_to_q_fall_ps"], rel=0.05)


def test_ck_to_q_from_waveforms(netlist, tmp_path):
    function = load_bench("function")
    text = function.transparent_deck()
    values = run(tmp_path, "coarse", text, [netlist])

    # CK opens at 10 ns with D low, and Q falls
    deck = "\n".join(line for line in fine(text).split("\n") if not line.startswith(".meas"))
    run(tmp_path, "fine", deck, [netlist], waves=["v(CK)", "v(Q)"])
    columns = spice.read_waves(tmp_path / "fine")
    time = np.array(columns["time"])
    ck_rise = crossing(time, columns["v(CK)"], VDD / 2, 9e-9, rising=True)
    q_fall = crossing(time, columns["v(Q)"], VDD / 2, ck_rise, rising=False)
    reported = function.figures(values, VDD)["ck_to_q_ps"]
    print(f"CK to Q {reported:.1f} ps from .meas at 10 ps, {(q_fall - ck_rise) * 1e12:.1f} ps from waveforms at 2 ps")
    assert (q_fall - ck_rise) * 1e12 == pytest.approx(reported, rel=0.05)


# The CCE sizes of the first layout (0.41/0.13 and 0.15/0.13 um) left {N1, N2}
# blocked at sf, so they give the blocked case
FIRST_CCE = ({"cce_p": 0.41, "cce_n": 0.15}, {"cce_p": 0.13, "cce_n": 0.13})


@pytest.mark.parametrize("corner, first, outcome", [("sf", True, "blocked"), ("typ", False, "recovered")])
def test_contention_outcome_at_a_fine_step(netlist, tmp_path, corner, first, outcome):
    contention = load_bench("contention")
    pair = ("N1", "N2")
    text, held, held_q = contention.deck(pair, 0, 150, until_s=contention.READ_S)
    if first:
        resized = tmp_path / "first.spice"
        resized.write_text(sizing.resize(netlist.read_text(), FIRST_CCE[0], lengths=FIRST_CCE[1]))
        netlist = resized
    vdd = spice.CORNERS[corner].vdd
    required = ["end_q", "hit_n1", "hit_n2"]
    jobs = [sizing.Job(f"{name} {corner}", deck, corner, [netlist], required) for name, deck in (("coarse", text), ("fine", fine(text)))]
    print(f"running {pair} at {corner} with 10 ps and 2 ps steps")
    found = [contention.judge(values, pair, held, held_q, vdd, "run")[0] for values in sizing.run_jobs(jobs, tmp_path, 2)]
    assert found == [outcome, outcome]


@pytest.mark.parametrize("scale, written", [(0.75, True), (0.69, False)])
def test_write_margin_at_a_fine_step(netlist, tmp_path, scale, written):
    # The write bench with the schematic loads gives a least scale of 72 % at tt
    write = load_bench("write")
    text = netlist.read_text()
    drawn = {group: sizing.group_width(text, group) for group in write.STRONG}
    resized = tmp_path / "scaled.spice"
    resized.write_text(sizing.resize(text, write.scaled(drawn, scale)))
    loads = sizing.load_lines({"shared": sizing.SHARED_LOAD_FF, "inner": sizing.INNER_LOAD_FF}, text)
    decks = [write.deck(new_d, loads) for new_d in (1, 0)]
    jobs = [sizing.Job(f"write at {scale:.0%}", fine(deck), "typ", [resized], ["t_d"]) for deck, _ in decks]
    print(f"writing both values at {scale:.0%} with a 2 ps step")
    results = sizing.run_jobs(jobs, tmp_path, 2)
    found = [write.judge(values, expected, VDD)[0] for values, (_, expected) in zip(results, decks)]
    assert all(found) == written


def test_keeper_loss_time_at_a_fine_step(netlist, tmp_path):
    # Without the keeper X crosses VDD/2 after about 0.8 us at sf with D = 1, with the bench's stated loads
    function = load_bench("function")
    blocked = tmp_path / "blocked.spice"
    source = netlist.read_text()
    blocked.write_text(function.hold_open(source, keeper=False))
    loads = sizing.load_lines({"shared": sizing.SHARED_LOAD_FF, "inner": sizing.INNER_LOAD_FF}, source)
    text, _ = function.keeper_deck(0, loads)
    short = text.replace(" 1.0m 0 10n\n", " 2u 0 10n\n").replace("at=1.0m", "at=2u").replace("to=1.0m", "to=2u")
    assert short != text
    coarse = run(tmp_path, "coarse", short, [blocked], "sf")
    finer = run(tmp_path, "fine", short.replace(" 2u 0 10n\n", " 2u 0 2n\n"), [blocked], "sf")
    print(f"X crosses VDD/2 at {coarse['x_half'] * 1e6:.3f} us with a 10 ns step and {finer['x_half'] * 1e6:.3f} us with 2 ns")
    assert coarse["x_half"] == pytest.approx(finer["x_half"], rel=0.05)


def test_keeper_check_that_cannot_fail_is_named():
    function = load_bench("function")
    held = {("ss", 0, True): True, ("ss", 0, False): True,
            ("ss", 1, True): True, ("ss", 1, False): False,
            ("sf", 0, True): False, ("sf", 0, False): True}
    assert function.cannot_fail(held) == [("ss", 0)]
    del held[("sf", 0, False)]
    with pytest.raises(sizing.SizingError):
        function.cannot_fail(held)
