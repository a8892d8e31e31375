"""Cell synthesis: networks, inverters, netlist and cover report"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import cmos, logic, netlist, prove
from .cover_report import cover_report, number
from .dvl import cover, emit, kmap, merge
from .dvl.sizing import LENGTH, OUTPUT_INVERTER, Sizes

STYLES = ("dvl", "cmos")
MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
BODY = {"n": "VSS", "p": "VDD"}
DIRECTION_LETTERS = {"input": "I", "output": "O", "inout": "B"}
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")

# the pseudo Karnaugh map takes at most four inputs in this release
MAP_INPUTS = 4


class SynthesisError(Exception):
    """A cell that cannot be synthesised or whose proof fails."""

    def __init__(self, message, result=None):
        super().__init__(message)
        self.result = result


@dataclass
class Network:
    """The network of one output: what drives its node and how it was found."""
    function: logic.Function
    node: str
    devices: list
    loops: list = field(default_factory=list)
    branches: list = field(default_factory=list)
    merges: list = field(default_factory=list)
    products: tuple = ()
    inverted: bool = True
    options: dict = field(default_factory=dict)


@dataclass
class Synthesis:
    """A synthesised cell: its networks, netlist text, proof and cover report."""
    name: str
    style: str
    inputs: list
    functions: list
    networks: list
    cell: netlist.Subcircuit = None
    text: str = ""
    proof: prove.Result = None
    report: str = ""


def device_line(device):
    """Return one device as a netlist line."""
    return (f"{device.name} {device.drain} {device.gate} {device.source} {device.body} "
            f"{MODELS[device.kind]} w={number(device.w)}u l={number(device.l)}u ng={device.nf} m=1")


def make_device(name, kind, drain, gate, source, width, sizes):
    """Return a netlist device, folded as the layout generator folds it."""
    return netlist.Device(name=name, kind=kind, drain=drain, gate=gate, source=source, body=BODY[kind],
                          w=width, l=LENGTH, nf=sizes.fingers(kind, width))


def dvl_network(function, inputs, sizes, present):
    """Cover, emit, size and merge the network of one output's complement."""
    table = tuple(not value for value in logic.truth_table(function, inputs))
    loops = cover.choose(table, len(inputs), present)
    for loop in loops:
        present |= cover.inverters(loop)

    # a function that is one literal needs no devices: its node is the literal's net
    if len(loops) == 1 and not loops[0].controls:
        return Network(function, emit.pass_net(inputs, loops[0]), [], loops)

    # emit and size the branches
    node = f"not_{function.name}"
    devices = emit.emit(loops, inputs, node)
    for device in devices:
        device.width = sizes.branch_width(device.kind, device.ratio, device.series)
    branches = [emit.Transistor(**vars(device)) for device in devices]

    # merge parallel devices with the same gate
    terminals = {"VDD", "VSS", node} | literal_nets(inputs) | set(inputs)
    devices, merges = merge.merge(devices, terminals)
    return Network(function, node, devices, loops, branches, merges)


def literal_nets(inputs):
    """Return every internal inverter's output net."""
    return ({emit.complement_net(inputs, i) for i in range(len(inputs))}
            | {emit.true_net(inputs, i) for i in range(len(inputs))})


def cmos_network(function, inputs, sizes, available):
    """Build the static CMOS gate of one output in the polarity with fewer devices."""
    table = logic.truth_table(function, inputs)
    complement = tuple(not value for value in table)

    # compare both polarities
    # A gate for the complement's products drives the output itself. A gate
    # for the output's products drives the complement and needs an inverter.
    direct = cmos.minimal_cover(complement, frozenset(available))
    inverted = cmos.minimal_cover(table, frozenset(available))
    options = {"output inverter": cmos.cover_cost(inverted, frozenset(available)) + 2,
               "no output inverter": cmos.cover_cost(direct, frozenset(available))}
    use_inverter = options["output inverter"] <= options["no output inverter"]
    products = inverted if use_inverter else direct
    node = f"not_{function.name}" if use_inverter else function.name
    for product in products:
        available |= {index for index, polarity in product if not polarity}

    devices = cmos.emit(products, inputs, node, sizes)
    return Network(function, node, devices, products=products, inverted=use_inverter, options=options)


def inverter_devices(inputs, used, sizes):
    """Return the input inverters and second inverters that the networks use."""
    devices = []
    for index, name in enumerate(inputs):
        complement = emit.complement_net(inputs, index)
        true = emit.true_net(inputs, index)
        if complement in used or true in used:
            devices.append(make_device(f"XMN_{complement}", "n", complement, name, "VSS",
                                       sizes.internal_inverter("n"), sizes))
            devices.append(make_device(f"XMP_{complement}", "p", complement, name, "VDD",
                                       sizes.internal_inverter("p"), sizes))
        if true in used:
            devices.append(make_device(f"XMN_{true}", "n", true, complement, "VSS",
                                       sizes.internal_inverter("n"), sizes))
            devices.append(make_device(f"XMP_{true}", "p", true, complement, "VDD",
                                       sizes.internal_inverter("p"), sizes))
    return devices


def network_devices(network, sizes):
    """Name the devices of one output's network and add its output inverter."""
    devices = []
    counts = {"n": 0, "p": 0}
    output = network.function.name
    for device in network.devices:
        counts[device.kind] += 1
        devices.append(make_device(f"XM{device.kind.upper()}_{output}_{counts[device.kind]}", device.kind,
                                   device.drain, device.gate, device.source, device.width, sizes))
    if network.inverted:
        for kind in ("n", "p"):
            devices.append(make_device(f"XM{kind.upper()}_{output}", kind, output, network.node, BODY[kind],
                                       OUTPUT_INVERTER[kind], sizes))
    return devices


def check_names(name, inputs, functions):
    """Refuse a cell or pin name that clashes with the nets that synthesis makes."""
    if not NAME.match(name):
        raise SynthesisError(f"cell name {name!r} is not a plain identifier")
    made = literal_nets(inputs) | {f"not_{function.name}" for function in functions}
    for pin in inputs + [function.name for function in functions]:
        if pin in made or re.match(r"^not_.+_\d+$", pin):
            raise SynthesisError(f"pin name {pin} clashes with a net that synthesis makes")


def synthesise(name, texts, style="dvl", inputs=None, root="."):
    """Synthesise a cell from its functions, prove it and return the result.

    Raises SynthesisError when the proof fails or cannot run. Nothing is
    written here.
    """
    if style not in STYLES:
        raise SynthesisError(f"unknown style {style!r}; use {' or '.join(STYLES)}")
    functions, inputs = logic.parse_cell(texts, inputs)
    check_names(name, inputs, functions)
    if style == "dvl" and len(inputs) > MAP_INPUTS:
        raise SynthesisError(f"{len(inputs)} inputs: the pseudo Karnaugh map takes at most {MAP_INPUTS}")
    sizes = Sizes(root=root)

    # one network per output, sharing the internal inverters
    networks = []
    present = set()
    for function in functions:
        if style == "dvl":
            networks.append(dvl_network(function, inputs, sizes, present))
        else:
            networks.append(cmos_network(function, inputs, sizes, present))

    # inverters first, then each output's network and output inverter
    used = {net for network in networks for device in network.devices
            for net in (device.gate, device.drain, device.source)}
    used |= {network.node for network in networks}
    devices = inverter_devices(inputs, used, sizes)
    for network in networks:
        devices += network_devices(network, sizes)
    outputs = [function.name for function in functions]
    cell = netlist.Subcircuit(name=name, ports=inputs + outputs + ["VDD", "VSS"], devices=devices,
                              directions={**{pin: "input" for pin in inputs},
                                          **{pin: "output" for pin in outputs},
                                          "VDD": "inout", "VSS": "inout"})
    result = Synthesis(name, style, inputs, functions, networks, cell)
    result.text = write_netlist(result)

    # prove the netlist as written
    result.cell = netlist.read_text(result.text, f"{name}.spice")
    try:
        result.proof = prove.prove(result.cell, functions, inputs)
    except prove.ProofError as error:
        raise SynthesisError(f"{name}: proof cannot run: {error}") from None
    result.report = cover_report(result)
    if not result.proof.passed:
        raise SynthesisError(f"{name}: proof failed", result.proof)
    return result


def write_netlist(result):
    """Return the cell's netlist text, with the functions that it was made from."""
    cell = result.cell
    lines = [f"* {result.name} generated by exvalo synth (style {result.style}); "
             f"edit the functions and run exvalo synth again",
             *[f"* function {function.name} = {function.text}" for function in result.functions],
             f".subckt {cell.name} {' '.join(cell.ports)}",
             "*.PININFO " + " ".join(f"{pin}:{DIRECTION_LETTERS[cell.directions[pin]]}" for pin in cell.ports)]
    lines += [device_line(device) for device in cell.devices]
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def write(result, folder="cells"):
    """Write NAME.spice and NAME.cover.md into FOLDER/NAME/."""
    target = Path(folder) / result.name
    target.mkdir(parents=True, exist_ok=True)
    (target / f"{result.name}.spice").write_text(result.text)
    (target / f"{result.name}.cover.md").write_text(result.report)
    return target
