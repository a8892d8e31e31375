"""Folding devices into fingers"""

import math
from dataclasses import dataclass


class FoldError(Exception):
    """A device that cannot be folded into its band."""


@dataclass
class Finger:
    """One gate finger: a poly column over one diffusion piece."""
    device: str
    kind: str
    gate: str
    drain: str
    source: str
    width: float
    index: int


def finger_count(total, widest, least_count=1, step=0.005):
    """Return the fewest fingers of at most the widest width that hold a total width."""
    steps = round(total / step)
    if abs(steps * step - total) > 1e-9:
        raise FoldError(f"width {total} um is off the {step} um grid")
    widest_steps = math.floor(widest / step + 1e-9)
    return max(least_count, math.ceil(steps / widest_steps))


def finger_widths(total, widest, least_count=1, step=0.005, narrowest=0.15):
    """Split a total width into the fewest near-equal fingers that fit the band.

    Widths are whole grid steps and sum to the total. Where the total is not
    a multiple of the count, the first fingers get one step more.
    """

    # count the fingers
    count = finger_count(total, widest, least_count, step)
    steps = round(total / step)

    # share the steps
    base, extra = divmod(steps, count)
    widths = [round((base + (1 if i < extra else 0)) * step, 6) for i in range(count)]
    if min(widths) < narrowest - 1e-9:
        raise FoldError(f"width {total} um in {count} fingers gives {min(widths)} um, under {narrowest} um")
    return widths


def fold(device, widest, step=0.005):
    """Fold one netlist device into fingers that fit a band of the given height."""
    widths = finger_widths(device.total_width, widest, device.nf * device.m, step)
    return [Finger(device.name, device.kind, device.gate, device.drain, device.source, width, index)
            for index, width in enumerate(widths)]
