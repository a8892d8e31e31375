"""Free track count tests"""

import copy

import pytest

from exvalo.layout import template, tracks
from exvalo.layout.cell import CellLayout, rails
from exvalo.layout.geometry import box


@pytest.fixture(scope="module")
def values():
    return template.load()


def bare(values, width=0.96, extra=()):
    """Make a cell of rails and optional extra shapes."""
    return CellLayout("bare", width, values["row"]["height"], rails(values, width) + list(extra), [])


def test_rails_alone_leave_five_tracks(values):
    # count the trial rails
    assert tracks.free_tracks(bare(values), values) == [5, 5]


def test_narrow_rails_free_two_more(values):
    # count 0.30 um rails, which M1.e no longer widens
    narrow = copy.deepcopy(values)
    narrow["rails"]["width"] = 0.30
    assert tracks.free_tracks(bare(narrow), narrow) == [7, 7]


def test_shape_blocks_only_its_column(values):
    # block the 1.26 track in the first column
    wire = box("metal1", 0.1, 1.18, 0.3, 1.34, "n1")
    assert tracks.free_tracks(bare(values, extra=[wire]), values) == [4, 5]


def test_shape_just_outside_spacing_blocks_nothing(values):
    # place a shape exactly M1.b below the 0.84 track, then one grid step nearer
    clear = box("metal1", 0.1, 0.40, 0.3, 0.58, "n1")
    assert tracks.free_tracks(bare(values, extra=[clear]), values) == [5, 5]
    near = box("metal1", 0.1, 0.40, 0.3, 0.585, "n1")
    assert tracks.free_tracks(bare(values, extra=[near]), values) == [4, 5]
