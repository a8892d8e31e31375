"""Router tests"""

import os
import random
import subprocess
import sys

import pytest

from exvalo.layout import clearance, magic, route
from exvalo.layout.cell import rails
from exvalo.layout.geometry import Rules, Shape, box, distance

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
    left = box("metal1", 0.16, 1.42, 0.32, 1.58, "A")
    right = box("metal1", 1.60, 1.42, 1.76, 1.58, "A")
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


# The tests below hold the router's quick paths to the plain computations
# they replace, on random shapes, because a layout must not move when the
# router gets faster.

def random_shape(chance, layer="metal1", net="A", span=10, size=8):
    """Return a shape with random corners on a small grid, possibly flat."""
    x1, y1 = chance.randint(0, span), chance.randint(0, span)
    return Shape(layer, x1, y1, x1 + chance.randint(0, size), y1 + chance.randint(0, size), net)


def test_covered_agrees_with_plain_cutting():
    chance = random.Random(1)

    # cover gaps between shapes, flat ones too, in every order
    print("covering 20000 random gaps", flush=True)
    for _ in range(20000):
        a, b = random_shape(chance), random_shape(chance)
        area = clearance.gap(a, b) if not a.touches(b) else (2, 2, 2 + chance.randint(0, 3), 2 + chance.randint(0, 3))
        shapes = [random_shape(chance) for _ in range(chance.randint(0, 4))]
        expected = clearance.cut_away(area, shapes)
        assert clearance.covered(area, shapes) is expected, (area, shapes)
        assert clearance.covered(area, shapes[::-1]) is expected, (area, shapes)


def test_too_close_agrees_with_distance_and_required(template_values):
    rules = Rules(template_values["rules"])
    chance = random.Random(2)

    # draw pairs around the spacings and the wide Metal1 width
    print("comparing 20000 random pairs", flush=True)
    sizes = [0, 1, 160, 200, 300, 301, 400, 1200]
    for _ in range(20000):
        layer = chance.choice(sorted(rules.space))
        a, b = (Shape(layer, x, y, x + chance.choice(sizes), y + chance.choice(sizes), chance.choice("AB"))
                for x, y in ((chance.randint(0, 2000), chance.randint(0, 2000)) for _ in range(2)))
        assert rules.too_close(a, b) is (distance(a, b) < rules.required(a, b) - 1e-6), (a, b)
        assert rules.conflict(a, b) is (a.touches(b) and not (a.net == b.net and a.net)
                                        or not a.touches(b) and distance(a, b) < rules.required(a, b) - 1e-6)


def test_gather_finds_every_shape_within_reach():
    chance = random.Random(3)
    print("gathering from 200 random indexes", flush=True)
    for _ in range(200):
        bins = clearance.Bins()
        shapes = [random_shape(chance, net=chance.choice("AB"), span=4000, size=900) for _ in range(40)]
        for shape in shapes:
            bins.add("metal1", shape)

        # compare with every shape closer than reach in x and y
        probe = random_shape(chance, span=4000, size=300)
        reach = chance.choice([0, 180, 220, 400])
        within = [s for s in shapes if s.x1 < probe.x2 + reach and s.x2 > probe.x1 - reach
                  and s.y1 < probe.y2 + reach and s.y2 > probe.y1 - reach]
        assert sorted(map(id, bins.gather("metal1", probe, reach))) == sorted(map(id, within))


def test_route_error_keeps_its_nets_through_pickle():
    # parts of a large cell are routed in a process pool, which pickles errors
    import pickle
    error = route.RouteError(["not_X", "X"], "after 1 pass")
    again = pickle.loads(pickle.dumps(error))
    assert again.nets == ["X", "not_X"]
    assert str(again) == str(error) == "unrouted nets: X, not_X (after 1 pass)"


def test_xor2_builds_under_other_hash_seeds_give_identical_tcl(tmp_path, work_tree):
    """The XOR routes on Metal2 after several passes of negotiation, which must not depend on set order."""
    netlist_path = work_tree / "cells" / "exvalo_xor2_1" / "exvalo_xor2_1.spice"
    scripts = []
    for seed in ("3", "4"):
        path = tmp_path / f"seed{seed}.tcl"
        environment = dict(os.environ, PYTHONHASHSEED=seed, PYTHONPATH=str(work_tree))
        print(f"laying out exvalo_xor2_1 with hash seed {seed}", flush=True)
        subprocess.run([sys.executable, "-c", BUILD_SCRIPT, str(netlist_path), str(path)],
                       cwd=work_tree, env=environment, check=True, capture_output=True)
        scripts.append(path.read_bytes())
    assert scripts[0] == scripts[1]
    assert b"paint metal2" in scripts[0]

    # the router puts some gate contacts in the pMOS band's free room, above the band's bottom edge
    lines = scripts[0].decode().splitlines()
    contacts = [lines[index - 1].split()[2:6] for index, line in enumerate(lines) if line == "paint polycont"]
    bottoms = [float(values[1].removesuffix("um")) for values in contacts]
    assert any(bottom > 1.69 for bottom in bottoms), bottoms
