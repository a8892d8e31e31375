"""Routing graph of one cell"""

from .clearance import CHECK_LAYERS, Bins, Occupancy, bins_of, gap, probe_shape, wide_rails
from .geometry import Rules, Shape, centred, nm
from .template import TemplateError

# routing layers, lowest first, and the pins' own nodes, which have no shape
POLY, METAL1, METAL2, PIN = 0, 1, 2, 3
LAYER_NAMES = {POLY: "poly", METAL1: "metal1", METAL2: "metal2"}

# Via1 landings of a pin's way edges: flat and upright, each centred,
# moved up and moved down, which lets a landing sit on a strap beside a rail
ACCESS_VARIANTS = ((False, 0), (False, 1), (False, -1), (True, 0), (True, 1), (True, -1))

# cost per nanometre on each layer, and per via
LAYER_COST = {POLY: 3, METAL1: 1, METAL2: 6}
POLY_CONTACT_COST = 400
VIA1_COST = 3000

# Metal1 along the gate contact line costs more, so that the line stays free
# for the gate contacts that can go nowhere else
GATE_LANE_FACTOR = 4

# border that Magic's GDS output keeps inside a painted via1 area
MAGIC_VIA1_BORDER = 0.005

# net name under which a shape conflicts with the shapes of every net
STRANGER = "\0stranger"


class Graph:
    """Nodes on the lanes and tracks, edges between them, and what each may touch.

    Every node and every edge is an element with its own shapes. Elements
    are numbered nodes first, so an element number below node_count is a
    node. Three relations are computed once, from the spacing checks in
    clearance.py: which elements a net may use beside the fixed shapes
    (judge), which pairs of edges two nets may not use at the same time
    (conflicts), and which pairs leave a notch when one net uses both
    without filling the gap between them (notches). A node's shape lies
    inside the shape of every edge that meets it, so routes are drawn,
    counted and checked by their edges; the conflicts of a node are those
    of its edges.
    """

    def __init__(self, template, width, x_lanes, allow_metal2=True, allow_poly=False, pins=(), gate_line=False):
        r = template["rules"]
        self.pins = sorted(pins)
        self.rules = Rules(r)
        self.width = nm(width)
        self.height = nm(template["row"]["height"])

        # lanes: the block's Metal2 tracks, gate and contact columns and a fine step
        self.tracks = set()
        x = template["metal2"]["x_offset"]
        while x < width:
            self.tracks.add(nm(x))
            x += template["metal2"]["x_pitch"]
        fine = nm(template["lanes"]["x_step"])

        # Metal2 columns on the block's tracks, and on the gate and contact
        # columns, where a Metal2 column can join a node's two rows
        self.columns = self.tracks | {nm(x) for x in x_lanes}
        self.xs = sorted(self.columns | set(range(fine, self.width, fine)))

        # A lane beside each rail takes a Via1 whose Metal1 meets the rail
        # and whose Metal2 stays inside the cell, so that a supply contact in
        # the other band can reach its rail through Metal2.
        self.rail_lane = nm((r["V1_a"] + 2 * r["Mn_c1"]) / 2 + r["Mn_b"] / 2)
        # A cell drawn with one gate contact line gets a lane on it, which
        # the lanes for routed gate contacts do not hold.
        lanes = {nm(y) for y in template["lanes"]["y"]}
        gate_y = nm(template["gate_contact"]["y"])
        if gate_line:
            lanes.add(gate_y)
        self.ys = [self.rail_lane] + sorted(lanes) + [self.height - self.rail_lane]
        self.gap_index = self.ys.index(gate_y) if gate_line else None
        rows = [nm(y) for y in template["lanes"]["metal2_rows"]]
        missing = [y for y in rows if y not in self.ys]
        if missing:
            raise TemplateError(f"Metal2 rows {[y / 1000 for y in missing]} um lie on no router lane")
        self.metal2_rows = {self.ys.index(y) for y in rows}

        # sizes and margins
        self.size = {POLY: r["Gat_a"], METAL1: r["M1_a"], METAL2: r["Mn_a"]}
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

        self.allow_metal2 = allow_metal2
        self.allow_poly = allow_poly
        self.build_elements()
        self.relate()

        # legality comes with the fixed shapes, in judge
        self.allowed = None
        self.own_gaps = {}
        self.own_fill = {}

    # construction

    def point(self, layer, xi, yi):
        """Return the um coordinates of a lane crossing."""
        return self.xs[xi] / 1000, self.ys[yi] / 1000

    def build_elements(self):
        """Make every node and edge whose shapes keep the cell's margins."""
        self.nodes = []
        self.node_number = {}
        self.shapes = []
        self.layer = []

        # nodes on every Metal1 crossing, Metal2 on the tracks, poly in the gap
        keys = [(METAL1, xi, yi) for yi in range(len(self.ys)) for xi in range(len(self.xs))]
        if self.allow_metal2:
            keys += [(METAL2, xi, yi) for yi in range(len(self.ys)) for xi in range(len(self.xs))
                     if self.xs[xi] in self.columns]
        if self.allow_poly:
            keys += [(POLY, xi, yi) for yi in range(1, len(self.ys) - 1) for xi in range(len(self.xs))]
        for key in keys:
            layer, xi, yi = key
            x, y = self.point(*key)
            size = self.size[layer]
            shapes = (centred(LAYER_NAMES[layer], x, y, size, size),)
            if all(self.inside(s) for s in shapes):
                self.node_number[key] = len(self.nodes)
                self.nodes.append(key)
                self.shapes.append(shapes)
                self.layer.append(layer)
        # one node for each pin, which its way edges reach
        for index in range(len(self.pins)):
            key = (PIN, index, 0)
            self.node_number[key] = len(self.nodes)
            self.nodes.append(key)
            self.shapes.append(())
            self.layer.append(PIN)
        self.node_count = len(self.nodes)

        # edges along lanes, across lanes and through vias
        self.ends = []
        self.reserved = {}
        self.way_pin = {}
        self.adjacency = [[] for _ in self.nodes]
        column_indexes = [xi for xi, x in enumerate(self.xs) if x in self.columns]
        next_column = dict(zip(column_indexes, column_indexes[1:]))
        for key in self.nodes:
            layer, xi, yi = key
            if layer == PIN:
                continue

            # Metal2 steps from column to column, the other layers from lane to lane
            following = [(layer, next_column.get(xi, -1) if layer == METAL2 else xi + 1, yi)]
            following.append((layer, xi, yi + 1))
            if layer == METAL1:
                following += [(METAL2, xi, yi), (POLY, xi, yi)]
            for other in following:
                if other in self.node_number and self.joins(key, other):
                    self.add_edge(key, other)

                    # a Via1 or a poly contact may also stand upright, which lets it land beside a rail or strap
                    if other[0] != key[0]:
                        self.add_edge(key, other, upright=True)
        self.add_ways()

    def add_ways(self):
        """Add each pin's way edges: a Via1 landing on a track and its Metal2 way out to an edge.

        A way edge joins a Metal1 node on a block track to the pin's node.
        It draws the landing's Metal1 only, because the block router places
        the Via1. Its way, the Via1 and the Metal2 to the top or bottom
        edge, is reserved: it conflicts with the shapes of every net, the
        pin's own included, and is never drawn.
        """
        top = len(self.ys) - 1
        for key in list(self.nodes):
            layer, xi, yi = key
            if layer != METAL1 or self.xs[xi] not in self.tracks or yi in (0, top):
                continue
            for variant in ACCESS_VARIANTS:
                landing = self.access_shape(key, variant)
                if not self.inside(landing):
                    continue
                for up in (True, False):
                    way = self.way_shapes(landing, up)
                    for index, pin in enumerate(self.pins):
                        number = len(self.shapes)
                        self.shapes.append((landing,))
                        self.layer.append(METAL1)
                        self.reserved[number] = tuple(way)
                        self.way_pin[number] = pin
                        first, second = self.node_number[key], self.node_number[(PIN, index, 0)]
                        self.ends.append((first, second))
                        cost = VIA1_COST + way[0].height
                        self.adjacency[first].append((number, second, cost))
                        self.adjacency[second].append((number, first, cost))

    def access_shape(self, key, variant):
        """Return the Metal1 of a Via1 landing at a node, flat or upright, centred or moved up or down.

        variant holds whether the landing stands upright and its move: 0
        centred, 1 up, -1 down. A moved landing has one edge on the edge
        of a minimum-width wire or strap through the node, which keeps a
        landing on a strap beside the rails clear of them.
        """
        upright, move = variant
        x, y = self.point(*key)
        width, height = self.via_metal1[::-1] if upright else self.via_metal1
        y += move * (height - self.size[METAL1]) / 2
        return centred("metal1", x, y, width, height)

    def way_shapes(self, landing, up):
        """Return the Metal2 and Via1 that a block router needs from a landing to the top or bottom edge."""
        x = (landing.x1 + landing.x2) // 2
        y = (landing.y1 + landing.y2) // 2
        half_wire = round(self.size[METAL2] * 500)
        half_pad = round(self.via_metal2[1] * 500)
        half_via = round(self.via * 500)
        metal = (Shape("metal2", x - half_wire, y - half_pad, x + half_wire, self.height) if up else
                 Shape("metal2", x - half_wire, 0, x + half_wire, y + half_pad))
        return [metal, Shape("via1", x - half_via, y - half_via, x + half_via, y + half_via)]

    def pin_node(self, pin):
        """Return the node number of a pin."""
        return self.node_number[(PIN, self.pins.index(pin), 0)]

    def joins(self, a, b):
        """Tell whether the graph has an edge between two nodes."""
        if a[0] != b[0]:
            return True
        if a[0] == METAL2 and a[2] == b[2]:
            # horizontal Metal2 runs on the rows only, from track to track
            return a[2] in self.metal2_rows
        return True

    def add_edge(self, a, b, upright=False):
        """Add an edge between two nodes if its shapes keep the margins."""
        shapes = tuple(self.edge_shapes(a, b, upright))
        if not all(self.inside(s) for s in shapes):
            return
        number = len(self.shapes)
        self.shapes.append(shapes)
        self.layer.append(max(a[0], b[0]))
        first, second = self.node_number[a], self.node_number[b]
        self.ends.append((first, second))
        cost = self.step_cost(a, b)
        self.adjacency[first].append((number, second, cost))
        self.adjacency[second].append((number, first, cost))

    def edge_shapes(self, a, b, upright=False):
        """Draw the shapes of an edge between two nodes, without a net."""
        if a[0] != b[0]:
            low, high = sorted((a, b))
            return self.via_shapes(low, upright)
        layer = a[0]
        (xa, ya), (xb, yb) = self.point(*a), self.point(*b)
        half = self.size[layer] / 2
        return [Shape(LAYER_NAMES[layer], nm(min(xa, xb) - half), nm(min(ya, yb) - half),
                      nm(max(xa, xb) + half), nm(max(ya, yb) + half))]

    def via_shapes(self, low, upright=False):
        """Return the shapes of a poly contact or a Via1 above a node, the Via1 flat or upright."""
        x, y = self.point(*low)
        if low[0] == POLY:
            pad = (self.contact + 2 * self.metal1_endcap, self.contact)
            return [centred("poly", x, y, self.poly_pad, self.poly_pad),
                    centred("polycont", x, y, self.contact, self.contact),
                    centred("metal1", x, y, *(pad[::-1] if upright else pad))]
        landing = self.via_metal1[::-1] if upright else self.via_metal1
        return [centred("metal1", x, y, *landing),
                centred("via1", x, y, self.via, self.via),
                centred("metal2", x, y, self.via_metal2[0], self.via_metal2[1])]

    def step_cost(self, a, b):
        """Return the cost of one edge."""
        if a[0] != b[0]:
            return POLY_CONTACT_COST if POLY in (a[0], b[0]) else VIA1_COST
        (xa, ya), (xb, yb) = self.point(*a), self.point(*b)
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

    def relate(self):
        """Find, for every pair of elements, whether two nets conflict on them and where one net leaves a notch.

        Two shapes on one check layer conflict for two nets when they touch
        or lie closer than the layer's spacing. One net that uses both
        leaves a notch where they lie too close without touching, unless
        its other metal fills the gap. turn_notches leaves out the pairs of
        edges along one lane, whose gap the edges between them fill on a
        straight run. The test is
        Rules.conflict and Rules.too_close, as in the final check, written
        out on whole nanometres because it runs about a million times; no
        element shape is wide enough for M1.e, which the constructor checks.
        """
        rules = self.rules
        conflicts = [set() for _ in self.shapes]
        self.notches = [None] * len(self.shapes)
        self.turn_notches = [None] * len(self.shapes)

        # list every edge shape on a spaced check layer, and index it by
        # square; a node's shape lies inside each of its edges' shapes
        self.flat = []
        self.index = {}
        self.filler_cache = {}
        reserved_ids = set()
        self.way_blocks = {}
        for number, shapes in enumerate(self.shapes):
            if number < self.node_count:
                continue
            for shape in shapes + self.reserved.get(number, ()):
                layer = CHECK_LAYERS.get(shape.layer, shape.layer)
                if layer not in rules.space:
                    continue
                if layer in rules.wide and min(shape.width, shape.height) > rules.wide[layer][0]:
                    raise TemplateError(f"routing shape {shape} is wide enough for {layer}'s wide spacing, "
                                        f"which the routing graph does not hold")
                shape_id = len(self.flat)
                self.flat.append((number, layer, shape.x1, shape.y1, shape.x2, shape.y2))
                if shape not in shapes:
                    reserved_ids.add(shape_id)
                for key in Bins.squares(layer, shape.x1, shape.y1, shape.x2, shape.y2):
                    self.index.setdefault(key, []).append(shape_id)

        # compare each shape with the later shapes within reach
        flat = self.flat
        for shape_id, (number, layer, x1, y1, x2, y2) in enumerate(flat):
            need = rules.space[layer]
            need_squared = need * need
            reach = rules.reach[layer]
            seen = set()
            for key in Bins.squares(layer, x1 - reach, y1 - reach, x2 + reach, y2 + reach):
                for other_id in self.index.get(key, ()):
                    if other_id <= shape_id or other_id in seen:
                        continue
                    seen.add(other_id)
                    other, _, u1, v1, u2, v2 = flat[other_id]
                    if other == number:
                        continue
                    gx = max(x1 - u2, u1 - x2)
                    gy = max(y1 - v2, v1 - y2)
                    touching = gx <= 0 and gy <= 0
                    if not touching:
                        if gx >= need or gy >= need:
                            continue
                        if gx > 0 and gy > 0 and gx * gx + gy * gy >= need_squared:
                            continue
                    conflicts[number].add(other)
                    conflicts[other].add(number)

                    # a reserved way leaves no notch, and blocks its own pin's metal too
                    if shape_id in reserved_ids or other_id in reserved_ids:
                        if shape_id in reserved_ids:
                            self.way_blocks.setdefault(number, set()).add(other)
                        if other_id in reserved_ids:
                            self.way_blocks.setdefault(other, set()).add(number)
                        continue
                    if not touching:
                        area = gap(Shape(layer, x1, y1, x2, y2), Shape(layer, u1, v1, u2, v2))
                        item = (layer, area)
                        tables = [self.notches]
                        if not self.in_line(number, other):
                            tables.append(self.turn_notches)
                        for table in tables:
                            for first, second in ((number, other), (other, number)):
                                if table[first] is None:
                                    table[first] = {}
                                table[first].setdefault(second, []).append(item)
        self.conflicts = [tuple(sorted(found)) for found in conflicts]

    def in_line(self, first, second):
        """Tell whether two edges run along one lane on one layer, one after the other."""
        a = [self.nodes[node] for node in self.ends[first - self.node_count]]
        b = [self.nodes[node] for node in self.ends[second - self.node_count]]
        if len({key[0] for key in a + b}) != 1:
            return False
        if a[0][2] == a[1][2] == b[0][2] == b[1][2]:
            return True
        return a[0][1] == a[1][1] == b[0][1] == b[1][1]

    def fillers(self, layer, area):
        """Return the elements with a shape on a check layer that overlaps an area, with those shapes.

        The answer is kept, because a search asks about the same gaps many
        times and most gaps are never asked about.
        """
        key = (layer, area)
        found = self.filler_cache.get(key)
        if found is not None:
            return found
        found = self.filler_cache[key] = self.find_fillers(layer, area)
        return found

    def find_fillers(self, layer, area):
        """Look up the elements whose shapes on a check layer overlap an area."""
        x1, y1, x2, y2 = area
        found = []
        for key in Bins.squares(layer, x1, y1, x2, y2):
            for shape_id in self.index.get(key, ()):
                number, shape_layer, u1, v1, u2, v2 = self.flat[shape_id]
                if shape_layer == layer and u1 < x2 and u2 > x1 and v1 < y2 and v2 > y1:
                    item = (number, Shape(layer, u1, v1, u2, v2))
                    if item not in found:
                        found.append(item)
        return tuple(found)

    # legality beside the fixed shapes

    def judge(self, fixed, keepouts, nets):
        """Find which nets may use each element beside the fixed shapes and keep-outs.

        allowed holds None for an element that every net may use, else the
        set of nets that may. own_gaps holds, for an element and a net, the
        gaps to that net's fixed shapes that the element leaves and the
        route must fill, and own_fill the net's fixed shapes within reach,
        which may fill gaps between routed elements. Keep-outs conflict
        with every net.
        """
        occupancy = Occupancy(self.rules, wide_rails(fixed, self.width), bins_of(list(fixed) + list(keepouts)))
        placed = occupancy.placed
        nets = set(nets)
        self.allowed = []
        self.own_gaps = {}
        self.own_fill = {}
        for number, shapes in enumerate(self.shapes):
            reserved = [with_net(s, STRANGER) for s in self.reserved.get(number, ())]

            # a pin's way edge is its own, and its way keeps clear of every fixed shape
            pin = self.way_pin.get(number)
            if pin is not None:
                found = occupancy.open_gaps([with_net(s, pin) for s in shapes] + reserved) if pin in nets else None
                self.allowed.append(frozenset([pin] if found is not None else []))
                if found is not None and found[0]:
                    self.own_gaps[(number, pin)] = tuple(found[0])
                if found is not None and found[1]:
                    self.own_fill[(number, pin)] = tuple(found[1])
                continue

            # an element with nothing near is free for every net
            if occupancy.open_gaps([with_net(s, STRANGER) for s in shapes]) is not None:
                self.allowed.append(None)
                continue

            # judge it for each net that has fixed shapes within reach
            near = set()
            for shape in shapes:
                layer = CHECK_LAYERS.get(shape.layer, shape.layer)
                if layer in self.rules.space:
                    near.update(other.net for other in placed.gather(layer, probe_shape(shape, layer),
                                                                     self.rules.reach[layer]))
            allowed = set()
            for net in sorted(near & nets):
                found = occupancy.open_gaps([with_net(s, net) for s in shapes])
                if found is None:
                    continue
                allowed.add(net)
                gaps, fill = found
                if gaps:
                    self.own_gaps[(number, net)] = tuple(gaps)
                if fill:
                    self.own_fill[(number, net)] = tuple(fill)
            self.allowed.append(frozenset(allowed))

    def usable(self, net, metal2=True):
        """Return a flag for each element that tells whether a net may use it."""
        flags = bytearray(len(self.shapes))
        for number, allowed in enumerate(self.allowed):
            if (allowed is None or net in allowed) and (metal2 or self.layer[number] != METAL2):
                flags[number] = 1
        return flags

    # lookups

    def nodes_on(self, shapes, net):
        """Return the nodes that lie on shapes of a net and that the net may use."""
        found = set()
        for shape in shapes:
            layer = {"poly": POLY, "metal1": METAL1, "metal2": METAL2}.get(shape.layer)
            if layer is None:
                continue
            for xi, x in enumerate(self.xs):
                if not shape.x1 <= x <= shape.x2:
                    continue
                for yi, y in enumerate(self.ys):
                    number = self.node_number.get((layer, xi, yi))
                    if number is None or not shape.y1 <= y <= shape.y2:
                        continue
                    allowed = self.allowed[number]
                    if allowed is None or net in allowed:
                        found.add(number)
        return found

    def drawn(self, number, net):
        """Return an element's shapes with a net."""
        return [with_net(s, net) for s in self.shapes[number]]

    def size_text(self):
        """Describe the graph's size for the layout log."""
        pairs = sum(len(found) for found in self.conflicts) // 2
        notches = sum(len(found) for found in self.notches if found) // 2
        return (f"{self.node_count} nodes, {len(self.shapes) - self.node_count} edges, "
                f"{pairs} conflicting pairs, {notches} notch pairs")


def with_net(shape, net):
    """Return a shape with a net."""
    return Shape(shape.layer, shape.x1, shape.y1, shape.x2, shape.y2, net)

