"""Shared test fixtures"""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Put the work tree first on the import path, so that a bare pytest run
# tests this tree and not an installed copy.
sys.path.insert(0, str(ROOT))

# The kit must be named by the environment, as in CI. Tests that need
# PDK_ROOT unset remove it themselves.
if not os.environ.get("PDK_ROOT"):
    raise RuntimeError("PDK_ROOT is not set; the tests need the kit's rule table and Magic technology")

from exvalo.layout import cell, template  # noqa: E402

# netlists of the cells under test
NETLISTS = {
    "exvalo_inv_1": ROOT / "cells" / "exvalo_inv_1" / "exvalo_inv_1.spice",
    "exvalo_tap": ROOT / "cells" / "exvalo_tap" / "exvalo_tap.spice",
    "nand2": ROOT / "tests" / "cases" / "nand2" / "nand2.spice",
}
TAPS = ("exvalo_tap",)


def build_cell(name, values):
    """Lay out one test cell, the tap through build_tap."""
    if name in TAPS:
        return cell.build_tap(NETLISTS[name], values)
    return cell.build(NETLISTS[name], values)


@pytest.fixture(scope="session")
def work_tree():
    """Return the work tree's root folder."""
    return ROOT


@pytest.fixture(scope="session")
def netlists():
    """Return the test cells' netlist paths by cell name."""
    return dict(NETLISTS)


@pytest.fixture(scope="session")
def template_values():
    """Return the shipped template with the kit rules, read once."""
    return template.load()


@pytest.fixture(scope="session")
def layouts(template_values):
    """Return every test cell's layout, built once; tests must not change them."""
    return {name: build_cell(name, template_values) for name in NETLISTS}


@pytest.fixture(scope="session")
def make_layout(template_values):
    """Return a function that builds a fresh layout that a test may change."""
    return lambda name: build_cell(name, template_values)


def made_up_values(cell, at, runs, figures):
    """Return made-up measures of runs of a cell, as ngspice would print them.

    figures maps an event to its delay and slew in s and its input
    capacitance in F. Every output ends on its rail and every rising
    output's load takes a full swing's charge.
    """
    from exvalo.char import deck

    values = {}
    for run in runs:
        prefix = run.prefix
        if run.kind == "leakage":
            values[f"{prefix}_leak"] = -2e-11
            values[f"{prefix}_power"] = -2.4e-11
            continue

        # set settled outputs, then delay, slew and load charge
        event = run.event
        final = cell.outputs_at(event.side + ((event.pin, event.edge == "rise"),))
        for output in cell.outputs:
            values[f"{prefix}_v_{deck.node(output)}"] = at.vdd if final[output] else 0.0
        delay, slew, capacitance = figures(event)
        for output, edge in event.outputs:
            out = deck.node(output)
            values[f"{prefix}_d_{out}"] = delay
            values[f"{prefix}_a_{out}"] = 1e-10
            values[f"{prefix}_b_{out}"] = 1e-10 + slew
            if edge == "rise":
                values[f"{prefix}_l_{out}"] = cell.loads[run.load] * 1e-12 * at.vdd

        # set supply and input charge
        values[f"{prefix}_q"] = -5e-15
        values[f"{prefix}_qin"] = capacitance * at.vdd * (1 if event.edge == "rise" else -1)
    return values
