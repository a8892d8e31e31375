"""Proof tests on hand-made networks"""

import pytest
import z3

from exvalo import logic, netlist, prove
from exvalo.prove import ProofError, prove_file

CASES = "tests/cases/proof"


def failed(result):
    """Return the failed properties as (property, node) pairs."""
    return {(finding.property, finding.node) for finding in result.failures()}


def test_reference_and2_passes(work_tree):
    result = prove_file(work_tree / CASES / "good_and2.spice")
    assert result.passed
    assert {finding.property for finding in result.findings} == set(prove.PROPERTIES)


# each hand-made bad network fails its own property
@pytest.mark.parametrize("case, property_name, node", [
    ("missing_branch", "drive", "not_X"),
    ("fight", "no fight", "not_X"),
    ("nmos_only_one", "swing", "not_X"),
    ("wrong_literal", "function", "X"),
])
def test_bad_network_fails_its_property(work_tree, case, property_name, node):
    result = prove_file(work_tree / CASES / f"{case}.spice")
    assert not result.passed
    assert (property_name, node) in failed(result)
    finding = next(f for f in result.failures() if f.property == property_name)
    assert finding.vector.startswith("A=") and " B=" in finding.vector


def test_missing_branch_names_the_uncovered_vector(work_tree):
    result = prove_file(work_tree / CASES / "missing_branch.spice")
    drive = next(f for f in result.failures() if f.property == "drive")
    assert drive.vector in ("A=1 B=0", "A=1 B=1")


def test_counter_example_really_fails(work_tree):
    # the vector of the swing failure is the one where only the twin nMOS pulls up
    result = prove_file(work_tree / CASES / "nmos_only_one.spice")
    swing = next(f for f in result.failures() if f.property == "swing")
    assert swing.vector.startswith("A=0")


def test_pin_on_drain_is_refused(work_tree):
    with pytest.raises(ProofError, match="input pin B reaches the source of XMN_X_2"):
        prove_file(work_tree / CASES / "pin_on_drain.spice")


def test_wrong_function_given_fails(work_tree):
    result = prove_file(work_tree / CASES / "good_and2.spice", ["X = A | B"])
    assert ("function", "X") in failed(result)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="netlist missing"):
        prove_file(tmp_path / "none.spice")


def test_netlist_without_functions_fails(tmp_path, work_tree):
    text = (work_tree / CASES / "good_and2.spice").read_text().replace("* function X = A & B\n", "")
    path = tmp_path / "bare.spice"
    path.write_text(text)
    with pytest.raises(ProofError, match="no function lines"):
        prove_file(path)


def test_garbled_function_line_fails(tmp_path, work_tree):
    text = (work_tree / CASES / "good_and2.spice").read_text().replace("X = A & B", "X = A & & B")
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(logic.LogicError, match="column"):
        prove_file(path)


def test_undriven_gate_fails(tmp_path, work_tree):
    text = (work_tree / CASES / "good_and2.spice").read_text()
    text = text.replace("XMN_not_B not_B B VSS", "XMN_not_B not_B floating VSS")
    text = text.replace("XMP_not_B not_B B VDD", "XMP_not_B not_B floating VDD")
    path = tmp_path / "floating.spice"
    path.write_text(text)
    with pytest.raises(ProofError, match="floating"):
        prove_file(path)


def test_output_without_device_fails(tmp_path, work_tree):
    text = (work_tree / CASES / "good_and2.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith(("XMN_X ", "XMP_X "))) + "\n"
    path = tmp_path / "open.spice"
    path.write_text(text)
    with pytest.raises(ProofError, match="output X is driven by no device"):
        prove_file(path)


def test_undecided_query_is_a_failure(monkeypatch):
    # a solver that cannot decide must fail the property, never pass it
    class Undecided:
        def set(self, *arguments):
            pass

        def add(self, *arguments):
            pass

        def check(self):
            return z3.unknown

        def reason_unknown(self):
            return "resource limit"

    monkeypatch.setattr(prove.z3, "Solver", Undecided)
    verdict = prove.holds(z3.BoolVal(True), [], {})
    assert verdict[0] is None and "unknown" in verdict[2]
    finding = prove.Finding("s", "n", "drive", *verdict)
    assert not prove.Result("c", [], [finding]).passed


def test_path_limit_is_a_failure(work_tree, monkeypatch):
    monkeypatch.setattr(prove, "PATH_LIMIT", 0)
    with pytest.raises(ProofError, match="more than 0 paths"):
        prove_file(work_tree / CASES / "good_and2.spice")


# the full adder with its shared XOR node
FULL_ADDER = "cells/exvalo_fa_1/exvalo_fa_1.spice"


def full_adder_copy(work_tree, tmp_path, change):
    """Write a copy of the full adder's netlist with one change to its lines."""
    lines = (work_tree / FULL_ADDER).read_text().splitlines()
    path = tmp_path / "exvalo_fa_1.spice"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_full_adder_proves_node_and_outputs(work_tree):
    result = prove_file(work_tree / FULL_ADDER)
    assert result.passed
    functions = {finding.node for finding in result.findings if finding.property == "function"}
    assert functions == {"X", "S", "CO"}


def test_wrong_node_function_fails_at_the_node(work_tree, tmp_path):
    # the netlist makes A ^ B, but its node line says A & B
    path = full_adder_copy(work_tree, tmp_path,
                           lambda lines: [line.replace("* node X = A ^ B", "* node X = A & B") for line in lines])
    result = prove_file(path)
    assert ("function", "X") in failed(result)
    finding = next(f for f in result.failures() if f.node == "X")
    assert finding.stage == "X"
    assert finding.text().startswith("function fails at X for A=")


def test_full_adder_without_one_pass_device_fails(work_tree, tmp_path):
    # without the nMOS that passes X to not_S, a 0 on X reaches not_S through the pMOS alone
    path = full_adder_copy(work_tree, tmp_path,
                           lambda lines: [line for line in lines if not line.startswith("XMN_S_1 ")])
    result = prove_file(path)
    assert ("swing", "not_S") in failed(result)
    finding = next(f for f in result.failures() if f.property == "swing")
    assert finding.stage == "not_S"
    assert "CI=1" in finding.vector


def test_node_missing_from_the_netlist_fails(work_tree, tmp_path):
    path = full_adder_copy(work_tree, tmp_path,
                           lambda lines: [line.replace("* node X = A ^ B", "* node Z = A ^ B") for line in lines])
    with pytest.raises(ProofError, match="node Z is not an internal net"):
        prove_file(path)


def test_garbled_node_line_fails(work_tree, tmp_path):
    path = full_adder_copy(work_tree, tmp_path,
                           lambda lines: [line.replace("* node X = A ^ B", "* node X = A ^") for line in lines])
    with pytest.raises(logic.LogicError, match="--node 1"):
        prove_file(path)
