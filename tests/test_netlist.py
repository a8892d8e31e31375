"""Netlist reader tests"""

import pytest

from exvalo.netlist import NetlistError, read

HEADER = """\
* test cell
.subckt bad A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
"""

# netlist text, a piece of the expected message and the line it names
BAD_NETLISTS = [
    pytest.param(HEADER + "XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"
                 "this line is no SPICE\n.ends bad\n",
                 "cannot read 'this line is no SPICE'", 5, id="garbled-line"),
    pytest.param(HEADER + "XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=\n.ends bad\n",
                 "garbled parameter 'l='", 4, id="garbled-parameter"),
    pytest.param(HEADER + "XMN Y A VSS VSS nokit_nmos w=0.74u l=0.13u\n.ends bad\n",
                 "unknown device model 'nokit_nmos'", 4, id="unknown-model"),
    pytest.param(HEADER + "XMN Y A VSS VSS sg13_lv_nmos\n+ l=0.13u\n.ends bad\n",
                 "device XMN has no w", 4, id="missing-w"),
    pytest.param(HEADER + "XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n",
                 ".subckt bad has no .ends", None, id="missing-ends"),
    pytest.param("* test cell\n.subckt bad A Y VDD VSS\n*.PININFO A:I Y:Q VDD:B VSS:B\n"
                 "XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends bad\n",
                 "garbled pin direction 'Y:Q'", 3, id="garbled-pininfo"),
]


@pytest.mark.parametrize("text, problem, line", BAD_NETLISTS)
def test_bad_netlist_names_the_problem(tmp_path, text, problem, line):
    path = tmp_path / "bad.spice"
    path.write_text(text)

    # read and catch the error
    with pytest.raises(NetlistError) as caught:
        read(path)
    message = str(caught.value)

    # check the problem and its place
    assert problem in message
    assert str(path) in message
    if line is not None:
        assert f"{path}:{line}:" in message


def test_missing_file_is_named(tmp_path):
    path = tmp_path / "absent.spice"
    with pytest.raises(NetlistError, match="netlist missing") as caught:
        read(path)
    assert str(path) in str(caught.value)


def test_inverter_is_read(netlists):
    inverter = read(netlists["exvalo_inv_1"])

    # check the ports and their directions
    assert inverter.name == "exvalo_inv_1"
    assert inverter.ports == ["A", "Y", "VDD", "VSS"]
    assert inverter.directions == {"A": "input", "Y": "output", "VDD": "inout", "VSS": "inout"}

    # check the devices
    devices = {device.name: device for device in inverter.devices}
    assert sorted(devices) == ["XMN", "XMP"]
    nmos, pmos = devices["XMN"], devices["XMP"]
    assert (nmos.kind, nmos.drain, nmos.gate, nmos.source, nmos.body) == ("n", "Y", "A", "VSS", "VSS")
    assert (pmos.kind, pmos.drain, pmos.gate, pmos.source, pmos.body) == ("p", "Y", "A", "VDD", "VDD")

    # check sizes in um
    assert (nmos.w, nmos.l) == (0.74, 0.13)
    assert (pmos.w, pmos.l) == (1.12, 0.13)
    assert (nmos.m, nmos.nf, pmos.m, pmos.nf) == (1, 1, 1, 1)


def test_stray_continuation_names_file_and_line(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text("+ l=0.13u\n.subckt bad A Y VDD VSS\n.ends bad\n")

    # read and catch the error
    with pytest.raises(NetlistError, match="continuation with nothing to continue") as caught:
        read(path)
    assert f"{path}:1:" in str(caught.value)
