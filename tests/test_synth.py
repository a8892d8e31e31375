"""Synthesis and proof of whole cells"""

import random

import pytest

from exvalo import cli, library, logic, synth
from exvalo.dvl import cover

# fixed seed and size of the four-input sample
SAMPLE_SEED = 4
SAMPLE_SIZE = 200
MISS_PREFIX = "release1:synth_function_miss:"


def support_expression(table, names):
    """Return an expression of a table over only the inputs it depends on."""
    count = len(names)
    support = [i for i in range(count) if logic.depends_on(table, i, count)]
    reduced = []
    for m in range(1 << len(support)):
        full = 0
        for position, index in enumerate(support):
            if (m >> (len(support) - 1 - position)) & 1:
                full |= 1 << (count - 1 - index)
        reduced.append(table[full])
    return logic.expression_of(tuple(reduced), [names[i] for i in support])


def table_name(count, code):
    """Return the pending key's item for one function, such as three_inputs_0x96."""
    words = {2: "two", 3: "three", 4: "four"}
    return f"{words[count]}_inputs_0x{code:0{1 << count >> 2}x}"


def function_set():
    """Return every non-constant two- and three-input function and the four-input sample."""
    functions = []
    for count in (2, 3):
        for code in range(1, (1 << (1 << count)) - 1):
            functions.append((count, code))
    draw = random.Random(SAMPLE_SEED)
    codes = draw.sample(range(1, (1 << 16) - 1), SAMPLE_SIZE)
    functions += [(4, code) for code in codes]
    return functions


def listed_misses(work_tree):
    """Return the function items that signoff/pending lists as synthesis misses."""
    rows = (work_tree / "signoff" / "pending").read_text().splitlines()
    return {row.split()[0][len(MISS_PREFIX):] for row in rows if row.startswith(MISS_PREFIX)}


def test_every_small_function_synthesises_and_proves(work_tree):
    # a failing function is a listed miss in signoff/pending, never dropped
    functions = function_set()
    assert len(functions) == 14 + 254 + SAMPLE_SIZE
    misses = {}
    for count, code in functions:
        table = tuple(bool((code >> m) & 1) for m in range(1 << count))
        expression = support_expression(table, ["A", "B", "C", "D"][:count])
        try:
            result = synth.synthesise("sample", [f"Y = {expression}"], root=work_tree)
            assert result.proof.passed
        except synth.SynthesisError as error:
            misses[table_name(count, code)] = f"Y = {expression}: {error}"
    listed = listed_misses(work_tree)
    print(f"{len(functions)} functions, {len(misses)} misses")
    assert set(misses) - listed == set(), f"unlisted misses: {misses}"
    assert listed - set(misses) == set(), f"listed misses that now pass: {listed - set(misses)}"


def test_full_adder_proves_both_outputs(work_tree):
    result = synth.synthesise("fa", ["S = A ^ B ^ CI", "CO = maj(A, B, CI)"], root=work_tree)
    functions = {f.node for f in result.proof.findings if f.property == "function" and f.holds}
    assert functions == {"S", "CO"}
    assert result.inputs == ["A", "B", "CI"]

    # one set of input inverters serves both outputs
    names = [device.name for device in result.cell.devices]
    assert names.count("XMN_not_A") == 1


# the full adder's shared XOR node, as the architecture writes the command
FULL_ADDER_NODES = ["X = A ^ B"]
FULL_ADDER = ["S = X ^ CI", "CO = maj(A, B, CI)"]


def test_full_adder_with_node_proves_both_outputs(work_tree):
    result = synth.synthesise("fa", FULL_ADDER, root=work_tree, node_texts=FULL_ADDER_NODES)
    functions = {f.node for f in result.proof.findings if f.property == "function" and f.holds}
    assert functions == {"X", "S", "CO"}
    assert result.proof.passed
    assert result.inputs == ["A", "B", "CI"]
    assert [node.name for node in result.nodes] == ["X"]

    # the node's inverter drives X, and X reaches S and CO
    by_name = {device.name: device for device in result.cell.devices}
    assert by_name["XMN_X"].drain == "X" and by_name["XMN_X"].gate == "node_X"
    uses = {device.name for device in result.cell.devices if "X" in (device.gate, device.source)}
    assert any(name.startswith("XMN_S_") or name.startswith("XMP_S_") for name in uses)
    assert any(name.startswith("XMN_CO_") or name.startswith("XMP_CO_") for name in uses)


def test_full_adder_with_node_count_by_hand(work_tree):
    # ~X = A ? B : ~B, two pass loops of two devices each. With X, ~S is
    # CI ? X : ~X and ~CO is X ? ~CI : ~A, two pass loops each. Inverters:
    # not_A, not_B, true_B, not_CI, the node's own X and not_X behind it,
    # six of two devices. Two output inverters.
    result = synth.synthesise("fa", FULL_ADDER, root=work_tree, node_texts=FULL_ADDER_NODES)
    assert count_row(result.report, "network of node X") == 4
    assert count_row(result.report, "inverter of node X") == 2
    assert count_row(result.report, "network of S") == 4
    assert count_row(result.report, "network of CO") == 4
    assert count_row(result.report, "internal inverters") == 5 * 2
    assert count_row(result.report, "total") == 4 + 2 + 4 + 2 + 4 + 2 + 10 == len(result.cell.devices)
    assert result.without_nodes == 39
    assert "Without the nodes, each network covered over the inputs alone, the cell takes 39 devices." \
        in result.report


def test_full_adder_node_in_output_text_or_not_gives_one_netlist(work_tree):
    # S written over the inputs may use X just as S = X ^ CI does
    written = synth.synthesise("fa", FULL_ADDER, root=work_tree, node_texts=FULL_ADDER_NODES)
    expanded = synth.synthesise("fa", ["S = A ^ B ^ CI", "CO = maj(A, B, CI)"], root=work_tree,
                                node_texts=FULL_ADDER_NODES)
    lines = lambda text: [line for line in text.splitlines() if not line.startswith("* function")]
    assert lines(written.text) == lines(expanded.text)


def test_node_that_saves_nothing_is_left_out(work_tree):
    # X = A ^ B cannot help Y = A & B & C by enough to pay for itself
    result = synth.synthesise("and3", ["Y = A & B & C"], root=work_tree, node_texts=["X = A ^ B"])
    assert result.nodes == []
    assert [node.name for node in result.dropped] == ["X"]
    assert not any(device.name.startswith("XMN_X") for device in result.cell.devices)
    assert "Node X is used by no later network" in result.report
    assert "* node" not in result.text


def test_node_with_cmos_style_fails(work_tree):
    with pytest.raises(synth.SynthesisError, match="dvl style only"):
        synth.synthesise("fa_cmos", FULL_ADDER, "cmos", root=work_tree, node_texts=FULL_ADDER_NODES)


def test_node_of_one_literal_fails(work_tree):
    with pytest.raises(synth.SynthesisError, match="node X is one literal"):
        synth.synthesise("odd", ["Y = X ^ B"], root=work_tree, node_texts=["X = ~A"])


def test_inputs_and_nodes_over_four_fail(work_tree):
    with pytest.raises(synth.SynthesisError, match="4 inputs and 1 nodes"):
        synth.synthesise("wide", ["Y = X ^ C ^ D"], root=work_tree, node_texts=["X = A ^ B"])


def test_node_net_clashing_with_a_pin_fails(work_tree):
    with pytest.raises(synth.SynthesisError, match="clashes"):
        synth.synthesise("clash", ["node_X = X ^ CI"], root=work_tree, node_texts=["X = A ^ B"])


def test_synth_command_takes_nodes(tmp_path, monkeypatch, work_tree, capsys):
    monkeypatch.chdir(work_tree)
    status = cli.main(["synth", "--node", "X = A ^ B", "--func", "S = X ^ CI", "--func", "CO = maj(A, B, CI)",
                       "--name", "exvalo_fa_1", "--folder", str(tmp_path)])
    assert status == 0
    text = (tmp_path / "exvalo_fa_1" / "exvalo_fa_1.spice").read_text()
    assert "* node X = A ^ B" in text.splitlines()
    assert "28 devices, proof passed" in capsys.readouterr().out

    # the written netlist proves again from its own node and function lines
    assert cli.main(["prove", "exvalo_fa_1", "--folder", str(tmp_path)]) == 0


def test_full_adder_twin_proves_both_outputs(work_tree):
    result = synth.synthesise("fa_cmos", ["S = A ^ B ^ CI", "CO = maj(A, B, CI)"], "cmos", root=work_tree)
    assert result.proof.passed


def count_row(report, part):
    """Return a device count from a cover report's count table."""
    for line in report.splitlines():
        if line.startswith(f"| {part} |"):
            return int(line.split("|")[2])
    raise AssertionError(f"no count row {part!r}")


def test_dvl_and2_count_by_hand(work_tree):
    # ~X = ~A | ~B: 1 loop ~A (pMOS and twin nMOS) and pass loop A -> ~B
    # (nMOS and pMOS); input inverters of A and B; one output inverter
    result = synth.synthesise("and2", ["X = A & B"], root=work_tree)
    assert count_row(result.report, "network of X") == 2 + 2
    assert count_row(result.report, "internal inverters") == 2 * 2
    assert count_row(result.report, "total") == 4 + 4 + 2 == len(result.cell.devices)


def test_dvl_xor2_count_by_hand(work_tree):
    # ~X = XNOR: pass loops A -> B and ~A -> ~B, two devices each;
    # inverters not_A, not_B and true_B; one output inverter
    result = synth.synthesise("xor2", ["X = A ^ B"], root=work_tree)
    assert count_row(result.report, "network of X") == 4
    assert count_row(result.report, "internal inverters") == 3 * 2
    assert count_row(result.report, "total") == 4 + 6 + 2 == len(result.cell.devices)


def test_f3_twin_no_larger_than_nand3b(work_tree):
    # ~Y = ~A & B & C: three series nMOS, three parallel pMOS and the input
    # inverter of A, against the kit's sg13g2_nand3b_1 of 8 devices
    result = synth.synthesise("f3_cmos", ["Y = !(B & C) | (A & B & C)"], "cmos", root=work_tree)
    assert count_row(result.report, "total") == 3 + 3 + 2 == len(result.cell.devices)
    assert len(result.cell.devices) <= 8


def test_committed_schematics_are_rebuilt_unchanged(work_tree):
    # each dvl and cmos cell's committed netlist and report equal a fresh run
    cells = library.read(work_tree)
    checked = 0
    for name, entry in cells.items():
        if entry.get("style") not in ("dvl", "cmos"):
            continue
        result = synth.synthesise(name, entry["functions"], entry["style"], root=work_tree,
                                  node_texts=entry.get("nodes", ()))
        folder = work_tree / "cells" / name
        assert (folder / f"{name}.spice").read_text() == result.text, f"{name}.spice differs; run make synth"
        assert (folder / f"{name}.cover.md").read_text() == result.report, f"{name}.cover.md differs"
        checked += 1
    assert checked == 10


def test_netlist_first_line_names_the_generator(work_tree):
    result = synth.synthesise("and2", ["X = A & B"], root=work_tree)
    assert result.text.splitlines()[0].startswith("* and2 generated by exvalo synth")
    assert result.report.splitlines()[0].startswith("<!-- generated by exvalo synth")


def test_more_than_four_inputs_fails(work_tree):
    with pytest.raises(synth.SynthesisError, match="at most 4"):
        synth.synthesise("wide", ["Y = A & B & C & D & E"], root=work_tree)


def test_clashing_pin_name_fails(work_tree):
    with pytest.raises(synth.SynthesisError, match="clashes"):
        synth.synthesise("clash", ["Y = not_B & B & A"], root=work_tree)


def test_unknown_style_fails(work_tree):
    with pytest.raises(synth.SynthesisError, match="unknown style"):
        synth.synthesise("and2", ["X = A & B"], "nokit", root=work_tree)


# command line
def test_synth_command_writes_netlist_and_report(tmp_path, monkeypatch, work_tree):
    monkeypatch.chdir(work_tree)
    status = cli.main(["synth", "--func", "X = A & B", "--name", "and2", "--folder", str(tmp_path)])
    assert status == 0
    assert (tmp_path / "and2" / "and2.spice").is_file()
    assert (tmp_path / "and2" / "and2.cover.md").is_file()
    assert cli.main(["prove", "and2", "--folder", str(tmp_path)]) == 0


def test_failed_proof_writes_no_netlist(tmp_path, monkeypatch, work_tree, capsys):
    # leave the last square of every map uncovered
    monkeypatch.chdir(work_tree)
    monkeypatch.setattr(cover, "choose", lambda table, count, present=frozenset():
                        cover.greedy(table, count, present)[:-1] or cover.greedy(table, count, present))
    status = cli.main(["synth", "--func", "Y = !(B & C) | (A & B & C)", "--name", "f3", "--folder", str(tmp_path)])
    assert status == 1
    assert not (tmp_path / "f3").exists()
    assert "drive fails at not_Y" in capsys.readouterr().err


def test_prove_command_names_the_failed_property(tmp_path, monkeypatch, work_tree, capsys):
    monkeypatch.chdir(work_tree)
    folder = tmp_path / "missing_branch"
    folder.mkdir()
    (folder / "missing_branch.spice").write_text(
        (work_tree / "tests" / "cases" / "proof" / "missing_branch.spice").read_text())
    assert cli.main(["prove", "missing_branch", "--folder", str(tmp_path)]) == 1
    assert "drive fails at not_X" in capsys.readouterr().err


def test_synth_of_a_garbled_function_fails(tmp_path, monkeypatch, work_tree, capsys):
    monkeypatch.chdir(work_tree)
    assert cli.main(["synth", "--func", "X = A &", "--name", "bad", "--folder", str(tmp_path)]) == 1
    assert "column" in capsys.readouterr().err
    assert not (tmp_path / "bad").exists()


def test_synth_from_the_cell_list(tmp_path, monkeypatch, work_tree):
    monkeypatch.chdir(work_tree)
    assert cli.main(["synth", "--name", "exvalo_xor2_1", "--folder", str(tmp_path)]) == 0
    assert (tmp_path / "exvalo_xor2_1" / "exvalo_xor2_1.spice").read_text() == \
        (work_tree / "cells" / "exvalo_xor2_1" / "exvalo_xor2_1.spice").read_text()


def test_missing_z3_is_named(monkeypatch, capsys):
    monkeypatch.setitem(__import__("sys").modules, "z3", None)
    assert cli.main(["prove", "exvalo_and2_1"]) == 1
    assert "z3-solver" in capsys.readouterr().err


def test_hand_written_cell_is_proved_from_the_cell_list(monkeypatch, work_tree, capsys):
    monkeypatch.chdir(work_tree)
    assert cli.main(["prove", "exvalo_inv_1"]) == 0
    assert "proof passed" in capsys.readouterr().out


def test_twin_keeps_the_smaller_polarity_in_both_orders(work_tree):
    # and2 keeps its output inverter, f3 drops it
    and2 = synth.synthesise("and2_cmos", ["X = A & B"], "cmos", root=work_tree).networks[0]
    f3 = synth.synthesise("f3_cmos", ["Y = !(B & C) | (A & B & C)"], "cmos", root=work_tree).networks[0]
    assert and2.options == {"output inverter": 6, "no output inverter": 8} and and2.inverted
    assert f3.options == {"output inverter": 12, "no output inverter": 8} and not f3.inverted


def test_proof_that_cannot_run_stops_synthesis(tmp_path, monkeypatch, work_tree, capsys):
    monkeypatch.chdir(work_tree)
    monkeypatch.setattr("exvalo.prove.PATH_LIMIT", 0)
    assert cli.main(["synth", "--func", "X = A & B", "--name", "and2", "--folder", str(tmp_path)]) == 1
    assert "proof cannot run" in capsys.readouterr().err
    assert not (tmp_path / "and2").exists()
