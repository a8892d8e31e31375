"""Partition of a large cell into parts"""

import itertools
from dataclasses import dataclass

from .. import netlist as netlist_reader

SUPPLIES = ("VDD", "VSS")

# part orders searched exhaustively up to this many parts, netlist order above
ORDER_LIMIT = 6


@dataclass
class Part:
    """One part of a cell: its devices and the nets it shares with the other parts or the ports."""
    name: str
    devices: list
    external: list


def networks(cell, outputs):
    """Group the devices that are no inverter's by the signal nets that their channels join.

    outputs are the inverters' output nets, which bound the groups as the
    supplies do. The groups come in the order of their first device.
    """
    taken = {device.name for pair in outputs.values() for device in pair}
    rest = [device for device in cell.devices if device.name not in taken]
    bounds = set(SUPPLIES) | set(outputs)
    parent = {device.name: device.name for device in rest}

    def root(name):
        while parent[name] != name:
            name = parent[name]
        return name

    # join devices that share a signal net on their channels
    by_net = {}
    for device in rest:
        for net in (device.drain, device.source):
            if net not in bounds:
                by_net.setdefault(net, []).append(device.name)
    for names in by_net.values():
        for name in names[1:]:
            parent[root(name)] = root(names[0])

    # collect the groups in netlist order
    groups = {}
    for device in rest:
        groups.setdefault(root(device.name), []).append(device)
    return list(groups.values())


def divide(cell):
    """Split a cell into parts: one per pass network, with the inverters that belong to it.

    A network's part takes the inverter that restores its node, then each
    other inverter goes to the first part that uses its output, on a gate
    or a channel. An inverter that only drives other inverters follows the
    part of the inverter that it drives. Returns one part for a cell with
    fewer than two networks.
    """
    outputs = netlist_reader.restored_nets(cell)
    groups = networks(cell, outputs)
    if len(groups) < 2:
        return [Part(cell.name, list(cell.devices), [])]
    home = {}
    for index, group in enumerate(groups):
        for device in group:
            home[device.name] = index

    # restoring inverters: their gate is a node of the network
    for net, pair in outputs.items():
        for index, group in enumerate(groups):
            nodes = {terminal for device in group for terminal in (device.drain, device.source)}
            if pair[0].gate in nodes - set(SUPPLIES):
                for device in pair:
                    home[device.name] = index
                break

    # other inverters: the first part that uses their output, repeated
    # until inverters that feed inverters are settled too
    for _ in range(len(outputs) + 1):
        for net, pair in outputs.items():
            if pair[0].name in home:
                continue
            users = [home[device.name] for device in cell.devices if device.name in home
                     and net in (device.gate, device.drain, device.source) and device not in pair]
            if users:
                for device in pair:
                    home[device.name] = min(users)
    for device in cell.devices:
        home.setdefault(device.name, 0)

    # parts in netlist order of their networks, each with its outside nets
    parts = []
    for index in range(len(groups)):
        devices = [device for device in cell.devices if home[device.name] == index]
        parts.append(Part(f"{cell.name}_part{index + 1}", devices, []))
    for part in parts:
        own = nets_of(part.devices)
        elsewhere = set()
        for other in parts:
            if other is not part:
                elsewhere |= nets_of(other.devices)
        part.external = sorted((own & (elsewhere | set(cell.ports))) - set(SUPPLIES))
    return parts


def nets_of(devices):
    """Return every net that the devices touch."""
    return {net for device in devices for net in (device.drain, device.gate, device.source)}


def order(parts):
    """Order the parts left to right so that the nets between them span the fewest parts.

    Ties keep the netlist order. Above the order limit the netlist order stands.
    """
    if len(parts) > ORDER_LIMIT:
        return list(parts)

    def span(arrangement):
        places = {}
        for position, part in enumerate(arrangement):
            for net in part.external:
                places.setdefault(net, []).append(position)
        return sum(max(p) - min(p) for p in places.values())

    best = min(itertools.permutations(parts), key=lambda arrangement: (
        span(arrangement), [parts.index(part) for part in arrangement]))
    return list(best)


def part_cell(cell, part):
    """Return a part as a subcircuit whose ports are its outside nets and the supplies."""
    ports = part.external + list(SUPPLIES)
    return netlist_reader.Subcircuit(name=part.name, ports=ports, devices=part.devices,
                                     directions={port: "inout" for port in ports}, path=cell.path)
