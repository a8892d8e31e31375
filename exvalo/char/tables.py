"""Tables from measured runs"""

import re
from dataclasses import dataclass, field

from .deck import SETTLED, node, window
from .run import RunError, errors_of, parse_values

# the run number at the head of a measure's name
RUN_NUMBER = re.compile(r"\br(\d+)_")


@dataclass
class Arc:
    """One output against one related pin: its sense and tables, by output edge."""
    pin: str
    output: str
    sense: str
    delay: dict = field(default_factory=dict)
    slew: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)
    states: dict = field(default_factory=dict)


@dataclass
class Tables:
    """Everything that a cell's Liberty needs at one corner, in SI units.

    leakage holds the power from all sources in each input state, in W.
    """
    cell: object
    corner: object
    arcs: list
    capacitance: dict
    leakage: dict


def where(cell, corner, run):
    """Name a run for error messages: cell, corner, event or state, and point."""
    if run.kind == "leakage":
        state = " ".join(f"{pin}={int(value)}" for pin, value in run.state)
        return f"{cell.name} at {corner.name}, leakage {state}"
    return (f"{cell.name} at {corner.name}, {run.event.label()}, slew {cell.slews[run.slew]:g} ns, "
            f"load {cell.loads[run.load]:g} pF")


def read(cell, corner, runs, text):
    """Return the values that one cell's deck printed at one corner.

    An error line of ngspice, such as a failed measure, or a value line that
    does not read as a number, fails naming the run's event and point where
    the line names a run.
    """
    by_number = {run.index: run for run in runs}

    def place(line):
        match = RUN_NUMBER.search(line)
        run = by_number.get(int(match.group(1))) if match else None
        return where(cell, corner, run) if run else f"{cell.name} at {corner.name}"

    for line in errors_of(text):
        raise RunError(f"{place(line)}: ngspice: {line}")
    try:
        return parse_values(text, f"{cell.name} at {corner.name}")
    except RunError as error:
        raise RunError(f"{place(str(error))}: {error}") from None


def value(values, name, cell, corner, run):
    """Return one measured value, or fail naming the run."""
    try:
        return values[name]
    except KeyError:
        raise RunError(f"{where(cell, corner, run)}: no measure line for {name}") from None


def leakage_current(values, cell, corner, run):
    """Return the supply current of a leakage run, in A drawn from VDD."""
    return -value(values, f"{run.prefix}_leak", cell, corner, run)


def transient(values, cell, corner, run, leakage):
    """Return the figures of one transient run.

    Every output must end within SETTLED of the rail that its function
    gives, or the window ended too soon. Energy is the supply's, less
    leakage and the CV^2 of every load that the edge charges, taken as the
    load's own integrated charge; the rest is split equally between the
    outputs that switched.
    """
    event = run.event
    start, ramp, stop = window(cell, corner, cell.slews[run.slew], cell.loads[run.load])
    load = cell.loads[run.load] * 1e-12

    # settled outputs at the window's end
    final_state = event.side + ((event.pin, event.edge == "rise"),)
    finals = cell.outputs_at(final_state)
    for output in cell.outputs:
        level = value(values, f"{run.prefix}_v_{node(output)}", cell, corner, run)
        target = corner.vdd if finals[output] else 0.0
        if abs(level - target) > SETTLED * corner.vdd:
            raise RunError(f"{where(cell, corner, run)}: output {output} is at {level:.4g} V, not "
                           f"settled to {target:g} V when the window ends at {stop:.4g} ns")

    # delay and slew of each output that switched
    delays, slews = {}, {}
    for output, edge in event.outputs:
        delays[output] = value(values, f"{run.prefix}_d_{node(output)}", cell, corner, run)
        first = value(values, f"{run.prefix}_a_{node(output)}", cell, corner, run)
        second = value(values, f"{run.prefix}_b_{node(output)}", cell, corner, run)
        slews[output] = second - first
        if delays[output] <= 0 or slews[output] <= 0:
            raise RunError(f"{where(cell, corner, run)}: output {output} gives delay "
                           f"{delays[output]:.4g} s and slew {slews[output]:.4g} s")

    # supply energy less leakage before and after the edge's middle
    initial_state = event.side + ((event.pin, event.edge == "fall"),)
    middle = start + ramp / 2
    supplied = -value(values, f"{run.prefix}_q", cell, corner, run) * corner.vdd
    leaked = corner.vdd * 1e-9 * (leakage[initial_state] * (middle - start)
                                  + leakage[final_state] * (stop - middle))
    charged = 0.0
    for output, edge in event.outputs:
        if edge == "rise":
            charge = value(values, f"{run.prefix}_l_{node(output)}", cell, corner, run)
            if abs(charge - load * corner.vdd) > 0.02 * load * corner.vdd:
                raise RunError(f"{where(cell, corner, run)}: the load of {output} took {charge:.4g} C, "
                               f"not the {load * corner.vdd:.4g} C of a full swing")
            charged += charge * corner.vdd
    internal = supplied - leaked - charged
    energies = {output: internal / len(event.outputs) for output, _ in event.outputs}

    # input charge over swing
    charge = abs(value(values, f"{run.prefix}_qin", cell, corner, run))
    return {"delay": delays, "slew": slews, "energy": energies, "capacitance": charge / corner.vdd}


def slowest(candidates):
    """Return the candidate with the greatest delay; candidates are (delay, ...) tuples.

    Ties keep the first, so the choice follows the order of the events.
    """
    if not candidates:
        raise ValueError("no candidate to choose from")
    chosen = candidates[0]
    for candidate in candidates[1:]:
        if candidate[0] > chosen[0]:
            chosen = candidate
    return chosen


def largest(values):
    """Return the greatest of some values."""
    values = list(values)
    if not values:
        raise ValueError("no value to choose from")
    return max(values)


def state_key(state):
    """Return a state as a sorted tuple, so that one state has one key."""
    return tuple(sorted(state))


def figures_of(cell, corner, runs, values):
    """Return the figures of every transient run, and the power in every input state.

    The runs must hold a leakage run of every state that a transient
    starts or ends in, because each transient's energy is taken less its
    leakage.
    """

    # supply current and power from all sources in every input state
    leakage, power = {}, {}
    for run in runs:
        if run.kind == "leakage":
            leakage[state_key(run.state)] = leakage_current(values, cell, corner, run)
            power[state_key(run.state)] = -value(values, f"{run.prefix}_power", cell, corner, run)
    leakage_by_state = {}
    for run in runs:
        if run.kind == "transient":
            for state in (run.event.side + ((run.event.pin, False),), run.event.side + ((run.event.pin, True),)):
                leakage_by_state[state] = leakage[state_key(state)]

    # figures of every transient
    figures = {run: transient(values, cell, corner, run, leakage_by_state)
               for run in runs if run.kind == "transient"}
    return figures, power


def build(cell, corner, runs, values):
    """Turn one cell's measured values at one corner into its tables."""
    figures, power = figures_of(cell, corner, runs, values)

    # pin capacitance: the largest over side states at the nominal point, rise and fall apart
    capacitance = {}
    for pin in cell.inputs:
        capacitance[pin] = {}
        for edge in ("rise", "fall"):
            chosen = [figures[run]["capacitance"] for run in figures
                      if run.event.pin == pin and run.event.edge == edge
                      and (run.slew, run.load) == cell.nominal]
            capacitance[pin][edge] = largest(chosen)

    # Take the slowest side state's delay and the largest slew over the side
    # states at each point, apart. The slew of the delay's own run jumps
    # where another side state becomes the slowest, which no index can
    # interpolate. Energy is the mean over the side states.
    arcs = []
    for output in cell.outputs:
        for pin in cell.inputs:
            sense = cell.sense(pin, output)
            if sense is None:
                continue
            arc = Arc(pin, output, sense)
            for edge in ("rise", "fall"):
                delay, slew, energy, states = {}, {}, {}, {}
                for s in range(len(cell.slews)):
                    for l in range(len(cell.loads)):
                        candidates = []
                        for run, figure in figures.items():
                            if (run.event.pin == pin and (run.slew, run.load) == (s, l)
                                    and (output, edge) in run.event.outputs):
                                candidates.append((figure["delay"][output], figure["slew"][output],
                                                   figure["energy"][output], run.event))
                        if not candidates:
                            raise RunError(f"{cell.name} at {corner.name}: no run gives {output} {edge} "
                                           f"from {pin} at slew {cell.slews[s]:g} ns, load {cell.loads[l]:g} pF")
                        chosen = slowest(candidates)
                        delay[s, l], slew[s, l] = chosen[0], largest(candidate[1] for candidate in candidates)
                        energy[s, l] = sum(candidate[2] for candidate in candidates) / len(candidates)
                        states[s, l] = chosen[3]
                arc.delay[edge], arc.slew[edge], arc.energy[edge], arc.states[edge] = delay, slew, energy, states
            arcs.append(arc)
    return Tables(cell, corner, arcs, capacitance, power)
