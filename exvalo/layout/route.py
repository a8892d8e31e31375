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

# border that Magic's GDS output keeps inside a painted via1 area
MAGIC_VIA1_BORDER = 0.005

# cost added to a node each time a failed net needs it
HISTORY_COST = 2000

# whole rip-up passes on Metal1 alone, then with Metal2
ITERATIONS = 40


class RouteError(Exception):
    """Nets that the router could not finish, named."""

    def __init__(self, nets, detail=""):
        self.nets = sorted(nets)
        super().__init__(f"unrouted nets: {', '.join(self.nets)}" + (f" ({detail})" if detail else ""))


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

    def __init__(self, template, width, x_lanes, allow_metal2=True):
        r = template["rules"]
        self.rules = Rules(r)
        self.width = nm(width)
        self.tracks = set()
        x = template["metal2"]["x_offset"]
        while x < width:
            self.tracks.add(nm(x))
            x += template["metal2"]["x_pitch"]
        self.xs = sorted(set(nm(x) for x in x_lanes) | self.tracks)
        self.ys = [nm(y) for y in template["lanes"]["y"]]
        self.gate_y = nm(template["gate_contact"]["y"])
        self.gap_index = self.ys.index(self.gate_y)
        self.allow_metal2 = allow_metal2
        self.history = {}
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

    def point(self, node):
        """Return the um coordinates of a node."""
        layer, xi, yi = node
        return self.xs[xi] / 1000, self.ys[yi] / 1000

    def node_shapes(self, node, net):
        """Return the shapes that a node adds."""
        layer, xi, yi = node
        x, y = self.point(node)
        size = self.size[layer]
        return [centred(LAYER_NAMES[layer], x, y, size, size, net)]

    def edge_shapes(self, a, b, net):
        """Return the shapes that an edge between two nodes adds."""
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

    def access_shapes(self, node, net):
        """Return the Via1 landing that a block router would need at a pin node."""
        x, y = self.point(node)
        return [centred("metal1", x, y, self.via_metal1[0], self.via_metal1[1], net)]

    def neighbours(self, node):
        """List the nodes one step away, in a fixed order."""
        layer, xi, yi = node
        result = []
        if layer == POLY:
            for dx in (-1, 1):
                if 0 <= xi + dx < len(self.xs):
                    result.append((POLY, xi + dx, yi))
            result.append((METAL1, xi, yi))
            return result
        for dx in (-1, 1):
            if 0 <= xi + dx < len(self.xs):
                result.append((layer, xi + dx, yi))
        for dy in (-1, 1):
            if 0 <= yi + dy < len(self.ys):
                result.append((layer, xi, yi + dy))
        if layer == METAL1:
            if yi == self.gap_index:
                result.append((POLY, xi, yi))
            if self.allow_metal2:
                result.append((METAL2, xi, yi))
        if layer == METAL2:
            result.append((METAL1, xi, yi))
        return result

    def step_cost(self, a, b):
        """Return the cost of one step."""
        if a[0] != b[0]:
            return POLY_CONTACT_COST if POLY in (a[0], b[0]) else VIA1_COST
        (xa, ya), (xb, yb) = self.point(a), self.point(b)
        return LAYER_COST[a[0]] * nm(abs(xa - xb) + abs(ya - yb))

    def inside(self, shape):
        """Tell whether a shape keeps its margin from the cell's side edges."""
        margin = self.margin.get(shape.layer)
        if margin is None:
            return True
        return shape.x1 >= margin and shape.x2 <= self.width - margin


class Occupancy:
    """Shapes placed so far, by layer, for spacing checks."""

    def __init__(self, rules, rails):
        self.rules = rules
        self.layers = {}
        self.rails = rails

    def add(self, shapes):
        for shape in shapes:
            self.layers.setdefault(self.check_layer(shape.layer), []).append(shape)

    @staticmethod
    def check_layer(layer):
        return {"polycont": "contact"}.get(layer, layer)

    def clear(self, shapes, own=(), ignore=()):
        """Tell whether new shapes keep spacing from everything placed.

        The new shapes are one connected piece and own holds the path that
        joins it to its net. A shape of the same net that does not touch the
        new shape must keep full spacing unless the gap between the two is
        filled with metal of the net, so that no notch is left. Shapes in
        ignore are not held to that, because the path is still on its way to
        them; the whole path is checked again when it arrives.
        """
        for shape in shapes:
            layer = self.check_layer(shape.layer)
            if layer not in self.rules.space:
                continue
            probe = Shape(layer, shape.x1, shape.y1, shape.x2, shape.y2, shape.net)
            for other in self.layers.get(layer, ()):
                if other.net != shape.net:
                    if self.rules.conflict(probe, other):
                        return False
                    continue
                if other.touches(probe) or distance(other, probe) >= self.rules.required(probe, other) - 1e-6:
                    continue
                if other in ignore:
                    continue
                filling = [j for j in list(shapes) + list(own) + self.layers.get(layer, [])
                           if j.net == shape.net and self.check_layer(j.layer) == layer]
                if not covered(gap(probe, other), filling):
                    return False

            # keep long horizontal Metal1 away from the wide rails (M1.e)
            if layer == "metal1" and shape.width > shape.height:
                for rail in self.rails:
                    if rail.net != shape.net and distance(rail, shape) < self.rules.wide["metal1"][2] - 1e-6:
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
          iterations=ITERATIONS):
    """Route every net between its terminals, and give each pin a Via1 landing.

    fixed holds every shape already drawn, terminals the joined groups of each
    net and pins the nets that need a landing on a Metal2 track. Nets are
    routed in a fixed order; when one fails, it moves to the front and every
    net is routed again, up to a fixed number of passes.
    """
    nets = sorted({t.net for t in terminals} | set(pins))
    count = {net: sum(1 for t in terminals if t.net == net) for net in nets}
    order = list(order or sorted(nets, key=lambda n: (n in ("VDD", "VSS"), -count[n], n)))

    # try Metal1 alone first, so that Metal2 stays out where Metal1 can finish
    failed = []
    for metal2 in ((False, True) if allow_metal2 else (False,)):
        grid = Grid(template, width, x_lanes, metal2)
        try:
            return route_passes(grid, fixed, terminals, pins, order, iterations)
        except RouteError as error:
            failed = error.nets
    raise RouteError(failed, f"after {iterations} passes on Metal1" +
                     (" and as many with Metal2" if allow_metal2 else ""))


def route_passes(grid, fixed, terminals, pins, order, iterations):
    """Route every net in order until all finish or the passes run out.

    A net that fails moves to the front, and the nodes that it would use
    with the other nets ripped up get a history cost, so that the other
    nets leave them next pass (a negotiated rip-up and reroute).
    """
    rails = [s for s in fixed if s.layer == "metal1" and s.net in ("VDD", "VSS") and s.width >= grid.width]
    for terminal in terminals:
        terminal.nodes = terminal_nodes(grid, terminal)
    grid.history = {}
    failed = []
    for _ in range(iterations):
        occupancy = Occupancy(grid.rules, rails)
        occupancy.add(fixed)
        added = []
        access = {}
        failed = []
        for net in order:
            groups = [t for t in terminals if t.net == net]
            result = route_net(grid, occupancy, net, groups, net in pins)
            if result is None:
                failed.append(net)
                continue
            shapes, landing, _ = result
            occupancy.add(shapes)
            added += shapes
            if landing is not None:
                access[net] = landing
        if not failed:
            return Routed(added, access, order)

        # mark what the failed nets need
        for net in failed:
            alone = Occupancy(grid.rules, rails)
            alone.add(fixed)
            result = route_net(grid, alone, net, [t for t in terminals if t.net == net], net in pins)
            if result is not None:
                for node in result[2]:
                    grid.history[node] = grid.history.get(node, 0) + HISTORY_COST
        order = failed + [n for n in order if n not in failed]
    raise RouteError(failed)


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
            ahead = {shape for group in pending for shape in group.shapes}
            path = search(grid, occupancy, net, tree, targets, ahead=ahead)
            if path is None:
                return None
            nodes, shapes = path
            group = pending.pop(targets[nodes[-1]])
            tree |= set(nodes) | group.nodes
            added += shapes
            occupancy.add(shapes)

        # land a Via1 on a Metal2 track
        landing = None
        if needs_pin:
            landing = pin_landing(grid, occupancy, net, tree)
            if landing is None:
                path = search(grid, occupancy, net, tree, None, pin=True)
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
        for shape in added:
            occupancy.layers[occupancy.check_layer(shape.layer)].remove(shape)


def pin_landing(grid, occupancy, net, tree):
    """Return a Via1 landing on a Metal1 node of the tree that sits on a track."""
    for node in sorted(tree, key=lambda n: (n[0] != METAL1, n[2], n[1])):
        layer, xi, yi = node
        if layer != METAL1 or grid.xs[xi] not in grid.tracks:
            continue
        shapes = grid.access_shapes(node, net)
        if all(grid.inside(s) for s in shapes) and occupancy.clear(shapes, grid.node_shapes(node, net)):
            return shapes
    return None


def search(grid, occupancy, net, tree, targets, pin=False, ahead=()):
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
    while heap:
        cost, _, node, _ = heapq.heappop(heap)
        if cost > best.get(node, float("inf")):
            continue
        reached = False
        if pin:
            layer, xi, yi = node
            if layer == METAL1 and grid.xs[xi] in grid.tracks and node not in tree:
                shapes = grid.access_shapes(node, net)
                reached = all(grid.inside(s) for s in shapes) and occupancy.clear(
                    shapes, step_context(grid, node, net, parent))
        elif targets is not None and node in targets and node not in tree:
            reached = True
        if reached:
            nodes = [node]
            while nodes[-1] in parent:
                nodes.append(parent[nodes[-1]])
            nodes.reverse()
            shapes = []
            for a, b in zip(nodes, nodes[1:]):
                shapes += grid.edge_shapes(a, b, net)
            for a in nodes:
                if a not in tree:
                    shapes += grid.node_shapes(a, net)
            if occupancy.clear(shapes):
                return nodes, shapes
        for following in grid.neighbours(node):
            if following in tree:
                continue
            new_cost = cost + grid.step_cost(node, following) + grid.history.get(following, 0)
            if new_cost >= best.get(following, float("inf")):
                continue
            shapes = grid.edge_shapes(node, following, net) + grid.node_shapes(following, net)
            if not all(grid.inside(s) for s in shapes):
                continue
            if not occupancy.clear(shapes, step_context(grid, node, net, parent), ahead):
                continue
            best[following] = new_cost
            parent[following] = node
            heapq.heappush(heap, (new_cost, counter, following, node))
            counter += 1
    return None


def step_context(grid, node, net, parent):
    """Return the shapes of the path from the tree to a node, which a step may touch."""
    shapes = grid.node_shapes(node, net)
    while node in parent:
        previous = parent[node]
        shapes += grid.edge_shapes(previous, node, net) + grid.node_shapes(previous, net)
        node = previous
    return shapes
