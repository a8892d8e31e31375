"""Proof of a cell's transistor netlist"""

from dataclasses import dataclass, field
from pathlib import Path

import z3

from . import library, logic, netlist

SUPPLIES = {"VDD": True, "VSS": False}
PROPERTIES = ("drive", "no fight", "function", "swing")

# limits by count: conducting paths per stage and z3's resource budget per query
PATH_LIMIT = 20000
RESOURCE_LIMIT = 20_000_000


class ProofError(Exception):
    """A netlist that the proof cannot take, with the reason."""


@dataclass
class Finding:
    """One property of one node: whether it holds and a counter-example if not.

    holds is None when z3 could not decide, which counts as a failure.
    """
    stage: str
    node: str
    property: str
    holds: bool | None
    vector: str = ""
    detail: str = ""

    def text(self):
        """Return the finding as one report line."""
        if self.holds:
            return f"{self.property} holds at {self.node}"
        if self.holds is None:
            return f"{self.property} undecided at {self.node}: {self.detail}"
        return f"{self.property} fails at {self.node} for {self.vector}" + (f": {self.detail}" if self.detail else "")


@dataclass
class Result:
    """Every finding of one cell's proof."""
    cell: str
    inputs: list
    findings: list = field(default_factory=list)

    @property
    def passed(self):
        """Tell whether every property holds."""
        return all(finding.holds for finding in self.findings)

    def failures(self):
        """Return the findings that do not hold."""
        return [finding for finding in self.findings if not finding.holds]


@dataclass
class Stage:
    """A channel-connected group of devices with the nets it observes and its sources."""
    name: str
    devices: list
    inside: set
    sources: set
    observed: list


@dataclass
class Chain:
    """One chain of devices from a node to a source net."""
    devices: tuple
    source: str

    def kinds(self):
        """Return the device types on the path."""
        return {device.kind for device in self.devices}


def check_boundary(cell, inputs):
    """Refuse a netlist in which an input pin reaches a source or drain."""
    refusal = netlist.boundary_refusal([(device.name, device.drain, device.source) for device in cell.devices],
                                       inputs)
    if refusal:
        raise ProofError(refusal)


def find_stages(cell, inputs, outputs):
    """Split the netlist into stages: each inverter, then each channel-connected group."""
    restored = netlist.restored_nets(cell)
    sources = set(SUPPLIES) | set(restored)
    gates = {device.gate for device in cell.devices}
    stages = []

    # one stage per inverter
    taken = set()
    for net in sorted(restored):
        stages.append(Stage(net, restored[net], {net}, set(SUPPLIES), [net]))
        taken |= {device.name for device in restored[net]}

    # group the other devices by the nets that their channels join
    rest = [device for device in cell.devices if device.name not in taken]
    parent = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for device in rest:
        ends = [net for net in (device.drain, device.source) if net not in sources]
        for net in ends:
            root(net)
        if len(ends) == 2:
            parent[root(ends[0])] = root(ends[1])
    groups = {}
    for net in parent:
        groups.setdefault(root(net), set()).add(net)

    # one stage per group, named by its first observed net
    for inside in sorted(groups.values(), key=sorted):
        devices = [device for device in rest if device.drain in inside or device.source in inside]
        observed = sorted(net for net in inside if net in gates or net in outputs)
        touched = {net for device in devices for net in (device.drain, device.source)} - inside
        name = observed[0] if observed else sorted(inside)[0]
        stages.append(Stage(name, devices, inside, touched, observed))

    # a device between two sources is a stage of its own
    for device in rest:
        if device.drain in sources and device.source in sources:
            stages.append(Stage(device.name, [device], set(), {device.drain, device.source}, []))
    return stages


def conducts(device, values):
    """Return the condition under which a device conducts."""
    gate = values[device.gate]
    return gate if device.kind == "n" else z3.Not(gate)


def paths_from(stage, start):
    """Return every simple chain of devices from a net to a source of the stage."""
    found = []
    limit = PATH_LIMIT

    def walk(net, used, visited):
        for device in stage.devices:
            if device.name in used or net not in (device.drain, device.source):
                continue
            other = device.source if device.drain == net else device.drain
            chain = used + (device,)
            if other in stage.sources:
                if other != start:
                    found.append(Chain(chain, other))
                    if len(found) > limit:
                        raise ProofError(f"stage {stage.name} has more than {limit} paths")
            elif other in stage.inside and other not in visited:
                walk(other, chain, visited | {other})

    walk(start, (), {start})
    return found


def vector_text(model, inputs, symbols):
    """Return a counter-example as 'A=0 B=1'."""
    return " ".join(f"{name}={1 if z3.is_true(model.eval(symbols[name], model_completion=True)) else 0}"
                    for name in inputs)


def holds(claim, inputs, symbols):
    """Prove a claim for all input vectors; return (holds, vector, detail)."""
    solver = z3.Solver()
    solver.set("rlimit", RESOURCE_LIMIT)
    solver.add(z3.Not(claim))
    answer = solver.check()
    if answer == z3.unsat:
        return True, "", ""
    if answer == z3.sat:
        return False, vector_text(solver.model(), inputs, symbols), ""
    return None, "", f"z3 answered unknown ({solver.reason_unknown()})"


def expression(tree, values):
    """Turn an expression tree of exvalo.logic into a z3 formula."""
    kind = tree[0]
    if kind == "var":
        return values[tree[1]]
    if kind == "const":
        return z3.BoolVal(tree[1])
    parts = [expression(part, values) for part in tree[1:]]
    if kind == "not":
        return z3.Not(parts[0])
    if kind == "and":
        return z3.And(parts)
    if kind == "or":
        return z3.Or(parts)
    if kind == "xor":
        result = parts[0]
        for part in parts[1:]:
            result = z3.Xor(result, part)
        return result
    if kind == "maj":
        count = sum(z3.If(part, 1, 0) for part in parts)
        return count > len(parts) // 2
    raise ProofError(f"unknown expression node {kind!r}")


def prove_stage(stage, values, expected, inputs, symbols, result):
    """Prove the four properties of one stage and give its observed nets their values."""
    switch = {device.name: conducts(device, values) for device in stage.devices}

    def condition_of(path):
        return z3.And([switch[device.name] for device in path.devices])

    # no fight: no conducting chain joins two sources of opposite value
    fights = []
    for source in sorted(stage.sources):
        for path in paths_from(stage, source):
            if path.source > source:
                condition = condition_of(path)
                fights.append(z3.And(condition, values[source] != values[path.source]))
    verdict = holds(z3.Not(z3.Or(fights)) if fights else z3.BoolVal(True), inputs, symbols)
    result.findings.append(Finding(stage.name, stage.name, "no fight", *verdict))

    for node in stage.observed:
        paths = paths_from(stage, node)
        conditions = [condition_of(path) for path in paths]
        carried = [values[path.source] for path in paths]

        # drive: some path conducts
        driven = z3.Or(conditions) if conditions else z3.BoolVal(False)
        result.findings.append(Finding(stage.name, node, "drive", *holds(driven, inputs, symbols)))

        # the node's value where it is driven
        value = z3.Or([z3.And(c, v) for c, v in zip(conditions, carried)]) if conditions else z3.BoolVal(False)
        values[node] = z3.simplify(value)

        # function: an output equals its function
        if node in expected:
            verdict = holds(value == expected[node], inputs, symbols)
            result.findings.append(Finding(stage.name, node, "function", *verdict))

        # swing: a 1 through an all-pMOS path, a 0 through an all-nMOS path
        high = [z3.And(c, v) for c, v, path in zip(conditions, carried, paths) if path.kinds() == {"p"}]
        low = [z3.And(c, z3.Not(v)) for c, v, path in zip(conditions, carried, paths) if path.kinds() == {"n"}]
        claim = z3.And(z3.Implies(value, z3.Or(high) if high else z3.BoolVal(False)),
                       z3.Implies(z3.And(driven, z3.Not(value)), z3.Or(low) if low else z3.BoolVal(False)))
        result.findings.append(Finding(stage.name, node, "swing", *holds(claim, inputs, symbols)))


def prove(cell, functions, inputs, nodes=()):
    """Prove every property of every stage of a cell; return the findings.

    functions are exvalo.logic functions whose names are the cell's outputs.
    nodes are functions whose names are internal nets: each node's stage is
    proved against its function, and every output against the inputs. The
    trees of both are over the inputs.
    """
    outputs = [function.name for function in functions]
    for name in inputs + outputs:
        if name not in cell.ports:
            raise ProofError(f"{name} is not a port of subcircuit {cell.name}")
    nets = {net for device in cell.devices for net in (device.drain, device.gate, device.source)}
    for node in nodes:
        if node.name in cell.ports or node.name not in nets:
            raise ProofError(f"node {node.name} is not an internal net of subcircuit {cell.name}")
    check_boundary(cell, inputs)

    # input symbols and the supplies
    symbols = {name: z3.Bool(name) for name in inputs}
    values = dict(symbols)
    values.update({net: z3.BoolVal(level) for net, level in SUPPLIES.items()})
    expected = {function.name: expression(function.tree, symbols) for function in list(nodes) + list(functions)}
    result = Result(cell.name, list(inputs))

    # prove the stages in the order their gates and sources become known
    pending = find_stages(cell, inputs, outputs)
    while pending:
        ready = [stage for stage in pending
                 if all(device.gate in values for device in stage.devices)
                 and all(source in values for source in stage.sources)]
        if not ready:
            unknown = sorted({device.gate for stage in pending for device in stage.devices} - set(values))
            raise ProofError(f"gates driven by no stage, or a loop of stages: {', '.join(unknown)}")
        for stage in ready:
            prove_stage(stage, values, expected, inputs, symbols, result)
            pending.remove(stage)

    # every output and node must be the observed node of a stage
    for role, names in (("output", outputs), ("node", [node.name for node in nodes])):
        for name in names:
            if name not in values:
                raise ProofError(f"{role} {name} is driven by no device")
    return result


def prove_file(path, texts=None, root=None, node_texts=()):
    """Read a cell netlist and its functions and prove it.

    The functions are texts where given, else the netlist's own function
    and node lines, else the cell's functions and nodes in
    cells/library.toml under root. The inputs are the netlist's input pins.
    """
    cell = netlist.read(path)
    if not cell.directions:
        raise ProofError(f"{path}: no *.PININFO line, so the input pins are unknown")

    # take the functions and nodes
    node_texts = netlist.recorded_nodes(path) if texts is None else list(node_texts)
    if texts is None:
        texts = netlist.recorded_functions(path)
    if not texts and root is not None:
        entry = library.read(root).get(cell.name, {})
        texts, node_texts = entry.get("functions"), entry.get("nodes", [])
    if not texts:
        raise ProofError(f"{path}: no function lines and no functions given")

    inputs = [port for port in cell.ports if cell.directions.get(port) == "input"]
    nodes, functions, inputs = logic.parse_design(node_texts, texts, inputs, label="function")
    return prove(cell, functions, inputs, nodes)
