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

# column width of the shape index, and the reach of a lookup beyond a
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


def far_apart(a, b):
    """Tell whether two shapes lie farther apart than any spacing the router keeps."""
    return (a.x1 - b.x2 > NEAR_MARGIN or b.x1 - a.x2 > NEAR_MARGIN or
            a.y1 - b.y2 > NEAR_MARGIN or b.y1 - a.y2 > NEAR_MARGIN)


class Bins:
    """Shapes by layer and by 0.5 um column, for quick lookup of near shapes."""

    def __init__(self):
        self.cells = {}
        self.count = 0

    def __bool__(self):
        return self.count > 0

    def columns(self, low, high):
        return range(low // BIN_WIDTH, high // BIN_WIDTH + 1)

    def add(self, layer, shape):
        for column in self.columns(shape.x1, shape.x2):
            self.cells.setdefault((layer, column), []).append(shape)
        self.count += 1

    def remove(self, layer, shape):
        for column in self.columns(shape.x1, shape.x2):
            self.cells[(layer, column)].remove(shape)
        self.count -= 1

    def near(self, layer, shape):
        """Return the shapes of a layer within the search margin of a shape, each once, in a fixed order."""
        found = {}
        for column in self.columns(shape.x1 - NEAR_MARGIN, shape.x2 + NEAR_MARGIN):
            for other in self.cells.get((layer, column), ()):
                found.setdefault(id(other), other)
        return list(found.values())


class Occupancy:
    """Shapes placed so far, by layer, for spacing checks."""

    def __init__(self, rules, rails):
        self.rules = rules
        self.layers = {}
        self.index = Bins()
        self.rails = rails
        self.soft = Bins()

    def add_soft(self, shapes):
        """Add other nets' routes, which a path may cross at a cost."""
        for shape in shapes:
            self.soft.add(self.check_layer(shape.layer), shape)

    def soft_conflicts(self, shapes):
        """Count the other nets whose routed shapes the new shapes break spacing with."""
        nets = set()
        for shape in shapes:
            layer = self.check_layer(shape.layer)
            if layer not in self.rules.space:
                continue
            probe = Shape(layer, shape.x1, shape.y1, shape.x2, shape.y2, shape.net)
            for other in self.soft.near(layer, probe):
                if other.net != shape.net and other.net not in nets and not far_apart(other, probe) \
                        and self.rules.conflict(probe, other, same_layer=True):
                    nets.add(other.net)
        return len(nets)

    def add(self, shapes):
        for shape in shapes:
            layer = self.check_layer(shape.layer)
            self.layers.setdefault(layer, []).append(shape)
            self.index.add(layer, shape)

    def remove(self, shapes):
        for shape in shapes:
            layer = self.check_layer(shape.layer)
            self.layers[layer].remove(shape)
            self.index.remove(layer, shape)

    @staticmethod
    def check_layer(layer):
        return CHECK_LAYERS.get(layer, layer)

    def clear_of_diffusion(self, shape):
        """Tell whether a routed poly or poly contact shape keeps off the devices.

        Routed poly never crosses diffusion, which would make a transistor,
        and keeps Gat.d from it and Cnt.f from its contacts. A poly contact
        keeps Cnt.e from diffusion.
        """
        if shape.layer == "poly":
            space = self.rules.to_diffusion["poly"]
            for contact in self.index.near("contact", shape):
                if contact.layer != "polycont" and distance(contact, shape) < self.rules.poly_to_contact - 1e-6:
                    return False
        elif shape.layer == "polycont":
            space = self.rules.to_diffusion["contact"]
        else:
            return True
        for diffusion in self.index.near("diffusion", shape):
            if diffusion.touches(shape) or distance(diffusion, shape) < space - 1e-6:
                return False
        return True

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
            if not self.clear_of_diffusion(shape):
                return False
            layer = self.check_layer(shape.layer)
            if layer not in self.rules.space:
                continue
            probe = Shape(layer, shape.x1, shape.y1, shape.x2, shape.y2, shape.net)
            behind = [o for o in own if not far_apart(o, probe) and self.check_layer(o.layer) == layer
                      and o not in shapes]
            nearby = self.index.near(layer, probe)
            for other in nearby + behind:
                if far_apart(other, probe):
                    continue
                if other.net != shape.net:
                    if self.rules.conflict(probe, other, same_layer=True):
                        return False
                    continue
                if other.touches(probe) or distance(other, probe) >= self.rules.required(probe, other) - 1e-6:
                    continue
                if other in ignore:
                    continue
                filling = [j for j in list(shapes) + list(own) + nearby
                           if j.net == shape.net and self.check_layer(j.layer) == layer]
                if not covered(gap(probe, other), filling):
                    return False

            # keep long horizontal Metal1 away from the wide rails (M1.e)
            if layer == "metal1" and shape.width > shape.height:
                for rail in self.rails:
                    if rail.net != shape.net and distance(rail, shape) < self.rules.wide["metal1"][2] - 1e-6:
                        return False
        return True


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
    for terminal in terminals:
        terminal.nodes = terminal_nodes(grid, terminal)
    grid.history = {}
    routes = {}
    failed = []
    for iteration in range(iterations):
        grid.present = present * growth ** iteration
        failed = []
        for net in order:
            routes.pop(net, None)
            occupancy = Occupancy(grid.rules, rails)
            occupancy.add(fixed)
            occupancy.add_soft([shape for other in routes.values() for shape in other[0]])
            result = route_net(grid, occupancy, net, [t for t in terminals if t.net == net], net in pins)
            if result is None:
                failed.append(net)
                continue
            routes[net] = result

        # find the clashes left between nets
        clashing = clashes(grid.rules, routes)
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
    raise RouteError(failed or sorted({net for net, _ in clashes(grid.rules, routes)}))


def clashes(rules, routes):
    """List each routed shape, with its net, that breaks spacing with another net's route."""
    checker = Occupancy(rules, [])
    found = []
    for net, (shapes, _, _) in sorted(routes.items()):
        others = [shape for other, route in routes.items() if other != net for shape in route[0]]
        checker.soft = Bins()
        checker.add_soft(others)
        for shape in shapes:
            if checker.soft_conflicts([shape]):
                found.append((net, shape))
    return found


def node_inside(grid, node, shape):
    """Tell whether a node's centre lies on a shape."""
    x, y = (nm(value) for value in grid.point(node))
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
    soft, occupancy.soft = occupancy.soft, Bins()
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
    while heap:
        cost, _, node, previous = heapq.heappop(heap)
        arriving = targets is not None and node in targets and node not in tree
        if cost > best.get(node, float("inf")) and not arriving:
            continue
        reached = False
        if pin:
            layer, xi, yi = node
            if layer == METAL1 and grid.xs[xi] in grid.tracks and node not in tree:
                context = step_context(grid, node, net, parent)
                reached = any(all(grid.inside(s) for s in shapes) and occupancy.clear(shapes, context)
                              and not (strict and occupancy.soft and occupancy.soft_conflicts(shapes))
                              for shapes in (grid.access_shapes(node, net, variant)
                                             for variant in range(ACCESS_VARIANTS)))
        elif targets is not None and node in targets and node not in tree:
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
                shapes += grid.edge_shapes(a, b, net)
            for a in nodes:
                if a not in tree:
                    shapes += grid.node_shapes(a, net)
            if occupancy.clear(shapes) and free_of_notches(occupancy, shapes):
                return nodes, shapes
            if arriving:
                continue
        for following in grid.neighbours(node):
            if following in tree:
                continue
            new_cost = cost + grid.step_cost(node, following) + grid.history.get(following, 0)
            target = targets is not None and following in targets
            if new_cost >= best.get(following, float("inf")) and not target:
                continue
            shapes = grid.edge_shapes(node, following, net) + grid.node_shapes(following, net)
            if not all(grid.inside(s) for s in shapes):
                continue
            if not occupancy.clear(shapes, step_context(grid, node, net, parent), ahead):
                continue
            if occupancy.soft:
                new_cost += grid.present * occupancy.soft_conflicts(shapes)

            # A target may be reached from several sides, because the whole
            # path is checked only on arrival and one side may leave a notch.
            if target:
                arrivals[following] = arrivals.get(following, 0) + 1
                if arrivals[following] > TARGET_ARRIVALS:
                    continue
                best[following] = min(new_cost, best.get(following, float("inf")))
                heapq.heappush(heap, (new_cost, counter, following, node))
                counter += 1
                continue
            if new_cost >= best.get(following, float("inf")):
                continue
            best[following] = new_cost
            parent[following] = node
            heapq.heappush(heap, (new_cost, counter, following, node))
            counter += 1
    return None


def step_context(grid, node, net, parent):
    """Return the shapes of the last steps of the path to a node, which a step may touch.

    Only the last few steps are returned, because a notch with an earlier
    part of the path is caught when the whole path arrives.
    """
    shapes = grid.node_shapes(node, net)
    for _ in range(CONTEXT_STEPS):
        if node not in parent:
            break
        previous = parent[node]
        shapes += grid.edge_shapes(previous, node, net) + grid.node_shapes(previous, net)
        node = previous
    return shapes
