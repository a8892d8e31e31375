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
    variables: list = field(default_factory=list)
    table: tuple = ()
    needs: set = field(default_factory=set)
    is_node: bool = False
    choices: dict = field(default_factory=dict)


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
    nodes: list = field(default_factory=list)
    dropped: list = field(default_factory=list)
    without_nodes: int | None = None


def device_line(device):
    """Return one device as a netlist line."""
    return (f"{device.name} {device.drain} {device.gate} {device.source} {device.body} "
            f"{MODELS[device.kind]} w={number(device.w)}u l={number(device.l)}u ng={device.nf} m=1")


def make_device(name, kind, drain, gate, source, width, sizes):
    """Return a netlist device, folded as the layout generator folds it."""
    return netlist.Device(name=name, kind=kind, drain=drain, gate=gate, source=source, body=BODY[kind],
                          w=width, l=LENGTH, nf=sizes.fingers(kind, width))


def map_table(function, inputs, nodes):
    """Return the complement's map over the inputs and then the nodes.

    A square whose node bits disagree with the nodes' functions of its
    input bits is never reached and is a don't care (None).
    """
    count = len(inputs) + len(nodes)
    table = []
    for row in range(2 ** count):
        bits = [bool(row >> (count - 1 - index) & 1) for index in range(count)]
        values = dict(zip(inputs, bits))
        reached = all(node.evaluate(values) == bit for node, bit in zip(nodes, bits[len(inputs):]))
        table.append(not function.evaluate(values) if reached else None)
    return tuple(table)


def dvl_network(function, inputs, nodes, sizes, present, is_node=False):
    """Cover, emit, size and merge the network of one output's or node's complement.

    The map's variables are the inputs and then the nodes. present holds
    the internal inverters that the cell has so far, and is not changed.
    """
    variables = list(inputs) + [node.name for node in nodes]
    node_names = frozenset(node.name for node in nodes)
    table = map_table(function, inputs, nodes)
    loops = cover.choose(table, len(variables), present)
    needs = set()
    for loop in loops:
        needs |= cover.inverters(loop)

    # a function that is one literal needs no devices: its node is the literal's net
    if len(loops) == 1 and not loops[0].controls:
        return Network(function, emit.pass_net(variables, loops[0], node_names), [], loops,
                       variables=variables, table=table, needs=needs, is_node=is_node)

    # emit and size the branches
    node = f"node_{function.name}" if is_node else f"not_{function.name}"
    devices = emit.emit(loops, variables, node, node_names)
    for device in devices:
        device.width = sizes.branch_width(device.kind, device.ratio, device.series)
    branches = [emit.Transistor(**vars(device)) for device in devices]

    # merge parallel devices with the same gate
    terminals = {"VDD", "VSS", node} | literal_nets(variables, node_names) | set(variables)
    devices, merges = merge.merge(devices, terminals)
    return Network(function, node, devices, loops, branches, merges, variables=variables, table=table,
                   needs=needs, is_node=is_node)


def added_devices(network, present):
    """Return the devices that a network adds to a cell with the given inverters."""
    return len(network.devices) + cover.INVERTER_DEVICES * len(network.needs - present)


def best_network(function, inputs, nodes, sizes, present, is_node=False):
    """Return the network with fewer added devices, without the nodes or with them.

    A tie keeps the network without the nodes, whose paths are shorter.
    """
    plain = dvl_network(function, inputs, [], sizes, present, is_node)
    if not nodes:
        return plain
    shared = dvl_network(function, inputs, nodes, sizes, present, is_node)
    plain_count, shared_count = added_devices(plain, present), added_devices(shared, present)
    chosen = shared if shared_count < plain_count else plain
    chosen.choices = {"inputs only": plain_count, "with " + ", ".join(node.name for node in nodes): shared_count}
    return chosen


def literal_nets(variables, nodes=frozenset()):
    """Return every internal inverter's output net and every node's restored net."""
    return ({emit.complement_net(variables, i) for i in range(len(variables))}
            | {emit.true_net(variables, i, nodes) for i in range(len(variables))})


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
            devices += inverter(complement, name, sizes)
        if true in used:
            devices += inverter(true, complement, sizes)
    return devices


def inverter(output, gate, sizes, name=None):
    """Return the two devices of an internal inverter."""
    name = name or output
    return [make_device(f"XM{kind.upper()}_{name}", kind, output, gate, BODY[kind],
                        sizes.internal_inverter(kind), sizes) for kind in ("n", "p")]


def node_devices(network, sizes, used):
    """Return a node's network, the inverter that restores the node and its complement's inverter."""
    name = network.function.name
    devices = network_devices(network, sizes)
    devices += inverter(name, network.node, sizes)
    complement = f"not_{name}"
    if complement in used:
        devices += inverter(complement, name, sizes)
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
    if network.inverted and not network.is_node:
        for kind in ("n", "p"):
            devices.append(make_device(f"XM{kind.upper()}_{output}", kind, output, network.node, BODY[kind],
                                       OUTPUT_INVERTER[kind], sizes))
    return devices


def check_names(name, inputs, functions, nodes=()):
    """Refuse a cell or pin name that clashes with the nets that synthesis makes."""
    if not NAME.match(name):
        raise SynthesisError(f"cell name {name!r} is not a plain identifier")
    made = literal_nets(inputs) | {f"not_{function.name}" for function in functions}
    for node in nodes:
        made |= {f"node_{node.name}", f"not_{node.name}"}
    for pin in inputs + [function.name for function in functions]:
        if pin in made or re.match(r"^(not|node)_.+_\d+$", pin):
            raise SynthesisError(f"pin name {pin} clashes with a net that synthesis makes")


def used_nets(networks):
    """Return every net that the devices and nodes of the networks touch."""
    used = {net for network in networks for device in network.devices
            for net in (device.gate, device.drain, device.source)}
    return used | {network.node for network in networks}


def assemble(style, inputs, nodes, functions, sizes):
    """Build the networks and devices of a cell.

    Returns the nodes' networks that later networks use, the nodes left
    unused, the outputs' networks and every device in netlist order.
    """

    # the nodes' networks, then one network per output, sharing the internal inverters
    present = {("true", len(inputs) + position) for position in range(len(nodes))}
    node_networks = []
    for position, node in enumerate(nodes):
        network = best_network(node, inputs, nodes[:position], sizes, present, is_node=True)
        if not network.devices:
            raise SynthesisError(f"node {node.name} is one literal; use that literal's input instead")
        node_networks.append(network)
        present |= network.needs
    networks = []
    for function in functions:
        if style == "dvl":
            network = best_network(function, inputs, nodes, sizes, present)
            present |= network.needs
            networks.append(network)
        else:
            networks.append(cmos_network(function, inputs, sizes, present))

    # keep the nodes that a later network uses, latest first
    used = used_nets(networks)
    kept = []
    for network in reversed(node_networks):
        if network.function.name in used or f"not_{network.function.name}" in used:
            kept.insert(0, network)
            used |= used_nets([network])
    dropped = [network.function for network in node_networks if network not in kept]

    # inverters first, then each node's network and inverters, then each output's
    devices = inverter_devices(inputs, used, sizes)
    for network in kept:
        devices += node_devices(network, sizes, used)
    for network in networks:
        devices += network_devices(network, sizes)
    return kept, dropped, networks, devices


def synthesise(name, texts, style="dvl", inputs=None, root=".", node_texts=()):
    """Synthesise a cell from its functions, prove it and return the result.

    node_texts declare internal nodes, NAME = expression, that the DVL
    networks of later nodes and of the outputs may use as variables where
    that saves devices. Raises SynthesisError when the proof fails or
    cannot run. Nothing is written here.
    """
    if style not in STYLES:
        raise SynthesisError(f"unknown style {style!r}; use {' or '.join(STYLES)}")
    nodes, functions, inputs = logic.parse_design(node_texts, texts, inputs)
    check_names(name, inputs, functions, nodes)
    if nodes and style != "dvl":
        raise SynthesisError("internal nodes are for the dvl style only")
    if style == "dvl" and len(inputs) + len(nodes) > MAP_INPUTS:
        raise SynthesisError(f"{len(inputs)} inputs and {len(nodes)} nodes: the pseudo Karnaugh map "
                             f"takes at most {MAP_INPUTS} variables")
    sizes = Sizes(root=root)
    kept, dropped, networks, devices = assemble(style, inputs, nodes, functions, sizes)
    outputs = [function.name for function in functions]
    cell = netlist.Subcircuit(name=name, ports=inputs + outputs + ["VDD", "VSS"], devices=devices,
                              directions={**{pin: "input" for pin in inputs},
                                          **{pin: "output" for pin in outputs},
                                          "VDD": "inout", "VSS": "inout"})
    kept_nodes = [network.function for network in kept]
    result = Synthesis(name, style, inputs, functions, kept + networks, cell, nodes=kept_nodes,
                       dropped=dropped)
    result.text = write_netlist(result)

    # count the cell without its nodes, for the cover report
    if nodes:
        result.without_nodes = len(assemble(style, inputs, [], functions, sizes)[3])

    # prove the netlist as written
    result.cell = netlist.read_text(result.text, f"{name}.spice")
    try:
        result.proof = prove.prove(result.cell, functions, inputs, kept_nodes)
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
             *[f"* node {node.name} = {node.text}" for node in result.nodes],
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
