"""Characterisation tests"""

import dataclasses
import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import made_up_values
from exvalo import logic
from exvalo.char import deck, liberty, plan, run_corners, tables, verilog
from exvalo.char.plan import PlanError
from exvalo.spice import SpiceError
from exvalo.char.run import RunError, parse_values

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "exvalo.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
PIN_ON_DRAIN = Path("tests") / "cases" / "pin_on_drain"

# stand-in for ngspice that prints a stored output and exits with a given status
FAKE_NGSPICE = """#!/bin/sh
cat "{output}"
exit {status}
"""


# cells, corners and runs

def extracted(name):
    """Return a cell's extracted netlist; fail, not skip, when the build lacks it."""
    path = EXTRACTED / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make char first, which extracts the laid-out cells")
    return path


def schematic(name):
    """Return a cell's committed netlist."""
    return ROOT / "cells" / name / f"{name}.spice"


def corner(name):
    """Return one corner of the specification."""
    return plan.read_corners(LIMITS, [name])[0]


def small_cell(name, netlist, slew, load):
    """Describe a cell on a grid of one point, so that a real run takes a second or two."""
    cell = plan.make_cell(name, netlist, schematic(name), None, root=ROOT)
    return dataclasses.replace(cell, slews=(slew,), loads=(load,), nominal=(0, 0))


def simulate(cells, at, folder):
    """Run cells at one corner in their own folder; return the plans and values by cell."""
    print(f"ngspice run of {', '.join(cell.name for cell in cells)} at {at.name} in {folder}")
    results, _ = run_corners(cells, [at], folder, echo=print)
    return results[at.name]


def first_run(runs, edge):
    """Return the first transient run whose input edge is edge."""
    return next(run for run in runs if run.kind == "transient" and run.event.edge == edge)


def fake_ngspice(monkeypatch, folder, output, status):
    """Put an ngspice first on PATH that prints output and exits with status."""
    folder.mkdir(parents=True, exist_ok=True)
    stored = folder / "ngspice_output.txt"
    stored.write_text(output)
    script = folder / "ngspice"
    script.write_text(FAKE_NGSPICE.format(output=stored, status=status))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


@pytest.fixture(scope="module")
def inverter_run(tmp_path_factory):
    """Run exvalo_inv_1 at typ at one point once; return the cell, corner, runs, values and output."""
    cell = small_cell("exvalo_inv_1", extracted("exvalo_inv_1"), 0.0186, 0.001)
    typ = corner("typ")
    folder = tmp_path_factory.mktemp("inverter_run")
    plans, values = simulate([cell], typ, folder)
    output = (folder / "typ" / "ngspice.out").read_text()
    return cell, typ, plans[cell.name], values[cell.name], output


# value lines

def test_value_lines_parse():
    text = ("r3_d_y              =  1.806700e-11 targ=  5.356700e-11 trig=  3.550000e-11\n"
            "@exvalo exvalo_inv_1 typ A fall with none (Y rise)\n"
            "r1_leak = -3.12344e-11\n")
    assert parse_values(text, "exvalo_inv_1 at typ") == {"r3_d_y": 1.8067e-11, "r1_leak": -3.12344e-11}


def test_garbled_value_line_fails():
    with pytest.raises(RunError, match="exvalo_inv_1 at typ: unparsed value line: r3_d_y"):
        parse_values("r3_d_y = 1.80x67e-11 targ= 5.3567e-11\n", "exvalo_inv_1 at typ")


def test_value_printed_twice_fails():
    with pytest.raises(RunError, match="r3_q printed twice"):
        parse_values("r3_q = 3.1e-16\nr3_q = 3.2e-16\n", "exvalo_inv_1 at typ")


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_value_that_is_not_finite_fails(text):
    with pytest.raises(RunError, match=f"r4_q is {re.escape(text)}"):
        parse_values(f"r4_q = {text}\n", "exvalo_inv_1 at typ")


# failed runs name the cell, the arc and the corner

def test_garbled_measure_line_names_cell_arc_and_corner(inverter_run, tmp_path, monkeypatch):
    cell, typ, runs, _, output = inverter_run
    run = first_run(runs, "fall")
    name = f"{run.prefix}_d_y"
    print(f"garble {name} of {run.event.label()}")

    # garble the delay line of one run and replay the output
    garbled, count = re.subn(rf"^{name}(\s*=\s*)(\d)\.", rf"{name}\g<1>\g<2>.x", output, flags=re.MULTILINE)
    assert count == 1, f"no line {name} in the stored output"
    fake_ngspice(monkeypatch, tmp_path / "tools", garbled, 0)
    with pytest.raises(RunError) as caught:
        simulate([cell], typ, tmp_path / "run")
    message = str(caught.value)
    print(message)
    assert cell.name in message
    assert "typ" in message
    assert run.event.label() in message
    assert name in message


def test_missing_measure_line_names_cell_arc_and_corner(inverter_run, tmp_path, monkeypatch):
    cell, typ, runs, _, output = inverter_run
    run = first_run(runs, "fall")
    name = f"{run.prefix}_b_y"
    print(f"drop {name} of {run.event.label()}")

    # drop one measure line and replay the output
    kept = [line for line in output.splitlines(keepends=True) if not line.startswith(f"{name} ")]
    assert len(kept) == len(output.splitlines()) - 1, f"no line {name} in the stored output"
    fake_ngspice(monkeypatch, tmp_path / "tools", "".join(kept), 0)
    plans, values = simulate([cell], typ, tmp_path / "run")
    with pytest.raises(RunError) as caught:
        tables.build(cell, typ, plans[cell.name], values[cell.name])
    message = str(caught.value)
    print(message)
    assert cell.name in message
    assert "typ" in message
    assert run.event.label() in message
    assert name in message


def test_failed_measure_names_cell_arc_and_corner(tmp_path, monkeypatch):
    cell = small_cell("exvalo_inv_1", extracted("exvalo_inv_1"), 0.0186, 0.039)
    typ = corner("typ")

    # Cut the window's margin from 3 to 0.02, so that the window ends before
    # the output reaches half swing and ngspice's delay measure fails.
    monkeypatch.setattr(deck, "MARGIN", 0.02)
    with pytest.raises(RunError) as caught:
        plans, values = simulate([cell], typ, tmp_path / "run")
        tables.build(cell, typ, plans[cell.name], values[cell.name])
    message = str(caught.value)
    print(message)
    assert cell.name in message
    assert "typ" in message
    assert any(event.label() in message for event in cell.arc_events())


def test_unsettled_output_names_cell_arc_and_corner(inverter_run):
    cell, typ, runs, values, _ = inverter_run
    run = first_run(runs, "fall")
    print(f"leave Y at half swing at the end of {run.event.label()}")

    # put the output halfway at the window's end
    changed = dict(values)
    changed[f"{run.prefix}_v_y"] = typ.vdd / 2
    with pytest.raises(RunError, match="not settled") as caught:
        tables.build(cell, typ, runs, changed)
    message = str(caught.value)
    print(message)
    assert cell.name in message
    assert "typ" in message
    assert run.event.label() in message


def test_short_window_fails_in_a_real_run(tmp_path, monkeypatch):
    cell = small_cell("exvalo_inv_1", extracted("exvalo_inv_1"), 0.0186, 0.039)
    typ = corner("typ")

    # Cut the window's margin from 3 to 0.25: the output passes 20 and 80 %,
    # so every measure succeeds, but it is still short of its rail at the end.
    # Margins from 0.2 to 0.3 do so at this point.
    monkeypatch.setattr(deck, "MARGIN", 0.25)
    plans, values = simulate([cell], typ, tmp_path / "run")
    with pytest.raises(RunError, match="not settled") as caught:
        tables.build(cell, typ, plans[cell.name], values[cell.name])
    message = str(caught.value)
    print(message)
    assert cell.name in message
    assert "typ" in message
    assert any(event.label() in message for event in cell.arc_events())


@pytest.mark.parametrize("status", [1, 139, 0])
def test_ngspice_crash_names_cell_arc_and_corner(inverter_run, tmp_path, monkeypatch, status):
    cell, typ, runs, _, output = inverter_run
    run = first_run(runs, "fall")
    print(f"stop ngspice with exit {status} during {run.event.label()}")

    # cut the output a few lines after the event's progress line
    lines = output.splitlines(keepends=True)
    mark = next(index for index, line in enumerate(lines)
                if line.startswith("@exvalo") and line.rstrip().endswith(run.event.label()))
    fake_ngspice(monkeypatch, tmp_path / "tools", "".join(lines[:mark + 5]), status)
    with pytest.raises(RunError) as caught:
        simulate([cell], typ, tmp_path / "run")
    message = str(caught.value)
    print(message)
    assert cell.name in message
    assert "typ" in message
    assert run.event.label() in message
    assert f"exit {status}" in message


@pytest.mark.parametrize("order", ["alone", "after_inverter"])
def test_deck_that_ngspice_cannot_load_names_its_cell(tmp_path, order):
    typ = corner("typ")

    # give exvalo_and2_1 a device model that the kit lacks
    broken = tmp_path / "exvalo_and2_1.spice"
    broken.write_text(extracted("exvalo_and2_1").read_text().replace("sg13_lv_pmos", "sg13_lv_nokit"))
    cells = [small_cell("exvalo_and2_1", broken, 0.0186, 0.001)]
    if order == "after_inverter":
        cells.insert(0, small_cell("exvalo_inv_1", extracted("exvalo_inv_1"), 0.0186, 0.001))

    # expect the failing deck's cell named, not the inverter run before it
    with pytest.raises(RunError) as caught:
        plans, values = simulate(cells, typ, tmp_path / "run")
        for cell in cells:
            tables.build(cell, typ, plans[cell.name], values[cell.name])
    message = str(caught.value)
    print(message)
    assert "exvalo_and2_1" in message
    assert "typ" in message
    assert not message.startswith("exvalo_inv_1")


# corners

def test_corner_missing_from_specification_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "cells"\nkit = "nokit"\n\n[[corner]]\nname = "typ"\nprocess = "tt"\n'
                      'vdd = 1.2\ntemp = 25\n')
    assert [at.name for at in plan.read_corners(limits, ["typ"])] == ["typ"]
    with pytest.raises(SpiceError, match=f"corner slow missing from {re.escape(str(limits))}"):
        plan.read_corners(limits, ["typ", "slow"])


def test_corner_without_supply_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(SpiceError, match="corner typ of .* has no vdd"):
        plan.read_corners(limits, ["typ"])


def test_missing_specification_fails(tmp_path):
    with pytest.raises(SpiceError, match="specification missing"):
        plan.read_corners(tmp_path / "limits.toml", ["typ"])


def test_unknown_process_fails():
    with pytest.raises(SpiceError, match="corner nokit: unknown process 'nokit'"):
        plan.Corner("nokit", "nokit", 1.2, 25).section


def test_unknown_corner_stops_char_before_any_view(tmp_path):
    build = tmp_path / "build"
    command = [sys.executable, "-m", "exvalo.cli", "char", "exvalo_inv_1", "--corners", "typ,nokit",
               "--schematic", "--build", str(build)]
    print(" ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert "corner nokit missing from signoff/exvalo.limits.toml" in result.stderr
    assert not list(build.rglob("*.lib")) and not list(build.rglob("*.v"))


# side states

@pytest.mark.parametrize("candidates", [[(2e-11, "B=0"), (3e-11, "B=1")], [(3e-11, "B=1"), (2e-11, "B=0")]])
def test_slowest_takes_greater_delay(candidates):
    assert tables.slowest(candidates) == (3e-11, "B=1")


@pytest.mark.parametrize("values", [[2.01e-15, 2.62e-15], [2.62e-15, 2.01e-15]])
def test_largest_takes_greater_value(values):
    assert tables.largest(values) == 2.62e-15
    assert tables.largest(iter(values)) == 2.62e-15


def test_choice_from_nothing_fails():
    with pytest.raises(ValueError):
        tables.slowest([])
    with pytest.raises(ValueError):
        tables.largest([])


@pytest.mark.parametrize("slower", [False, True], ids=["B=0_slower", "B=1_slower"])
def test_build_keeps_slower_delay_larger_slew_and_larger_capacitance(slower):
    cell = small_cell("exvalo_xor2_1", schematic("exvalo_xor2_1"), 0.174, 0.039)
    typ = corner("typ")
    print(f"xor2 pin A slower with B={int(slower)}, larger slew and capacitance with B={int(not slower)}")

    # make the slower state's slew the smaller, so that a slew taken from the delay's run shows
    def figures(event):
        if event.pin != "A":
            return 4e-11, 4e-11, 1.5e-15
        if dict(event.side)["B"] == slower:
            return 8e-11, 3e-11, 2.0e-15
        return 5e-11, 6e-11, 2.6e-15

    runs = deck.plan_runs(cell)
    built = tables.build(cell, typ, runs, made_up_values(cell, typ, runs, figures))
    arc = next(arc for arc in built.arcs if arc.pin == "A" and arc.output == "X")
    assert arc.sense == "non_unate"
    for edge in ("rise", "fall"):
        assert arc.delay[edge][0, 0] == 8e-11, f"{edge}: delay of the faster state"
        assert arc.slew[edge][0, 0] == pytest.approx(6e-11, rel=1e-9), f"{edge}: slew not the larger"
        assert dict(arc.states[edge][0, 0].side)["B"] == slower
        assert built.capacitance["A"][edge] == pytest.approx(2.6e-15, rel=1e-12)


def liberty_capacitance(text, pin):
    """Return a pin's rise and fall capacitance from Liberty text, in pF."""
    group = re.search(rf"pin \({pin}\) {{(.*?)\n    }}", text, flags=re.DOTALL).group(1)
    return tuple(float(re.search(rf"{kind}_capacitance : (\S+);", group).group(1)) for kind in ("rise", "fall"))


def test_xor2_pin_a_capacitance_is_the_larger_side_state(tmp_path):
    slow = corner("slow")
    netlist = extracted("exvalo_xor2_1")
    full = plan.make_cell("exvalo_xor2_1", netlist, schematic("exvalo_xor2_1"), None, root=ROOT)
    slew, load = full.slews[full.nominal[0]], full.loads[full.nominal[1]]
    cell = small_cell("exvalo_xor2_1", netlist, slew, load)
    plans, values = simulate([cell], slow, tmp_path / "run")
    runs, values = plans[cell.name], values[cell.name]

    # take each run's figures with the leakage of both its states
    leakage = {tables.state_key(run.state): tables.leakage_current(values, cell, slow, run)
               for run in runs if run.kind == "leakage"}
    found = {}
    for run in runs:
        if run.kind == "transient" and run.event.pin == "A":
            event = run.event
            states = {state: leakage[tables.state_key(state)]
                      for state in (event.side + ((event.pin, False),), event.side + ((event.pin, True),))}
            key = event.edge, dict(event.side)["B"]
            found[key] = tables.transient(values, cell, slow, run, states)["capacitance"]
            print(f"{event.label()}: {found[key] * 1e15:.3f} fF")

    # check that the side states differ and Liberty takes the larger
    built = tables.build(cell, slow, runs, values)
    path = liberty.write_cell(built, tmp_path / "exvalo_xor2_1.lib", "exvalo test")
    written = dict(zip(("rise", "fall"), liberty_capacitance(path.read_text(), "A")))
    for edge in ("rise", "fall"):
        low, high = sorted((found[edge, False], found[edge, True]))
        print(f"A {edge}: {low * 1e15:.3f} to {high * 1e15:.3f} fF, Liberty {written[edge]} pF")
        assert high > 1.05 * low, f"A {edge}: side states within 5 %"
        assert written[edge] == float(liberty.number(high * liberty.PF))


# cell boundary and pins

def test_pin_on_drain_case_rewires_one_terminal():
    good = schematic("exvalo_xor2_1").read_text().splitlines()
    bad = (ROOT / PIN_ON_DRAIN / "exvalo_xor2_1" / "exvalo_xor2_1.spice").read_text().splitlines()
    assert "hand-written bad case" in bad[0]
    changed = [(old, new) for old, new in zip(good[1:], bad[1:]) if old != new]
    assert len(good) == len(bad) and len(changed) == 1
    words = [(old_word, new_word) for old_word, new_word in zip(*(line.split() for line in changed[0]))
             if old_word != new_word]
    assert words == [("true_B", "B")]


def test_boundary_check_names_pin_and_device():
    path = ROOT / PIN_ON_DRAIN / "exvalo_xor2_1" / "exvalo_xor2_1.spice"
    with pytest.raises(PlanError, match="input pin B reaches the source of XMN_X_1"):
        plan.check_boundary(path, ["A", "B"])
    plan.check_boundary(schematic("exvalo_xor2_1"), ["A", "B"])


def test_prove_refuses_pin_on_drain():
    command = [sys.executable, "-m", "exvalo.cli", "prove", "exvalo_xor2_1", "--folder", str(PIN_ON_DRAIN)]
    print(" ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert "input pin B reaches the source of XMN_X_1" in result.stderr


def test_char_refuses_pin_on_drain(tmp_path):
    build = tmp_path / "build"
    command = [sys.executable, "-m", "exvalo.cli", "char", "exvalo_xor2_1", "--folder", str(PIN_ON_DRAIN),
               "--schematic", "--build", str(build)]
    print(" ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert "input pin B reaches the source of XMN_X_1" in result.stderr
    assert not list(build.rglob("*.lib")) and not list(build.rglob("*.v"))


def without_port(source, pin, target):
    """Copy a netlist with one port left off its .subckt line."""
    lines = []
    for line in source.read_text().splitlines():
        if line.startswith(".subckt"):
            words = line.split()
            assert pin in words[2:]
            line = " ".join(word for word in words if word != pin)
        lines.append(line)
    target.write_text("\n".join(lines) + "\n")
    return target


@pytest.mark.parametrize("pin", ["A", "Y", "VSS"])
def test_pin_absent_from_netlist_fails(tmp_path, pin):
    netlist = without_port(schematic("exvalo_inv_1"), pin, tmp_path / "exvalo_inv_1.spice")
    with pytest.raises(PlanError, match=f"exvalo_inv_1: pin {pin} is absent from {re.escape(str(netlist))}"):
        plan.make_cell("exvalo_inv_1", netlist, schematic("exvalo_inv_1"), None, root=ROOT)


def test_pin_absent_from_schematic_fails(tmp_path):
    drawn = without_port(schematic("exvalo_inv_1"), "A", tmp_path / "exvalo_inv_1.spice")
    with pytest.raises(PlanError, match=f"exvalo_inv_1: pin A is absent from {re.escape(str(drawn))}"):
        plan.make_cell("exvalo_inv_1", schematic("exvalo_inv_1"), drawn, None, root=ROOT)


def test_netlist_of_another_cell_fails():
    with pytest.raises(PlanError, match="subcircuit exvalo_xor2_1, not exvalo_inv_1"):
        plan.make_cell("exvalo_inv_1", schematic("exvalo_xor2_1"), schematic("exvalo_inv_1"), None, root=ROOT)


def test_cell_outside_the_library_takes_its_function_lines():
    good = ROOT / "tests" / "cases" / "proof" / "good_and2.spice"
    cell = plan.make_cell("and2", good, good, None, root=ROOT)
    print(cell.inputs, cell.outputs, [function.text for function in cell.functions.values()])
    assert (cell.inputs, cell.outputs) == (["A", "B"], ["X"])
    assert cell.sense("A", "X") == "positive_unate"


# Liberty and Verilog writers

@pytest.mark.parametrize("text, written", [
    ("Y = !A", "!A"),
    ("X = A ^ B", "(A^B)"),
    ("X = maj(A, B, C)", "((A&B)|(A&C)|(B&C))"),
    ("Y = !(A ^ B)", "!(A^B)"),
])
def test_liberty_expression(text, written):
    assert liberty.expression(logic.parse(text).tree) == written


@pytest.mark.parametrize("text, written", [
    ("Y = !A", "~A"),
    ("X = A ^ B", "(A ^ B)"),
    ("X = maj(A, B, C)", "((A & B) | (A & C) | (B & C))"),
    ("Y = !(A ^ B)", "~(A ^ B)"),
])
def test_verilog_expression(text, written):
    assert verilog.expression(logic.parse(text).tree) == written


def evaluate(expression, values):
    """Evaluate a written Liberty or Verilog expression on 0 and 1.

    The operators are mapped onto Python's integer bit operators, which
    agree with them on the lowest bit whatever the operand signs.
    """
    text = expression.replace("1'b1", "1").replace("1'b0", "0").replace("!", "~")
    for name, value in values.items():
        text = re.sub(rf"\b{name}\b", str(int(value)), text)
    assert re.fullmatch(r"[01~&|^() ]+", text), text
    return eval(text, {"__builtins__": {}}) & 1 == 1


@pytest.mark.parametrize("text", [
    "Y = !A", "X = A ^ B", "X = maj(A, B, C)", "Y = !maj(A, !B, C)", "S = A ^ B ^ C",
    "Y = !(A ^ B)", "Y = A & !B | C", "Y = !(A | B) & 1",
])
@pytest.mark.parametrize("writer", [liberty, verilog], ids=["liberty", "verilog"])
def test_written_expression_keeps_truth_table(text, writer):
    function = logic.parse(text)
    written = writer.expression(function.tree)
    names = sorted(set(function.variables))
    for bits in itertools.product((False, True), repeat=len(names)):
        values = dict(zip(names, bits))
        assert evaluate(written, values) == function.evaluate(values), f"{written} at {values}"


@pytest.mark.parametrize("writer", [liberty, verilog], ids=["liberty", "verilog"])
def test_majority_of_five_is_refused(writer):
    with pytest.raises(ValueError, match="three operands"):
        writer.expression(logic.parse("Y = maj(A, B, C, D, E)").tree)


def test_merged_library_holds_each_template_once_and_every_cell(tmp_path):
    typ = corner("typ")
    sources = sorted((ROOT / "lib" / "typ").glob("*.lib"))
    names = [path.stem for path in sources]
    assert {"exvalo_inv_1", "exvalo_and2_1", "exvalo_xor2_1"} <= set(names)
    merged = liberty.merge(sources, typ, tmp_path / "exvalo_typ.lib", "exvalo test").read_text()

    # find every template once
    templates = set()
    for path in sources:
        templates |= set(re.findall(r"^  (?:lu_table_template|power_lut_template) \((\w+)\)", path.read_text(),
                                    flags=re.MULTILINE))
    print(f"templates {sorted(templates)}")
    for template in templates:
        assert len(re.findall(rf"^  \w+ \({template}\) {{", merged, flags=re.MULTILINE)) == 1, template

    # find every cell once, unchanged
    for path, name in zip(sources, names):
        assert merged.count(f"  cell ({name}) {{") == 1, name
        group = re.search(rf"^  cell \({name}\) {{\n.*?^  }}\n", path.read_text(), flags=re.MULTILINE | re.DOTALL)
        assert group.group(0) in merged, f"{name}: cell group changed by the merge"

    # check one library, braces balanced
    assert merged.count("library (") == 1 and "library (exvalo_typ) {" in merged
    assert merged.count("{") == merged.count("}")
