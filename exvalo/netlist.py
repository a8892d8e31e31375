"""SPICE netlist reader"""

import re
from dataclasses import dataclass, field
from pathlib import Path

# device models of the kit that cells may use
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)

# the line that records a function in a generated netlist
FUNCTION_LINE = re.compile(r"^\*\s*function\s+(.+?)\s*$")
NODE_LINE = re.compile(r"^\*\s*node\s+(.+?)\s*$")


class NetlistError(Exception):
    """A netlist that cannot be read, with the file and line."""


@dataclass
class Device:
    """One MOS device of a cell."""
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    m: int = 1
    nf: int = 1
    line: int = 0

    @property
    def total_width(self):
        """Return the drawn width over all copies and fingers, in um."""
        return round(self.w * self.m, 6)


@dataclass
class Subcircuit:
    """A cell's subcircuit: its ports and devices."""
    name: str
    ports: list
    devices: list = field(default_factory=list)
    path: str = ""
    directions: dict = field(default_factory=dict)

    def nets(self):
        """Return every net name, ports first."""
        seen = list(self.ports)
        for device in self.devices:
            for net in (device.drain, device.gate, device.source, device.body):
                if net not in seen:
                    seen.append(net)
        return seen


def parse_value(text):
    """Turn a SPICE number with an optional scale suffix into a float."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALE[suffix] if suffix else value


def logical_lines(text, where="netlist"):
    """Join continuation lines and drop comments, keeping first line numbers.

    The pin directions comment (*.PININFO) is kept as a statement.
    """
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if stripped.upper().startswith("*.PININFO"):
            lines.append((number, stripped))
            continue
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{where}:{number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
            continue
        lines.append((number, stripped))
    return lines


def recorded_functions(path):
    """Return the functions that a netlist records in its comment lines."""
    return [match.group(1) for line in Path(path).read_text().splitlines()
            if (match := FUNCTION_LINE.match(line))]


def recorded_nodes(path):
    """Return the internal nodes that a netlist records in its comment lines."""
    return [match.group(1) for line in Path(path).read_text().splitlines()
            if (match := NODE_LINE.match(line))]


def restored_nets(cell):
    """Return the nets driven by a static inverter, with the inverter's devices.

    A net is restored when exactly one pMOS joins it to VDD and exactly one
    nMOS joins it to VSS, with one gate, and no other device joins it to a
    supply. Other devices on the net see it as a source.
    """
    to_supply = {}
    for device in cell.devices:
        for net, other in ((device.drain, device.source), (device.source, device.drain)):
            if other in ("VDD", "VSS") and net not in ("VDD", "VSS"):
                to_supply.setdefault(net, []).append((device, other))
    restored = {}
    for net, links in to_supply.items():
        pulls = {(device.kind, supply) for device, supply in links}
        gates = {device.gate for device, _ in links}
        if len(links) == 2 and pulls == {("p", "VDD"), ("n", "VSS")} and len(gates) == 1:
            restored[net] = [device for device, _ in links]
    return restored


def boundary_refusal(devices, inputs):
    """Return why a netlist breaks the cell boundary, or None where it keeps it.

    devices are (name, drain, source) triples. Input pins may drive gates
    only, so that every arc depends on the input slew and the output load
    alone (architecture, "Cell boundary").
    """
    for name, drain, source in devices:
        for terminal, net in (("drain", drain), ("source", source)):
            if net in inputs:
                return f"input pin {net} reaches the {terminal} of {name}; input pins may drive gates only"
    return None


def read_device(number, words, where):
    """Read one M or X device line."""

    # split terminals, model and parameters
    params = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise NetlistError(f"{where}:{number}: garbled parameter {word!r}")
            params[key.lower()] = value
        else:
            positional.append(word)
    if len(positional) != 5:
        raise NetlistError(f"{where}:{number}: device {words[0]} needs drain, gate, source, body "
                           f"and a model, found {len(positional)} words")
    drain, gate, source, body, model = positional

    # check the model
    kind = MODELS.get(model.lower())
    if kind is None:
        raise NetlistError(f"{where}:{number}: unknown device model {model!r} "
                           f"(exvalo cells use {', '.join(MODELS)})")

    # read the sizes
    try:
        w = parse_value(params.pop("w")) * 1e6
        l = parse_value(params.pop("l")) * 1e6
    except KeyError as missing:
        raise NetlistError(f"{where}:{number}: device {words[0]} has no {missing.args[0]}") from None
    except ValueError as error:
        raise NetlistError(f"{where}:{number}: {error}") from None
    counts = {}
    for key in ("m", "nf", "ng"):
        if key in params:
            try:
                value = parse_value(params.pop(key))
            except ValueError as error:
                raise NetlistError(f"{where}:{number}: {error}") from None
            if value < 1 or value != int(value):
                raise NetlistError(f"{where}:{number}: {key} must be a whole number of at least 1")
            counts[key] = int(value)
    if "nf" in counts and "ng" in counts and counts["nf"] != counts["ng"]:
        raise NetlistError(f"{where}:{number}: nf and ng disagree")
    for key in list(params):
        if key in ("ad", "as", "pd", "ps"):
            params.pop(key)
    if params:
        raise NetlistError(f"{where}:{number}: unknown parameters {', '.join(sorted(params))}")
    if w <= 0 or l <= 0:
        raise NetlistError(f"{where}:{number}: w and l must be positive")

    return Device(name=words[0], kind=kind, drain=drain, gate=gate, source=source, body=body,
                  w=round(w, 6), l=round(l, 6), m=counts.get("m", 1),
                  nf=counts.get("nf", counts.get("ng", 1)), line=number)


def read(path):
    """Read the one subcircuit of a cell netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist missing: {path}")
    return read_text(path.read_text(), str(path))


def read_text(text, where):
    """Read the one subcircuit of a cell netlist's text; where names it in errors."""

    # walk the statements
    cell = None
    ended = False
    for number, line in logical_lines(text, where):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if cell is not None:
                raise NetlistError(f"{where}:{number}: a second .subckt; a cell netlist holds one")
            if len(words) < 2:
                raise NetlistError(f"{where}:{number}: .subckt without a name")
            cell = Subcircuit(name=words[1], ports=words[2:], path=where)
        elif head == ".ends":
            if cell is None:
                raise NetlistError(f"{where}:{number}: .ends before .subckt")
            ended = True
        elif head == ".end":
            continue
        elif head == "*.pininfo":
            if cell is None:
                raise NetlistError(f"{where}:{number}: *.PININFO before .subckt")
            for word in words[1:]:
                pin, _, direction = word.partition(":")
                if pin not in cell.ports or direction.upper() not in ("I", "O", "B"):
                    raise NetlistError(f"{where}:{number}: garbled pin direction {word!r}")
                cell.directions[pin] = {"I": "input", "O": "output", "B": "inout"}[direction.upper()]
        elif head[0] in "mx":
            if cell is None or ended:
                raise NetlistError(f"{where}:{number}: device outside the subcircuit")
            cell.devices.append(read_device(number, words, where))
        else:
            raise NetlistError(f"{where}:{number}: cannot read {line!r}")

    # check completeness
    if cell is None:
        raise NetlistError(f"{where}: no .subckt found")
    if not ended:
        raise NetlistError(f"{where}: .subckt {cell.name} has no .ends")
    names = [device.name for device in cell.devices]
    for name in names:
        if names.count(name) > 1:
            raise NetlistError(f"{where}: device {name} appears twice")
    return cell
