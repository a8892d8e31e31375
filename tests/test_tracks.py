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


def test_full_adder_placement_keeps_three_tracks_with_either_rail_width(capsys):
    from exvalo import cli

    # Hand count over a middle column: of the seven tracks between the rails,
    # 0.42, 2.52 and 2.94 lie within M1.b of the contact straps (0.40 to 0.56
    # and 2.65 to 2.81 um contacts) and 0.84 within M1.b of a Metal2 column's
    # raised nMOS landing (0.40 to 0.715 um), which leaves 1.26, 1.68, 2.10.
    print("counting free tracks over exvalo_fa_1 with 0.44 and 0.30 um rails", flush=True)
    counts = {}
    for rails_width in ("0.44", "0.30"):
        assert cli.main(["tracks", "exvalo_fa_1", "--rails", rails_width]) == 0
        line = capsys.readouterr().out.strip().splitlines()[-1]
        assert line.startswith("free tracks per column: ")
        counts[rails_width] = [int(word) for word in line.split(":")[1].split()]
    assert counts["0.44"] == counts["0.30"]
    assert counts["0.44"][len(counts["0.44"]) // 2] == 3
    assert max(counts["0.44"]) == 3


def test_track_count_of_a_missing_netlist_fails(capsys, tmp_path):
    from exvalo import cli

    assert cli.main(["tracks", "exvalo_fa_1", "--folder", str(tmp_path)]) == 1
    assert "exvalo_fa_1" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["0", "-0.3", "wide"])
def test_track_count_refuses_a_garbled_rail_width(text):
    from exvalo import cli

    with pytest.raises(SystemExit) as stop:
        cli.main(["tracks", "exvalo_fa_1", "--rails", text])
    assert stop.value.code == 2


def test_track_count_refuses_rails_just_past_the_lowest_lane(capsys):
    from exvalo import cli

    # The lowest lane, 0.48 um, keeps M1.b (0.18) from a rail up to 0.44 um
    # wide; 0.45 um leaves 0.175 and the template check refuses it.
    print("counting free tracks over exvalo_inv_1 with 0.44 and 0.45 um rails", flush=True)
    assert cli.main(["tracks", "exvalo_inv_1", "--rails", "0.44"]) == 0
    capsys.readouterr()
    assert cli.main(["tracks", "exvalo_inv_1", "--rails", "0.45"]) == 1
    error = capsys.readouterr().err
    assert "lowest lane is closer than M1.b to VSS" in error
