"""Grid maze router for one cell"""

import heapq
from dataclasses import dataclass, field

from .geometry import Rules, Shape, centred, distance, nm

# routing layers, lowest first
POLY, METAL1, METAL2 = 0, 1, 2
LAYER_NAMES = {POLY: "poly", METAL1: "metal1", METAL2: "metal2"}

# cost per nanometre on each layer, and per via
LAYER_COST = {POLY: 3, METAL1: 1, METAL2: 6}
POLY_CONTACT_COST = 400
VIA1_COST = 3000

# Via1 landings tried at a pin node: flat and upright, each centred, up and down
ACCESS_VARIANTS = 6

# border that Magic's GDS output keeps inside a painted via1 area
MAGIC_VIA1_BORDER = 0.005

# Metal1 along the gate contact line costs more, so that the line stays free
# for the gate contacts that can go nowhere else
GATE_LANE_FACTOR = 4

# whole rip-up passes of one negotiation at most, and on Metal1 alone first
ITERATIONS = 70
METAL1_ITERATIONS = 4

# side of a square of the shape index, and the reach of a lookup beyond a
# shape, over the widest spacing that the router keeps
BIN_WIDTH = 500
NEAR_MARGIN = 400

# steps behind a path's head that each new step is checked against
CONTEXT_STEPS = 12

# arrivals at one target node that a search tries before giving it up
TARGET_ARRIVALS = 6

# Negotiations tried in turn with Metal2: the cost of crossing another
# net's route, its growth per pass, the cost added to a node each time a
# route clashes on it, and the passes. The first settles fast where the
# nets leave room; the second, slower one settled exvalo_xor2_1, which the
# first left with nets clashing. The first serves the Metal1 passes too.
NEGOTIATIONS = [(1000, 1.5, 2000, 40), (3000, 1.3, 6000, 70)]


class RouteError(Exception):
    """Nets that the router could not finish, named."""

    def __init__(self, nets, detail=""):
        self.nets = sorted(nets)
        self.detail = detail
        super().__init__(f"unrouted nets: {', '.join(self.nets)}" + (f" ({detail})" if detail else ""))

    def __reduce__(self):
        # rebuild from the nets and detail, so that the error crosses a process pool whole
        return (RouteError, (self.nets, self.detail))


@dataclass
class Terminal:
    """Shapes of one net that are already joined, and the nodes that reach them."""
    net: str
    shapes: list
    nodes: set = field(default_factory=set)


@dataclass
class Routed:
    """The router's result: every added shape with its net."""
    shapes: list
    access: dict
    order: list


class Grid:
    """Lanes, node and edge shapes, and the kit's spacing."""

    def __init__(self, template, width, x_lanes, allow_metal2=True, allow_poly=True):
        r = template["rules"]
        self.rules = Rules(r)
        self.width = nm(width)
        self.tracks = set()
        x = template["metal2"]["x_offset"]
        while x < width:
            self.tracks.add(nm(x))
            x += template["metal2"]["x_pitch"]
        fine = nm(template["lanes"]["x_step"])
        self.xs = sorted(set(nm(x) for x in x_lanes) | self.tracks | set(range(fine, nm(width), fine)))
        # A lane beside each rail takes a Via1 whose Metal1 meets the rail
        # and whose Metal2 stays inside the cell, so that a supply contact in
        # the other band can reach its rail through Metal2.
        self.height = nm(template["row"]["height"])
        rail_lane = nm((r["V1_a"] + 2 * r["Mn_c1"]) / 2 + r["Mn_b"] / 2)
        self.ys = [rail_lane] + [nm(y) for y in template["lanes"]["y"]] + [self.height - rail_lane]
        self.gate_y = nm(template["gate_contact"]["y"])
        self.gap_index = self.ys.index(self.gate_y)
        self.allow_metal2 = allow_metal2
        self.history = {}
        self.present = 0

        self.allow_poly = allow_poly
        self.size = {
            POLY: r["Gat_a"],
            METAL1: r["M1_a"],
            METAL2: r["Mn_a"],
        }
        self.poly_pad = r["Cnt_a"] + 2 * r["Cnt_d"]
        self.contact = r["Cnt_a"]
        self.metal1_endcap = r["M1_c1"]
        # Magic cuts Via1 squares with a 0.005 um border, so the painted
        # via1 area is one cut plus that border on each side
        self.via = r["V1_a"] + 2 * MAGIC_VIA1_BORDER
        self.via_metal1 = (r["V1_a"] + 2 * r["V1_c1"], r["V1_a"] + 2 * r["V1_c"])
        self.via_metal2 = (r["V1_a"] + 2 * r["Mn_c"], r["V1_a"] + 2 * r["Mn_c1"])
        self.margin = {"poly": nm(template["edge"]["poly"]), "metal1": nm(template["edge"]["metal1"]),
                       "metal2": nm(r["Mn_b"] / 2)}

        # cache shapes and steps
        self.node_cache = {}
        self.edge_cache = {}
        self.step_cache = {}
        self.centre_cache = {}

    def point(self, node):
        """Return the um coordinates of a node."""
        layer, xi, yi = node
        return self.xs[xi] / 1000, self.ys[yi] / 1000

    def centre(self, node):
        """Return the nanometre coordinates of a node."""
        centre = self.centre_cache.get(node)
        if centre is None:
            centre = self.centre_cache[node] = tuple(nm(value) for value in self.point(node))
        return centre

    def node_shapes(self, node, net):
        """Return the shapes that a node adds."""
        return list(self.node_piece(node, net))

    def node_piece(self, node, net):
        """Return the shapes that a node adds, as a shared tuple that callers must not change."""
        key = (node, net)
        piece = self.node_cache.get(key)
        if piece is None:
            layer, xi, yi = node
            x, y = self.point(node)
            size = self.size[layer]
            piece = self.node_cache[key] = (centred(LAYER_NAMES[layer], x, y, size, size, net),)
        return piece

    def edge_shapes(self, a, b, net):
        """Return the shapes that an edge between two nodes adds."""
        return list(self.edge_piece(a, b, net))

    def edge_piece(self, a, b, net):
        """Return the shapes that an edge adds, as a shared tuple that callers must not change."""
        key = (a, b, net)
        piece = self.edge_cache.get(key)
        if piece is None:
            piece = self.edge_cache[key] = tuple(self.new_edge_shapes(a, b, net))
        return piece

    def new_edge_shapes(self, a, b, net):
        """Draw the shapes of an edge between two nodes."""
        if a[0] != b[0]:
            low, high = sorted((a, b))
            return self.via_shapes(low, high, net)
        layer = a[0]
        (xa, ya), (xb, yb) = self.point(a), self.point(b)
        half = self.size[layer] / 2
        if ya == yb:
            return [Shape(LAYER_NAMES[layer], nm(min(xa, xb) - half), nm(ya - half),
                          nm(max(xa, xb) + half), nm(ya + half), net)]
        return [Shape(LAYER_NAMES[layer], nm(xa - half), nm(min(ya, yb) - half),
                      nm(xa + half), nm(max(ya, yb) + half), net)]

    def via_shapes(self, low, high, net):
        """Return the shapes of a poly contact or a Via1 at a node."""
        x, y = self.point(low)
        if low[0] == POLY:
            return [centred("poly", x, y, self.poly_pad, self.poly_pad, net),
                    centred("polycont", x, y, self.contact, self.contact, net),
                    centred("metal1", x, y, self.contact + 2 * self.metal1_endcap, self.contact, net)]
        return [centred("metal1", x, y, self.via_metal1[0], self.via_metal1[1], net),
                centred("via1", x, y, self.via, self.via, net),
                centred("metal2", x, y, self.via_metal2[0], self.via_metal2[1], net)]

    def access_shapes(self, node, net, variant=0):
        """Return a Via1 landing that a block router would need at a pin node.

        The variants are flat or upright, centred on the node or moved up or
        down so that one edge meets the edge of a minimum-width wire or
        strap through the node, which keeps a landing on a strap beside the
        rails clear of them.
        """
        upright, move = divmod(variant, 3)
        x, y = self.point(node)
        width, height = self.via_metal1[::-1] if upright else self.via_metal1
        y += (0, 1, -1)[move] * (height - self.size[METAL1]) / 2
        return [centred("metal1", x, y, width, height, net)]

    def neighbours(self, node):
        """List the nodes one step away, in a fixed order."""
        layer, xi, yi = node
        result = []
        if layer != POLY or yi == self.gap_index:
            for dx in (-1, 1):
                if 0 <= xi + dx < len(self.xs):
                    result.append((layer, xi + dx, yi))
        if layer != POLY:
            for dy in (-1, 1):
                if 0 <= yi + dy < len(self.ys):
                    result.append((layer, xi, yi + dy))
        if layer == POLY:
            result.append((METAL1, xi, yi))
        if layer == METAL1:
            if self.allow_poly:
                result.append((POLY, xi, yi))
            if self.allow_metal2:
                result.append((METAL2, xi, yi))
        if layer == METAL2:
            result.append((METAL1, xi, yi))
        return result

    def steps(self, node):
        """List each node one step away with the step's cost and whether its shapes stay inside.

        The list is in the order of neighbours. The shapes are drawn without
        a net, because the margins do not depend on it.
        """
        steps = self.step_cache.get(node)
        if steps is None:
            steps = []
            for following in self.neighbours(node):
                shapes = self.edge_piece(node, following, "") + self.node_piece(following, "")
                steps.append((following, self.step_cost(node, following), all(self.inside(s) for s in shapes)))
            self.step_cache[node] = steps = tuple(steps)
        return steps

    def step_cost(self, a, b):
        """Return the cost of one step."""
        if a[0] != b[0]:
            return POLY_CONTACT_COST if POLY in (a[0], b[0]) else VIA1_COST
        (xa, ya), (xb, yb) = self.point(a), self.point(b)
        cost = LAYER_COST[a[0]] * nm(abs(xa - xb) + abs(ya - yb))
        if a[0] == METAL1 and a[2] == b[2] == self.gap_index:
            cost *= GATE_LANE_FACTOR
        return cost

    def inside(self, shape):
        """Tell whether a shape keeps its margin from the cell's side edges, and Metal2 from all four."""
        margin = self.margin.get(shape.layer)
        if margin is None:
            return True
        if shape.layer == "metal2" and (shape.y1 < margin or shape.y2 > self.height - margin):
            return False
        return shape.x1 >= margin and shape.x2 <= self.width - margin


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
        self.crossed = {}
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
        if self.crossed or self.verdicts:
            self.crossed.clear()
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

    def crossed_nets(self, rules, layer, probe):
        """Return the nets whose shapes here break spacing with a probe on a check layer.

        The probe's own net counts as another, which the caller takes out.
        Shapes of two nets conflict alike whatever the nets, so the kept
        answer serves every probe net.
        """
        key = (layer, probe.x1, probe.y1, probe.x2, probe.y2)
        nets = self.crossed.get(key)
        if nets is None:
            stranger = Shape(probe.layer, probe.x1, probe.y1, probe.x2, probe.y2, None)
            found = set()
            for other in self.gather(layer, probe, rules.reach[layer]):
                if other.net not in found and rules.conflict(stranger, other, same_layer=True):
                    found.add(other.net)
            nets = self.crossed[key] = frozenset(found)
        return nets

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


class SoftRoutes:
    """Other nets' routes, which a path may cross at a cost, one Bins to each.

    A route keeps its Bins, and so the Bins' answers, from the pass that
    routed it to the next, and every net searched in between shares them.
    The nets that a rectangle crosses over all the routes are kept too.
    The groups must not change once made.
    """

    def __init__(self, groups=()):
        self.groups = [bins for bins in groups if bins]
        self.crossed = {}

    def __bool__(self):
        return bool(self.groups)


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
        self.soft = SoftRoutes()

        # Shapes that stay through a whole negotiation come in placed, which
        # the occupancies of every net share and must not change, so that
        # its kept answers serve every net and pass. Shapes added here go
        # to the index.
        self.placed = Bins() if placed is None else placed
        self.index = Bins()

    def add_soft(self, shapes):
        """Add other nets' routes, which a path may cross at a cost."""
        self.soft = SoftRoutes(self.soft.groups + [bins_of(shapes)])

    def soft_conflicts(self, shapes):
        """Count the other nets whose routed shapes the new shapes break spacing with."""
        nets = set()
        for shape in shapes:
            layer = CHECK_LAYERS.get(shape.layer, shape.layer)
            if layer not in self.rules.space:
                continue

            # ask each route's kept answers
            key = (layer, shape.x1, shape.y1, shape.x2, shape.y2)
            crossed = self.soft.crossed.get(key)
            if crossed is None:
                probe = probe_shape(shape, layer)
                crossed = set()
                for bins in self.soft.groups:
                    found = bins.crossed.get(key)
                    crossed.update(bins.crossed_nets(self.rules, layer, probe) if found is None else found)
                crossed = self.soft.crossed[key] = frozenset(crossed)
            if crossed:
                nets.update(crossed - {shape.net} if shape.net in crossed else crossed)
        return len(nets)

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

    def clear(self, shapes, own=(), ignore=()):
        """Tell whether new shapes keep spacing from everything placed.

        The new shapes are one connected piece and own holds the path that
        joins it to its net. A shape of the same net that does not touch the
        new shape must keep full spacing unless the gap between the two is
        filled with metal of the net, so that no notch is left. Shapes in
        ignore are not held to that, because the path is still on its way to
        them; the whole path is checked again when it arrives.
        """
        # Judge every shape against placed and added shapes first, from
        # kept answers, because that is quick and fails most steps that fail.
        rules = self.rules
        judged = []
        for shape in shapes:
            layer = CHECK_LAYERS.get(shape.layer, shape.layer)
            if layer not in rules.space:
                if shape.layer in DIFFUSION_CHECKED and not self.clear_of_diffusion(shape):
                    return False
                continue
            probe = probe_shape(shape, layer)
            key = (shape.layer, shape.x1, shape.y1, shape.x2, shape.y2, shape.net)
            placed = self.placed.verdicts.get(key, False)
            if placed is False:
                placed = self.placed.verdict(rules, shape, layer, probe, key)
            if placed is None:
                return False
            notches, fill = placed
            if self.index:
                added = self.index.verdicts.get(key, False)
                if added is False:
                    added = self.index.verdict(rules, shape, layer, probe, key)
                if added is None:
                    return False
                notches, fill = notches + added[0], fill + added[1]

            # keep long horizontal Metal1 away from the wide rails (M1.e)
            if layer == "metal1" and shape.width > shape.height:
                for rail in self.rails:
                    if rail.net != shape.net and distance(rail, shape) < rules.wide["metal1"][2] - 1e-6:
                        return False
            judged.append((shape, layer, probe, notches, fill))

        if judged and not isinstance(own, Trail):
            own = Trail(own)
        for shape, layer, probe, notches, fill in judged:
            # fill each notch with the net's metal
            filling = None
            for other, area in notches:
                if other in ignore:
                    continue
                if filling is None:
                    filling = self.filling(shape, layer, shapes, own, fill)
                if not covered(area, filling):
                    return False

            # Check own shapes within reach alike. The bounds test is the
            # one in Bins.gather and the touch test is Shape.touches, both
            # written out because this loop runs too often to afford the
            # calls. A test that would fail the shape asks last whether the
            # other shape is exempt, being one of the new shapes or in
            # ignore, because those lookups cost more and seldom hold on
            # the path.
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
                if not covered(gap(probe, other), filling) and other not in ignore and other not in shapes:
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
    """Shapes of the path behind a new piece, with those of each check layer and net sorted out once.

    A trail made from its parent node's trail holds that trail as origin,
    the count of its own new shapes in front and the origin's shapes that
    it dropped at the back, and sorts out its shapes from the origin's.
    The lists sorted out are kept, so a trail must not change once made.
    """

    def __init__(self, shapes=(), origin=None, fresh=0, dropped=()):
        super().__init__(shapes)
        self.layers = {}
        self.nets = {}
        self.origin = origin
        self.fresh = fresh
        self.dropped = dropped

        # shapes in each step behind the first shape, newest first
        self.units = ()

    def on_layer(self, layer):
        """Return the shapes on a check layer, in order."""
        found = self.layers.get(layer)
        if found is None:
            origin = self.origin
            if origin is not None and layer in origin.layers:
                # take the new shapes, then the origin's less those dropped
                base = origin.layers[layer]
                drop = sum(1 for shape in self.dropped if CHECK_LAYERS.get(shape.layer, shape.layer) == layer)
                found = tuple(shape for shape in self[:self.fresh]
                              if CHECK_LAYERS.get(shape.layer, shape.layer) == layer)
                found += base[:len(base) - drop]
            else:
                found = tuple(shape for shape in self if CHECK_LAYERS.get(shape.layer, shape.layer) == layer)
            self.layers[layer] = found
        return found

    def of_net(self, layer, net):
        """Return the shapes of a net on a check layer, in order."""
        key = (layer, net)
        found = self.nets.get(key)
        if found is None:
            origin = self.origin
            if origin is not None and key in origin.nets:
                # take the new shapes, then the origin's less those dropped
                base = origin.nets[key]
                drop = sum(1 for shape in self.dropped
                           if shape.net == net and CHECK_LAYERS.get(shape.layer, shape.layer) == layer)
                found = tuple(shape for shape in self[:self.fresh]
                              if shape.net == net and CHECK_LAYERS.get(shape.layer, shape.layer) == layer)
                found += base[:len(base) - drop]
            else:
                found = tuple(shape for shape in self.on_layer(layer) if shape.net == net)
            self.nets[key] = found
        return found


def probe_shape(shape, layer):
    """Return a shape on its check layer, the shape itself when the names agree."""
    if shape.layer == layer:
        return shape
    return Shape(layer, shape.x1, shape.y1, shape.x2, shape.y2, shape.net)


def free_of_notches(occupancy, shapes):
    """Tell whether a whole path keeps spacing from itself, or fills each gap."""
    for index, shape in enumerate(shapes):
        if not occupancy.clear([shape], shapes[:index] + shapes[index + 1:]):
            return False
    return True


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


def route(template, width, x_lanes, fixed, terminals, pins, order=None, allow_metal2=True,
          iterations=ITERATIONS, allow_poly=True):
    """Route every net between its terminals, and give each pin a Via1 landing.

    fixed holds every shape already drawn, terminals the joined groups of each
    net and pins the nets that need a landing on a Metal2 track. The nets
    are routed on Metal1 alone first and then with Metal2, in each
    negotiation in turn, each with a fixed number of passes, so the result
    is deterministic. iterations caps the passes of every stage.
    """
    nets = sorted({t.net for t in terminals} | set(pins))
    count = {net: sum(1 for t in terminals if t.net == net) for net in nets}
    order = list(order or sorted(nets, key=lambda n: (n in ("VDD", "VSS"), -count[n], n)))

    # try Metal1 alone first, so that Metal2 stays out where Metal1 can finish
    stages = [(False, NEGOTIATIONS[0], METAL1_ITERATIONS if allow_metal2 else iterations)]
    if allow_metal2:
        stages += [(True, negotiation, negotiation[3]) for negotiation in NEGOTIATIONS]
    failed, done = [], []
    for metal2, negotiation, passes in stages:
        grid = Grid(template, width, x_lanes, metal2, allow_poly)
        passes = min(passes, iterations)
        try:
            return route_passes(grid, fixed, terminals, pins, order, passes, negotiation)
        except RouteError as error:
            failed = error.nets
            done.append(f"{passes} with Metal2" if metal2 else f"{passes} passes on Metal1")
    raise RouteError(failed, "after " + ", ".join(done))


def route_passes(grid, fixed, terminals, pins, order, iterations, negotiation=None):
    """Route every net in order until all finish apart or the passes run out.

    A negotiated rip-up and reroute: each pass routes every net again, with
    the other nets' routes allowed at a present cost that grows from pass to
    pass. Nodes where two nets still clash after a pass get a history cost,
    so that the nets leave them next pass. A net that finds no path at all
    moves to the front.
    """
    present, growth, history, _ = negotiation or NEGOTIATIONS[0]
    rails = [s for s in fixed if s.layer == "metal1" and s.net in ("VDD", "VSS") and s.width >= grid.width]
    placed = bins_of(fixed)
    for terminal in terminals:
        terminal.nodes = terminal_nodes(grid, terminal)
    grid.history = {}
    routes = {}
    crossing = {}
    kept = {}
    failed = []
    for iteration in range(iterations):
        grid.present = present * growth ** iteration
        failed = []
        for net in order:
            routes.pop(net, None)
            crossing.pop(net, None)
            occupancy = Occupancy(grid.rules, rails, placed)
            occupancy.soft = SoftRoutes(crossing.values())
            result = route_net(grid, occupancy, net, [t for t in terminals if t.net == net], net in pins)
            if result is None:
                failed.append(net)
                continue
            routes[net] = result

            # reuse an unchanged route's Bins
            shapes = tuple(result[0])
            if net not in kept or kept[net][0] != shapes:
                kept[net] = (shapes, bins_of(shapes))
            crossing[net] = kept[net][1]

        # find the clashes left between nets
        clashing = clashes(grid.rules, routes, crossing)
        print(f"exvalo route: pass {iteration + 1}{' with Metal2' if grid.allow_metal2 else ''}: "
              f"{len(failed)} nets without a path, {len({net for net, _ in clashing})} nets clashing",
              flush=True)
        if not failed and not clashing:
            added = [shape for net in order for shape in routes[net][0]]
            access = {net: routes[net][1] for net in order if routes[net][1] is not None}
            return Routed(added, access, order)
        for net, shape in clashing:
            for node in routes[net][2]:
                if node_inside(grid, node, shape):
                    grid.history[node] = grid.history.get(node, 0) + history
        order = failed + [n for n in order if n not in failed]
    raise RouteError(failed or sorted({net for net, _ in clashes(grid.rules, routes, crossing)}))


def clashes(rules, routes, crossing=None):
    """List each routed shape, with its net, that breaks spacing with another net's route.

    crossing may hold each route's shapes in a Bins already.
    """
    if crossing is None:
        crossing = {net: bins_of(route[0]) for net, route in routes.items()}
    checker = Occupancy(rules, [])
    found = []
    for net, (shapes, _, _) in sorted(routes.items()):
        checker.soft = SoftRoutes(crossing[other] for other in routes if other != net)
        for shape in shapes:
            if checker.soft_conflicts([shape]):
                found.append((net, shape))
    return found


def node_inside(grid, node, shape):
    """Tell whether a node's centre lies on a shape."""
    x, y = grid.centre(node)
    return shape.x1 <= x <= shape.x2 and shape.y1 <= y <= shape.y2


def terminal_nodes(grid, terminal):
    """Return the grid nodes that lie on a terminal's shapes."""
    nodes = set()
    for shape in terminal.shapes:
        layer = {"poly": POLY, "metal1": METAL1, "metal2": METAL2}.get(shape.layer)
        if layer is None:
            continue
        for xi, x in enumerate(grid.xs):
            if not shape.x1 <= x <= shape.x2:
                continue
            for yi, y in enumerate(grid.ys):
                if layer == POLY and yi != grid.gap_index:
                    continue
                if shape.y1 <= y <= shape.y2:
                    nodes.add((layer, xi, yi))
    return nodes


def route_net(grid, occupancy, net, groups, needs_pin):
    """Join the terminal groups of one net, then add a pin landing if needed.

    Returns the added shapes, the landing and the nodes used, or None. The
    occupancy is left as it was; the caller adds the shapes.
    """
    if not groups:
        return None
    tree = set(groups[0].nodes)
    pending = list(groups[1:])
    added = []
    try:
        # join the groups one by one, nearest first
        while pending:
            targets = {}
            for index, group in enumerate(pending):
                for node in group.nodes:
                    targets.setdefault(node, index)
            # Search first with the groups ahead exempt from notch spacing,
            # then held to it, because a step's legality depends on the path
            # behind it and either may miss a path that the other finds.
            ahead = {shape for group in pending for shape in group.shapes}
            path = None
            for exempt in (ahead, ()):
                path = search(grid, occupancy, net, tree, targets, ahead=exempt)
                if path is None and occupancy.soft:
                    path = search_through(grid, occupancy, net, tree, targets, exempt)
                if path is not None:
                    break
            if path is None:
                return None
            nodes, shapes = path
            group = pending.pop(targets[nodes[-1]])
            tree |= set(nodes) | group.nodes
            added += shapes
            occupancy.add(shapes)

        # land a Via1 on a Metal2 track
        # A landing that crosses no other net's route comes first, found on
        # the tree or by a path to a track; a crossing one only after both.
        landing = None
        if needs_pin:
            landing = pin_landing(grid, occupancy, net, tree, strict=True)
            if landing is None:
                path = search(grid, occupancy, net, tree, None, pin=True)
                if path is None and occupancy.soft:
                    landing = pin_landing(grid, occupancy, net, tree)
                    if landing is None:
                        path = search(grid, occupancy, net, tree, None, pin=True, strict=False)
                if landing is None:
                    if path is None:
                        return None
                    nodes, shapes = path
                    added += shapes
                    occupancy.add(shapes)
                    tree |= set(nodes)
                    landing = pin_landing(grid, occupancy, net, tree)
            if landing is None:
                return None
            added += landing
            occupancy.add(landing)
        return added, (landing[0] if landing else None), tree
    finally:
        occupancy.remove(added)


def search_through(grid, occupancy, net, tree, targets, ahead):
    """Search again with the other nets' routes left out.

    A step's legality depends on the path behind it, so a search that the
    crossing costs steer onto another path can miss a legal one. The path
    found here may clash, which the next pass settles.
    """
    soft, occupancy.soft = occupancy.soft, SoftRoutes()
    try:
        return search(grid, occupancy, net, tree, targets, ahead=ahead)
    finally:
        occupancy.soft = soft


def pin_landing(grid, occupancy, net, tree, strict=False):
    """Return a Via1 landing on a Metal1 node of the tree that sits on a track.

    With strict set, only a landing that crosses no other net's route counts;
    without it, the one that crosses the fewest.
    """
    best = None
    for node in sorted(tree, key=lambda n: (n[0] != METAL1, n[2], n[1])):
        layer, xi, yi = node
        if layer != METAL1 or grid.xs[xi] not in grid.tracks:
            continue
        for variant in range(ACCESS_VARIANTS):
            shapes = grid.access_shapes(node, net, variant)
            if not (all(grid.inside(s) for s in shapes) and occupancy.clear(shapes, grid.node_shapes(node, net))):
                continue
            crossed = occupancy.soft_conflicts(shapes) if occupancy.soft else 0
            if crossed == 0:
                return shapes
            if not strict and (best is None or crossed < best[0]):
                best = (crossed, shapes)
    return best[1] if best else None


def search(grid, occupancy, net, tree, targets, pin=False, ahead=(), strict=True):
    """Find the cheapest legal path from the tree to a target node.

    With pin set, a target is any Metal1 node on a track that can hold a
    Via1 landing. ahead holds the shapes of the groups still to be joined;
    steps need not keep notch spacing to them, and each arrival is checked
    whole instead.
    """
    counter = 0
    heap = []
    best = {}
    for node in sorted(tree):
        best[node] = 0
        heap.append((0, counter, node, None))
        counter += 1
    heapq.heapify(heap)
    parent = {}
    arrivals = {}
    trails = {}
    history = grid.history
    infinity = float("inf")
    while heap:
        cost, _, node, previous = heapq.heappop(heap)
        arriving = targets is not None and node in targets and node not in tree
        if cost > best.get(node, infinity) and not arriving:
            continue

        # Take the path's last steps once for all the node's neighbours. No
        # step from here changes the parents behind the node, because they
        # all cost less than the node itself.
        context = None
        reached = False
        if pin:
            layer, xi, yi = node
            if layer == METAL1 and grid.xs[xi] in grid.tracks and node not in tree:
                context = step_context(grid, node, net, parent, trails)
                reached = any(all(grid.inside(s) for s in shapes) and occupancy.clear(shapes, context)
                              and not (strict and occupancy.soft and occupancy.soft_conflicts(shapes))
                              for shapes in (grid.access_shapes(node, net, variant)
                                             for variant in range(ACCESS_VARIANTS)))
        elif arriving:
            reached = True
        if reached:
            nodes = [node]
            if arriving and previous is not None:
                nodes.append(previous)
            while nodes[-1] in parent:
                nodes.append(parent[nodes[-1]])
            nodes.reverse()
            shapes = []
            for a, b in zip(nodes, nodes[1:]):
                shapes += grid.edge_piece(a, b, net)
            for a in nodes:
                if a not in tree:
                    shapes += grid.node_piece(a, net)
            if occupancy.clear(shapes) and free_of_notches(occupancy, shapes):
                return nodes, shapes
            if arriving:
                continue
        for following, step, inside in grid.steps(node):
            if following in tree:
                continue
            new_cost = cost + step + history.get(following, 0)
            target = targets is not None and following in targets
            if new_cost >= best.get(following, infinity) and not target:
                continue
            if not inside:
                continue
            shapes = grid.edge_piece(node, following, net) + grid.node_piece(following, net)
            if context is None:
                context = step_context(grid, node, net, parent, trails)
            if not occupancy.clear(shapes, context, ahead):
                continue
            if occupancy.soft:
                new_cost += grid.present * occupancy.soft_conflicts(shapes)

            # A target may be reached from several sides, because the whole
            # path is checked only on arrival and one side may leave a notch.
            if target:
                arrivals[following] = arrivals.get(following, 0) + 1
                if arrivals[following] > TARGET_ARRIVALS:
                    continue
                best[following] = min(new_cost, best.get(following, infinity))
                heapq.heappush(heap, (new_cost, counter, following, node))
                counter += 1
                continue
            if new_cost >= best.get(following, infinity):
                continue
            best[following] = new_cost
            parent[following] = node
            heapq.heappush(heap, (new_cost, counter, following, node))
            counter += 1
    return None


def step_context(grid, node, net, parent, trails=None):
    """Return the shapes of the last steps of the path to a node, which a step may touch.

    Only the last few steps are returned, because a notch with an earlier
    part of the path is caught when the whole path arrives. trails may
    hold the trails already made in this search by node, and gets this
    one. A node's trail then comes from its parent's, whose path no
    longer changes once the parent has been expanded.
    """
    previous = parent.get(node)
    if trails is not None and previous in trails:
        # extend the parent's trail
        behind = trails[previous]
        edge = grid.edge_piece(previous, node, net)
        units = (len(edge) + 1,) + behind.units
        kept = len(behind)
        if len(units) > CONTEXT_STEPS:
            kept -= units[-1]
            units = units[:-1]
        fresh = [*grid.node_piece(node, net), *edge]
        trail = Trail(fresh + behind[:kept], behind, len(fresh), behind[kept:])
        trail.units = units
    else:
        # walk back from the node
        shapes = list(grid.node_piece(node, net))
        units = []
        later = node
        for _ in range(CONTEXT_STEPS):
            previous = parent.get(later)
            if previous is None:
                break
            edge = grid.edge_piece(previous, later, net)
            shapes += edge
            shapes += grid.node_piece(previous, net)
            units.append(len(edge) + 1)
            later = previous
        trail = Trail(shapes)
        trail.units = tuple(units)
    if trails is not None:
        trails[node] = trail
    return trail
