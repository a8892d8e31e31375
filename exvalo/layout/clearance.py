"""Spacing checks of routed shapes"""

from .geometry import Shape, distance

# side of a square of the shape index, and the reach of a lookup beyond a
# shape, over the widest spacing that the checks keep
BIN_WIDTH = 500
NEAR_MARGIN = 400

# layers that the spacing checks treat as one
CHECK_LAYERS = {"polycont": "contact", "ndiffc": "contact", "pdiffc": "contact",
                "ndiff": "diffusion", "pdiff": "diffusion"}

# layers that clear_of_diffusion holds to spacing from the devices
DIFFUSION_CHECKED = ("poly", "polycont")


class Bins:
    """Shapes by layer and by 0.5 um square, for quick lookup of near shapes.

    The answers about a shape are kept until the shapes change, because a
    search asks about the same rectangles over and over.
    """

    def __init__(self):
        self.cells = {}
        self.count = 0
        self.verdicts = {}

        # Keep the box around each layer's shapes, which a removal leaves
        # as it was, so that it may be too large but never too small.
        self.bounds = {}

    def __bool__(self):
        return self.count > 0

    @staticmethod
    def squares(layer, x1, y1, x2, y2):
        """List the keys of the squares that a rectangle meets."""
        rows = range(y1 // BIN_WIDTH, y2 // BIN_WIDTH + 1)
        return [(layer, column, row) for column in range(x1 // BIN_WIDTH, x2 // BIN_WIDTH + 1) for row in rows]

    def add(self, layer, shape):
        for key in self.squares(layer, shape.x1, shape.y1, shape.x2, shape.y2):
            self.cells.setdefault(key, []).append(shape)
        self.count += 1
        self.forget()

        # grow the layer's box
        box = self.bounds.get(layer)
        if box is None:
            self.bounds[layer] = [shape.x1, shape.y1, shape.x2, shape.y2]
        else:
            box[:] = min(box[0], shape.x1), min(box[1], shape.y1), max(box[2], shape.x2), max(box[3], shape.y2)

    def remove(self, layer, shape):
        for key in self.squares(layer, shape.x1, shape.y1, shape.x2, shape.y2):
            self.cells[key].remove(shape)
        self.count -= 1
        self.forget()

    def forget(self):
        """Drop the kept answers after a change."""
        if self.verdicts:
            self.verdicts.clear()

    def near(self, layer, shape):
        """Return the shapes of a layer in the squares within the search margin of a shape, each once."""
        if layer not in self.bounds:
            return []
        found = {}
        for key in self.squares(layer, shape.x1 - NEAR_MARGIN, shape.y1 - NEAR_MARGIN,
                                shape.x2 + NEAR_MARGIN, shape.y2 + NEAR_MARGIN):
            for other in self.cells.get(key, ()):
                found.setdefault(id(other), other)
        return list(found.values())

    def gather(self, layer, shape, reach):
        """Return the shapes of a layer closer than reach to a shape in both x and y, each once.

        Shapes of one layer beyond the layer's largest space neither touch
        nor break its spacing, and cannot overlap the gap between a shape
        and another within that reach, so the spacing checks leave them
        out. The order differs from near, which no caller minds.
        """
        if reach > NEAR_MARGIN:
            raise ValueError(f"reach {reach} nm beyond the search margin")
        left, right = shape.x1 - reach, shape.x2 + reach
        bottom, top = shape.y1 - reach, shape.y2 + reach

        # skip a layer out of reach
        box = self.bounds.get(layer)
        if box is None or box[0] >= right or box[2] <= left or box[1] >= top or box[3] <= bottom:
            return ()

        cells = self.cells
        found = {}
        for key in self.squares(layer, left, bottom, right, top):
            for other in cells.get(key, ()):
                if other.x1 < right and other.x2 > left and other.y1 < top and other.y2 > bottom:
                    found.setdefault(id(other), other)
        return tuple(found.values())

    def clear_of_diffusion(self, rules, shape):
        """Tell whether a routed poly or poly contact shape keeps off the devices here."""
        if shape.layer == "poly":
            space = rules.to_diffusion["poly"]
            for contact in self.near("contact", shape):
                if contact.layer != "polycont" and distance(contact, shape) < rules.poly_to_contact - 1e-6:
                    return False
        elif shape.layer == "polycont":
            space = rules.to_diffusion["contact"]
        else:
            return True
        for diffusion in self.near("diffusion", shape):
            if diffusion.touches(shape) or distance(diffusion, shape) < space - 1e-6:
                return False
        return True

    def verdict(self, rules, shape, layer, probe, key):
        """Judge a new shape against the shapes here, apart from the gaps that the path may fill.

        Returns None when the shape comes too close to the devices or
        breaks spacing with another net. Otherwise returns the shapes of its own
        net that it comes too close to, each with the gap between them,
        and the shapes of its net here that may fill such a gap. The
        answer is kept under key, which holds every field of the shape.
        """
        answer = self.verdicts.get(key, False)
        if answer is not False:
            return answer

        # check the devices, then each near shape
        answer = None
        if shape.layer not in DIFFUSION_CHECKED or self.clear_of_diffusion(rules, shape):
            nearby = self.gather(layer, probe, rules.reach[layer])
            notches = []
            for other in nearby:
                if other.net != shape.net:
                    if rules.conflict(probe, other, same_layer=True):
                        break
                    continue
                if other.touches(probe) or not rules.too_close(probe, other):
                    continue
                notches.append((other, gap(probe, other)))
            else:
                answer = (tuple(notches), tuple(other for other in nearby if other.net == shape.net))
        self.verdicts[key] = answer
        return answer


def bins_of(shapes):
    """Return a Bins that holds shapes on their check layers."""
    bins = Bins()
    for shape in shapes:
        bins.add(Occupancy.check_layer(shape.layer), shape)
    return bins


class Occupancy:
    """Shapes placed so far, by layer, for spacing checks."""

    def __init__(self, rules, rails, placed=None):
        self.rules = rules
        self.rails = rails

        # Shapes that stay through a whole negotiation come in placed, which
        # the occupancies of every net share and must not change, so that
        # its kept answers serve every net and pass. Shapes added here go
        # to the index.
        self.placed = Bins() if placed is None else placed
        self.index = Bins()

    def add(self, shapes):
        for shape in shapes:
            self.index.add(self.check_layer(shape.layer), shape)

    def remove(self, shapes):
        for shape in shapes:
            self.index.remove(self.check_layer(shape.layer), shape)

    @staticmethod
    def check_layer(layer):
        return CHECK_LAYERS.get(layer, layer)

    def clear_of_diffusion(self, shape):
        """Tell whether a routed poly or poly contact shape keeps off the devices.

        Routed poly never crosses diffusion, which would make a transistor,
        and keeps Gat.d from it and Cnt.f from its contacts. A poly contact
        keeps Cnt.e from diffusion.
        """
        return self.placed.clear_of_diffusion(self.rules, shape) and self.index.clear_of_diffusion(self.rules, shape)

    def judge(self, shapes):
        """Judge each new shape against placed and added shapes, from kept answers.

        Returns None when a shape breaks spacing with another net, comes too
        close to the devices or runs long Metal1 beside a wide rail (M1.e).
        Otherwise returns, for each shape on a spaced layer, the shape, its
        check layer and probe, the shapes of its own net that it comes too
        close to with the gap between them, and the shapes of its net that
        may fill such a gap.
        """
        rules = self.rules
        judged = []
        for shape in shapes:
            layer = CHECK_LAYERS.get(shape.layer, shape.layer)
            if layer not in rules.space:
                if shape.layer in DIFFUSION_CHECKED and not self.clear_of_diffusion(shape):
                    return None
                continue
            probe = probe_shape(shape, layer)
            key = (shape.layer, shape.x1, shape.y1, shape.x2, shape.y2, shape.net)
            placed = self.placed.verdicts.get(key, False)
            if placed is False:
                placed = self.placed.verdict(rules, shape, layer, probe, key)
            if placed is None:
                return None
            notches, fill = placed
            if self.index:
                added = self.index.verdicts.get(key, False)
                if added is False:
                    added = self.index.verdict(rules, shape, layer, probe, key)
                if added is None:
                    return None
                notches, fill = notches + added[0], fill + added[1]
            if self.beside_rail(shape, layer):
                return None
            judged.append((shape, layer, probe, notches, fill))
        return judged

    def beside_rail(self, shape, layer):
        """Tell whether a long horizontal Metal1 shape of another net runs closer than M1.e to a wide rail."""
        if layer != "metal1" or shape.width <= shape.height:
            return False
        space = self.rules.wide["metal1"][2]
        return any(rail.net != shape.net and distance(rail, shape) < space - 1e-6 for rail in self.rails)

    def open_gaps(self, shapes):
        """Return the gaps to own shapes that the new shapes leave unfilled, or None where they are illegal.

        Each gap is a check layer, a rectangle and the own shape on its far
        side. The new shapes and the
        placed shapes of their net may fill a gap; a route that adds the
        shapes must fill the rest. The placed shapes of the net within
        reach come second, because they may fill gaps that the route
        leaves between its own shapes.
        """
        judged = self.judge(shapes)
        if judged is None:
            return None
        gaps, near = [], []
        for shape, layer, probe, notches, fill in judged:
            near += [other for other in fill if other not in near]
            if not notches:
                continue
            filling = self.filling(shape, layer, shapes, Trail(), fill)
            for other, area in notches:
                if not covered(area, filling):
                    gaps.append((layer, area, other))
        return gaps, near

    def clear(self, shapes, own=()):
        """Tell whether new shapes keep spacing from everything placed.

        The new shapes are one connected piece and own holds the other
        shapes of its net. A shape of the same net that does not touch the
        new shape must keep full spacing unless the gap between the two is
        filled with metal of the net, so that no notch is left.
        """
        judged = self.judge(shapes)
        if judged is None:
            return False
        rules = self.rules
        if judged and not isinstance(own, Trail):
            own = Trail(own)
        for shape, layer, probe, notches, fill in judged:
            # fill each notch with the net's metal
            filling = None
            for other, area in notches:
                if filling is None:
                    filling = self.filling(shape, layer, shapes, own, fill)
                if not covered(area, filling):
                    return False

            # Check own shapes within reach alike. The bounds test is the
            # one in Bins.gather and the touch test is Shape.touches, both
            # written out because this loop runs too often to afford the
            # calls. A test that would fail the shape asks last whether the
            # other shape is one of the new shapes, because that lookup
            # costs more and seldom holds.
            reach = rules.reach[layer]
            left, right = probe.x1 - reach, probe.x2 + reach
            bottom, top = probe.y1 - reach, probe.y2 + reach
            for other in own.on_layer(layer):
                if other.x1 >= right or other.x2 <= left or other.y1 >= top or other.y2 <= bottom:
                    continue
                if other.net != shape.net:
                    if rules.conflict(probe, other, same_layer=True) and other not in shapes:
                        return False
                    continue
                if (other.x1 <= probe.x2 and probe.x1 <= other.x2 and other.y1 <= probe.y2
                        and probe.y1 <= other.y2) or not rules.too_close(probe, other):
                    continue
                if filling is None:
                    filling = self.filling(shape, layer, shapes, own, fill)
                if not covered(gap(probe, other), filling) and other not in shapes:
                    return False
        return True

    @staticmethod
    def filling(shape, layer, shapes, own, fill):
        """Return the shapes of a shape's net and check layer that may fill a notch beside it.

        They are the new shapes, the path behind and the placed ones in
        fill. The placed ones are only those within reach, because covered
        does not depend on the order of its shapes and no others can
        overlap the gap.
        """
        found = [other for other in shapes if other.net == shape.net
                 and CHECK_LAYERS.get(other.layer, other.layer) == layer]
        found += own.of_net(layer, shape.net)
        found += fill
        return found


class Trail(list):
    """Shapes of a net's route, with those of each check layer and net sorted out once.

    The lists sorted out are kept, so a trail must not change once made.
    """

    def __init__(self, shapes=()):
        super().__init__(shapes)
        self.layers = {}
        self.nets = {}

    def on_layer(self, layer):
        """Return the shapes on a check layer, in order."""
        found = self.layers.get(layer)
        if found is None:
            found = self.layers[layer] = tuple(shape for shape in self
                                               if CHECK_LAYERS.get(shape.layer, shape.layer) == layer)
        return found

    def of_net(self, layer, net):
        """Return the shapes of a net on a check layer, in order."""
        key = (layer, net)
        found = self.nets.get(key)
        if found is None:
            found = self.nets[key] = tuple(shape for shape in self.on_layer(layer) if shape.net == net)
        return found


def wide_rails(shapes, width):
    """Return the supply rails among shapes: Metal1 of VDD or VSS across the whole cell, width in nm."""
    return [s for s in shapes if s.layer == "metal1" and s.net in ("VDD", "VSS") and s.width >= width]


def probe_shape(shape, layer):
    """Return a shape on its check layer, the shape itself when the names agree."""
    if shape.layer == layer:
        return shape
    return Shape(layer, shape.x1, shape.y1, shape.x2, shape.y2, shape.net)


def gap(a, b):
    """Return the rectangle between two separate rectangles."""
    if a.x2 <= b.x1 or b.x2 <= a.x1:
        x1, x2 = (a.x2, b.x1) if a.x2 <= b.x1 else (b.x2, a.x1)
    else:
        x1, x2 = max(a.x1, b.x1), min(a.x2, b.x2)
    if a.y2 <= b.y1 or b.y2 <= a.y1:
        y1, y2 = (a.y2, b.y1) if a.y2 <= b.y1 else (b.y2, a.y1)
    else:
        y1, y2 = max(a.y1, b.y1), min(a.y2, b.y2)
    return (x1, y1, x2, y2)


def covered(area, shapes):
    """Tell whether the rectangles cover an area completely."""
    # Look first for one rectangle that overlaps and holds the whole area,
    # which is the common case, without cutting. Such a rectangle holds
    # and overlaps every piece that cutting by the others would leave.
    x1, y1, x2, y2 = area
    for shape in shapes:
        if (shape.x1 <= x1 and shape.x2 >= x2 and shape.y1 <= y1 and shape.y2 >= y2
                and shape.x2 > x1 and shape.x1 < x2 and shape.y2 > y1 and shape.y1 < y2):
            return True
    return cut_away(area, shapes)


def cut_away(area, shapes):
    """Tell whether rectangles cover an area, cutting it by each in turn."""
    rest = [area]
    for shape in shapes:
        pieces = []
        for x1, y1, x2, y2 in rest:
            if shape.x2 <= x1 or shape.x1 >= x2 or shape.y2 <= y1 or shape.y1 >= y2:
                pieces.append((x1, y1, x2, y2))
                continue
            if shape.x1 > x1:
                pieces.append((x1, y1, shape.x1, y2))
            if shape.x2 < x2:
                pieces.append((shape.x2, y1, x2, y2))
            low, high = max(x1, shape.x1), min(x2, shape.x2)
            if shape.y1 > y1:
                pieces.append((low, y1, high, shape.y1))
            if shape.y2 < y2:
                pieces.append((low, shape.y2, high, y2))
        rest = pieces
        if not rest:
            return True
    return not rest


