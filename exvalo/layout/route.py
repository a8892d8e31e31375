"""Negotiated cell router on the routing graph"""

import heapq
from dataclasses import dataclass, field

from .clearance import CHECK_LAYERS, Occupancy, bins_of, covered, gap, probe_shape, wide_rails
from .geometry import Shape, centred, distance
from .graph import METAL1, METAL2, Graph

SUPPLIES = ("VDD", "VSS")

# passes on Metal1 alone first, then with Metal2
METAL1_PASSES = 4
PASSES = 50

# Negotiation: the cost of sharing room with one other net in the first
# pass, its growth per pass, and the cost added to an element each pass
# that a route clashes on it.
PRESENT_COST = 1000
PRESENT_GROWTH = 1.4
HISTORY_COST = 2000

# arrivals at one target node that a search tries before giving it up
TARGET_ARRIVALS = 6

# elements behind a path's head that each new step is checked against
TRAIL_ELEMENTS = 24

# searches of one join, each leaving out the elements at fault in the last
RETRIES = 8

# Via1 landings tried at a pin node: flat and upright, each centred, up and down
ACCESS_VARIANTS = 6

# rule names for the final check's messages, by check layer
RULE_NAMES = {"metal1": "M1.b", "metal2": "M2.b", "via1": "V1.b", "contact": "Cnt.b", "poly": "Gat.b"}


class RouteError(Exception):
    """Nets that the router could not finish, named."""

    def __init__(self, nets, detail=""):
        self.nets = sorted(nets)
        self.detail = detail
        super().__init__(f"unrouted nets: {', '.join(self.nets)}" + (f" ({detail})" if detail else ""))

    def __reduce__(self):
        # rebuild from the nets and detail, so that the error crosses a process pool whole
        return (RouteError, (self.nets, self.detail))


class GraphError(Exception):
    """A route that the graph allowed and the final check refuses: a fault in the graph."""

    def __init__(self, net, shape, other, rule):
        self.net = net
        self.shape = shape
        self.other = other
        self.rule = rule
        where = f" against {describe(other)}" if other is not None else ""
        super().__init__(f"final check refused net {net}: {describe(shape)}{where} breaks {rule}; "
                         f"the routing graph allowed it")

    def __reduce__(self):
        return (GraphError, (self.net, self.shape, self.other, self.rule))


@dataclass
class Terminal:
    """Shapes of one net that are already joined."""
    net: str
    shapes: list


@dataclass
class Routed:
    """The router's result: every added shape with its net, the pin landings and keep-outs."""
    shapes: list
    access: dict
    order: list
    passes: int = 0
    keepouts: list = field(default_factory=list)
    graph: str = ""


def describe(shape):
    """Name a shape's layer, net and corners in um."""
    return (f"{shape.layer} of {shape.net or 'no net'} at ({shape.x1 / 1000:.3f}, {shape.y1 / 1000:.3f})-"
            f"({shape.x2 / 1000:.3f}, {shape.y2 / 1000:.3f})")


def route(template, width, x_lanes, fixed, terminals, pins, order=None, allow_metal2=True,
          iterations=None, allow_poly=False):
    """Route every net between its terminals, after reserving each pin's way out on Metal2.

    fixed holds every shape already drawn, terminals the joined groups of
    each net and pins the nets that need a Via1 landing on a Metal2 track
    with a free Metal2 way to the cell's top or bottom edge. The nets are
    routed on Metal1 alone first and then with Metal2, each stage a fixed
    number of passes with the nets in a fixed order, so the result is
    deterministic. iterations caps the passes of every stage.
    """
    graph = Graph(template, width, x_lanes, allow_metal2, allow_poly)

    # join touching terminals, then reserve the pin ways
    groups = merged_groups(terminals)
    landings, keepouts = reserve_ways(graph, fixed, groups, pins)
    for pin, landing in sorted(landings.items()):
        add_to_groups(groups, pin, [landing])
    nets = sorted(groups)
    graph.judge(list(fixed) + list(landings.values()), keepouts, nets)
    print(f"exvalo route: graph of {graph.size_text()}", flush=True)

    # nodes of each group; supplies last, then nets with more groups first
    node_groups = {net: [(graph.nodes_on(shapes, net), shapes) for shapes in groups[net]] for net in nets}
    order = list(order or sorted(nets, key=lambda n: (n in SUPPLIES, -len(groups[n]), n)))

    # Metal1 first, so that Metal2 stays out where Metal1 can finish
    stages = [(False, METAL1_PASSES if allow_metal2 else (iterations or PASSES))]
    if allow_metal2:
        stages.append((True, PASSES))
    done, failed, total = [], [], 0
    for metal2, passes in stages:
        passes = min(passes, iterations) if iterations else passes
        routes, used, failed = negotiate(graph, order, node_groups, passes, metal2)
        total += used
        if routes is not None:
            break
        done.append(f"{passes} with Metal2" if metal2 else f"{passes} on Metal1")
    else:
        raise RouteError(failed, "after " + ", ".join(done) + " passes")

    # draw every route, then check the whole with the spacing checks
    added = {net: [shape for element in routes[net] if element >= graph.node_count
                   for shape in graph.drawn(element, net)] for net in order}
    final_check(graph, fixed, landings, keepouts, added)
    shapes = [shape for net in order for shape in added[net]]
    shapes += [landings[pin] for pin in sorted(landings)]
    return Routed(shapes, dict(landings), order, total, keepouts, graph.size_text())


def merged_groups(terminals):
    """Return each net's terminal shapes, with touching groups joined."""
    groups = {}
    for terminal in terminals:
        add_to_groups(groups, terminal.net, list(terminal.shapes))
    return groups


def add_to_groups(groups, net, shapes):
    """Add a group of shapes to a net, joining every group that it touches."""
    joined = list(shapes)
    kept = []
    for group in groups.get(net, []):
        if any(a.touches(b) and a.layer == b.layer for a in group for b in joined):
            joined = group + joined
        else:
            kept.append(group)
    groups[net] = kept + [joined]


# pin ways

def access_shape(graph, node, net, variant):
    """Return the Metal1 of a Via1 landing at a node, flat or upright, centred or moved up or down.

    A moved landing has one edge on the edge of a minimum-width wire or
    strap through the node, which keeps a landing on a strap beside the
    rails clear of them.
    """
    upright, move = divmod(variant, 3)
    x, y = graph.point(*graph.nodes[node])
    width, height = graph.via_metal1[::-1] if upright else graph.via_metal1
    y += (0, 1, -1)[move] * (height - graph.size[METAL1]) / 2
    return centred("metal1", x, y, width, height, net)


def way_shapes(graph, landing, net, up):
    """Return the Metal2 and Via1 that a block router needs from a landing to the top or bottom edge."""
    x = (landing.x1 + landing.x2) // 2
    y = (landing.y1 + landing.y2) // 2
    half_wire = round(graph.size[METAL2] * 500)
    half_pad = round(graph.via_metal2[1] * 500)
    half_via = round(graph.via * 500)
    owner = f"way:{net}"
    metal = (Shape("metal2", x - half_wire, y - half_pad, x + half_wire, graph.height, owner) if up else
             Shape("metal2", x - half_wire, 0, x + half_wire, y + half_pad, owner))
    return [metal, Shape("via1", x - half_via, y - half_via, x + half_via, y + half_via, owner)]


def reserve_ways(graph, fixed, groups, pins):
    """Give each pin a Via1 landing on a Metal2 track and keep that track's way to an edge free.

    The landing is Metal1 of the pin's net that the router must join. The
    way is kept out of the cell's own Metal2 of every net, the pin's own
    included, because a block router reaches the pin through it. Pins
    with the fewest landings on their own Metal1 choose first; each pin
    takes a landing on its Metal1 if it can, else the one nearest to it.
    """
    occupancy = Occupancy(graph.rules, wide_rails(fixed, graph.width), bins_of(fixed))
    top = len(graph.ys) - 1

    # list each pin's landings with their ways
    options = {}
    for pin in sorted(pins):
        own = [s for group in groups.get(pin, []) for s in group if s.layer == "metal1"]
        found = []
        for node, (layer, xi, yi) in enumerate(graph.nodes):
            if layer != METAL1 or graph.xs[xi] not in graph.tracks or yi in (0, top):
                continue
            for variant in range(ACCESS_VARIANTS):
                landing = access_shape(graph, node, pin, variant)
                if not graph.inside(landing):
                    continue
                judged = occupancy.open_gaps([landing])
                if judged is None or judged[0]:
                    continue
                reach = min((distance(landing, s) for s in own), default=0.0)
                for up in (True, False):
                    way = way_shapes(graph, landing, pin, up)
                    length = way[0].height
                    found.append(((reach, length, yi, xi, variant, not up), landing, way))
        found.sort(key=lambda item: item[0])
        options[pin] = found

    # reserve in order of fewest landings on the pin's own Metal1
    chosen, keepouts = {}, []
    for pin in sorted(pins, key=lambda p: (sum(1 for item in options[p] if item[0][0] == 0), p)):
        for _, landing, way in options[pin]:
            if any(graph.rules.conflict(a, b) for a in way for b in keepouts if a.layer == b.layer):
                continue
            if not occupancy.clear([landing]):
                continue
            chosen[pin] = landing
            keepouts += way
            occupancy.add([landing])
            break
        else:
            raise RouteError([pin], f"pin {pin} has no Via1 landing on a Metal2 track with a free Metal2 way "
                                    f"to the cell's top or bottom edge")
    return chosen, keepouts


# negotiation

def negotiate(graph, order, node_groups, passes, metal2):
    """Route every net in order, pass after pass, until no two nets share room.

    Each pass routes every net again. Using an element beside another
    net's route costs more each pass, and each element where routes still
    clash after a pass costs more in every later pass, so the nets settle
    apart (PathFinder). Returns the routes, the passes used and the nets
    left unfinished.
    """
    usable = {net: graph.usable(net, metal2) for net in order}
    count = len(graph.shapes)
    users = [None] * count
    history = [0] * count
    routes = {}
    unfinished = []
    for number in range(passes):
        present = PRESENT_COST * PRESENT_GROWTH ** number
        failed = []
        for net in order:
            old = routes.pop(net, None)
            if old is not None:
                leave(graph, users, net, old)
            found = route_net(graph, usable[net], net, node_groups[net], present, history, users)
            if found is None:
                failed.append(net)
                continue
            routes[net] = found
            enter(graph, users, net, found)

        # find the elements where nets still clash
        clashing = {}
        for net in order:
            for element in routes.get(net, ()):
                crowd = users[element]
                if len(crowd) > 1 or net not in crowd:
                    clashing.setdefault(net, []).append(element)
        print(f"exvalo route: pass {number + 1}{' with Metal2' if metal2 else ''}: "
              f"{len(failed)} nets without a path, {len(clashing)} nets clashing", flush=True)
        if not failed and not clashing:
            return routes, number + 1, []
        for elements in clashing.values():
            for element in elements:
                history[element] += HISTORY_COST
        unfinished = sorted(set(failed) | set(clashing))
    return None, passes, unfinished


def enter(graph, users, net, elements):
    """Count a route's elements on every element that they conflict with."""
    conflicts = graph.conflicts
    for element in elements:
        for other in conflicts[element] + (element,):
            crowd = users[other]
            if crowd is None:
                crowd = users[other] = {}
            crowd[net] = crowd.get(net, 0) + 1


def leave(graph, users, net, elements):
    """Take a route's counts off again."""
    conflicts = graph.conflicts
    for element in elements:
        for other in conflicts[element] + (element,):
            crowd = users[other]
            if crowd[net] == 1:
                del crowd[net]
            else:
                crowd[net] -= 1


def route_net(graph, usable, net, groups, present, history, users):
    """Join a net's groups one by one, nearest first.

    groups holds each group's nodes and shapes. Returns the edges of the
    route in order, empty for a net that is joined already, or None when
    a group cannot be reached.
    """
    if not groups or any(not nodes for nodes, _ in groups):
        return None
    tree = set(groups[0][0])
    pending = [(set(nodes), shapes) for nodes, shapes in groups[1:]]
    drawn = []
    members = set()
    while pending:
        # a group that shares a node with the tree is joined already
        touching = [group for group in pending if group[0] & tree]
        if touching:
            for group in touching:
                tree |= group[0]
                pending.remove(group)
            continue
        targets = {}
        for index, (nodes, _) in enumerate(pending):
            for node in nodes:
                targets.setdefault(node, index)
        # Search first with the gaps to the groups ahead left to the
        # arrival, then with every gap held at each step. A step's
        # legality depends on the path behind it, so either search may
        # miss a path that the other finds. Where both fail on paths that
        # arrive with a notch, the elements at fault are left out and the
        # searches run again, a fixed number of times.
        ahead = {shape for _, shapes in pending for shape in shapes}
        banned, found = set(), None
        for _ in range(RETRIES):
            flaws = set()
            for exempt in (ahead, frozenset()):
                found = search(graph, usable, net, tree, targets, members, exempt, present, history, users,
                               banned, flaws)
                if found is not None:
                    break
            if found is not None or not flaws - banned:
                break
            banned |= flaws
        if found is None:
            return None
        path, end = found
        tree |= pending.pop(targets[end])[0]
        for element in path:
            if element < graph.node_count:
                tree.add(element)
            elif element not in members:
                drawn.append(element)
            members.add(element)
    return drawn


def search(graph, usable, net, sources, targets, members, ahead, present, history, users, banned, flaws):
    """Find the cheapest path from the tree to a target node that leaves no notch.

    Each step must fill its gaps to the path behind it, to the net's route
    so far and to the net's fixed shapes, apart from the shapes ahead
    (those of the groups still to be joined), which the path may still be
    on its way to. A path that arrives is checked whole, and the element
    at fault in one that does not fit goes to flaws. Elements in banned
    are not used. Returns the path's elements, nodes and edges from the
    tree outwards, and the target reached, or None.
    """
    adjacency = graph.adjacency
    infinity = float("inf")
    heap = [(0, node, node, -1, -1) for node in sorted(sources)]
    heapq.heapify(heap)
    best = dict.fromkeys(sources, 0)
    parent = {}
    trail = {}
    arrivals = {}
    counter = len(heap)
    while heap:
        cost, _, node, previous, edge = heapq.heappop(heap)

        # an arrival carries its own parent, and is checked whole
        if node in targets:
            path = [node, edge]
            while previous in parent:
                path.append(previous)
                previous, edge = parent[previous]
                path.append(edge)
            path.append(previous)
            path.reverse()
            flaw = misfit(graph, net, path, members, sources)
            if flaw is None:
                return path, node
            flaws.add(flaw)
            continue
        if cost > best[node]:
            continue

        # step to each neighbour
        behind = trail.get(node, ())
        near = None
        for edge, following, step in adjacency[node]:
            if not usable[edge] or not usable[following] or following in sources:
                continue
            if banned and (edge in banned or following in banned):
                continue
            new = cost + step + history[edge]
            crowd = users[edge]
            if crowd:
                new += present * (len(crowd) - (net in crowd))
            if following in targets:
                arrived = arrivals.get(following, 0)
                if arrived >= TARGET_ARRIVALS:
                    continue
                arrivals[following] = arrived + 1
                heapq.heappush(heap, (new, counter, following, node, edge))
                counter += 1
                continue
            if new >= best.get(following, infinity):
                continue
            if near is None:
                near = set(behind)
                near.add(node)
            if notched(graph, net, edge, following, near, members, ahead):
                continue
            best[following] = new
            parent[following] = (node, edge)
            trail[following] = ((edge, node) + behind)[:TRAIL_ELEMENTS]
            heapq.heappush(heap, (new, counter, following, node, edge))
            counter += 1
    return None


def notched(graph, net, edge, following, behind, members, ahead):
    """Tell whether a step leaves an unfilled gap to the path's last elements, the route or fixed shapes."""
    turn_notches = graph.turn_notches
    own_gaps = graph.own_gaps
    together = None

    # gaps to the net's fixed shapes behind
    gaps = own_gaps.get((edge, net))
    if gaps:
        gaps = [item for item in gaps if item[2] not in ahead]
        if gaps:
            together = behind | members | {edge, following}
            if not filled(graph, net, edge, gaps, together):
                return True

    # Check gaps to the path and the route, apart from those along one
    # lane, which a straight run fills; the arrival checks every gap.
    table = turn_notches[edge]
    if table:
        for other, items in table.items():
            if other in behind or other in members:
                together = together or behind | members | {edge, following}
                if not filled(graph, net, edge, items, together):
                    return True
    return False


def misfit(graph, net, path, members, sources):
    """Return an element of a whole path that leaves a gap unfilled, or None where the path fits.

    Of two elements that leave a notch between them, the one further along
    the path is returned, and never a node of the tree.
    """
    together = members | set(path)
    notches = graph.notches
    own_gaps = graph.own_gaps
    place = {element: index for index, element in enumerate(path)}
    for element in path[1::2]:
        gaps = own_gaps.get((element, net))
        if gaps and not filled(graph, net, element, gaps, together):
            if element not in sources:
                return element
        table = notches[element]
        if not table:
            continue
        for other, areas in table.items():
            if other in together and not filled(graph, net, element, areas, together):
                later = [item for item in (element, other) if item in place and item not in sources]
                if later:
                    return max(later, key=place.get)
    return None


def filled(graph, net, element, gaps, together):
    """Tell whether the net's fixed shapes and the elements in together cover every gap beside an element.

    Each gap holds its check layer and rectangle first.
    """
    fixed = None
    for gap_item in gaps:
        layer, area = gap_item[0], gap_item[1]
        shapes = [shape for other, shape in graph.fillers(layer, area) if other == element or other in together]
        if not covered(area, shapes):
            if fixed is None:
                fixed = graph.own_fill.get((element, net), ())
            shapes += [shape for shape in fixed if CHECK_LAYERS.get(shape.layer, shape.layer) == layer]
            if not covered(area, shapes):
                return False
    return True


# final check

def final_check(graph, fixed, landings, keepouts, added):
    """Check every routed shape with the spacing checks, against the fixed shapes, keep-outs and other routes.

    A shape that fails is a route that the graph should not have allowed,
    so the error names the net, both shapes and the rule.
    """
    rules = graph.rules
    rails = wide_rails(fixed, graph.width)
    placed = bins_of(list(fixed) + list(landings.values()) + list(keepouts))
    for net in sorted(added):
        occupancy = Occupancy(rules, rails, placed)
        occupancy.add([shape for other, shapes in added.items() if other != net for shape in shapes])
        own = added[net]
        for index, shape in enumerate(own):
            rest = own[:index] + own[index + 1:]
            if graph.inside(shape) and occupancy.clear([shape], rest):
                continue
            other, rule = offender(occupancy, graph, shape, rest)
            raise GraphError(net, shape, other, rule)


def offender(occupancy, graph, shape, rest):
    """Find the shape and rule that a refused shape breaks, for the error message."""
    rules = graph.rules
    if not graph.inside(shape):
        return None, "the cell's edge margin"
    layer = CHECK_LAYERS.get(shape.layer, shape.layer)
    if layer not in rules.space:
        return None, "Gat.d or Cnt.e to the devices"
    if shape.layer in ("poly", "polycont") and not occupancy.clear_of_diffusion(shape):
        return None, "Gat.d, Cnt.e or Cnt.f to the devices"
    if occupancy.beside_rail(shape, layer):
        return None, "M1.e beside a wide rail"
    probe = probe_shape(shape, layer)
    reach = rules.reach[layer]
    candidates = list(occupancy.placed.gather(layer, probe, reach)) + list(occupancy.index.gather(layer, probe, reach))
    candidates += [s for s in rest if CHECK_LAYERS.get(s.layer, s.layer) == layer]
    name = RULE_NAMES.get(layer, f"{layer} spacing")
    for other in candidates:
        if other.net != shape.net and rules.conflict(probe, other, same_layer=True):
            wide = rules.required(probe, other) > rules.space[layer]
            return other, ("M1.e" if wide and layer == "metal1" else name)
    own = [s for s in candidates if s.net == shape.net] + [probe]
    for other in candidates:
        if other.net == shape.net and not other.touches(probe) and rules.too_close(probe, other):
            if not covered(gap(probe, other), own):
                return other, f"{name} (a notch in one net)"
    return None, f"{name} (spacing)"
