"""Branches of a DVL network"""

from dataclasses import dataclass

SUPPLY = {"0": "VSS", "1": "VDD"}


@dataclass
class Transistor:
    """One device of a network before it is written as a netlist line.

    The drain is the end towards the network's output node. series is the
    number of devices in the branch and ratio names the sizing table that
    sizes it (nmos, pmos or tg).
    """
    kind: str
    drain: str
    gate: str
    source: str
    series: int
    ratio: str
    branch: str
    width: float = 0.0


def complement_net(inputs, index):
    """Return the input inverter's output net of one input."""
    return f"not_{inputs[index]}"


def true_net(inputs, index, nodes=frozenset()):
    """Return the net of a restored true literal.

    An input's comes from the second inverter behind its input inverter. A
    node's is the node's own net, which the node's inverter restores.
    """
    if inputs[index] in nodes:
        return inputs[index]
    return f"true_{inputs[index]}"


def nmos_gate(inputs, literal):
    """Return the gate net that turns an nMOS on when the literal is 1."""
    index, polarity = literal
    return inputs[index] if polarity else complement_net(inputs, index)


def pmos_gate(inputs, literal):
    """Return the gate net that turns a pMOS on when the literal is 1."""
    index, polarity = literal
    return complement_net(inputs, index) if polarity else inputs[index]


def pass_net(inputs, loop, nodes=frozenset()):
    """Return the net that carries a pass loop's literal."""
    if loop.kind == "x":
        return true_net(inputs, loop.passed, nodes)
    return complement_net(inputs, loop.passed)


class Namer:
    """Internal nodes of one network, numbered in the order they are made."""

    def __init__(self, node):
        self.node = node
        self.count = 0

    def next(self):
        """Return a fresh internal node name."""
        self.count += 1
        return f"{self.node}_{self.count}"


def series(kind, gates, node, end, ratio, branch, namer):
    """Return a series chain of devices from the node to the end net."""
    chain = []
    drain = node
    for position, gate in enumerate(gates):
        source = end if position == len(gates) - 1 else namer.next()
        chain.append(Transistor(kind, drain, gate, source, len(gates), ratio, branch))
        drain = source
    return chain


def emit(loops, inputs, node, nodes=frozenset()):
    """Return the devices of the branches of the chosen loops, driving node.

    A 0 loop gives an nMOS series on the true literals to VSS. A 1 loop
    gives a pMOS series on the complements to VDD and its twin nMOS series
    on the true literals to VDD. A pass loop gives an nMOS series and a pMOS
    series that both end at the pass literal's net. inputs are the map's
    variables, and nodes names those of them that are internal nodes.
    """
    namer = Namer(node)
    devices = []
    for loop in loops:
        branch = loop.name(inputs)
        ngates = [nmos_gate(inputs, literal) for literal in loop.controls]
        pgates = [pmos_gate(inputs, literal) for literal in loop.controls]

        # one branch per loop
        if loop.kind == "0":
            devices += series("n", ngates, node, "VSS", "nmos", branch, namer)
        elif loop.kind == "1":
            devices += series("p", pgates, node, "VDD", "pmos", branch, namer)
            devices += series("n", ngates, node, "VDD", "nmos", branch, namer)
        else:
            end = pass_net(inputs, loop, nodes)
            devices += series("n", ngates, node, end, "tg", branch, namer)
            devices += series("p", pgates, node, end, "tg", branch, namer)
    return devices
