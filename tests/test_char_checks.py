"""Characterisation hand checks"""

import dataclasses
import os
import re
from pathlib import Path

import pytest

from exvalo.char import deck, plan, run_corners, tables
from exvalo.char.liberty import read as read_liberty, subgroups

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "exvalo.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
MODELS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

# permittivity of free space, F/m
EPSILON_0 = 8.8541878128e-12

# SPICE scale suffixes
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

# one specify comment and the path after it, as exvalo char writes them
SPECIFY_COMMENT = re.compile(r"//\s*(\w+) Liberty, pin (\w+) related_pin (\w+): cell_rise and cell_fall "
                             r"at index_1 (\S+) ns, index_2 (\S+) pF")
SPECIFY_PATH = re.compile(r"\((\w+)\s*([+-]?=>)\s*(\w+)\)\s*=\s*\(\s*([^,\s]+)\s*,\s*([^)\s]+)\s*\);")
SENSES = {"+=>": "positive_unate", "-=>": "negative_unate", "=>": "non_unate"}

# largest gap between a specify delay and its Liberty entry, in ns
SPECIFY_TOLERANCE = 0.0005

# cells and runs

def extracted(name):
    """Return a cell's extracted netlist; fail, not skip, when the build lacks it."""
    path = EXTRACTED / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make char first, which extracts the laid-out cells")
    return path


def inverter(slew=None, load=None):
    """Describe exvalo_inv_1 from its extracted netlist, on a grid of one point where given."""
    cell = plan.make_cell("exvalo_inv_1", extracted("exvalo_inv_1"), ROOT / "cells" / "exvalo_inv_1" /
                          "exvalo_inv_1.spice", None, root=ROOT)
    if slew is None:
        return cell
    return dataclasses.replace(cell, slews=(slew,), loads=(load,), nominal=(0, 0))


def characterise_point(cell, corner_name, folder):
    """Run a one-point cell at one corner and return its single arc."""
    corner = plan.read_corners(LIMITS, [corner_name])[0]
    print(f"ngspice run of {cell.name} at {corner_name}, slew {cell.slews[0]} ns, load {cell.loads[0]} pF, "
          f"{deck.STEPS} steps, in {folder}")
    results, _ = run_corners([cell], [corner], folder, echo=print)
    plans, values = results[corner_name]
    built = tables.build(cell, corner, plans[cell.name], values[cell.name])
    (arc,) = built.arcs
    return arc


# Liberty entries

def table_entry(library, cell, pin, related_pin, table, slew, load):
    """Return one entry of a cell's table as written, with both indices, or fail naming what is missing.

    slew and load are the index values as text; an index value matches
    when it is the same number.
    """
    cells = subgroups(library, "cell", cell)
    if len(cells) != 1:
        raise LookupError(f"{len(cells)} cell groups {cell}")
    pins = subgroups(cells[0], "pin", pin)
    if not pins:
        raise LookupError(f"{cell}: no pin {pin}")
    timings = [timing for timing in subgroups(pins[0], "timing")
               if timing["simple"].get("related_pin") == related_pin]
    if len(timings) != 1:
        raise LookupError(f"{cell}: pin {pin} has {len(timings)} timing groups with related_pin {related_pin}")
    tables_found = subgroups(timings[0], table)
    if len(tables_found) != 1:
        raise LookupError(f"{cell}: pin {pin} related_pin {related_pin} has {len(tables_found)} {table} tables")
    found = tables_found[0]["complex"]
    index_1 = found["index_1"][0][0].split(",")
    index_2 = found["index_2"][0][0].split(",")
    rows = [row.split(",") for row in found["values"][0]]
    positions = []
    for name, values, wanted in (("index_1", index_1, slew), ("index_2", index_2, load)):
        matches = [number for number, value in enumerate(values) if float(value) == float(wanted)]
        if len(matches) != 1:
            raise LookupError(f"{cell}: {table} of pin {pin} related_pin {related_pin}: {name} {wanted} "
                              f"is not a point of its index ({', '.join(value.strip() for value in values)})")
        positions.append(matches[0])
    return rows[positions[0]][positions[1]].strip(), timings[0]["simple"].get("timing_sense")


# specify checker

def specify_problems(cell, verilog_text, liberty_text, corner_name):
    """Return every disagreement between a Verilog model's specify block and its Liberty.

    Each path must follow a comment naming its Liberty entry; its rise and
    fall delays must equal cell_rise and cell_fall there, as text or within
    SPECIFY_TOLERANCE, and its operator the timing sense. Every Liberty arc
    must have exactly one path.
    """
    library = read_liberty(liberty_text)
    problems, paths = [], []
    lines = [line.strip() for line in verilog_text.splitlines()]
    for number, line in enumerate(lines):
        path = SPECIFY_PATH.fullmatch(line)
        if not path:
            continue
        related_pin, operator, pin, rise, fall = path.groups()
        paths.append((pin, related_pin))
        where = f"{cell}: path ({related_pin} {operator} {pin})"

        # read the comment just above
        comment = SPECIFY_COMMENT.fullmatch(lines[number - 1]) if number else None
        if not comment:
            problems.append(f"{where}: no comment naming its Liberty entry")
            continue
        corner, comment_pin, comment_related, slew, load = comment.groups()
        if (corner, comment_pin, comment_related) != (corner_name, pin, related_pin):
            problems.append(f"{where}: comment names {corner} pin {comment_pin} related_pin {comment_related}")
            continue

        # compare delays with cell_rise and cell_fall
        for table, delay in (("cell_rise", rise), ("cell_fall", fall)):
            try:
                entry, sense = table_entry(library, cell, pin, related_pin, table, slew, load)
            except LookupError as error:
                problems.append(f"{where}: {error}")
                continue
            if delay != entry and abs(float(delay) - float(entry)) > SPECIFY_TOLERANCE:
                problems.append(f"{where}: {table} {delay} ns, Liberty {entry} ns at {slew} ns, {load} pF")
            if SENSES[operator] != sense:
                problems.append(f"{where}: operator {operator}, Liberty timing_sense {sense}")

    # count the paths of every Liberty arc
    (cell_group,) = subgroups(library, "cell", cell)
    for pin_group in subgroups(cell_group, "pin"):
        for timing in subgroups(pin_group, "timing"):
            arc = (pin_group["name"], timing["simple"]["related_pin"])
            if paths.count(arc) != 1:
                problems.append(f"{cell}: {paths.count(arc)} specify paths for pin {arc[0]} related_pin {arc[1]}")
    return problems


def committed_views(name):
    """Return a cell's committed Verilog model and typical Liberty as text."""
    return ((ROOT / "cells" / name / f"{name}.v").read_text(), (ROOT / "lib" / "typ" / f"{name}.lib").read_text())


@pytest.mark.parametrize("name", ["exvalo_inv_1", "exvalo_and2_1", "exvalo_xor2_1"])
def test_specify_delays_are_the_named_liberty_entries(name):
    verilog_text, liberty_text = committed_views(name)
    print(f"{name}: {len(SPECIFY_PATH.findall(verilog_text))} specify paths against lib/typ/{name}.lib")
    assert SPECIFY_PATH.search(verilog_text), f"{name}: no specify path"
    assert specify_problems(name, verilog_text, liberty_text, "typ") == []


def test_specify_checker_refuses_wrong_delay():
    verilog_text, liberty_text = committed_views("exvalo_inv_1")

    # move the rise delay by 1 ps
    path = SPECIFY_PATH.search(verilog_text)
    rise = path.group(4)
    wrong = verilog_text.replace(path.group(0), path.group(0).replace(rise, f"{float(rise) + 0.001:.6g}", 1))
    problems = specify_problems("exvalo_inv_1", wrong, liberty_text, "typ")
    print(problems)
    assert len(problems) == 1 and "cell_rise" in problems[0]


def test_specify_checker_refuses_swapped_delays():
    verilog_text, liberty_text = committed_views("exvalo_inv_1")
    path = SPECIFY_PATH.search(verilog_text)
    swapped = verilog_text.replace(f"({path.group(4)}, {path.group(5)})", f"({path.group(5)}, {path.group(4)})")
    problems = specify_problems("exvalo_inv_1", swapped, liberty_text, "typ")
    print(problems)
    assert len(problems) == 2


@pytest.mark.parametrize("old, new", [("index_1 0.174 ns", "index_1 0.175 ns"),
                                      ("index_2 0.039 pF", "index_2 0.04 pF")])
def test_specify_checker_refuses_point_not_in_index(old, new):
    verilog_text, liberty_text = committed_views("exvalo_inv_1")
    assert old in verilog_text
    problems = specify_problems("exvalo_inv_1", verilog_text.replace(old, new), liberty_text, "typ")
    print(problems)
    assert problems and all("is not a point of its index" in problem for problem in problems)


def test_specify_checker_refuses_missing_path():
    verilog_text, liberty_text = committed_views("exvalo_xor2_1")
    path = SPECIFY_PATH.search(verilog_text).group(0)
    problems = specify_problems("exvalo_xor2_1", verilog_text.replace(path, ""), liberty_text, "typ")
    print(problems)
    assert any("0 specify paths" in problem for problem in problems)


# energy of the inverter by hand

def spice_number(text):
    """Read a SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.lower())
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def extracted_devices(path):
    """Return the transistors and capacitors of a flat extracted netlist."""
    devices, capacitors = [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if words[0][0].upper() == "X":
            terminals = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices.append({"name": words[0], "drain": terminals[0], "gate": terminals[1], "source": terminals[2],
                            "bulk": terminals[3], "model": terminals[4], **parameters})
        elif words[0][0].upper() == "C":
            capacitors.append((words[1], words[2], spice_number(words[3])))
    return devices, capacitors


def corner_parameters(section):
    """Return the .param values of one section of the kit's MOS corner library."""
    text = (MODELS / "cornerMOSlv.lib").read_text()
    body = re.search(rf"^\.LIB {section}\n(.*?)^\.ENDL {section}", text, flags=re.MULTILINE | re.DOTALL).group(1)
    return {name: float(value) for name, value in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", body,
                                                              flags=re.MULTILINE)}


def model_card(model, names, section, instance):
    """Return some parameters of one of the kit's PSP model cards, expressions evaluated.

    instance holds the values of the instance parameters that the card's
    expressions use, such as pre_layout and ng.
    """
    text = (MODELS / "sg13g2_moslv_parm.lib").read_text()
    lines = text[text.index(f".model {model} "):].splitlines()
    card = " ".join([lines[0]] + [line[1:] for line in continuation_lines(lines[1:])])
    entries = dict(re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s']+)", card))
    known = dict(corner_parameters(section), **instance)
    found = {}
    for name in names:
        expression = entries[name].strip("'")
        assert re.fullmatch(r"[\w.+\-*/() ]+", expression), f"{name}: {expression}"
        found[name] = float(eval(expression, {"__builtins__": {}}, known))
    return found


def continuation_lines(lines):
    """Return the continuation lines at the head of lines."""
    taken = []
    for line in lines:
        if not line.startswith("+"):
            break
        taken.append(line)
    return taken


def junction_charge_capacitance(zero_bias, built_in, grading, swing):
    """Return a junction's charge over a reverse-bias swing from 0 to swing, divided by the swing.

    C(V) = C0 / (1 + V / VBI)^P for a reverse bias V integrates to
    Q = C0 VBI / (1 - P) ((1 + V / VBI)^(1 - P) - 1).
    """
    return zero_bias * built_in / ((1 - grading) * swing) * ((1 + swing / built_in) ** (1 - grading) - 1)


JUNCTION = ["cjorbot", "cjorsti", "cjorgat", "vbirbot", "vbirsti", "vbirgat", "pbot", "psti", "pgat", "swjuncap"]
OVERLAP = ["epsroxo", "lov", "toxovo", "cfrw"]


def hand_switching_energy(path, output, driver, vdd, section):
    """Return the inverter's switched capacitance and energy per output cycle, by hand.

    E = VDD^2 (Cj + Cw + 2 Cwm + 2 Cov), the textbook self-loading of a
    static inverter, where on the output node
      Cj  = sum over devices of AB Cbot + (P - W) Csti + W Cgat, from the
            extracted area AB and perimeter P of the terminal on the output,
            each part at its charge over a 0 to VDD reverse swing
            (junction_charge_capacitance, PSP's JUNCAP2 with SWJUNCAP = 3,
            whose gate edge is W and STI edge the rest of the perimeter);
      Cw  = extracted wiring capacitors to the supplies;
      Cwm = extracted wiring capacitors to the input, counted twice because
            both plates swing by VDD in opposite senses;
      Cov = gate-drain overlap eps0 EPSROXO W LOV / TOXOVO plus outer fringe
            CFRW W / 1 um, per device, also counted twice.
    The overlap is taken at its full oxide value, although PSP depletes it
    over part of the swing, so this part errs high. Junctions are taken at
    the model's reference temperature, 21 C, which is close enough to typ.
    Returns the switched capacitance in F, its parts, and the energy in J.
    """
    devices, capacitors = extracted_devices(path)
    parts = {"junction": 0.0, "wiring": 0.0, "wiring to input": 0.0, "overlap": 0.0}
    for device in devices:
        model = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}[device["model"]]
        instance = {"pre_layout": float(device.get("pre_layout", 1)), "ng": float(device.get("ng", 1)), "rfmode": 0.0}
        width = spice_number(device["w"])

        # add the output terminal's junction
        card = model_card(model, JUNCTION, section, instance)
        assert card["swjuncap"] == 3, f"{model}: SWJUNCAP {card['swjuncap']}, not the perimeter split assumed here"
        for terminal, area, perimeter in (("drain", "ad", "pd"), ("source", "as", "ps")):
            if device[terminal] != output:
                continue
            area, perimeter = spice_number(device[area]), spice_number(device[perimeter])
            bottom = junction_charge_capacitance(card["cjorbot"], card["vbirbot"], card["pbot"], vdd)
            trench = junction_charge_capacitance(card["cjorsti"], card["vbirsti"], card["psti"], vdd)
            gate_edge = junction_charge_capacitance(card["cjorgat"], card["vbirgat"], card["pgat"], vdd)
            parts["junction"] += area * bottom + (perimeter - width) * trench + width * gate_edge

        # add gate-drain overlap and fringe
        if device["gate"] == driver and output in (device["drain"], device["source"]):
            card = model_card(model, OVERLAP, section, instance)
            parts["overlap"] += 2 * (EPSILON_0 * card["epsroxo"] * width * card["lov"] / card["toxovo"]
                                     + card["cfrw"] * width / 1e-6)

    # add wiring on the output
    for first, second, value in capacitors:
        if output in (first, second):
            other = second if first == output else first
            if other == driver:
                parts["wiring to input"] += 2 * value
            else:
                parts["wiring"] += value
    capacitance = sum(parts.values())
    return capacitance, parts, capacitance * vdd * vdd


def liberty_energy(path, slew, load):
    """Return exvalo_inv_1's rise and fall energy at one point of a Liberty file, in J."""
    library = read_liberty(path.read_text())
    (cell,) = subgroups(library, "cell", "exvalo_inv_1")
    (pin,) = subgroups(cell, "pin", "Y")
    (power,) = [group for group in subgroups(pin, "internal_power") if group["simple"]["related_pin"] == "A"]
    energies = []
    for table in ("rise_power", "fall_power"):
        (found,) = subgroups(power, table)
        index_1 = [float(value) for value in found["complex"]["index_1"][0][0].split(",")]
        index_2 = [float(value) for value in found["complex"]["index_2"][0][0].split(",")]
        row = found["complex"]["values"][0][index_1.index(slew)].split(",")
        energies.append(float(row[index_2.index(load)]) * 1e-12)
    return tuple(energies)


# point of the energy check: the fastest edge into the smallest load, where
# short-circuit current and the load's CV^2 weigh least
ENERGY_SLEW, ENERGY_LOAD = 0.0186, 0.001


@pytest.mark.parametrize("source", ["liberty", "fresh"])
def test_inverter_energy_against_hand_calculation(source, tmp_path):
    corner = plan.read_corners(LIMITS, ["typ"])[0]
    capacitance, parts, hand = hand_switching_energy(extracted("exvalo_inv_1"), "Y", "A", corner.vdd,
                                                     corner.section)
    print(", ".join(f"{name} {value * 1e15:.3f} fF" for name, value in parts.items()))
    print(f"hand: {capacitance * 1e15:.3f} fF switched, {hand * 1e15:.3f} fJ per output cycle at {corner.vdd} V")

    # read or run the characterised energies
    if source == "liberty":
        rise, fall = liberty_energy(ROOT / "lib" / "typ" / "exvalo_inv_1.lib", ENERGY_SLEW, ENERGY_LOAD)
    else:
        arc = characterise_point(inverter(ENERGY_SLEW, ENERGY_LOAD), "typ", tmp_path / "run")
        rise, fall = arc.energy["rise"][0, 0], arc.energy["fall"][0, 0]
    print(f"{source}: rise {rise * 1e15:.3f} fJ, fall {fall * 1e15:.3f} fJ, "
          f"rise / hand {rise / hand:.3f}, rise plus fall / hand {(rise + fall) / hand:.3f}")

    # The rising edge draws the whole switched charge from VDD; the falling
    # edge draws only what the output's capacitance to VDD takes, less the
    # pMOS channel charge that returns to VDD, so it stays near zero.
    assert 0.65 <= rise / hand <= 1.5
    assert fall < 0.25 * rise


# delay against a finer time step

def test_delay_at_a_tenth_of_the_time_step(tmp_path, monkeypatch):
    full = inverter()
    slew, load = full.slews[full.nominal[0]], full.loads[full.nominal[1]]
    cell = inverter(slew, load)

    # run the point at the shipped step count, then at ten times as many
    coarse = characterise_point(cell, "typ", tmp_path / "coarse")
    monkeypatch.setattr(deck, "STEPS", deck.STEPS * 10)
    fine = characterise_point(cell, "typ", tmp_path / "fine")
    for edge in ("rise", "fall"):
        first, second = coarse.delay[edge][0, 0], fine.delay[edge][0, 0]
        print(f"Y {edge} at {slew} ns, {load} pF: {first * 1e12:.3f} ps at {deck.STEPS // 10} steps, "
              f"{second * 1e12:.3f} ps at {deck.STEPS} steps, ratio {first / second:.4f}")
        assert abs(first - second) <= max(0.01 * second, 1e-12), f"Y {edge}"
