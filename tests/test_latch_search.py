# Constraint searches of the latch characteriser

import pytest

from weft.characterise import latch
from weft.characterise.cell import CharacteriseError


def settle(search, limit):
    """Run a search against a stand-in cell that passes from the limit up; returns its result and trial count."""
    trials = 0
    while search.result is None:
        values = search.trials()
        trials += len(values)
        search.feed({value: value >= limit for value in values})
        assert trials < 100
    return search.result, trials


def test_search_at_its_start_takes_both_ends_and_five_steps():
    search = latch.Search("setup", "rise", 0, 0)
    result, trials = settle(search, latch.START_PS["setup"] + 3)
    assert result == latch.START_PS["setup"] + 3
    assert trials == 7 and search.widenings == 0


@pytest.mark.parametrize("shift", [83, -83])
def test_limit_83_ps_from_the_point_before_is_found(shift):
    before = latch.Search("setup", "rise", 0, 0, result=150)
    search = latch.Search("setup", "rise", 0, 1, after=before)
    result, trials = settle(search, 150 + shift)
    print(f"limit {150 + shift} ps found as {result} ps in {trials} trials with {search.widenings} widenings")
    assert result == 150 + shift
    assert search.widenings == 2


@pytest.mark.parametrize("limit", [10_000, -10_000])
def test_no_end_within_the_widenings_fails(limit):
    search = latch.Search("hold", "fall", 0, 0)
    with pytest.raises(CharacteriseError, match=f"no {'passing' if limit > 0 else 'failing'} end within 6 widenings"):
        settle(search, limit)


def test_limit_just_within_the_last_widening_is_found():
    # Six widenings reach 32 * (2 ** 6 - 1) + 16 ps above the start
    reach = latch.BRACKET_PS * (2 ** latch.WIDENINGS - 1) + latch.BRACKET_PS // 2
    search = latch.Search("setup", "rise", 0, 0)
    assert settle(search, latch.START_PS["setup"] + reach)[0] == latch.START_PS["setup"] + reach
    search = latch.Search("setup", "rise", 0, 0)
    with pytest.raises(CharacteriseError):
        settle(search, latch.START_PS["setup"] + reach + 1)


def test_rule_that_is_not_monotonic_fails():
    search = latch.Search("setup", "rise", 0, 0)
    low, high = search.trials()
    with pytest.raises(CharacteriseError, match="not monotonic"):
        search.feed({low: True, high: False})


def test_pulse_search_starts_at_its_floor():
    search = latch.Search("width", "rise", 0, 2, floor=4179)
    assert search.trials() == [4179, 4179 + latch.BRACKET_PS]
    assert settle(search, 4179)[0] == 4179


def test_searches_follow_a_fixed_order_from_earlier_points_only():
    found = latch.searches([1, 2, 3], [1, 2, 3])
    assert len(found) == 2 * 9 + 2 * 9 + 2 * 3
    setups = {(search.edge, search.data_slew, search.clock_slew): search for search in found if search.kind == "setup"}
    assert setups[("rise", 0, 0)].after is None and not setups[("rise", 0, 0)].terms
    assert setups[("rise", 2, 0)].after is setups[("rise", 1, 0)]
    assert setups[("rise", 0, 2)].after is setups[("rise", 0, 1)]
    assert [sign for sign, _ in setups[("fall", 2, 1)].terms] == [1, 1, -1]
    holds = {(search.edge, search.data_slew, search.clock_slew): search for search in found if search.kind == "hold"}
    assert holds[("rise", 0, 0)].terms == ((-1, setups[("rise", 0, 0)]),)
    assert holds[("fall", 1, 0)].terms == ((1, holds[("fall", 0, 0)]), (-1, setups[("fall", 1, 0)]), (1, setups[("fall", 0, 0)]))
    assert [sign for sign, _ in holds[("rise", 2, 2)].terms] == [1, 1, -1]
    for index, search in enumerate(found):
        earlier = [search.after] if search.after is not None else [term for _, term in search.terms]
        assert all(found.index(term) < index for term in earlier)


def test_centres_from_earlier_results():
    row, column, first = (latch.Search("setup", "rise", 0, 0, result=value) for value in (360, -44, 166))
    search = latch.Search("setup", "rise", 1, 1, terms=((1, row), (1, column), (-1, first)))
    assert search.ready() and search.centre() == 150
    hold = latch.Search("hold", "rise", 0, 0, terms=((-1, first),))
    assert hold.centre() == -166
    waiting = latch.Search("hold", "rise", 0, 0, terms=((-1, latch.Search("setup", "rise", 0, 0)),))
    assert not waiting.ready()


def test_plan_holds_both_ends_the_steps_and_the_reserve():
    assert latch.plan_size(1) == 2 + 5 + latch.RESERVE
    assert latch.plan_size(42) == 42 * (7 + latch.RESERVE)
