"""Characterisation plan"""

import itertools
from dataclasses import dataclass
from pathlib import Path

from .. import library, logic, netlist
from ..spice import Corner, SpiceError, read_corners  # noqa: F401

# Library index, in ns and pF at drive 1: the kit's seven points of each,
# with 0.05 ns and 2, 4, 8 and 15 fF added. At the midpoints of the kit's
# points a straight line reads exvalo_inv_1's delay up to 14 % low, because
# its delay and slew bend sharply below about 20 fF and 0.1 ns.
SLEWS = (0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.002, 0.004, 0.008, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# Points of the coarse grid, for cells above DEVICE_LIMIT devices. Their
# longer intrinsic delay makes the bends a smaller share of the figures.
COARSE_SLEWS = (0, 3, 4, 5, 6, 7)
COARSE_LOADS = (0, 2, 4, 6, 8, 10)
DEVICE_LIMIT = 10

# nominal point of the Verilog delays, in both grids: 0.174 ns and 0.039 pF
NOMINAL_SLEW = 3
NOMINAL_LOAD = 6

# share of the swing that the 20 to 80 % slew spans, so a ramp lasts slew / 0.6
SLEW_SHARE = 0.6


class PlanError(SpiceError):
    """A cell or corner that cannot be characterised, with the reason."""


@dataclass(frozen=True)
class Event:
    """One input edge in one side state, and the outputs that it switches."""
    pin: str
    edge: str
    side: tuple
    outputs: tuple

    def side_text(self):
        """Return the side state as A=0 B=1, or 'none'."""
        return " ".join(f"{name}={int(value)}" for name, value in self.side) or "none"

    def label(self):
        """Return a short name of the event for progress lines and errors."""
        switched = ", ".join(f"{name} {edge}" for name, edge in self.outputs) or "no output"
        return f"{self.pin} {self.edge} with {self.side_text()} ({switched})"


@dataclass
class Cell:
    """A cell to characterise: its pins, functions, netlist and grid."""
    name: str
    inputs: list
    outputs: list
    functions: dict
    ports: list
    netlist: Path
    drive: int = 1
    devices: int = 0
    area: float = 0.0
    slews: tuple = SLEWS
    loads: tuple = ()
    nominal: tuple = (0, 0)

    def states(self):
        """Return every input state as a tuple of (pin, value) pairs."""
        return [tuple(zip(self.inputs, values))
                for values in itertools.product((False, True), repeat=len(self.inputs))]

    def outputs_at(self, state):
        """Return each output's value in an input state."""
        values = dict(state)
        return {name: self.functions[name].evaluate(values) for name in self.outputs}

    def events(self):
        """Return every single-input edge in every side state.

        Edges that switch no output are kept, because pin capacitance is
        taken over every side state.
        """
        events = []
        for pin in self.inputs:
            others = [name for name in self.inputs if name != pin]
            for values in itertools.product((False, True), repeat=len(others)):
                side = tuple(zip(others, values))
                for edge in ("rise", "fall"):
                    before = self.outputs_at(side + ((pin, edge == "fall"),))
                    after = self.outputs_at(side + ((pin, edge == "rise"),))
                    switched = tuple((name, "rise" if after[name] else "fall")
                                     for name in self.outputs if before[name] != after[name])
                    events.append(Event(pin, edge, side, switched))
        return events

    def arc_events(self):
        """Return the events that switch an output, which the tables are made of."""
        return [event for event in self.events() if event.outputs]

    def sense(self, pin, output):
        """Return the Liberty timing sense of an output against a pin."""
        edges = {(event.edge, edge) for event in self.arc_events() if event.pin == pin
                 for name, edge in event.outputs if name == output}
        if not edges:
            return None
        if all(edge == output_edge for edge, output_edge in edges):
            return "positive_unate"
        if all(edge != output_edge for edge, output_edge in edges):
            return "negative_unate"
        return "non_unate"


def read_subcircuit(path):
    """Read the ports and devices of a flat netlist, extracted or drawn.

    Returns the name, the ports and a list of (device, drain, gate, source)
    tuples. A line that is neither a device, a capacitor, a resistor, a
    comment nor a subcircuit statement is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise PlanError(f"netlist missing: {path}")
    try:
        lines = netlist.logical_lines(path.read_text(), str(path))
    except netlist.NetlistError as error:
        raise PlanError(str(error)) from None
    ports, devices, name = None, [], None
    for _, line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise PlanError(f"{path}: a second .subckt")
            name, ports = words[1], words[2:]
        elif head in (".ends", ".end", "*.pininfo"):
            continue
        elif head[0] in "xm":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 5:
                raise PlanError(f"{path}: cannot read device line {line!r}")
            devices.append((words[0], positional[0], positional[1], positional[2]))
        elif head[0] in "cr":
            continue
        else:
            raise PlanError(f"{path}: cannot read {line!r}")
    if ports is None:
        raise PlanError(f"{path}: no .subckt found")
    return name, ports, devices


def check_boundary(path, inputs):
    """Refuse a netlist in which an input pin reaches a source or drain."""
    _, _, devices = read_subcircuit(path)
    refusal = netlist.boundary_refusal([(device, drain, source) for device, drain, _, source in devices], inputs)
    if refusal:
        raise PlanError(f"{path}: {refusal}")


def lef_area(path, name):
    """Return a macro's area from its LEF SIZE, in um^2."""
    path = Path(path)
    if not path.is_file():
        raise PlanError(f"{name}: LEF missing: {path}")
    words = path.read_text().split()
    for index, word in enumerate(words):
        if word == "SIZE" and index + 3 < len(words) and words[index + 2] == "BY":
            try:
                return round(float(words[index + 1]) * float(words[index + 3]), 6)
            except ValueError:
                break
    raise PlanError(f"{name}: no SIZE in {path}")


def make_cell(name, simulated, schematic, lef, root="."):
    """Describe one cell from the cell list, its schematic and the netlist to simulate."""

    # functions from the cell list, else from the schematic's function lines
    entry = library.read(root).get(name) or {}
    if not Path(schematic).is_file():
        raise PlanError(f"netlist missing: {schematic}")
    texts = entry.get("functions") or netlist.recorded_functions(schematic)
    if not texts:
        raise PlanError(f"{name}: has no function to characterise")
    functions, inputs = logic.parse_cell(texts, label=f"{name} function")
    outputs = [function.name for function in functions]

    # pins of both netlists
    _, schematic_ports, schematic_devices = read_subcircuit(schematic)
    cell_name, ports, devices = read_subcircuit(simulated)
    if cell_name != name:
        raise PlanError(f"{simulated}: subcircuit {cell_name}, not {name}")
    for path, pins in ((schematic, schematic_ports), (simulated, ports)):
        for pin in inputs + outputs + ["VDD", "VSS"]:
            if pin not in pins:
                raise PlanError(f"{name}: pin {pin} is absent from {path}")

    # refuse pins that reach a source or drain, in both netlists
    check_boundary(schematic, inputs)
    check_boundary(simulated, inputs)

    # grid by size, loads by drive
    drive = int(entry.get("drive", 1))
    fine = len(schematic_devices) <= DEVICE_LIMIT
    slews = tuple(SLEWS[index] for index in (range(len(SLEWS)) if fine else COARSE_SLEWS))
    loads = tuple(round(LOADS[index] * drive, 6) for index in (range(len(LOADS)) if fine else COARSE_LOADS))
    nominal = (slews.index(SLEWS[NOMINAL_SLEW]), loads.index(round(LOADS[NOMINAL_LOAD] * drive, 6)))
    return Cell(name=name, inputs=inputs, outputs=outputs,
                functions={function.name: function for function in functions},
                ports=ports, netlist=Path(simulated), drive=drive, devices=len(schematic_devices),
                area=lef_area(lef, name) if lef else 0.0, slews=slews, loads=loads, nominal=nominal)
