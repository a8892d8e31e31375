"""Characterisation decks"""

from dataclasses import dataclass
from pathlib import Path

from .plan import SLEW_SHARE

# Simulator options of signoff's own decks, so that both simulations agree;
# the current tolerance follows the supply as signoff's does.
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
ABSTOL_PER_VOLT = 1e-9

# time before the input edge, in ns; the run starts from the operating point
LEAD = 0.02

# fixed step count of every transient: the largest step is the window over this
STEPS = 100

# Window estimate, in ns: an intrinsic delay, the load over a drive's
# conductance and the ramp, times a margin. The settling check at the
# window's end catches an estimate that is too short.
INTRINSIC = 0.25
DRIVE_NS_PER_PF = 25.0
RAMP_SHARE = 1.0
MARGIN = 3.0

# a settled output lies within this share of the swing from its rail
SETTLED = 0.02


@dataclass(frozen=True)
class Run:
    """One simulation of a deck: a transient of one event at one point, or a leakage state."""
    index: int
    kind: str
    event: object = None
    slew: int = 0
    load: int = 0
    state: tuple = ()

    @property
    def prefix(self):
        return f"r{self.index}"


def window(cell, corner, slew, load):
    """Return the input edge's start, the ramp and the run's end, in ns.

    A corner is scaled by its supply alone. The margin covers the slow
    corner's process and temperature, and the settling check catches a
    window that is still too short.
    """
    ramp = slew / SLEW_SHARE
    scale = 1.2 / corner.vdd
    settle = MARGIN * scale * (INTRINSIC + DRIVE_NS_PER_PF * load / cell.drive + RAMP_SHARE * ramp)
    return LEAD, ramp, LEAD + ramp + settle


def plan_runs(cell):
    """List every run of a cell: leakage states, then each event at its points.

    Events that switch an output run at every grid point; the others run at
    the nominal point only, for the pin capacitance.
    """
    runs = []
    for state in cell.states():
        runs.append(Run(len(runs) + 1, "leakage", state=state))
    for event in cell.events():
        if event.outputs:
            points = [(s, l) for s in range(len(cell.slews)) for l in range(len(cell.loads))]
        else:
            points = [cell.nominal]
        for slew, load in points:
            runs.append(Run(len(runs) + 1, "transient", event=event, slew=slew, load=load))
    return runs


def node(pin):
    """Return the deck's node of a pin."""
    return pin.lower()


def levels(cell, corner, run):
    """Return each input's start and end level of a run, in V."""
    values = {}
    if run.kind == "leakage":
        for pin, value in run.state:
            level = corner.vdd if value else 0.0
            values[pin] = (level, level)
        return values
    for pin, value in run.event.side:
        level = corner.vdd if value else 0.0
        values[pin] = (level, level)
    rising = run.event.edge == "rise"
    values[run.event.pin] = (0.0 if rising else corner.vdd, corner.vdd if rising else 0.0)
    return values


def measures(cell, corner, run):
    """Return the measure lines of one transient run."""
    start, ramp, stop = window(cell, corner, cell.slews[run.slew], cell.loads[run.load])
    event = run.event
    half = corner.vdd / 2
    low, high = 0.2 * corner.vdd, 0.8 * corner.vdd
    prefix = run.prefix
    lines = []

    # delay and slew of every output that switches, at its last crossing
    for output, edge in event.outputs:
        out = node(output)
        first, second = (low, high) if edge == "rise" else (high, low)
        lines += [f"meas tran {prefix}_d_{out} trig v({node(event.pin)}) val={half:.6g} {event.edge}=1 "
                  f"targ v({out}) val={half:.6g} {edge}=last",
                  f"meas tran {prefix}_a_{out} when v({out})={first:.6g} {edge}=last",
                  f"meas tran {prefix}_b_{out} when v({out})={second:.6g} {edge}=last"]

    # Read every output's level for the settling check a thousandth of the
    # window before its end, because the last time point can fall a rounding
    # error short of the stop time.
    for output in cell.outputs:
        lines.append(f"meas tran {prefix}_v_{node(output)} find v({node(output)}) at={stop * 0.999:.6g}n")

    # Integrate the charge into each rising output's load on the same time
    # points as the supply's, so that the two integration errors cancel when
    # the load's share is taken from the supply's charge.
    for output, edge in event.outputs:
        if edge == "rise":
            lines.append(f"meas tran {prefix}_l_{node(output)} integ i(vload_{node(output)}) "
                         f"from={start:.6g}n to={stop:.6g}n")

    # charge from the supply and from the switching input
    lines += [f"meas tran {prefix}_q integ i(vvdd) from={start:.6g}n to={stop:.6g}n",
              f"meas tran {prefix}_qin integ i(vin_{node(event.pin)}) from={start:.6g}n to={stop:.6g}n"]
    return lines


def deck(cell, corner, runs):
    """Return one cell's deck at one corner: the harness and a .control block of every run."""
    lines = [f"* {cell.name} characterisation at corner {corner.name}, written by exvalo char",
             f".lib cornerMOSlv.lib {corner.section}",
             f".temp {corner.temp:g}",
             f".option {OPTIONS} abstol={ABSTOL_PER_VOLT * corner.vdd:.4g}",
             f".include {cell.netlist.resolve()}",
             "",
             "* edge, ramp and load, set by each run",
             ".param start=0.02n ramp=0.1n load=1f"]
    for pin in cell.inputs:
        lines.append(f".param {node(pin)}_from=0 {node(pin)}_to=0")

    # supplies, inputs, cell and loads
    lines += ["", "* supplies", f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0", "", "* inputs"]
    for pin in cell.inputs:
        lines.append(f"vin_{node(pin)} {node(pin)} 0 pwl(0 {{{node(pin)}_from}} {{start}} {{{node(pin)}_from}} "
                     f"{{start+ramp}} {{{node(pin)}_to}})")
    lines += ["", "* cell and one load on every output",
              f"xdut {' '.join(node(port) if port not in ('VDD', 'VSS') else port.lower() for port in cell.ports)} "
              f"{cell.name}"]
    for output in cell.outputs:
        lines += [f"vload_{node(output)} {node(output)} load_{node(output)} 0",
                  f"cload_{node(output)} load_{node(output)} 0 {{load}}"]

    # runs
    lines += ["", ".control"]
    current = None
    for run in runs:
        if run.kind == "leakage":
            label = f"leakage {' '.join(f'{pin}={int(value)}' for pin, value in run.state)}"
        else:
            label = run.event.label()
        if label != current:
            lines.append(f"echo @exvalo {cell.name} {corner.name} {label}")
            current = label
        lines += [f"* run {run.index}"]
        for pin, (first, last) in levels(cell, corner, run).items():
            lines.append(f"alterparam {node(pin)}_from={first:g}")
            lines.append(f"alterparam {node(pin)}_to={last:g}")
        if run.kind == "leakage":
            power = " + ".join([f"{corner.vdd:g} * i(vvdd)"] + [
                f"{first:g} * i(vin_{node(pin)})" for pin, (first, _) in levels(cell, corner, run).items() if first])
            lines += ["reset", "op", f"let {run.prefix}_leak = i(vvdd)", f"print {run.prefix}_leak",
                      f"let {run.prefix}_power = {power}", f"print {run.prefix}_power", "destroy all"]
            continue
        start, ramp, stop = window(cell, corner, cell.slews[run.slew], cell.loads[run.load])
        step = stop / STEPS
        lines += [f"alterparam start={start:.6g}n", f"alterparam ramp={ramp:.6g}n",
                  f"alterparam load={cell.loads[run.load]:.6g}p", "reset",
                  f"tran {step:.6g}n {stop:.6g}n 0 {step:.6g}n"]
        lines += measures(cell, corner, run)
        lines.append("destroy all")
    lines += [f"echo @exvalo {cell.name} {corner.name} done", ".endc", ".end", ""]
    return "\n".join(lines)


def script(corner, decks):
    """Return the corner's run script, which loads each cell's deck in turn."""
    lines = [f"* exvalo characterisation run at corner {corner.name}, written by exvalo char",
             ".control",
             "* evaluate the models on one thread",
             "set num_threads=1"]
    for path in decks:
        lines += [f"echo @exvalo {Path(path).stem} {corner.name} loading", f"source {path}"]
    lines += [f"echo @exvalo corner {corner.name} finished", ".endc", ".end", ""]
    return "\n".join(lines)
