# Keeper against the C-element of weft_pdice_lat_1

import re
from pathlib import Path

import pytest

from weft import sizing, spice

ROOT = Path(__file__).parent.parent
DECK = ROOT / "benches/keeper_fight.sp"
FIGURES = [f"x_{side}{count}" for side in ("up", "down") for count in (2, 3, 4)]


def deck_sizes():
    line = next(line for line in DECK.read_text().split("\n") if line.startswith(".param"))
    return {name: float(value) for name, value in re.findall(r"(\w+)=([\d.]+)u", line)}


def test_deck_has_the_sizes_of_the_schematic(exported_netlist):
    groups = sizing.device_groups(exported_netlist)
    widths = sizing.widths(exported_netlist)
    members = {group: [name for name, found in groups.items() if found == group] for group in set(groups.values())}
    drawn = {"wpe": "celement_p", "wne": "celement_n", "wpk": "keeper_p", "wnk": "keeper_n"}
    sizes = deck_sizes()
    print(f"deck sizes {sizes}")
    assert set(sizes) == set(drawn)
    for parameter, group in drawn.items():
        assert {widths[name] for name in members[group]} == {sizes[parameter]}, group
    # The deck's stacks are as long as the schematic's
    assert len(members["celement_p"]) == len(members["celement_n"]) == 6
    assert len(members["keeper_p"]) == len(members["keeper_n"]) == 4


@pytest.mark.parametrize("corner", ["typ", "slow", "sf", "fs"])
def test_drawn_keeper_loses_to_the_c_element(tmp_path, corner):
    values = spice.run(DECK, corner, [], tmp_path, FIGURES)
    vdd = spice.CORNERS[corner].vdd
    print(corner, " ".join(f"{name} {values[name]:.3f} V" for name in FIGURES))
    assert values["x_up4"] > vdd / 2
    assert values["x_down4"] < vdd / 2


def test_two_device_keeper_wins_at_typ(tmp_path):
    # The reason for four devices: two hold X against the C-element
    values = spice.run(DECK, "typ", [], tmp_path, FIGURES)
    assert values["x_up2"] < 1.2 / 2


def test_fight_from_an_operating_point(tmp_path):
    # A second simulation of the settled fight, by .op instead of the transient
    coarse = spice.run(DECK, "fs", [], tmp_path / "tran", ["x_up4", "x_down4"])
    text = DECK.read_text().replace("\n.end\n", "\n.control\nop\nlet x_up4_op = v(up4)\nlet x_down4_op = v(dn4)\nprint x_up4_op x_down4_op\n.endc\n.end\n")
    deck = tmp_path / "op.sp"
    deck.write_text(text)
    found = spice.run(deck, "fs", [], tmp_path / "op", ["x_up4_op", "x_down4_op"])
    print(f"X {coarse['x_up4']:.4f} and {coarse['x_down4']:.4f} V from the transient, {found['x_up4_op']:.4f} and {found['x_down4_op']:.4f} V at the operating point")
    assert found["x_up4_op"] == pytest.approx(coarse["x_up4"], abs=0.01)
    assert found["x_down4_op"] == pytest.approx(coarse["x_down4"], abs=0.01)
