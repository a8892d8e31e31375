"""Router tests"""

import os
import subprocess
import sys

import pytest

from exvalo.layout import magic, route
from exvalo.layout.cell import rails
from exvalo.layout.geometry import box

# build one cell in a fresh interpreter and write its script
BUILD_SCRIPT = """
import sys
from exvalo.layout import cell, magic, template
layout = cell.build(sys.argv[1], template.load())
magic.write_tcl(layout, sys.argv[2])
"""


def test_two_builds_give_identical_tcl(tmp_path, make_layout):
    first, second = tmp_path / "first.tcl", tmp_path / "second.tcl"

    # build twice in this interpreter
    magic.write_tcl(make_layout("nand2"), first)
    magic.write_tcl(make_layout("nand2"), second)
    assert first.read_bytes() == second.read_bytes()


def test_builds_under_other_hash_seeds_give_identical_tcl(tmp_path, make_layout, netlists, work_tree):
    """Set order of strings changes with PYTHONHASHSEED; the script must not."""
    here = tmp_path / "here.tcl"
    magic.write_tcl(make_layout("nand2"), here)

    # build in two interpreters with fixed, different seeds
    root = str(work_tree)
    for seed in ("1", "2"):
        path = tmp_path / f"seed{seed}.tcl"
        environment = dict(os.environ, PYTHONHASHSEED=seed, PYTHONPATH=root)
        subprocess.run([sys.executable, "-c", BUILD_SCRIPT, str(netlists["nand2"]), str(path)],
                       cwd=root, env=environment, check=True)
        assert path.read_bytes() == here.read_bytes(), f"seed {seed}"


def walled_case(template_values, walled=True):
    """Return a cell whose net A has one terminal on each side, with or without a wall of net B.

    The wall covers every Metal1 lane and the poly gap lane between the two
    terminals, so that only Metal2 can join them.
    """
    width = 1.92
    lanes = [0.24, 0.96, 1.68]
    left = box("metal1", 0.16, 1.30, 0.32, 1.46, "A")
    right = box("metal1", 1.60, 1.30, 1.76, 1.46, "A")
    fixed = rails(template_values, width) + [left, right]
    terminals = [route.Terminal("A", [left]), route.Terminal("A", [right])]

    # add the wall
    if walled:
        wall = box("metal1", 0.88, 0.30, 1.04, 3.06, "B")
        fixed += [wall, box("poly", 0.895, 0.30, 1.025, 3.06, "B")]
        terminals.append(route.Terminal("B", [wall]))
    return width, lanes, fixed, terminals


def test_open_case_routes_on_metal1(template_values):
    width, lanes, fixed, terminals = walled_case(template_values, walled=False)
    routed = route.route(template_values, width, lanes, fixed, terminals, [],
                         allow_metal2=False, iterations=2)
    assert routed.shapes
    assert all(shape.layer == "metal1" for shape in routed.shapes)


def test_blocked_net_raises_route_error(template_values):
    width, lanes, fixed, terminals = walled_case(template_values)

    # route on Metal1 alone
    with pytest.raises(route.RouteError) as caught:
        route.route(template_values, width, lanes, fixed, terminals, [], allow_metal2=False, iterations=2)

    # check that A and only A is named
    assert caught.value.nets == ["A"]
    assert "unrouted nets: A" in str(caught.value)


def test_blocked_net_routes_over_metal2(template_values):
    width, lanes, fixed, terminals = walled_case(template_values)
    routed = route.route(template_values, width, lanes, fixed, terminals, [], iterations=2)

    # check that A crossed on Metal2
    assert any(shape.layer == "metal2" and shape.net == "A" for shape in routed.shapes)
