"""Placement ranking: forced crossings and pin alignment"""

import pytest

from exvalo.layout.fold import Finger
from exvalo.layout.place import Column, Pitches, aligned_pins, forced_crossings, strap_net


def slots(nets):
    """Make one row's slots from the net at each junction, all contacted."""
    return [("contact", net, net) if net else ("none", None, None) for net in nets]


def columns(gates):
    return [Column(gate) for gate in gates]


def test_walls_in_the_same_order_do_not_cross():
    top = slots(["a", "b", None])
    bottom = slots(["a", "b", None])
    assert forced_crossings(columns(["g", "h"]), [0, 1], top, bottom) == 0


@pytest.mark.parametrize("top_order, bottom_order", [(["a", "b"], ["b", "a"]), (["b", "a"], ["a", "b"])])
def test_walls_in_swapped_order_cross_once(top_order, bottom_order):
    top = slots(top_order + [None])
    bottom = slots(bottom_order + [None])
    assert forced_crossings(columns(["g", "h"]), [0, 1], top, bottom) == 1


def test_net_on_both_sides_of_a_wall_crosses_it():
    # wall w in the middle, net c at the top left and the bottom right
    top = slots(["c", "w", None])
    bottom = slots([None, "w", "c"])
    assert forced_crossings(columns(["g", "h"]), [0, 1], top, bottom) == 1


def test_gate_column_that_the_wall_passes_reaches_either_side():
    # wall w runs from the top left of column 0 to the bottom right of it,
    # so net g's column can be met on the side of g's contact either way
    for top_nets, bottom_nets in ((["w", "g"], [None, "w"]), (["g", "w"], ["w", None])):
        count = forced_crossings(columns(["g"]), [0], slots(top_nets), slots(bottom_nets))
        assert count == 0, (top_nets, bottom_nets)


def test_supply_in_the_other_band_takes_crossing_room():
    assert strap_net("VDD", "n") != "VDD"
    assert strap_net("VSS", "p") != "VSS"
    assert strap_net("VDD", "p") == "VDD"
    assert strap_net("VSS", "n") == "VSS"
    assert strap_net("A", "n") == "A"


@pytest.mark.parametrize("offset, expected", [(0.025, 1), (0.03, 0)])
def test_pin_gate_within_reach_of_a_track_counts(offset, expected, template_values):
    """An upright landing (0.21 wide) fits a gate pad (0.26 wide) within 0.025 of the track."""
    gate_x = [0.72 + offset]
    row_slots = {"p": [("none", None, None)] * 2, "n": [("none", None, None)] * 2}
    count = aligned_pins(columns(["A"]), gate_x, row_slots, Pitches(template_values), ["A"], template_values)
    assert count == expected


def test_strap_within_reach_of_a_track_counts(template_values):
    finger = Finger("M1", "n", "A", "Y", "VSS", 0.74, 0)
    pitches = Pitches(template_values)
    offset = pitches.contact_offset(0.74, "Y")
    column = Column("A", None, finger)
    row_slots = {"p": [("none", None, None)] * 2, "n": [("edge", None, "Y"), ("edge", "VSS", None)]}

    # strap of Y on the track at 0.72, then one step past reach
    assert aligned_pins([column], [0.72 + offset], row_slots, pitches, ["Y"], template_values) == 1
    assert aligned_pins([column], [0.72 + offset + 0.03], row_slots, pitches, ["Y"], template_values) == 0
