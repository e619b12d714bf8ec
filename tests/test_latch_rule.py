# Pass rule of the latch searches on the extracted P-DICE latch

from pathlib import Path

import pytest

from weft import sizing
from weft.characterise import cell as cellmod
from weft.characterise import latch

ROOT = Path(__file__).resolve().parents[1]
GRID = [0.0186, 0.51636, 2.5074]
LOAD = 0.001
VDD = 1.2


@pytest.fixture(scope="module")
def pdice():
    return cellmod.read(ROOT / "cells/weft_pdice_lat_1/weft_pdice_lat_1.toml")


def nominal(pdice, netlist, folder, key):
    runs = latch.nominal_runs(pdice, GRID, GRID, LOAD, VDD)
    jobs = [sizing.Job(run.label, run.deck, "typ", [netlist], run.required) for run in runs]
    return latch.nominal_delays(runs, sizing.run_jobs(jobs, folder, 2))[key]


def limit(pdice, netlist, folder, search, reference):
    tally = {"seconds": 0.0, "simulated_ns": 0.0, "runs": 0, "trials": 0}
    key = (search.kind, search.edge, search.data_slew if search.kind == "setup" else search.clock_slew)
    latch.run_searches(pdice, "typ", [search], GRID, GRID, LOAD, {key: reference}, netlist, folder, 2, 100, tally)
    return search.result


def both_rules(pdice, netlist, folder, search, value, reference):
    """The outcome of one trial by the rule and by the output alone."""
    entry = latch.trial(pdice, search, value, GRID, GRID)
    run = latch.trial_runs(pdice, [entry], LOAD, VDD)[0]
    values = sizing.run_jobs([sizing.Job(run.label, run.deck, "typ", [netlist], run.required)], folder, 1)[0]
    copy = run.meta["copies"][0]
    effect = values.get(f"effect_{copy['index']}")
    output_alone = effect is not None and effect - values[f"cause_{copy['index']}"] <= (1 + latch.PUSHOUT) * reference
    return latch.judge(copy, values, reference, VDD), output_alone


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_setup_100_ps_early_fails_the_rule_and_would_pass_on_the_output(pdice, extracted_pdice, tmp_path, edge):
    reference = nominal(pdice, extracted_pdice, tmp_path / "nominal", ("setup", edge, 0))
    found = limit(pdice, extracted_pdice, tmp_path / "search", latch.Search("setup", edge, 0, 0), reference)
    early = both_rules(pdice, extracted_pdice, tmp_path / "early", latch.Search("setup", edge, 0, 0), found - 100, reference)
    at = both_rules(pdice, extracted_pdice, tmp_path / "at", latch.Search("setup", edge, 0, 0), found, reference)
    print(f"setup of D {edge}: {found} ps; 100 ps early the rule gives {early[0]} and the output alone {early[1]}")
    assert at == (True, True)
    assert early == (False, True)


def test_pulse_100_ps_short_fails_the_rule_and_would_pass_on_the_output(pdice, extracted_pdice, tmp_path):
    search = latch.Search("width", "fall", 0, 0, floor=32)
    reference = nominal(pdice, extracted_pdice, tmp_path / "nominal", ("width", "fall", 0))
    found = limit(pdice, extracted_pdice, tmp_path / "search", search, reference)
    short = both_rules(pdice, extracted_pdice, tmp_path / "short", latch.Search("width", "fall", 0, 0), found - 100, reference)
    print(f"pulse width with D low: {found} ps; 100 ps short the rule gives {short[0]} and the output alone {short[1]}")
    assert short == (False, True)


def test_searches_past_their_cap_stop_before_running(pdice, tmp_path):
    search = latch.Search("setup", "rise", 0, 0)
    tally = {"seconds": 0.0, "simulated_ns": 0.0, "runs": 0, "trials": 0}
    with pytest.raises(cellmod.CharacteriseError, match="more than the cap of 1 trials"):
        latch.run_searches(pdice, "typ", [search], GRID, GRID, LOAD, {}, tmp_path / "none.spice", tmp_path, 1, 1, tally)
    assert tally["runs"] == 1 and not list(tmp_path.glob("worker*"))


def test_trials_of_one_stored_value_share_a_run(pdice):
    entries = [latch.trial(pdice, latch.Search("width", edge, 0, 0), 400, GRID, GRID) for edge in ("rise", "fall", "rise")]
    entries += [latch.trial(pdice, latch.Search("setup", "rise", 0, 0), value, GRID, GRID) for value in range(9)]
    runs = latch.trial_runs(pdice, entries, LOAD, VDD)
    print([len(run.meta["copies"]) for run in runs])
    assert [len(run.meta["copies"]) for run in runs] == [2, 1, 8, 1]
    assert ".ic v(x0.n1)=" in runs[0].deck and ".ic" not in runs[2].deck
    spread = latch.trial_runs(pdice, entries, LOAD, VDD, workers=3)
    assert [len(run.meta["copies"]) for run in spread] == [1, 1, 1, 3, 3, 3]


def test_a_trial_gives_the_same_figures_alone_and_in_a_run_with_others(pdice, extracted_pdice, tmp_path):
    entries = [latch.trial(pdice, latch.Search("setup", "rise", data, clock), value, GRID, GRID)
               for data, clock, value in ((0, 0, 150), (1, 2, -250), (2, 1, 480))]
    alone = []
    for index, entry in enumerate(entries):
        run = latch.trial_runs(pdice, [entry], LOAD, VDD)[0]
        job = sizing.Job(run.label, run.deck, "typ", [extracted_pdice], run.required)
        alone.append(sizing.run_jobs([job], tmp_path / f"alone{index}", 1)[0])
    run = latch.trial_runs(pdice, entries[::-1], LOAD, VDD)[0]
    together = sizing.run_jobs([sizing.Job(run.label, run.deck, "typ", [extracted_pdice], run.required)], tmp_path / "run", 1)[0]
    for index, values in enumerate(alone):
        for name, value in values.items():
            assert together[name[:-1] + str(2 - index)] == value, name
