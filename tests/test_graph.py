"""Routing graph and final check tests"""

import os
import shutil
import subprocess
import sys

import pytest

from exvalo import netlist as netlist_reader
from exvalo.layout import route
from exvalo.layout.cell import LayoutError, fix_min_area, merged_area, rails
from exvalo.layout.geometry import Shape, box, nm
from exvalo.layout.graph import METAL1, METAL2, POLY, Graph
from exvalo.layout.template import TemplateError

from conftest import ROOT

# a deliberate test bug in the graph, applied to a copy of the package
MISSING_CONFLICT_SET = ROOT / "tests" / "faults" / "graph_missing_conflict_set.patch"

# route the squeeze case in a fresh interpreter and report how it ended
SQUEEZE_SCRIPT = """
import sys
sys.path.insert(0, sys.argv[1])
from exvalo.layout import route, template
from test_graph import squeeze_case
values = template.load()
width, lanes, fixed, terminals = squeeze_case(values)
try:
    routed = route.route(values, width, lanes, fixed, terminals, [])
except route.GraphError as error:
    print(f"refused net {error.net} rule {error.rule}")
    sys.exit(3)
print("finished with", sorted({s.layer for s in routed.shapes}))
"""


def graph_with(template_values, fixed, width=2.4, lanes=(1.2,), nets=("A", "B")):
    """Build a graph and judge it beside fixed shapes."""
    graph = Graph(template_values, width, list(lanes))
    graph.judge(rails(template_values, width) + fixed, [], nets)
    return graph


def edge_between(graph, first, second, width=None):
    """Return the edge between two node keys, the one whose Metal1 is width nm wide if asked."""
    a, b = graph.node_number[first], graph.node_number[second]
    for edge, other, _ in graph.adjacency[a]:
        if other != b:
            continue
        metal = [s for s in graph.shapes[edge] if s.layer == "metal1"]
        if width is None or (metal and metal[0].width == width):
            return edge
    raise AssertionError(f"no edge between {first} and {second}")


def usable_by(graph, element, net):
    """Tell whether a net may use an element."""
    allowed = graph.allowed[element]
    return allowed is None or net in allowed


def lane(graph, y):
    """Return the index of the lane at y um."""
    return graph.ys.index(nm(y))


def column(graph, x):
    """Return the index of the x lane at x um."""
    return graph.xs.index(nm(x))


# legality beside fixed shapes, a case at each limit and 0.005 um past it

@pytest.mark.parametrize("layer, layer_number, width, space, name", [
    ("metal1", METAL1, "M1_a", "M1_b", "M1.b"), ("metal2", METAL2, "Mn_a", "Mn_b", "M2.b")])
@pytest.mark.parametrize("offset, usable", [(0.0, True), (-0.005, False)])
def test_edge_at_spacing_from_a_fixed_shape(layer, layer_number, width, space, name, offset, usable,
                                            template_values):
    rules = template_values["rules"]

    # a vertical edge at x = 1.2, on a block track, between the lanes at 0.82 and 1.16
    wall_x = 1.2 + rules[width] / 2 + rules[space] + offset
    wall = box(layer, wall_x, 0.6, wall_x + 0.3, 1.6, "B")
    print(f"{layer} wall {rules[space] + offset:.3f} um from the edge, {name} is {rules[space]}", flush=True)
    graph = graph_with(template_values, [wall])
    edge = edge_between(graph, (layer_number, column(graph, 1.2), lane(graph, 0.82)),
                        (layer_number, column(graph, 1.2), lane(graph, 1.16)))
    assert usable_by(graph, edge, "A") is usable


@pytest.mark.parametrize("offset, usable", [(0.0, True), (-0.005, False)])
def test_via1_landing_at_m1_b_from_a_fixed_shape(offset, usable, template_values):
    rules = template_values["rules"]

    # the flat Via1 at x = 1.2 on the lane at 0.82, whose Metal1 encloses the cut by V1.c1 sideways
    half_landing = rules["V1_a"] / 2 + rules["V1_c1"]
    wall_x = 1.2 + half_landing + rules["M1_b"] + offset
    wall = box("metal1", wall_x, 0.6, wall_x + 0.3, 1.0, "B")
    print(f"Metal1 wall {rules['M1_b'] + offset:.3f} um from the Via1 landing", flush=True)
    graph = graph_with(template_values, [wall])
    via = edge_between(graph, (METAL1, column(graph, 1.2), lane(graph, 0.82)),
                       (METAL2, column(graph, 1.2), lane(graph, 0.82)), width=nm(2 * half_landing))
    assert usable_by(graph, via, "A") is usable


def test_own_shape_too_close_is_a_gap_to_fill(template_values):
    rules = template_values["rules"]

    # the same wall of the net itself leaves a gap, not a conflict
    wall_x = 1.2 + rules["M1_a"] / 2 + rules["M1_b"] - 0.005
    wall = box("metal1", wall_x, 0.6, wall_x + 0.3, 1.6, "A")
    print("own Metal1 wall just inside M1.b", flush=True)
    graph = graph_with(template_values, [wall])
    edge = edge_between(graph, (METAL1, column(graph, 1.2), lane(graph, 0.82)),
                        (METAL1, column(graph, 1.2), lane(graph, 1.16)))
    assert usable_by(graph, edge, "A")
    assert not usable_by(graph, edge, "B")
    assert graph.own_gaps[(edge, "A")]


# conflict sets

@pytest.mark.parametrize("apart, conflicting", [(0.48, False), (0.34, True)])
def test_metal2_columns_conflict_only_closer_than_m2_b(apart, conflicting, template_values):
    print(f"two Metal2 columns {apart} um apart", flush=True)
    graph = graph_with(template_values, [], lanes=(1.2, round(1.2 + apart, 3)))
    edges = [edge_between(graph, (METAL2, column(graph, x), lane(graph, 0.82)),
                          (METAL2, column(graph, x), lane(graph, 1.16))) for x in (1.2, round(1.2 + apart, 3))]
    assert (edges[1] in graph.conflicts[edges[0]]) is conflicting
    assert (edges[0] in graph.conflicts[edges[1]]) is conflicting


def test_metal1_lanes_at_the_lane_pitch_do_not_conflict(template_values):
    graph = graph_with(template_values, [])

    # horizontal edges on the lanes at 1.84 and 2.18, 0.34 apart
    print("Metal1 edges on neighbouring lanes", flush=True)
    low = edge_between(graph, (METAL1, column(graph, 1.2), lane(graph, 1.84)),
                       (METAL1, column(graph, 1.2) + 1, lane(graph, 1.84)))
    high = edge_between(graph, (METAL1, column(graph, 1.2), lane(graph, 2.18)),
                        (METAL1, column(graph, 1.2) + 1, lane(graph, 2.18)))
    assert high not in graph.conflicts[low]

    # but a vertical edge one fine step beside another does
    first = edge_between(graph, (METAL1, column(graph, 1.2), lane(graph, 1.84)),
                         (METAL1, column(graph, 1.2), lane(graph, 2.18)))
    second = edge_between(graph, (METAL1, column(graph, 1.2) + 3, lane(graph, 1.84)),
                          (METAL1, column(graph, 1.2) + 3, lane(graph, 2.18)))
    assert second in graph.conflicts[first]
    assert second in graph.notches[first]


def test_horizontal_metal2_runs_on_its_rows_only(template_values):
    graph = graph_with(template_values, [])
    rows = {nm(y) for y in template_values["lanes"]["metal2_rows"]}
    print("horizontal Metal2 edges and the template's rows", flush=True)
    found = set()
    for first, second in graph.ends:
        a, b = graph.nodes[first], graph.nodes[second]
        if a[0] == b[0] == METAL2 and a[2] == b[2]:
            found.add(graph.ys[a[2]])
    assert found == rows & set(graph.ys)


# the final check

def squeeze_case(template_values):
    """Return a cell where nets A and B both cross a Metal1 wall through a slot that holds one of them.

    The slot is 0.76 um wide, so one wire fits with M1.b to both sides and
    two fit only 0.02 um apart. A crosses on the left half, B on the right,
    and one of them must take Metal2 over the wall.
    """
    width = 2.4
    lanes = [0.48, 1.92]
    wall = [box("metal1", 0.09, 1.25, 0.90, 1.85, "W"), box("metal1", 1.66, 1.25, 2.31, 1.85, "W")]
    pads = {"A": [box("metal1", 0.40, 0.40, 0.56, 0.56, "A"), box("metal1", 0.40, 2.68, 0.56, 2.84, "A")],
            "B": [box("metal1", 1.84, 0.40, 2.00, 0.56, "B"), box("metal1", 1.84, 2.68, 2.00, 2.84, "B")]}
    fixed = rails(template_values, width) + wall + pads["A"] + pads["B"]
    terminals = [route.Terminal(net, [pad]) for net in ("A", "B") for pad in pads[net]]
    terminals.append(route.Terminal("W", wall))
    return width, lanes, fixed, terminals


def test_squeeze_case_finishes_clean_with_metal2(template_values):
    width, lanes, fixed, terminals = squeeze_case(template_values)
    print("routing the squeeze case", flush=True)
    routed = route.route(template_values, width, lanes, fixed, terminals, [])
    assert any(s.layer == "metal2" for s in routed.shapes)


def test_final_check_refuses_a_graph_without_a_conflict_set(tmp_path):
    # copy the package and plant the bug in the copy
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "exvalo", copy / "exvalo", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "tests" / "test_graph.py", copy / "test_graph.py")
    shutil.copy(ROOT / "tests" / "conftest.py", copy / "conftest.py")
    print(f"applying {MISSING_CONFLICT_SET.name} to a copy", flush=True)
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(MISSING_CONFLICT_SET)], cwd=copy, check=True)

    # route the squeeze case with the faulty graph
    print("routing the squeeze case with the faulty graph", flush=True)
    environment = dict(os.environ, PYTHONPATH=str(copy))
    result = subprocess.run([sys.executable, "-c", SQUEEZE_SCRIPT, str(copy)], cwd=copy, env=environment,
                            capture_output=True, text=True)
    print(result.stdout[-400:], result.stderr[-400:], flush=True)
    assert result.returncode == 3, "the final check did not refuse the route"
    assert "refused net A rule M1.b" in result.stdout or "refused net B rule M1.b" in result.stdout


def test_graph_error_names_net_shapes_and_rule():
    shape = Shape("metal1", 1000, 2000, 1160, 2500, "B")
    other = Shape("metal1", 1180, 2000, 1340, 2500, "A")
    error = route.GraphError("B", shape, other, "M1.b")
    text = str(error)
    assert "net B" in text and "M1.b" in text
    assert "metal1 of B at (1.000, 2.000)-(1.160, 2.500)" in text
    assert "metal1 of A at (1.180, 2.000)" in text


def test_offender_names_the_rule_of_a_clash(template_values):
    width, lanes, fixed, _ = squeeze_case(template_values)
    graph = Graph(template_values, width, lanes)
    graph.judge(fixed, [], ["A", "B", "W"])

    # two wires 0.02 um apart in the slot
    first = box("metal1", 1.12, 0.40, 1.28, 2.84, "A")
    second = box("metal1", 1.30, 0.40, 1.46, 2.84, "B")
    print("final check on two wires 0.02 um apart", flush=True)
    with pytest.raises(route.GraphError) as error:
        route.final_check(graph, fixed, {}, [], {"A": [first], "B": [second]})
    assert error.value.rule == "M1.b"
    assert error.value.net in ("A", "B")

    # and on the same wires in the other order of nets
    with pytest.raises(route.GraphError) as error:
        route.final_check(graph, fixed, {}, [], {"B": [second], "A": [first]})
    assert error.value.rule == "M1.b"


# gate contacts in the pMOS band's free room

@pytest.mark.parametrize("level, finger", [(2.18, 0.48), (1.84, 0.82)])
@pytest.mark.parametrize("past, usable", [(0.0, True), (0.005, False)])
def test_gate_contact_under_a_pmos_finger_keeps_gat_d_and_cnt_e(level, finger, past, usable, template_values):
    rules = template_values["rules"]
    top = template_values["pmos"]["band_top"]

    # hand: the poly pad's top and the contact's top both lie at the level plus 0.15 and 0.08,
    # so a finger may reach down to the level plus Gat.d plus half the pad, Cnt.e plus half the contact
    pad = rules["Cnt_a"] / 2 + rules["Cnt_d"]
    assert top - finger == pytest.approx(level + max(pad + rules["Gat_d"], rules["Cnt_a"] / 2 + rules["Cnt_e"]))

    # a pMOS finger of net G's gate over x = 1.2, its diffusion 0.5 um either side
    width = finger + past
    diffusion = box("pdiff", 0.7, round(top - width, 3), 1.7, top)
    gate = box("poly", 1.135, round(top - width - rules["Gat_c"], 3), 1.265, top + rules["Gat_c"], "G")
    print(f"pMOS finger {width:.3f} um above a gate contact at y = {level}", flush=True)
    graph = Graph(template_values, 2.4, [1.2], allow_poly=True)
    graph.judge(rails(template_values, 2.4) + [diffusion, gate], [], ["G"])
    contact = edge_between(graph, (POLY, column(graph, 1.2), lane(graph, level)),
                           (METAL1, column(graph, 1.2), lane(graph, level)))
    assert usable_by(graph, contact, "G") == usable


# pin ways

def test_pin_without_a_landing_fails_naming_it(template_values):
    width = 1.92

    # cover the whole cell's inside with Metal1 of another net
    blanket = box("metal1", 0.09, 0.40, width - 0.09, 2.96, "W")
    pad = box("metal1", 0.88, 1.29, 1.04, 1.45, "P")
    fixed = rails(template_values, width) + [blanket, pad]
    terminals = [route.Terminal("P", [pad]), route.Terminal("W", [blanket])]
    print("routing a pin under a blanket", flush=True)
    with pytest.raises(route.RouteError) as error:
        route.route(template_values, width, [0.96], fixed, terminals, ["P"])
    assert error.value.nets == ["P"]
    assert "pin P" in str(error.value)


@pytest.mark.parametrize("pad_x", [0.72, 1.68])
def test_landing_sits_on_the_pins_own_metal(pad_x, template_values):
    width = 2.4
    pad = box("metal1", pad_x - 0.13, 1.43, pad_x + 0.13, 1.59, "P")
    fixed = rails(template_values, width) + [pad]
    print(f"routing a pin pad at x = {pad_x}", flush=True)
    routed = route.route(template_values, width, [pad_x], fixed, [route.Terminal("P", [pad])], ["P"])
    landing = routed.access["P"]
    assert landing.touches(pad)
    assert (landing.x1 + landing.x2) // 2 == nm(pad_x)
    assert {s.layer for s in routed.keepouts} == {"metal2", "via1"}
    assert {s.net for s in routed.keepouts} == {"way:P"}
    metal = [s for s in routed.keepouts if s.layer == "metal2"][0]
    assert metal.y1 == 0 or metal.y2 == nm(template_values["row"]["height"])


ONE_PASS = "after 1 on Metal1, 1 with Metal2 passes in each of 3 negotiations"


@pytest.mark.parametrize("name, folder, detail", [("tgate", "tests/cases", ONE_PASS),
                                                  ("exvalo_xor2_1", "cells", ONE_PASS),
                                                  ("exvalo_fa_1", "cells", "")])
def test_one_pass_fails_naming_nets_and_writes_nothing(name, folder, detail, tmp_path, work_tree):
    from exvalo import layout as layout_package

    # leave old outputs where the layout writes, which the failure must delete
    built = tmp_path / "build"
    stale = [built / f"{name}.tcl", built / "gds" / f"{name}.gds", built / "lef" / f"{name}.lef"]
    for path in stale:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("old output\n")

    print(f"laying out {name} with one pass in each stage", flush=True)
    with pytest.raises(route.RouteError) as error:
        layout_package.lay_out(name, root=work_tree, folder=folder, build_dir=built, passes=1)
    assert error.value.nets, "the error names no net"
    assert str(error.value).startswith("unrouted nets: " + ", ".join(error.value.nets))
    assert detail in str(error.value)
    netlist_path = work_tree / folder / name / f"{name}.spice"
    assert set(error.value.nets) <= {net for device in netlist_reader.read(netlist_path).devices
                                     for net in (device.drain, device.gate, device.source)}
    for path in stale:
        assert not path.exists(), path


def test_metal2_row_off_the_lanes_is_refused(template_values):
    values = dict(template_values, lanes=dict(template_values["lanes"], metal2_rows=[0.25, 0.9]))
    print("a Metal2 row at 0.9 um, on no lane", flush=True)
    with pytest.raises(TemplateError) as error:
        Graph(values, 2.4, [1.2])
    assert "0.9" in str(error.value)


# least area of Metal2 pieces

def metal2_area(shapes, net):
    """Return the merged area of a net's Metal2 in um^2."""
    return sum(area for _, area in merged_area([s for s in shapes if s.layer == "metal2" and s.net == net]))


@pytest.mark.parametrize("height, stretched", [(0.72, False), (0.715, True)])
def test_metal2_piece_under_m2_d_is_stretched(height, stretched, template_values):
    rules = template_values["rules"]

    # a Metal2 strip of Mn.a width, just at M2.d and 0.005 um short of it
    piece = box("metal2", 1.10, 1.00, 1.10 + rules["Mn_a"], 1.00 + height, "N")
    print(f"Metal2 piece of {rules['Mn_a'] * height:.4f} um^2 against M2.d {rules['Mn_d']}", flush=True)
    shapes = fix_min_area([piece], template_values, 2.4)
    assert (len(shapes) > 1) is stretched
    assert metal2_area(shapes, "N") >= rules["Mn_d"] - 1e-9


def test_metal2_piece_boxed_in_by_pin_ways_fails(template_values):
    rules = template_values["rules"]

    # ways of other pins on all four sides, Mn.b away
    piece = box("metal2", 1.10, 1.00, 1.30, 1.60, "N")
    space = rules["Mn_b"]
    ways = [box("metal2", 1.10 - space - 0.2, 0.0, 1.10 - space, 3.36, "way:P"),
            box("metal2", 1.30 + space, 0.0, 1.30 + space + 0.2, 3.36, "way:Q"),
            box("metal2", 1.10, 1.60 + space, 1.30, 3.36, "way:R"),
            box("metal2", 1.10, 0.0, 1.30, 1.00 - space, "way:S")]
    print("Metal2 piece boxed in by four pin ways", flush=True)
    with pytest.raises(LayoutError) as error:
        fix_min_area([piece], template_values, 2.4, ways)
    assert "M2.d" in str(error.value) and "net N" in str(error.value)
