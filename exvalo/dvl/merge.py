"""Merging of parallel devices"""

from dataclasses import dataclass


@dataclass
class Merge:
    """One merge: the devices' common gate and drain, their widths and the joined nodes."""
    kind: str
    gate: str
    drain: str
    widths: tuple
    joined: tuple


def rename(devices, old, new):
    """Rename a node in every device's drain and source."""
    for device in devices:
        if device.drain == old:
            device.drain = new
        if device.source == old:
            device.source = new


def find_pair(devices, terminals):
    """Return the first two devices that may merge and the node each source becomes.

    Two devices of one type with the same gate net and a common drain merge.
    Their sources become one node, so at least one must be an internal node
    of the network unless both are already the same net.
    """
    drains = []
    for device in devices:
        if device.drain not in drains:
            drains.append(device.drain)
    for drain in drains:
        groups = {}
        for device in devices:
            if device.drain == drain:
                groups.setdefault((device.kind, device.gate), []).append(device)
        for group in groups.values():
            for first_position, first in enumerate(group):
                for second in group[first_position + 1:]:
                    if first.source == second.source:
                        return first, second, None
                    if second.source not in terminals:
                        return first, second, (second.source, first.source)
                    if first.source not in terminals:
                        return first, second, (first.source, second.source)
    return None


def merge(devices, terminals):
    """Merge parallel devices with the same gate and a common drain, as the first paper's Fig. 5.

    The kept device takes the sum of the widths. Devices with different
    gates are never merged. Returns the devices left and the merges made.
    """
    devices = list(devices)
    merges = []

    # merge one pair at a time until none is left
    while True:
        pair = find_pair(devices, terminals)
        if pair is None:
            return devices, merges
        first, second, joined = pair

        # join the sources, then sum the widths
        if joined is not None:
            rename(devices, *joined)
        merges.append(Merge(first.kind, first.gate, first.drain, (first.width, second.width),
                            joined or (first.source,)))
        first.width = round(first.width + second.width, 6)
        devices.remove(second)
