"""Layout shapes and spacing"""

import math
from dataclasses import dataclass

# conductors that the router and the spacing check know, by Magic layer name
CONDUCTORS = ("poly", "metal1", "metal2")


def nm(value):
    """Turn a length in um into whole nanometres."""
    return int(round(value * 1000))


def um(value):
    """Turn whole nanometres into um."""
    return value / 1000


@dataclass(frozen=True)
class Shape:
    """One rectangle on one Magic layer, in nanometres, with its net."""
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int
    net: str = ""

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    def moved(self, dx, dy):
        """Return the shape shifted by dx, dy."""
        return Shape(self.layer, self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy, self.net)

    def __eq__(self, other):
        """Tell whether every field agrees, testing a corner first, which tells most shapes apart soonest.

        The dataclass still makes __hash__ from every field.
        """
        if other.__class__ is not Shape:
            return NotImplemented
        return (self.x1 == other.x1 and self.y1 == other.y1 and self.x2 == other.x2 and self.y2 == other.y2
                and self.layer == other.layer and self.net == other.net)

    def touches(self, other):
        """Tell whether two rectangles overlap or share an edge."""
        return self.x1 <= other.x2 and other.x1 <= self.x2 and self.y1 <= other.y2 and other.y1 <= self.y2


def box(layer, x1, y1, x2, y2, net=""):
    """Make a shape from um coordinates."""
    return Shape(layer, nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)), net)


def centred(layer, x, y, width, height, net=""):
    """Make a shape of a given size centred on a point in um."""
    return box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2, net)


def gaps(a, b):
    """Return the x and y gaps between two rectangles (negative when they overlap)."""
    return max(a.x1 - b.x2, b.x1 - a.x2), max(a.y1 - b.y2, b.y1 - a.y2)


def distance(a, b):
    """Return the Euclidean distance between two rectangles, 0 when they touch."""
    gx, gy = gaps(a, b)
    if gx <= 0 and gy <= 0:
        return 0.0
    if gx <= 0:
        return float(gy)
    if gy <= 0:
        return float(gx)
    return math.hypot(gx, gy)


def parallel_run(a, b):
    """Return the length over which two rectangles face each other."""
    gx, gy = gaps(a, b)
    if gx > 0 and gy <= 0:
        return min(a.y2, b.y2) - max(a.y1, b.y1)
    if gy > 0 and gx <= 0:
        return min(a.x2, b.x2) - max(a.x1, b.x1)
    return 0


class Rules:
    """Spacing between shapes of one layer, from the kit's rule table."""

    def __init__(self, rules):
        self.space = {
            "poly": nm(rules["Gat_b"]),
            "metal1": nm(rules["M1_b"]),
            "metal2": nm(rules["Mn_b"]),
            "contact": nm(rules["Cnt_b"]),
            "via1": nm(rules["V1_b"]),
        }
        self.wide = {
            "metal1": (nm(rules["M1_e_w"]), nm(rules["M1_e_cr"]), nm(rules["M1_e"])),
        }

        # the largest space of each layer, beyond which nothing is too close
        self.reach = {layer: max(space, self.wide[layer][2] if layer in self.wide else 0)
                      for layer, space in self.space.items()}

        # routed poly and poly contacts against diffusion and its contacts
        self.to_diffusion = {"poly": nm(rules["Gat_d"]), "contact": nm(rules["Cnt_e"])}
        self.poly_to_contact = nm(rules["Cnt_f"])

    def required(self, a, b):
        """Return the least space between two shapes of one layer."""
        need = self.space[a.layer]
        if a.layer in self.wide:
            wide_width, run, wide_space = self.wide[a.layer]
            is_wide = min(a.width, a.height) > wide_width or min(b.width, b.height) > wide_width
            if is_wide and parallel_run(a, b) > run:
                need = max(need, wide_space)
        return need

    def too_close(self, a, b):
        """Tell whether two shapes of one layer lie closer than the least space, which a's layer sets.

        Shapes that touch count as too close. This is distance against
        required written out, because the router asks it millions of times.
        """
        gx = a.x1 - b.x2
        if b.x1 - a.x2 > gx:
            gx = b.x1 - a.x2
        gy = a.y1 - b.y2
        if b.y1 - a.y2 > gy:
            gy = b.y1 - a.y2

        # find the distance as distance does
        if gx <= 0:
            space = 0.0 if gy <= 0 else float(gy)
        elif gy <= 0:
            space = float(gx)
        else:
            space = math.hypot(gx, gy)

        # find the least space as required does
        need = self.space[a.layer]
        wide = self.wide.get(a.layer)
        if wide is not None:
            wide_width, run, wide_space = wide
            if min(a.x2 - a.x1, a.y2 - a.y1) > wide_width or min(b.x2 - b.x1, b.y2 - b.y1) > wide_width:
                if gx > 0 and gy <= 0:
                    facing = min(a.y2, b.y2) - max(a.y1, b.y1)
                elif gy > 0 and gx <= 0:
                    facing = min(a.x2, b.x2) - max(a.x1, b.x1)
                else:
                    facing = 0
                if facing > run:
                    need = max(need, wide_space)
        return space < need - 1e-6

    def conflict(self, a, b, same_layer=False):
        """Tell whether two shapes of one layer break spacing.

        Shapes of one net must touch or keep full spacing, so that no notch
        is left between them. With same_layer set, the caller has already
        matched the layers, whose names may differ (a poly contact and a
        diffusion contact are both contacts).
        """
        if a.layer != b.layer and not same_layer:
            return False
        if a.touches(b):
            return not (a.net == b.net and a.net)
        return self.too_close(a, b)
