"""Folding tests"""

import pytest

from exvalo.layout.fold import FoldError, finger_widths
from exvalo.layout.geometry import nm
from exvalo.layout.template import widest_finger

STEP = 0.005


@pytest.mark.parametrize("kind", ["n", "p"])
def test_band_width_splits_one_step_over(kind, template_values):
    widest = widest_finger(template_values, kind)

    # fold one step under, on and over the band
    under = finger_widths(round(widest - STEP, 6), widest)
    exact = finger_widths(widest, widest)
    over = finger_widths(round(widest + STEP, 6), widest)

    # check the finger counts
    assert len(under) == 1
    assert len(exact) == 1
    assert len(over) == 2
    assert all(width <= widest for width in over)


@pytest.mark.parametrize("total, widest, least_count", [
    (0.74, 0.74, 1),
    (1.12, 0.74, 1),
    (2.005, 0.74, 1),
    (2.38, 1.19, 1),
    (3.57, 1.19, 1),
    (1.0, 0.74, 4),
    (0.995, 0.74, 3),
])
def test_total_width_is_kept(total, widest, least_count):
    widths = finger_widths(total, widest, least_count)

    # sum in whole nanometres
    assert sum(nm(width) for width in widths) == nm(total)

    # check grid, band and near-equal share
    assert all(nm(width) % nm(STEP) == 0 for width in widths)
    assert all(width <= widest for width in widths)
    assert len(widths) >= least_count
    assert max(nm(width) for width in widths) - min(nm(width) for width in widths) <= nm(STEP)


def test_uneven_total_gives_the_extra_steps_to_the_first_fingers():
    # 2.005 um is 401 steps: three fingers of 134, 134 and 133 steps
    assert finger_widths(2.005, 0.74) == [0.67, 0.67, 0.665]


def test_width_off_grid_fails():
    with pytest.raises(FoldError, match="off the 0.005 um grid"):
        finger_widths(0.742, 0.74)


def test_too_narrow_finger_fails():
    # split 0.2 um over two fingers of 0.1 um, under the 0.15 um least
    with pytest.raises(FoldError, match="under 0.15 um"):
        finger_widths(0.2, 0.74, least_count=2)
