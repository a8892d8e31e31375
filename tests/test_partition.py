"""Partition of large cells into parts"""

from exvalo import netlist as netlist_reader
from exvalo.layout import partition
from exvalo.layout.partition import Part

from conftest import ROOT

CELLS = ROOT / "cells"


def read(name):
    """Read a committed cell netlist."""
    return netlist_reader.read(CELLS / name / f"{name}.spice")


def device(name, kind, drain, gate, source):
    """Return one netlist device of the least size."""
    return netlist_reader.Device(name=name, kind=kind, drain=drain, gate=gate, source=source,
                                 body="VDD" if kind == "p" else "VSS", w=0.24, l=0.13, nf=1)


def test_full_adder_splits_into_its_three_networks():
    parts = partition.divide(read("exvalo_fa_1"))
    names = [sorted(device.name for device in part.devices) for part in parts]

    # the XOR node with its inverters, then S with its, then CO
    assert names[0] == sorted(["XMN_not_A", "XMP_not_A", "XMN_not_B", "XMP_not_B", "XMN_true_B", "XMP_true_B",
                               "XMN_X_1", "XMP_X_1", "XMN_X_2", "XMP_X_2", "XMN_X", "XMP_X"])
    assert names[1] == sorted(["XMN_not_CI", "XMP_not_CI", "XMN_not_X", "XMP_not_X", "XMN_S_1", "XMP_S_1",
                               "XMN_S_2", "XMP_S_2", "XMN_S", "XMP_S"])
    assert names[2] == sorted(["XMN_CO_1", "XMP_CO_1", "XMN_CO_2", "XMP_CO_2", "XMN_CO", "XMP_CO"])
    assert sum(len(part.devices) for part in parts) == 28
    assert [part.external for part in parts] == [["A", "B", "X", "not_A"], ["CI", "S", "X", "not_CI", "not_X"],
                                                 ["CO", "X", "not_A", "not_CI", "not_X"]]


def test_full_adder_parts_run_xor_carry_sum():
    # carry in the middle leaves every shared net between neighbours
    parts = partition.order(partition.divide(read("exvalo_fa_1")))
    assert [part.name for part in parts] == ["exvalo_fa_1_part1", "exvalo_fa_1_part3", "exvalo_fa_1_part2"]


def test_cell_with_one_network_stays_whole():
    for name in ("exvalo_xor2_1", "exvalo_and2_1", "exvalo_maj3_1", "exvalo_inv_1"):
        parts = partition.divide(read(name))
        assert len(parts) == 1, name
        assert len(parts[0].devices) == len(read(name).devices)


def test_inverter_needs_one_pull_each_way_on_one_gate():
    cell = netlist_reader.Subcircuit(name="odd", ports=["A", "Y", "VDD", "VSS"], devices=[
        device("XMN_Y", "n", "Y", "A", "VSS"), device("XMP_Y", "p", "Y", "A", "VDD"),
        device("XMN_Z", "n", "Z", "A", "VSS"), device("XMP_Z", "p", "Z", "Y", "VDD"),
        device("XMN_W", "n", "W", "A", "VSS"), device("XMP_W", "p", "W", "A", "VDD"),
        device("XMN_W2", "n", "W", "Y", "VSS")])
    found = netlist_reader.restored_nets(cell)
    assert set(found) == {"Y"}


def test_order_takes_the_least_span_in_both_orders():
    # nets a and b join the first part to the third, so the third goes in
    # the middle; of the two equal orders the one nearer the given order wins
    first = Part("first", [], ["a", "b"])
    second = Part("second", [], ["c"])
    third = Part("third", [], ["a", "b", "c"])
    assert [part.name for part in partition.order([first, second, third])] == ["first", "third", "second"]
    assert [part.name for part in partition.order([third, second, first])] == ["second", "third", "first"]


def test_order_keeps_the_netlist_order_on_a_tie():
    parts = [Part("one", [], ["a"]), Part("two", [], ["a"])]
    assert [part.name for part in partition.order(parts)] == ["one", "two"]
    assert [part.name for part in partition.order(parts[::-1])] == ["two", "one"]


def test_part_cell_takes_shared_nets_and_supplies_as_ports():
    cell = read("exvalo_fa_1")
    part = partition.divide(cell)[2]
    sub = partition.part_cell(cell, part)
    assert sub.ports == ["CO", "X", "not_A", "not_CI", "not_X", "VDD", "VSS"]
    assert sub.devices == part.devices
