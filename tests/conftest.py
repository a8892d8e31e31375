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
