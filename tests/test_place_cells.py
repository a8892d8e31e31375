"""Placement and routing of pass-transistor test cells"""

import pytest

from exvalo import netlist as netlist_reader
from exvalo.layout import cell, magic
from exvalo.layout.cell import contact_nets
from exvalo.layout.fold import fold
from exvalo.layout.place import Pitches, draw, place
from exvalo.layout.template import widest_finger

from conftest import ROOT

# test cases with narrow, folded and pass devices
CASES = ROOT / "tests" / "cases"


def drawn(name, values):
    """Fold, place and draw one test case; return its shapes."""
    cell_netlist = netlist_reader.read(CASES / name / f"{name}.spice")
    fingers = []
    for device in cell_netlist.devices:
        fingers += fold(device, widest_finger(values, device.kind))
    placement = place(fingers, values, contact_nets(cell_netlist, fingers))
    shapes, _ = draw(placement, values)
    return shapes


@pytest.mark.parametrize("name", ["inv_narrow", "folded", "tgate"])
def test_every_finger_lies_inside_its_band(name, template_values):
    print(f"drawing {name}", flush=True)
    shapes = drawn(name, template_values)

    # diffusion, dog-bones included, inside the bands
    for layer, band in (("ndiff", template_values["nmos"]), ("pdiff", template_values["pmos"])):
        pieces = [s for s in shapes if s.layer == layer]
        assert pieces, f"{name} has no {layer}"
        for piece in pieces:
            assert piece.y1 >= round(band["band_bottom"] * 1000), (name, piece)
            assert piece.y2 <= round(band["band_top"] * 1000), (name, piece)


def test_narrow_finger_contacts_sit_in_widened_diffusion(template_values):
    shapes = drawn("inv_narrow", template_values)
    rules = template_values["rules"]
    least = round((rules["Cnt_a"] + 2 * rules["Cnt_c"]) * 1000)

    # each contact inside a diffusion piece at least a contacted width high
    contacts = [s for s in shapes if s.layer in ("ndiffc", "pdiffc")]
    assert contacts
    for contact in contacts:
        layer = "ndiff" if contact.layer == "ndiffc" else "pdiff"
        holders = [s for s in shapes if s.layer == layer and s.x1 <= contact.x1 and s.x2 >= contact.x2
                   and s.y1 <= contact.y1 and s.y2 >= contact.y2]
        assert any(h.height >= least for h in holders), contact


@pytest.mark.parametrize("width, expected", [(0.295, True), (0.30, False)])
def test_dog_bone_starts_just_under_a_contacted_width(width, expected, template_values):
    assert Pitches(template_values).narrow(width) is expected


def test_transmission_gate_builds_give_identical_tcl(tmp_path, template_values):
    netlist_path = CASES / "tgate" / "tgate.spice"
    first, second = tmp_path / "first.tcl", tmp_path / "second.tcl"
    print("building tgate twice", flush=True)
    magic.write_tcl(cell.build(netlist_path, template_values), first)
    magic.write_tcl(cell.build(netlist_path, template_values), second)
    assert first.read_bytes() == second.read_bytes()


def test_split_column_holds_a_transmission_gate(template_values):
    # the tgate case's pass pair joins Y and not_A under S and not_S
    cell_netlist = netlist_reader.read(CASES / "tgate" / "tgate.spice")
    fingers = []
    for device in cell_netlist.devices:
        fingers += fold(device, widest_finger(template_values, device.kind))
    placement = place(fingers, template_values, contact_nets(cell_netlist, fingers), split=True)
    splits = [column for column in placement.columns if column.split]
    assert [(column.n.device, column.p.device) for column in splits] == [("XMN_pass", "XMP_pass")]
    assert splits[0].gates() == [("S", -1), ("not_S", 1)]

    # two poly halves Gat.b apart, each with its own contact on the gate line
    shapes, terminals = draw(placement, template_values)
    rules = template_values["rules"]
    x = placement.gate_x[placement.columns.index(splits[0])]
    halves = {net: [s for s in shapes if s.layer == "poly" and s.net == net
                    and s.x1 <= round(x * 1000) <= s.x2] for net in ("S", "not_S")}
    top_of_n = max(s.y2 for s in halves["S"])
    bottom_of_p = min(s.y1 for s in halves["not_S"])
    assert bottom_of_p - top_of_n == round(rules["Gat_b"] * 1000)
    pads = sorted((net, x_) for net, layer, x_, _ in terminals
                  if layer == "metal1" and net in ("S", "not_S") and abs(abs(x_ - x) - 0.395) < 1e-6)
    assert pads == [("S", round(x - 0.395, 6)), ("not_S", round(x + 0.395, 6))]


def test_plain_placement_pairs_columns_by_gate(template_values):
    # without split, the tgate case keeps columns paired by gate
    cell_netlist = netlist_reader.read(CASES / "tgate" / "tgate.spice")
    fingers = []
    for device in cell_netlist.devices:
        fingers += fold(device, widest_finger(template_values, device.kind))
    placement = place(fingers, template_values, contact_nets(cell_netlist, fingers))
    assert not any(column.split for column in placement.columns)


def chain_placement(name, values):
    """Place one release cell as build_flat places it first: routed, staggered gate contacts."""
    cell_netlist = netlist_reader.read(ROOT / "cells" / name / f"{name}.spice")
    fingers = cell.fingers_of(cell_netlist, values)
    pins = [port for port in cell_netlist.ports if port not in ("VDD", "VSS")]
    return place(fingers, values, contact_nets(cell_netlist, fingers), pins, split=True, routed_pads=True,
                 staggered=True)


def breaks(placement, kind):
    """Count the diffusion breaks of one row, a column without a finger there counting as one."""
    return sum(1 for junction, _, _ in placement.slots[kind][1:-1] if junction in ("break", "edge"))


def test_xor2_forms_one_unbroken_chain_in_each_row(template_values):
    print("placing exvalo_xor2_1 in chains", flush=True)
    placement = chain_placement("exvalo_xor2_1", template_values)
    assert breaks(placement, "p") == 0 and breaks(placement, "n") == 0

    # the crossed pair: both X pass pairs stand in split columns of their own
    pairs = sorted((column.n.device, column.p.device) for column in placement.columns if column.split)
    assert pairs == [("XMN_X_1", "XMP_X_1"), ("XMN_X_2", "XMP_X_2")]
    assert placement.width == pytest.approx(9 * 0.48)


def test_and2_keeps_only_the_break_that_its_nmos_row_forces(template_values):
    print("placing exvalo_and2_1 in chains", flush=True)
    placement = chain_placement("exvalo_and2_1", template_values)
    assert breaks(placement, "p") == 0
    assert breaks(placement, "n") == 1

    # the twin nMOS from VDD pairs with the pMOS that joins the same nets
    pairs = sorted((column.n.device, column.p.device) for column in placement.columns if column.split)
    assert pairs == [("XMN_X_1", "XMP_X_1"), ("XMN_X_2", "XMP_X_2")]
    assert placement.width == pytest.approx(8 * 0.48)


def test_a_cell_falls_back_to_the_gate_contact_line(template_values, monkeypatch):
    # refuse every route with the router's own gate contacts, as for a cell that they cannot finish
    real_route = cell.route
    tried = []

    def refusing_route(*arguments, **options):
        tried.append(options["allow_poly"])
        if options["allow_poly"]:
            raise cell.RouteError(["Y"], "refused by the test")
        return real_route(*arguments, **options)

    monkeypatch.setattr(cell, "route", refusing_route)
    print("laying out nand2 with the router's own gate contacts refused", flush=True)
    layout = cell.build(CASES / "nand2" / "nand2.spice", template_values)
    assert tried == [True, True, False]

    # the gate contact line's pads: every polycont sits on the line
    line = round(template_values["gate_contact"]["y"] * 1000)
    contacts = [s for s in layout.shapes if s.layer == "polycont"]
    assert contacts and all((s.y1 + s.y2) // 2 == line for s in contacts)


def test_a_cell_that_no_kind_of_gate_contact_finishes_names_its_nets(template_values, monkeypatch):
    def refusing_route(*arguments, **options):
        raise cell.RouteError(["Y"], "refused by the test")

    monkeypatch.setattr(cell, "route", refusing_route)
    with pytest.raises(cell.RouteError, match="unrouted nets: Y"):
        cell.build(CASES / "nand2" / "nand2.spice", template_values)
