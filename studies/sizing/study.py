"""Series-stack sizing study"""

import argparse
import math
import re
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
STUDY = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))

from exvalo.layout import template  # noqa: E402
from exvalo.layout.fold import finger_count  # noqa: E402
from exvalo.spice import Corner, SpiceError, spice_folder  # noqa: E402
from exvalo.spice import read_corners as read_specification_corners  # noqa: E402

# device types, each with the output edges that its branch drives
EDGES = {"nmos": ("fall",), "pmos": ("rise",), "tg": ("fall", "rise")}

# a measure line as ngspice prints it
MEASURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")

# pending rows of stacks that have no ratio at the study's load
PENDING_PREFIX = "release1:sizing:"


class StudyError(SpiceError):
    """A study step that did not give its figure."""


@dataclass
class CornerResult:
    """What one corner's run found."""
    corner: Corner
    ratios: dict = field(default_factory=dict)
    missing: dict = field(default_factory=dict)
    elmore: dict = field(default_factory=dict)
    reference_ps: dict = field(default_factory=dict)
    sweep: list = field(default_factory=list)
    checks: dict = field(default_factory=dict)
    transients: int = 0
    seconds: float = 0.0


# Inputs

def read_inputs(path=STUDY / "inputs.toml"):
    """Read the study's inputs."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"inputs missing: {path}")
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def read_corners(path=ROOT / "signoff" / "exvalo.limits.toml", names=("typ", "slow")):
    """Read the named corners from the specification."""
    return read_specification_corners(path, names)


def bands():
    """Return the widest finger of each device type and the layout grid, from the cell template."""
    values = template.load()
    return {"nmos": template.widest_finger(values, "n"), "pmos": template.widest_finger(values, "p"),
            "step": values["grid"]["step"]}


def listed_misses(path=ROOT / "signoff" / "pending"):
    """Return the stacks that the pending list names as having no ratio."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"pending list missing: {path}")
    listed = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(PENDING_PREFIX):
            stack = words[0][len(PENDING_PREFIX):]
            kind, _, depth = stack.rpartition("_")
            if kind not in EDGES or not depth.isdigit():
                raise StudyError(f"{path}: pending row {words[0]} names no stack")
            listed.add(stack)
    return listed


# Stacks and benches

def stack_name(kind, edge, depth):
    """Name one stack instance, as nmos_fall_2 or tg_rise_ref."""
    return f"{kind}_{edge}_{depth}"


def stack_names(depths, with_reference=True):
    """List every stack instance of the bench."""
    names = []
    for kind, edges in EDGES.items():
        for edge in edges:
            for depth in list(depths) + (["ref"] if with_reference else []):
                names.append((kind, edge, depth))
    return names


def snap(width, step):
    """Round a width to the layout grid."""
    return round(round(width / step) * step, 6)


def device_parameters(kind, depth, ratio, inputs, widest):
    """Return the bench parameters of one stack depth at one ratio.

    Each device is folded as the layout generator folds it, so the finger
    count comes from the width on the layout grid. The width itself is kept
    off the grid, so that the bisection sees a smooth delay.
    """
    parameters = {}
    for device in (("nmos", "pmos") if kind == "tg" else (kind,)):
        width = inputs["w0"][device] * ratio
        prefix = {"nmos": "n", "pmos": "p"}[device] if kind == "tg" else ""
        fingers = finger_count(snap(width, widest["step"]), widest[device], step=widest["step"])
        parameters[f"w{prefix}_{kind}_{depth}"] = f"{width:.6f}u"
        parameters[f"ng{prefix}_{kind}_{depth}"] = str(fingers)
    return parameters


def node_names(kind, depth):
    """Return a stack's nodes in port order, the output first."""
    if kind == "tg":
        return (["out"] + [f"in{index}" for index in range(depth - 1, 0, -1)]
                + [f"ip{index}" for index in range(depth - 1, 0, -1)])
    return ["out"] + [f"i{index}" for index in range(depth - 1, 0, -1)]


def levels(kind, depth):
    """Return a stack's nodes by level, from the one next to the source terminal to the output.

    The nMOS and pMOS series of a transmission-gate branch are separate
    chains, and the Elmore estimate takes the two nodes of a level as one.
    """
    if kind == "tg":
        return [[f"in{index}", f"ip{index}"] for index in range(1, depth)] + [["out"]]
    return [[f"i{index}"] for index in range(1, depth)] + [["out"]]


def instance_arguments(kind, depth):
    """Return the parameter assignments of one stack instance."""
    if kind == "tg":
        return (f"wn={{wn_{kind}_{depth}}} ngn={{ngn_{kind}_{depth}}} "
                f"wp={{wp_{kind}_{depth}}} ngp={{ngp_{kind}_{depth}}}")
    return f"w={{w_{kind}_{depth}}} ng={{ng_{kind}_{depth}}}"


def stack_depth(depth):
    """Return the number of devices of a depth label; a reference is one device."""
    return 1 if depth == "ref" else int(depth)


def deck_header(title, corner, parameters):
    """Return the common head of both benches."""
    lines = [title,
             f".lib cornerMOSlv.lib {corner.section}",
             f".temp {corner.temp:g}",
             f".include {STUDY / 'stacks.sp'}",
             f".param vdd={corner.vdd:g}"]
    for name, value in parameters.items():
        lines.append(f".param {name}={value}")
    lines += ["", "* supplies", "vdd vdd 0 {vdd}", "vss vss 0 0", ""]
    return lines


def delay_deck(corner, inputs, parameters, depths):
    """Return the transient bench: every stack switched on by one ramp into its load."""
    bench = inputs["bench"]
    start, ramp = bench["start"], bench["ramp"]
    half = corner.vdd / 2
    lines = deck_header(f"Sizing study delay bench, corner {corner.name}", corner, parameters)

    # switching gates
    lines += ["* switching gates, one ramp for all stacks",
              f"vswn swn 0 pwl(0 0 {start:g}p 0 {start + ramp:g}p {{vdd}})",
              f"vswp swp 0 pwl(0 {{vdd}} {start:g}p {{vdd}} {start + ramp:g}p 0)", ""]

    # stacks, loads and measures
    for kind, edge, depth in stack_names(depths):
        name = stack_name(kind, edge, depth)
        nodes = [f"{node}_{name}" for node in node_names(kind, stack_depth(depth))]
        source = "vss" if edge == "fall" else "vdd"
        gates = {"nmos": "swn", "pmos": "swp", "tg": "swn swp"}[kind]
        trigger = "v(swp) val={:g} fall=1" if kind == "pmos" else "v(swn) val={:g} rise=1"
        start_level = "{vdd}" if edge == "fall" else "0"
        lines += [f"* {kind} stack {depth}, output {edge}s",
                  f"x{name} {' '.join(nodes)} {source} {gates} vdd vss {kind}{stack_depth(depth)} "
                  + instance_arguments(kind, depth),
                  f"c{name} {nodes[0]} 0 {bench['load']:g}f",
                  f".ic v({nodes[0]})={start_level}",
                  f".meas tran d_{name} trig {trigger.format(half)} "
                  f"targ v({nodes[0]}) val={half:g} {edge}=1", ""]

    # RC stages on the same ramps, to check the measure against a closed form
    calibration = inputs["calibration"]
    for edge, gate, level in (("rise", "swn", "0"), ("fall", "swp", "{vdd}")):
        lines += [f"* RC stage, output {edge}s",
                  f"r_rc_{edge} {gate} out_rc_{edge} {calibration['resistance']:g}k",
                  f"c_rc_{edge} out_rc_{edge} 0 {calibration['capacitance']:g}f",
                  f".ic v(out_rc_{edge})={level}",
                  f".meas tran d_rc_{edge} trig v({gate}) val={half:g} {edge}=1 "
                  f"targ v(out_rc_{edge}) val={half:g} {edge}=1", ""]

    # A 1 ps print step sets where the measures interpolate, and the larger
    # maximum step keeps the quiet tail of the run cheap.
    lines += [f".tran {bench['step']:g}p {bench['stop']:g}p 0 {bench['max_step']:g}p", ".end", ""]
    return "\n".join(lines)


def capacitance_deck(corner, parameters, depths, known):
    """Return the AC bench that gives each stack node's capacitance in the on state.

    Every node is held by a source at its final level with the stack on, and
    one copy of the stack per node takes a 1 V AC excitation on that node.
    The source current's imaginary part over the angular frequency is the
    node's capacitance to every other, held, node.
    """
    lines = deck_header(f"Sizing study capacitance bench, corner {corner.name}", corner, parameters)
    measures = []
    for kind, edge, depth in stack_names(depths, with_reference=False):
        name = stack_name(kind, edge, depth)
        nodes = node_names(kind, depth)
        level = "0" if edge == "fall" else "{vdd}"
        source = "vss" if edge == "fall" else "vdd"
        gates = {"nmos": "vdd", "pmos": "vss", "tg": "vdd vss"}[kind]
        for excited in nodes:
            copy = f"{name}_{excited}"
            nets = [f"c_{copy}_{node}" for node in nodes]
            lines.append(f"* {kind} stack {depth}, output {edge}s, node {excited} excited")
            lines.append(f"xc_{copy} {' '.join(nets)} {source} {gates} vdd vss {kind}{depth} "
                         + instance_arguments(kind, depth))
            for node, net in zip(nodes, nets):
                excitation = " ac 1" if node == excited else ""
                lines.append(f"vh_{copy}_{node} {net} 0 dc {level}{excitation}")
            measures.append((f"c_{copy}", f"vh_{copy}_{excited}"))
            lines.append("")

    # known capacitor, to check the method
    lines += ["* known capacitor", "vh_known known 0 dc 0 ac 1", f"c_known known 0 {known:g}f", ""]
    measures.append(("c_known", "vh_known"))

    # one frequency point, far below any pole of the held nodes
    lines += [".control", "ac lin 1 1meg 1meg"]
    for measure, source in measures:
        lines.append(f"let {measure} = -imag(i({source}))/(2*pi*1e6)")
        lines.append(f"print {measure}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ngspice

def parse_measures(text, names, where):
    """Return the named measures from ngspice output, in seconds or farads.

    A name with no line, with two lines or with a value that does not read
    as a number fails with the stack's name and the corner.
    """
    found = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise StudyError(f"{where}: {name}: measured twice")
        try:
            number = float(value)
        except ValueError:
            raise StudyError(f"{where}: {name}: unparsed measure line: {line.strip()}") from None
        if not math.isfinite(number):
            raise StudyError(f"{where}: {name}: measure is {value}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{where}: no measure line for {', '.join(missing)}")
    return found


def scan_errors(text, where):
    """Fail on any error or failed measure that ngspice reports."""
    for line in text.splitlines():
        lowered = line.lower()
        if "error" in lowered or "failed" in lowered or "fatal" in lowered:
            raise StudyError(f"{where}: ngspice: {line.strip()}")


def spice_environment(folder):
    """Put the kit's .spiceinit into a run folder and return ngspice's environment."""
    return spice_folder(folder)


class Session:
    """One ngspice process in pipe mode, fed one batch of commands at a time."""

    MARK = "@@exvalo_sizing_done"

    def __init__(self, folder, where):
        self.where = where
        self.folder = Path(folder)
        environment = spice_environment(self.folder)
        self.log = open(self.folder / "ngspice.log", "w")
        self.count = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p"], cwd=self.folder, env=environment,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

        # ngspice evaluates the OSDI models on several threads unless
        # num_threads is set before a circuit is loaded
        scan_errors(self.ask(["set num_threads=1"]), where)

    def ask(self, commands):
        """Send commands and return everything that ngspice printed for them."""
        self.count += 1
        mark = f"{self.MARK}_{self.count}"
        try:
            self.process.stdin.write("\n".join(list(commands) + [f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise StudyError(f"{self.where}: ngspice ended early") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                return "".join(lines)
            lines.append(line)
        raise StudyError(f"{self.where}: ngspice ended early; see {self.folder / 'ngspice.log'}")

    def close(self):
        """End ngspice and keep its log."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()


# Figures

def edge_delays(delays, kind, depth):
    """Return each edge's delay over its reference's."""
    return {edge: delays[stack_name(kind, edge, depth)] / delays[stack_name(kind, edge, "ref")]
            for edge in EDGES[kind]}


def slower_edge(relative):
    """Return the edge with the greatest relative delay and that delay."""
    chosen = None
    for edge, value in relative.items():
        if chosen is None or value > relative[chosen]:
            chosen = edge
    return chosen, relative[chosen]


def bisect(evaluate, keys, low, high, steps, where):
    """Find for every key the ratio at which its relative delay is 1.

    evaluate takes a ratio per key and returns a relative delay per key; all
    keys move together, one simulation per step. The search runs on a log
    scale for a fixed number of steps. A key whose bracket does not hold the
    crossing gets no ratio and a line that says why.
    """
    if not 0 < low < high:
        raise StudyError(f"{where}: bisection bracket [{low}, {high}] is not increasing")

    # check the bracket
    at_low = evaluate({key: low for key in keys})
    at_high = evaluate({key: high for key in keys})
    missing = {}
    for key in keys:
        if not at_low[key] > 1.0:
            missing[key] = (f"no ratio within [{low:g}, {high:g}]; already as fast as the "
                            f"reference at {low:g} ({at_low[key]:.3f} of its delay)")
        elif not at_high[key] < 1.0:
            missing[key] = (f"no ratio within [{low:g}, {high:g}]; still {at_high[key]:.3f} "
                            f"times the reference's delay at {high:g}")
    searched = [key for key in keys if key not in missing]

    # halve each bracket on a log scale
    lower = {key: low for key in searched}
    upper = {key: high for key in searched}
    for _ in range(steps):
        middle = {key: math.sqrt(lower[key] * upper[key]) for key in searched}
        relative = evaluate(middle)
        for key in searched:
            if relative[key] > 1.0:
                lower[key] = middle[key]
            else:
                upper[key] = middle[key]
    return {key: math.sqrt(lower[key] * upper[key]) for key in searched}, missing


def ramp_rc_delay(tau, ramp):
    """Return the 50 % delay of an RC stage driven by a linear ramp, from the closed form.

    The ramp rises from 0 to V in the ramp time, and the delay runs from the
    ramp's midpoint to the output's. Times in any one unit.
    """
    if tau <= 0 or ramp <= 0:
        raise StudyError("RC delay needs a positive time constant and ramp")

    # output over V, during and after the ramp
    def level(time):
        if time <= ramp:
            return (time - tau * (1 - math.exp(-time / tau))) / ramp
        return 1 - tau * (math.exp(ramp / tau) - 1) * math.exp(-time / tau) / ramp

    # bisect the rising output for one half, over a span that surely holds it
    low, high = 0.0, ramp + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        if level(middle) < 0.5:
            low = middle
        else:
            high = middle
    return (low + high) / 2 - ramp / 2


def check_measure(measured, expected, tolerance, what):
    """Fail when a measured figure lies outside a fraction of its expected value."""
    if expected <= 0 or not abs(measured - expected) <= tolerance * expected:
        raise StudyError(f"{what}: measured {measured:.4g}, expected {expected:.4g} "
                         f"within {100 * tolerance:g} %")
    return measured / expected


def elmore_ratio(depth, load, reference_output, node_capacitances, ratio):
    """Return the Elmore estimate of a stack's width ratio.

    The stack has depth equal devices of resistance R0 over the ratio. Node k,
    counted from the source terminal, has node_capacitances[k - 1] at the
    simulated ratio and sees k such resistances; the last node is the
    output, which also carries the load. The capacitances are taken to grow
    with width, and the estimate is the ratio at which the Elmore delay
    equals that of one device of W0, R0 times the load and the reference's
    own output capacitance.
    """
    if len(node_capacitances) != depth:
        raise StudyError(f"Elmore estimate needs {depth} node capacitances, not {len(node_capacitances)}")
    if ratio <= 0 or load <= 0:
        raise StudyError("Elmore estimate needs a positive ratio and load")
    own = sum(index * capacitance / ratio for index, capacitance in enumerate(node_capacitances, 1))
    spare = load + reference_output - own
    if spare <= 0:
        raise StudyError(f"Elmore estimate: the stack's own capacitance ({own:.3g} F) exceeds what "
                         f"the reference drives ({load + reference_output:.3g} F); no ratio matches")
    return depth * load / spare


def hand_check(ratio, estimate, factor, where):
    """Fail when a ratio lies a factor or more from its Elmore estimate."""
    if estimate <= 0 or ratio <= 0:
        raise StudyError(f"{where}: hand check needs positive ratios, not {ratio} and {estimate}")
    quotient = ratio / estimate
    if not 1.0 / factor < quotient < factor:
        raise StudyError(f"{where}: ratio {ratio:.4f} is {quotient:.3f} times its Elmore estimate "
                         f"{estimate:.4f}, outside a factor of {factor:g}")
    return quotient


def worst_corner(values, corners):
    """Return the corner with the greatest value and that value; every corner must be present."""
    missing = [corner for corner in corners if corner not in values]
    if missing:
        raise StudyError(f"corner {', '.join(missing)} missing")
    chosen = None
    for corner in corners:
        if chosen is None or values[corner] > values[chosen]:
            chosen = corner
    return chosen, values[chosen]


def merged_first_level(w0, ratio, widest, step):
    """Return the width and fingers of two merged first-level devices of two-device branches."""
    merged = round(2 * snap(w0 * ratio, step), 6)
    return merged, finger_count(merged, widest, step=step)


# One corner

def report(where, text):
    """Print one progress line."""
    print(f"sizing: {where}: {text}", flush=True)


def run_corner(corner, inputs, widest, build):
    """Run one corner in its own folder with one ngspice process."""
    started = time.monotonic()
    where = f"corner {corner.name}"
    folder = Path(build) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    depths = inputs["stacks"]["depths"]
    if depths[0] != 1:
        raise StudyError("the stack depths must start at 1, the reference depth")
    deeper = [depth for depth in depths if depth > 1]
    result = CornerResult(corner)

    # bench parameters at a ratio per (kind, depth)
    def parameters(ratios):
        values = {}
        for kind in EDGES:
            values.update(device_parameters(kind, "ref", 1.0, inputs, widest))
            for depth in depths:
                values.update(device_parameters(kind, depth, ratios.get((kind, depth), 1.0), inputs, widest))
        return values

    # write the delay bench at the starting widths
    deck = folder / "delay.sp"
    deck.write_text(delay_deck(corner, inputs, parameters({}), depths))
    names = [f"d_{stack_name(kind, edge, depth)}" for kind, edge, depth in stack_names(depths)]
    names += ["d_rc_rise", "d_rc_fall"]
    session = Session(folder, where)
    try:
        scan_errors(session.ask([f"source {deck.name}"]), where)

        # one transient at the given ratios, delays in ps
        def simulate(ratios):
            result.transients += 1
            commands = [f"alterparam {name}={value}" for name, value in parameters(ratios).items()]
            output = session.ask(commands + ["reset", "run"])
            scan_errors(output, where)
            measured = parse_measures(output, names, where)
            return {name[2:]: seconds * 1e12 for name, seconds in measured.items()}

        # search every deeper stack at once
        keys = [(kind, depth) for kind in EDGES for depth in deeper]
        steps = inputs["bisection"]["steps"]

        def evaluate(ratios):
            delays = simulate(ratios)
            if result.transients % 4 == 0:
                report(where, f"bisection transient {result.transients} of {steps + 2}")
            return {key: slower_edge(edge_delays(delays, *key))[1] for key in keys}

        found, missing = bisect(evaluate, keys, inputs["bisection"]["low"], inputs["bisection"]["high"],
                                steps, where)
        for (kind, depth), text in missing.items():
            result.missing[f"{kind}_{depth}"] = text
            report(where, f"{kind} {depth}: {text}")
        for kind in EDGES:
            result.ratios[kind] = {1: 1.0}
            result.ratios[kind].update({depth: found[(kind, depth)] for depth in deeper if (kind, depth) in found})

        # delays at the ratios found, and the RC stages against the closed form
        final = simulate(found)
        calibration = inputs["calibration"]
        expected = ramp_rc_delay(calibration["resistance"] * calibration["capacitance"], inputs["bench"]["ramp"])
        result.checks["rc_expected_ps"] = expected
        for edge in ("rise", "fall"):
            check_measure(final[f"rc_{edge}"], expected, calibration["delay_tolerance"],
                          f"{where}: RC stage, output {edge}s")
            result.checks[f"rc_{edge}_ps"] = final[f"rc_{edge}"]
        binding = {key: slower_edge(edge_delays(final, *key))[0] for key in found}
        for kind, edges in EDGES.items():
            for edge in edges:
                result.reference_ps[f"{kind}_{edge}"] = final[stack_name(kind, edge, "ref")]

        # sweep for the plot
        for ratio in inputs["sweep"]["ratios"]:
            delays = simulate({(kind, depth): ratio for kind in EDGES for depth in depths})
            for kind, edge, depth in stack_names(depths, with_reference=False):
                result.sweep.append((corner.name, kind, edge, depth, ratio, delays[stack_name(kind, edge, depth)]))
        report(where, f"sweep of {len(inputs['sweep']['ratios'])} widths done")

        # node capacitances at the ratios found
        capacitance = folder / "capacitance.sp"
        known = inputs["calibration"]["capacitance"]
        capacitance.write_text(capacitance_deck(corner, parameters(found), depths, known))
        output = session.ask([f"source {capacitance.name}"])
        scan_errors(output, where)
        expected = [f"c_{stack_name(kind, edge, depth)}_{node}"
                    for kind, edge, depth in stack_names(depths, with_reference=False)
                    for node in node_names(kind, depth)]
        measured = parse_measures(output, expected + ["c_known"], where)
        check_measure(measured["c_known"] * 1e15, known, inputs["calibration"]["capacitance_tolerance"],
                      f"{where}: known capacitor")
        result.checks["known_capacitor_ff"] = known
        result.checks["known_capacitor_measured_ff"] = measured["c_known"] * 1e15
    finally:
        session.close()

    # compare each deeper ratio with its Elmore estimate
    load = inputs["bench"]["load"] * 1e-15
    factor = inputs["hand_check"]["factor"]
    for kind in EDGES:
        result.elmore[kind] = {1: 1.0}
        for depth in deeper:
            if (kind, depth) not in found:
                continue
            name = stack_name(kind, binding[(kind, depth)], depth)
            capacitances = [sum(measured[f"c_{name}_{node}"] for node in level) for level in levels(kind, depth)]
            reference = measured[f"c_{stack_name(kind, binding[(kind, depth)], 1)}_out"]
            ratio = found[(kind, depth)]
            estimate = elmore_ratio(depth, load, reference, capacitances, ratio)
            hand_check(ratio, estimate, factor, f"{where}: {name}")
            result.elmore[kind][depth] = estimate

    result.seconds = time.monotonic() - started
    report(where, f"{result.transients} transients in {result.seconds:.1f} s")
    return result


# Tables

def synthesis_table(results, corners):
    """Return, per type and depth, the greatest ratio over the corners and its corner.

    A depth that lacks a ratio at any corner gets no entry.
    """
    table, chosen = {}, {}
    by_name = {result.corner.name: result for result in results}
    for kind in EDGES:
        table[kind], chosen[kind] = {}, {}
        depths = sorted(set().union(*(result.ratios[kind] for result in results)))
        for depth in depths:
            values = {name: result.ratios[kind][depth] for name, result in by_name.items()
                      if depth in result.ratios[kind]}
            if len(values) < len(corners):
                continue
            corner, value = worst_corner(values, corners)
            table[kind][depth] = value
            chosen[kind][depth] = corner
    return table, chosen


def inline_table(values, digits=4):
    """Format a depth-keyed table of numbers or names for TOML."""
    parts = []
    for depth, value in values.items():
        parts.append(f'{depth} = "{value}"' if isinstance(value, str) else f"{depth} = {value:.{digits}f}")
    return "{ " + ", ".join(parts) + " }"


def ratios_text(results, corners, inputs, widest, header):
    """Return ratios.toml."""
    table, chosen = synthesis_table(results, corners)
    lines = [header, "#",
             "# Width ratio of a branch of n series devices to the one-device width W0, at",
             "# which the branch's 50 % delay into the load equals that of one device of W0.",
             "# Tables are keyed by n. A transmission gate scales its nMOS and pMOS together.",
             "# A stack with no ratio at the load has no entry and a line under [no_ratio].", "",
             "[inputs]",
             f"w0_nmos = {inputs['w0']['nmos']}",
             f"w0_pmos = {inputs['w0']['pmos']}",
             f"load_ff = {inputs['bench']['load']}",
             f"ramp_ps = {inputs['bench']['ramp']}",
             f"depths = {inputs['stacks']['depths']}", ""]
    for result in results:
        corner = result.corner
        lines += [f"[corner.{corner.name}]", f'process = "{corner.process}"',
                  f"vdd = {corner.vdd}", f"temp = {corner.temp:g}", ""]
    for section, attribute in (("ratio", "ratios"), ("elmore", "elmore")):
        for result in results:
            lines.append(f"[{section}.{result.corner.name}]")
            lines += [f"{kind} = {inline_table(values)}" for kind, values in getattr(result, attribute).items()]
            lines.append("")
    for result in results:
        lines.append(f"[reference_delay_ps.{result.corner.name}]")
        lines += [f"{name} = {value:.2f}" for name, value in result.reference_ps.items()]
        lines.append("")
    for result in results:
        lines.append(f"[measure_check.{result.corner.name}]")
        lines += [f"{name} = {value:.3f}" for name, value in result.checks.items()]
        lines.append("")
    for result in results:
        lines.append(f"[no_ratio.{result.corner.name}]")
        lines += [f'{stack} = "{text}"' for stack, text in result.missing.items()]
        lines.append("")
    lines += ["# the synthesiser's table: for each entry the greater ratio of the two corners",
              "[synthesis]"]
    lines += [f"{kind} = {inline_table(values)}" for kind, values in table.items()]
    lines += ["", "[synthesis.corner]"]
    lines += [f"{kind} = {inline_table(values)}" for kind, values in chosen.items()]

    # two merged first-level devices of two-device branches (design review R2)
    lines += ["", "# two merged first-level devices of two-device branches, on the layout grid",
              "[merged]"]
    for device in ("nmos", "pmos"):
        candidates = [table[kind][2] for kind in (device, "tg") if 2 in table[kind]]
        if len(candidates) < 2:
            raise StudyError(f"no two-device ratio of {device} and tg to size a merged device with")
        width, fingers = merged_first_level(inputs["w0"][device], max(candidates), widest[device], widest["step"])
        if fingers > 2:
            raise StudyError(f"W0 of {device} {inputs['w0'][device]} um is too wide: two merged "
                             f"first-level devices of {width} um need {fingers} fingers")
        lines += [f"{device}_width = {width}", f"{device}_fingers = {fingers}",
                  f"{device}_widest_w0 = {widest[device] / max(candidates):.3f}"]
    lines.append("")
    return "\n".join(lines)


def sweep_text(results, inputs, header):
    """Return the sweep's delays as CSV."""
    lines = [header, "corner,kind,edge,depth,ratio,width_nmos,width_pmos,delay_ps"]
    for result in results:
        for corner, kind, edge, depth, ratio, delay in result.sweep:
            width_nmos = inputs["w0"]["nmos"] * ratio if kind in ("nmos", "tg") else 0.0
            width_pmos = inputs["w0"]["pmos"] * ratio if kind in ("pmos", "tg") else 0.0
            lines.append(f"{corner},{kind},{edge},{depth},{ratio:g},{width_nmos:.4f},{width_pmos:.4f},{delay:.3f}")
    return "\n".join(lines) + "\n"


def read_ratios(path):
    """Read a ratios.toml."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"ratio table missing: {path}")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: {error}") from None


def compare(committed, rederived, tolerance):
    """Return every difference between two ratio tables beyond the tolerance."""
    differences = []

    # same inputs
    for key in ("w0_nmos", "w0_pmos", "load_ff", "ramp_ps", "depths"):
        old = committed.get("inputs", {}).get(key)
        new = rederived.get("inputs", {}).get(key)
        if old is None or new is None or old != new:
            differences.append(f"inputs.{key}: committed {old}, re-derived {new}")

    # every ratio of every corner and the synthesiser's table
    if not committed.get("ratio"):
        differences.append("ratio: no corner in the committed table")
    tables = [(f"ratio.{corner}", committed["ratio"][corner], rederived.get("ratio", {}).get(corner))
              for corner in committed.get("ratio", {})]
    tables.append(("synthesis", committed.get("synthesis"), rederived.get("synthesis")))
    for label, old_table, new_table in tables:
        if old_table is None or new_table is None:
            differences.append(f"{label}: committed {old_table}, re-derived {new_table}")
            continue
        for kind in EDGES:
            old, new = old_table.get(kind, {}), new_table.get(kind, {})
            for depth in sorted(set(old) | set(new)):
                if depth not in old or depth not in new:
                    differences.append(f"{label}.{kind}.{depth}: committed {old.get(depth)}, "
                                       f"re-derived {new.get(depth)}")
                elif abs(new[depth] - old[depth]) > tolerance * abs(old[depth]):
                    differences.append(f"{label}.{kind}.{depth}: committed {old[depth]}, re-derived "
                                       f"{new[depth]}, {100 * abs(new[depth] - old[depth]) / abs(old[depth]):.2f} % apart")
    return differences


def check_misses(results, listed):
    """Return the problems between the stacks that found no ratio and the pending list."""
    problems = []
    missing = {stack for result in results for stack in result.missing}
    for stack in sorted(missing - listed):
        corners = [result.corner.name for result in results if stack in result.missing]
        problems.append(f"{stack} has no ratio at {' and '.join(corners)} and no row "
                        f"{PENDING_PREFIX}{stack} in signoff/pending")
    for stack in sorted(listed - missing):
        problems.append(f"{stack} found a ratio at every corner; remove row {PENDING_PREFIX}{stack} "
                        f"from signoff/pending")
    return problems


# Command

def ngspice_version():
    """Return ngspice's version name."""
    output = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
    match = re.search(r"ngspice-\S+", output)
    return match.group(0) if match else "ngspice"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Re-derive the series-stack width ratios in ngspice.")
    parser.add_argument("--out", default="build/sizing", help="folder for ratios.toml and sweep.csv")
    parser.add_argument("--build", default="build/sizing", help="folder for the run folders")
    parser.add_argument("--compare", help="committed ratios.toml to compare the result with")
    parser.add_argument("--jobs", type=int, default=2, help="corners run at once")
    arguments = parser.parse_args(argv)
    started = time.monotonic()

    try:
        inputs = read_inputs()
        corners = read_corners()
        widest = bands()
        listed = listed_misses()
        print(f"sizing: corners {' and '.join(c.name for c in corners)}, {arguments.jobs} at once, "
              f"{inputs['bisection']['steps']} bisection steps", flush=True)

        # run the corners, each in its own thread with its own ngspice
        results, errors = {}, []
        slots = threading.Semaphore(max(1, arguments.jobs))

        def worker(corner):
            with slots:
                try:
                    results[corner.name] = run_corner(corner, inputs, widest, arguments.build)
                except SpiceError as error:
                    errors.append(str(error))
                except Exception as error:  # a crash fails with its corner named
                    errors.append(f"corner {corner.name}: {type(error).__name__}: {error}")

        threads = [threading.Thread(target=worker, args=(corner,)) for corner in corners]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        if errors:
            raise StudyError("; ".join(errors))
        ordered = [results[corner.name] for corner in corners]

        # write the tables
        seconds = time.monotonic() - started
        stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        run = (f"run {stamp}, {ngspice_version()}, corners {' and '.join(c.name for c in corners)}, "
               f"{arguments.jobs} at once, {seconds:.0f} s")
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        (out / "ratios.toml").write_text(
            ratios_text(ordered, [c.name for c in corners], inputs, widest,
                        f"# generated by studies/sizing/study.py, {run}"))
        (out / "sweep.csv").write_text(sweep_text(ordered, inputs, f"# generated by studies/sizing/study.py, {run}"))
        print(f"sizing: wrote {out / 'ratios.toml'} and {out / 'sweep.csv'}", flush=True)

        # stacks without a ratio must be listed misses
        problems = check_misses(ordered, listed)
        for stack in sorted(listed):
            print(f"sizing: listed miss {PENDING_PREFIX}{stack}", flush=True)

        # compare with the committed table
        if arguments.compare:
            differences = compare(read_ratios(arguments.compare), read_ratios(out / "ratios.toml"),
                                  inputs["compare"]["tolerance"])
            for difference in differences:
                print(f"sizing: differs: {difference}", flush=True)
            if differences:
                problems.append(f"{len(differences)} entries differ from {arguments.compare} "
                                f"by more than {100 * inputs['compare']['tolerance']:g} %")
            else:
                print(f"sizing: matches {arguments.compare} within "
                      f"{100 * inputs['compare']['tolerance']:g} %", flush=True)
        if problems:
            raise StudyError("; ".join(problems))
    except SpiceError as error:
        print(f"sizing: FAIL: {error}", file=sys.stderr, flush=True)
        return 1
    finally:
        print(f"sizing: study time {time.monotonic() - started:.1f} s", flush=True)
    print("sizing: PASS", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
