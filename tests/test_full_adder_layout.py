"""Layout of the full adder"""

import os
import subprocess
import sys

import pytest

from exvalo import netlist as netlist_reader
from exvalo.layout.cell import contact_nets, draw_devices, fingers_of
from exvalo.layout.place import draw, place

from conftest import ROOT

NAME = "exvalo_fa_1"
NETLIST = ROOT / "cells" / NAME / f"{NAME}.spice"

# the script that make layout writes once the cell is built, which a second run must repeat
BUILT_SCRIPT = ROOT / "build" / f"{NAME}.tcl"

# build the cell in a fresh interpreter and write its script
BUILD_SCRIPT = """
import sys
from exvalo.layout import cell, magic, template
layout = cell.build(sys.argv[1], template.load())
magic.write_tcl(layout, sys.argv[2])
"""


def full_adder_fingers(template_values):
    """Read the full adder and fold its devices into fingers."""
    cell_netlist = netlist_reader.read(NETLIST)
    return cell_netlist, fingers_of(cell_netlist, template_values)


def test_every_full_adder_finger_lies_inside_its_band(template_values):
    print(f"placing and drawing {NAME}", flush=True)
    cell_netlist, fingers = full_adder_fingers(template_values)
    placement = place(fingers, template_values, contact_nets(cell_netlist, fingers))
    shapes, _ = draw(placement, template_values)

    # every device has a finger, every diffusion piece inside its band
    placed = {finger.device for column in placement.columns for finger in (column.p, column.n) if finger}
    assert len(placed) == len(cell_netlist.devices)
    for layer, band in (("ndiff", template_values["nmos"]), ("pdiff", template_values["pmos"])):
        pieces = [s for s in shapes if s.layer == layer]
        assert pieces, f"{NAME} has no {layer}"
        for piece in pieces:
            assert piece.y1 >= round(band["band_bottom"] * 1000), piece
            assert piece.y2 <= round(band["band_top"] * 1000), piece


def test_full_adder_layout_repeats_byte_for_byte(tmp_path, work_tree):
    # The join of the full adder's parts does not finish yet, so there is
    # no layout to repeat. The cell stays a listed miss until it does.
    if not BUILT_SCRIPT.is_file():
        rows = (work_tree / "signoff" / "pending").read_text().splitlines()
        assert any(row.startswith(f"release1:cell:{NAME} ") for row in rows), \
            f"{BUILT_SCRIPT} is missing and signoff/pending does not list {NAME}"
        print(f"{NAME} is not laid out; listed in signoff/pending", flush=True)
        return

    # build again under another hash seed, since set order must not leak into the layout
    again = tmp_path / f"{NAME}.tcl"
    environment = dict(os.environ, PYTHONHASHSEED="7", PYTHONPATH=str(work_tree))
    print(f"laying out {NAME} again", flush=True)
    subprocess.run([sys.executable, "-c", BUILD_SCRIPT, str(NETLIST), str(again)],
                   check=True, cwd=work_tree, env=environment)
    assert again.read_bytes() == BUILT_SCRIPT.read_bytes()


def test_full_adder_placement_reaches_its_lower_bound(template_values):
    from exvalo.layout.place import lower_bound, snap_up

    # Check that the local search, which moves whole runs of columns,
    # reaches the bound with each row one chain and the output inverters at
    # the ends, as the architecture's hand trial does.
    print(f"placing {NAME} with staggered gate contacts", flush=True)
    cell_netlist, fingers = full_adder_fingers(template_values)
    pins = [port for port in cell_netlist.ports if port not in ("VDD", "VSS")]
    placement, _, _ = draw_devices(cell_netlist, template_values, pins, pads="staggered")
    bound, _ = lower_bound(fingers, template_values, contact_nets(cell_netlist, fingers))
    site = template_values["site"]["width"]
    assert bound == pytest.approx(8.37, abs=1e-6)
    assert placement.width == pytest.approx(snap_up(bound, site)) == pytest.approx(18 * site)
    gates = [(column.p.gate, column.n.gate) for column in placement.columns]
    assert gates[0] in (("not_CO", "not_CO"), ("not_S", "not_S"))
    assert gates[-1] in (("not_CO", "not_CO"), ("not_S", "not_S"))
    assert all(kind == "contact" for kind, _, _ in placement.slots["p"][1:-1])
    assert all(kind == "contact" for kind, _, _ in placement.slots["n"][1:-1])
