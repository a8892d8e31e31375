"""Table check between index points"""

import csv
import dataclasses
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import LIMITS, default_cells, run_corners
from . import tables as measured
from .deck import Run
from .liberty import LibertyError, NS, read as read_liberty, subgroups
from .plan import PlanError, make_cell, read_corners
from .run import say

# the specification's limit: within 5 % or 2 ps of ngspice
SHARE = 0.05
FLOOR = 2e-12

# pending rows of a cell and corner that miss the limit between points
PENDING_PREFIX = "release1:midpoints:"

# Liberty tables of a timing group, by figure and output edge
TABLES = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
          ("slew", "rise"): "rise_transition", ("slew", "fall"): "fall_transition"}

# where a point lies between the index points
PLACES = {(True, False): "between slews", (False, True): "between loads", (True, True): "centre"}


class MidpointError(PlanError):
    """A Liberty file, netlist or pending list that the check cannot use."""


@dataclass(frozen=True)
class Point:
    """One figure of one arc at one point between index points, simulated and read from the table."""
    cell: str
    corner: str
    pin: str
    output: str
    edge: str
    figure: str
    slew: float
    load: float
    place: str
    simulated: float
    table: float
    side: str

    @property
    def error(self):
        """Return the table's value less ngspice's, in s; below zero the table is optimistic."""
        return self.table - self.simulated

    @property
    def allowance(self):
        """Return the largest error that the limit allows here, in s."""
        return max(SHARE * abs(self.simulated), FLOOR)

    @property
    def share(self):
        """Return the error as a share of the allowance."""
        return abs(self.error) / self.allowance

    @property
    def passed(self):
        """Return whether the error lies within the allowance."""
        return abs(self.error) <= self.allowance

    def text(self):
        """Describe the point in one line."""
        return (f"{self.cell} at {self.corner}, {self.pin} to {self.output} {self.edge} {self.figure}, "
                f"slew {self.slew:.6g} ns, load {self.load * 1000:.6g} fF ({self.place}, side state {self.side}): "
                f"ngspice {self.simulated * 1e12:.2f} ps, table {self.table * 1e12:.2f} ps, "
                f"{self.error * 1e12:+.2f} ps ({100 * self.error / self.simulated:+.1f} %)")


# Liberty tables

def numbers(text, where):
    """Return the numbers of one Liberty list, or fail naming where."""
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise MidpointError(f"{where}: cannot read the numbers {text!r}") from None


def read_tables(path, name):
    """Return a cell's common index and its delay and slew tables.

    The index is (slews in ns, loads in pF). The tables are keyed by
    (pin, output, edge, figure) and hold rows by slew, in s. Every table
    must have the same index and a full set of values.
    """
    path = Path(path)
    if not path.is_file():
        raise MidpointError(f"Liberty file missing: {path}")
    try:
        library = read_liberty(path.read_text())
    except LibertyError as error:
        raise MidpointError(f"{path}: {error}") from None
    cells = subgroups(library, "cell", name)
    if len(cells) != 1:
        raise MidpointError(f"{path}: {len(cells)} cell groups named {name}")

    index, found = None, {}
    for pin_group in subgroups(cells[0], "pin"):
        for timing in subgroups(pin_group, "timing"):
            related = timing["simple"].get("related_pin")
            for (figure, edge), kind in TABLES.items():
                where = f"{path}: pin {pin_group['name']} related_pin {related} {kind}"
                groups = subgroups(timing, kind)
                if len(groups) != 1:
                    raise MidpointError(f"{where}: {len(groups)} tables")
                attributes = groups[0]["complex"]
                try:
                    slews = numbers(attributes["index_1"][0][0], where)
                    loads = numbers(attributes["index_2"][0][0], where)
                    rows = [numbers(row, where) for row in attributes["values"][0]]
                except (KeyError, IndexError):
                    raise MidpointError(f"{where}: no index_1, index_2 or values") from None
                if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
                    raise MidpointError(f"{where}: values are not {len(slews)} by {len(loads)}")
                if index is None:
                    index = (slews, loads)
                elif index != (slews, loads):
                    raise MidpointError(f"{where}: index differs from the cell's other tables")
                found[related, pin_group["name"], edge, figure] = [[value / NS for value in row] for row in rows]
    if not found:
        raise MidpointError(f"{path}: {name} has no timing tables")
    for values in index:
        if len(values) < 2 or any(second <= first for first, second in zip(values, values[1:])):
            raise MidpointError(f"{path}: {name}'s index {values} does not rise through two points or more")
    return index, found


def bilinear(slews, loads, rows, slew, load):
    """Read a table at a point as static timing does, linear in each index between its two points."""
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise MidpointError(f"slew {slew} ns, load {load} pF lies outside the table")
    s = min(max(index for index in range(len(slews) - 1) if slews[index] <= slew), len(slews) - 2)
    l = min(max(index for index in range(len(loads) - 1) if loads[index] <= load), len(loads) - 2)
    across = (slew - slews[s]) / (slews[s + 1] - slews[s])
    down = (load - loads[l]) / (loads[l + 1] - loads[l])
    return ((1 - across) * (1 - down) * rows[s][l] + across * (1 - down) * rows[s + 1][l]
            + (1 - across) * down * rows[s][l + 1] + across * down * rows[s + 1][l + 1])


# Points and runs

def refined(values):
    """Return an index with the midpoint of every two adjacent points put between them."""
    result = []
    for first, second in zip(values, values[1:]):
        result += [first, round((first + second) / 2, 9)]
    return result + [values[-1]]


def midpoints(slews, loads):
    """Return the positions in the refined index that lie between index points, with their place.

    A position is (slew position, load position, place); odd positions are
    midpoints, and a position with both even is an index point, left out.
    """
    return [(s, l, PLACES[s % 2 == 1, l % 2 == 1])
            for s in range(2 * len(slews) - 1) for l in range(2 * len(loads) - 1)
            if s % 2 == 1 or l % 2 == 1]


def planner(cell):
    """List the runs of a refined cell: every leakage state, then each arc event at each midpoint.

    The leakage states are needed because each transient's figures are
    read with its start and end states.
    """
    runs = [Run(index + 1, "leakage", state=state) for index, state in enumerate(cell.states())]
    positions = midpoints(cell.slews[::2], cell.loads[::2])
    for event in cell.arc_events():
        for slew, load, _ in positions:
            runs.append(Run(len(runs) + 1, "transient", event=event, slew=slew, load=load))
    return runs


def judge(cell, corner, runs, values, found):
    """Compare the slowest side state at every midpoint with the table read there.

    The slowest side state is taken for each figure apart, as the
    characteriser takes it: the greatest delay and the greatest slew.
    """
    figures, _ = measured.figures_of(cell, corner, runs, values)
    slews, loads = cell.slews[::2], cell.loads[::2]
    points = []
    for (pin, output, edge, figure), rows in found.items():
        for s, l, place in midpoints(slews, loads):
            candidates = [(result[figure][output], run.event) for run, result in figures.items()
                          if run.event.pin == pin and (run.slew, run.load) == (s, l)
                          and (output, edge) in run.event.outputs]
            if not candidates:
                raise MidpointError(f"{cell.name} at {corner.name}: no run gives {output} {edge} from {pin} "
                                    f"at slew {cell.slews[s]:g} ns, load {cell.loads[l]:g} pF")
            simulated, event = measured.slowest(candidates)
            points.append(Point(cell.name, corner.name, pin, output, edge, figure, cell.slews[s], cell.loads[l],
                                place, simulated, bilinear(slews, loads, rows, cell.slews[s], cell.loads[l]),
                                event.side_text()))
    return points


def worst(points):
    """Return the point whose error takes the largest share of its allowance; ties keep the first."""
    if not points:
        raise ValueError("no point to choose from")
    chosen = points[0]
    for point in points[1:]:
        if point.share > chosen.share:
            chosen = point
    return chosen


# Pending list

def listed_misses(path):
    """Return the cells and corners, as CELL/CORNER, that the pending list names as missing between points."""
    path = Path(path)
    if not path.is_file():
        raise MidpointError(f"pending list missing: {path}")
    listed = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(PENDING_PREFIX):
            key = words[0][len(PENDING_PREFIX):]
            cell, _, corner = key.partition("/")
            if not cell or not corner or "/" in corner or len(words) < 2:
                raise MidpointError(f"{path}: pending row {words[0]} names no cell and corner with a reason")
            listed.add(key)
    return listed


def listing_problems(points, listed, judged):
    """Return what disagrees between the misses and the pending list.

    judged holds the CELL/CORNER keys that this run checked; a listed row
    of another cell or corner is left alone.
    """
    missed = {f"{point.cell}/{point.corner}" for point in points if not point.passed}
    problems = [f"{key} misses the limit between index points and has no row {PENDING_PREFIX}{key} in "
                f"signoff/pending" for key in sorted(missed - listed)]
    problems += [f"{key} holds the limit at every midpoint; remove row {PENDING_PREFIX}{key} from signoff/pending"
                 for key in sorted((listed & judged) - missed)]
    return problems


# Report

def write_points(points, path):
    """Write every point to a CSV file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "corner", "pin", "output", "edge", "figure", "slew_ns", "load_pf", "place",
                         "side_state", "ngspice_ps", "table_ps", "error_ps", "allowance_ps", "passed"])
        for point in points:
            writer.writerow([point.cell, point.corner, point.pin, point.output, point.edge, point.figure,
                             f"{point.slew:.6g}", f"{point.load:.6g}", point.place, point.side,
                             f"{point.simulated * 1e12:.3f}", f"{point.table * 1e12:.3f}",
                             f"{point.error * 1e12:.3f}", f"{point.allowance * 1e12:.3f}",
                             "yes" if point.passed else "no"])
    return path


def summary(points):
    """Return one line per cell, corner and figure: points, misses and the worst point."""
    lines = []
    keys = []
    for point in points:
        key = (point.cell, point.corner, point.figure)
        if key not in keys:
            keys.append(key)
    for cell, corner, figure in keys:
        chosen = [point for point in points if (point.cell, point.corner, point.figure) == (cell, corner, figure)]
        misses = sum(1 for point in chosen if not point.passed)
        furthest = worst(chosen)
        lines.append(f"{cell} at {corner}, {figure}: {len(chosen)} points, {misses} past the limit; worst "
                     f"{furthest.share:.2f} of the allowance: {furthest.text()}")
    return lines


# Command

def check(names=None, corner_names=("typ", "slow"), lib="lib", build="build", root=".", folder="cells",
          pending="signoff/pending", echo=say):
    """Simulate every arc of the cells between index points and compare it with their Liberty tables.

    Returns the points and the problems with the pending list. The
    netlists are the extracted ones that exvalo char left in
    build/extracted.
    """
    started = time.monotonic()
    build, lib = Path(build), Path(lib)
    names = list(names or default_cells(root))
    if not names:
        raise MidpointError("no cell to check")
    corners = read_corners(Path(root) / LIMITS, corner_names)
    listed = listed_misses(pending)

    # one refined cell per cell and corner, from its Liberty index
    by_corner = {}
    for corner in corners:
        by_corner[corner.name] = []
        for name in names:
            netlist = build / "extracted" / f"{name}.spice"
            if not netlist.is_file():
                raise MidpointError(f"{name}: {netlist} is missing; run exvalo char first")
            (slews, loads), found = read_tables(lib / corner.name / f"{name}.lib", name)
            cell = make_cell(name, netlist, Path(folder) / name / f"{name}.spice", None, root=root)
            cell = dataclasses.replace(cell, slews=tuple(refined(slews)), loads=tuple(refined(loads)), nominal=(0, 0))
            by_corner[corner.name].append((cell, found))
            echo(f"exvalo midpoints: {name} at {corner.name}: {len(slews)} by {len(loads)} index, "
                 f"{sum(1 for run in planner(cell) if run.kind == 'transient')} transients")

    # simulate the corners in parallel, one ngspice process each
    def simulate(corner):
        cells = [cell for cell, _ in by_corner[corner.name]]
        results, _ = run_corners(cells, [corner], build / "midpoints", echo=echo, planner=planner,
                                 label="exvalo midpoints")
        plans, values = results[corner.name]
        return [point for cell, found in by_corner[corner.name]
                for point in judge(cell, corner, plans[cell.name], values[cell.name], found)]

    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        points = [point for found in pool.map(simulate, corners) for point in found]

    judged = {f"{name}/{corner.name}" for name in names for corner in corners}
    echo(f"exvalo midpoints: {len(names)} cells at {len(corners)} corners in {time.monotonic() - started:.1f} s")
    return points, listing_problems(points, listed, judged)
