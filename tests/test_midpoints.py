"""Table check between index points"""

import dataclasses
import re
from pathlib import Path

import pytest

from conftest import made_up_values
from exvalo.char import liberty, midpoints, plan, run_corners, tables
from exvalo.char.midpoints import MidpointError, Point

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "exvalo.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"

# a two by two index around the nominal point, in ns and pF
SLEWS = (0.174, 0.3294)
LOADS = (0.001, 0.0234)


def corner(name):
    """Return one corner of the specification."""
    return plan.read_corners(LIMITS, [name])[0]


def extracted(name):
    """Return a cell's extracted netlist; fail, not skip, when the build lacks it."""
    path = EXTRACTED / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make char first, which extracts the laid-out cells")
    return path


def cell_on(name, netlist, slews, loads):
    """Describe a cell on a grid of the given points."""
    cell = plan.make_cell(name, netlist, ROOT / "cells" / name / f"{name}.spice", None, root=ROOT)
    return dataclasses.replace(cell, slews=tuple(slews), loads=tuple(loads), nominal=(0, 0))


def point(simulated, table, figure="delay"):
    """Return a point with the given ngspice and table values, in s."""
    return Point("exvalo_inv_1", "typ", "A", "Y", "rise", figure, 0.25, 0.012, "centre", simulated, table, "none")


# reading a table between points

def test_bilinear_at_a_centre_is_the_mean_of_four():
    rows = [[10.0, 30.0], [50.0, 110.0]]
    assert midpoints.bilinear(SLEWS, LOADS, rows, sum(SLEWS) / 2, sum(LOADS) / 2) == pytest.approx(50.0)


def test_bilinear_by_hand_off_centre():

    # read a quarter of the way along the slews and at the far load
    rows = [[10.0, 30.0], [50.0, 110.0]]
    slew = SLEWS[0] + 0.25 * (SLEWS[1] - SLEWS[0])
    hand = 0.75 * 30.0 + 0.25 * 110.0
    print(f"hand value {hand}")
    assert midpoints.bilinear(SLEWS, LOADS, rows, slew, LOADS[1]) == pytest.approx(hand)


def test_bilinear_picks_the_cell_of_a_wider_table():
    slews, loads = (0.1, 0.2, 0.4), (0.001, 0.002, 0.004)
    rows = [[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [7.0, 13.0, 25.0]]
    assert midpoints.bilinear(slews, loads, rows, 0.3, 0.003) == pytest.approx((5.0 + 9.0 + 13.0 + 25.0) / 4)
    assert midpoints.bilinear(slews, loads, rows, 0.4, 0.004) == pytest.approx(25.0)


@pytest.mark.parametrize("slew, load", [(0.17, 0.01), (0.33, 0.01), (0.2, 0.0009), (0.2, 0.0235)])
def test_bilinear_outside_the_table_fails(slew, load):
    with pytest.raises(MidpointError, match="outside the table"):
        midpoints.bilinear(SLEWS, LOADS, [[1.0, 2.0], [3.0, 4.0]], slew, load)


def test_midpoints_of_a_three_by_two_index():
    places = midpoints.midpoints((0.1, 0.2, 0.4), (0.001, 0.002))
    print(places)

    # find two centres, two between slews on each load, three between loads
    assert [place for *_, place in places].count("centre") == 2
    assert [place for *_, place in places].count("between slews") == 4
    assert [place for *_, place in places].count("between loads") == 3
    assert midpoints.refined((0.1, 0.2, 0.4)) == [0.1, 0.15, 0.2, 0.3, 0.4]


# the limit

@pytest.mark.parametrize("error, passed", [(4.99e-12, True), (5.01e-12, False), (-4.99e-12, True), (-5.01e-12, False)])
def test_share_limit_at_100_ps(error, passed):
    assert point(100e-12, 100e-12 + error).passed is passed


@pytest.mark.parametrize("error, passed", [(1.99e-12, True), (2.01e-12, False), (-1.99e-12, True), (-2.01e-12, False)])
def test_floor_limit_at_20_ps(error, passed):
    assert point(20e-12, 20e-12 + error).passed is passed


def test_error_sign_is_table_less_ngspice():
    optimistic = point(110e-12, 100e-12)
    assert optimistic.error == pytest.approx(-10e-12)
    assert "-10.00 ps (-9.1 %)" in optimistic.text()


@pytest.mark.parametrize("order", [1, -1], ids=["worse_last", "worse_first"])
def test_worst_takes_the_larger_share(order):
    candidates = [point(100e-12, 104e-12), point(20e-12, 22.5e-12)][::order]
    chosen = midpoints.worst(candidates)
    assert chosen.simulated == 20e-12, "a 4 ps error at 100 ps is a smaller share than 2.5 ps at 20 ps"


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        midpoints.worst([])


# side states

@pytest.mark.parametrize("slower", [False, True], ids=["B=0_slower", "B=1_slower"])
def test_judge_takes_the_greatest_delay_and_the_greatest_slew_apart(slower):
    typ = corner("typ")
    cell = cell_on("exvalo_xor2_1", ROOT / "cells" / "exvalo_xor2_1" / "exvalo_xor2_1.spice",
                   midpoints.refined(SLEWS), midpoints.refined(LOADS))
    print(f"xor2 pin A slower with B={int(slower)}, larger slew with B={int(not slower)}")

    # give the slower state the smaller slew
    def figures(event):
        if event.pin != "A":
            return 4e-11, 4e-11, 1.5e-15
        if dict(event.side)["B"] == slower:
            return 8e-11, 3e-11, 2e-15
        return 5e-11, 6e-11, 2e-15

    flat = {(pin, "X", edge, figure): [[1e-11, 1e-11], [1e-11, 1e-11]]
            for pin in ("A", "B") for edge in ("rise", "fall") for figure in ("delay", "slew")}
    runs = midpoints.planner(cell)
    points = midpoints.judge(cell, typ, runs, made_up_values(cell, typ, runs, figures), flat)
    chosen = [found for found in points if found.pin == "A"]
    assert len(chosen) == 2 * 2 * 5
    for found in chosen:
        if found.figure == "delay":
            assert found.simulated == 8e-11 and found.side == f"B={int(slower)}"
        else:
            assert found.simulated == pytest.approx(6e-11, rel=1e-9) and found.side == f"B={int(not slower)}"


# Liberty input

def write_liberty(folder, name, corner_name, cell, rows):
    """Write a one-cell Liberty file whose delay and slew tables all hold rows, in s."""
    at = corner(corner_name)
    arcs = []
    for output in cell.outputs:
        for pin in cell.inputs:
            sense = cell.sense(pin, output)
            if sense:
                grid = {(s, l): rows[s][l] for s in range(len(cell.slews)) for l in range(len(cell.loads))}
                arcs.append(tables.Arc(pin, output, sense, delay={"rise": grid, "fall": grid},
                                       slew={"rise": grid, "fall": grid}, energy={"rise": grid, "fall": grid}))
    capacitance = {pin: {"rise": 1e-15, "fall": 1e-15} for pin in cell.inputs}
    leakage = {state: 1e-11 for state in cell.states()}
    path = Path(folder) / corner_name / f"{name}.lib"
    return liberty.write_cell(tables.Tables(cell, at, arcs, capacitance, leakage), path, "exvalo test")


@pytest.fixture
def inverter_liberty(tmp_path):
    """Return a small Liberty file of exvalo_inv_1 at typ on the two by two index."""
    cell = cell_on("exvalo_inv_1", ROOT / "cells" / "exvalo_inv_1" / "exvalo_inv_1.spice", SLEWS, LOADS)
    return write_liberty(tmp_path, "exvalo_inv_1", "typ", cell, [[1e-11, 2e-11], [3e-11, 4e-11]])


def test_tables_read_back_as_written(inverter_liberty):
    (slews, loads), found = midpoints.read_tables(inverter_liberty, "exvalo_inv_1")
    assert (slews, loads) == (list(SLEWS), list(LOADS))
    assert sorted(found) == sorted(("A", "Y", edge, figure) for edge in ("rise", "fall")
                                   for figure in ("delay", "slew"))
    assert found["A", "Y", "rise", "delay"] == [[pytest.approx(1e-11), pytest.approx(2e-11)],
                                               [pytest.approx(3e-11), pytest.approx(4e-11)]]


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(MidpointError, match="Liberty file missing"):
        midpoints.read_tables(tmp_path / "typ" / "exvalo_inv_1.lib", "exvalo_inv_1")


@pytest.mark.parametrize("old, new, says", [
    ("rise_transition (", "rise_transition ((", "unexpected"),
    ('"0.01, 0.02", \\', '"0.01, 0.0x2", \\', "cannot read the numbers"),
    ('"0.01, 0.02", \\', '"0.01", \\', "values are not 2 by 2"),
    ('index_2 ("0.001, 0.0234");\n          values', 'index_2 ("0.001, 0.03");\n          values', "index differs"),
    ("cell_fall (", "cell_late (", "0 tables"),
])
def test_garbled_liberty_fails(inverter_liberty, old, new, says):
    text = inverter_liberty.read_text()
    assert old in text, old
    inverter_liberty.write_text(text.replace(old, new, 1))
    with pytest.raises(MidpointError, match=says):
        midpoints.read_tables(inverter_liberty, "exvalo_inv_1")


def test_truncated_liberty_fails(inverter_liberty):
    text = inverter_liberty.read_text()
    inverter_liberty.write_text(text[:len(text) // 2])
    with pytest.raises(MidpointError, match="ends inside a group"):
        midpoints.read_tables(inverter_liberty, "exvalo_inv_1")


def test_liberty_of_another_cell_fails(inverter_liberty):
    with pytest.raises(MidpointError, match="0 cell groups named exvalo_xor2_1"):
        midpoints.read_tables(inverter_liberty, "exvalo_xor2_1")


# pending list

def test_pending_rows_are_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("release1:cell:exvalo_fa_1      not laid out\n"
                    "release1:midpoints:exvalo_inv_1/typ   reads 14 % low at 12.2 fF\n")
    assert midpoints.listed_misses(path) == {"exvalo_inv_1/typ"}


@pytest.mark.parametrize("row", ["release1:midpoints:exvalo_inv_1 no corner",
                                 "release1:midpoints:exvalo_inv_1/typ",
                                 "release1:midpoints:/typ no cell"])
def test_garbled_pending_row_fails(tmp_path, row):
    path = tmp_path / "pending"
    path.write_text(row + "\n")
    with pytest.raises(MidpointError, match="names no cell and corner"):
        midpoints.listed_misses(path)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(MidpointError, match="pending list missing"):
        midpoints.listed_misses(tmp_path / "pending")


def test_unlisted_miss_and_stale_row_are_problems():
    miss = dataclasses.replace(point(100e-12, 90e-12), cell="exvalo_xor2_1")
    passing = point(100e-12, 101e-12)
    judged = {"exvalo_xor2_1/typ", "exvalo_inv_1/typ"}
    problems = midpoints.listing_problems([miss, passing], {"exvalo_inv_1/typ", "exvalo_and2_1/slow"}, judged)
    print(problems)
    assert len(problems) == 2
    assert "exvalo_xor2_1/typ misses" in problems[0] and "remove row release1:midpoints:exvalo_inv_1/typ" in problems[1]
    assert midpoints.listing_problems([miss, passing], {"exvalo_xor2_1/typ"}, judged) == []


# real runs

def test_missing_netlist_fails(tmp_path, inverter_liberty):
    pending = tmp_path / "pending"
    pending.write_text("")
    with pytest.raises(MidpointError, match="run exvalo char first"):
        midpoints.check(["exvalo_inv_1"], ["typ"], lib=inverter_liberty.parent.parent, build=tmp_path / "build",
                        root=ROOT, folder=ROOT / "cells", pending=pending)


def test_inverter_between_two_kit_loads_is_caught_and_matches_a_second_simulation(tmp_path):
    """Characterise exvalo_inv_1 at typ on a two by two grid, judge it between its points, and run the centre again.

    The loads are the kit's first two, 1 fF and 23.4 fF, whose straight
    line read the inverter's delay more than 10 % low.
    """
    typ = corner("typ")
    netlist = extracted("exvalo_inv_1")

    # characterise the two by two grid and write its Liberty
    cell = cell_on("exvalo_inv_1", netlist, SLEWS, LOADS)
    results, _ = run_corners([cell], [typ], tmp_path / "grid", echo=print)
    runs, values = results["typ"]
    built = tables.build(cell, typ, runs[cell.name], values[cell.name])
    liberty.write_cell(built, tmp_path / "lib" / "typ" / "exvalo_inv_1.lib", "exvalo test")

    # judge between the points
    pending = tmp_path / "pending"
    pending.write_text("")
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    (build / "extracted" / "exvalo_inv_1.spice").write_text(netlist.read_text())
    points, problems = midpoints.check(["exvalo_inv_1"], ["typ"], lib=tmp_path / "lib", build=build, root=ROOT,
                                       folder=ROOT / "cells", pending=pending, echo=print)
    for found in points:
        print(found.text())
    assert len(points) == 5 * 2 * 2
    centre = [found for found in points if found.place == "centre" and found.figure == "delay" and found.edge == "fall"]
    assert len(centre) == 1 and centre[0].error < -0.1 * centre[0].simulated, "the coarse grid reads low"
    assert problems and "exvalo_inv_1/typ misses" in problems[0]

    # simulate the centre again as a one-point grid of the characteriser
    again = cell_on("exvalo_inv_1", netlist, (centre[0].slew,), (centre[0].load,))
    results, _ = run_corners([again], [typ], tmp_path / "again", echo=print)
    runs, values = results["typ"]
    (arc,) = tables.build(again, typ, runs[again.name], values[again.name]).arcs
    second = arc.delay["fall"][0, 0]
    print(f"centre Y fall: midpoint run {centre[0].simulated * 1e12:.3f} ps, one-point run {second * 1e12:.3f} ps")
    assert centre[0].simulated == pytest.approx(second, rel=0.005)
    assert re.search(r"A to Y fall delay", centre[0].text())
