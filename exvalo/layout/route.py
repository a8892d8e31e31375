"""Negotiated cell router on the routing graph"""

import heapq
from dataclasses import dataclass, field

from .clearance import CHECK_LAYERS, Occupancy, bins_of, covered, gap, probe_shape, wide_rails
from .graph import PIN, Graph, with_net

SUPPLIES = ("VDD", "VSS")

# passes on Metal1 alone first, then with Metal2
METAL1_PASSES = 4
PASSES = 50

# Negotiation: the cost of sharing room with one other net in the first
# pass, then for each negotiation tried in turn, the growth of that cost
# per pass and the cost added to an element each pass that a route clashes
# on it. Negotiation on a dense cell settles or not depending on these in
# no simple way, so a cell that one leaves clashing gets the next.
PRESENT_COST = 1000
NEGOTIATIONS = [(1.25, 2000), (1.15, 4000), (1.1, 2000)]

# arrivals at one target node that a search tries before giving it up
TARGET_ARRIVALS = 6

# elements behind a path's head that each new step is checked against
TRAIL_ELEMENTS = 24

# searches of one join, each leaving out the elements at fault in the last
RETRIES = 8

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
          iterations=None, allow_poly=False, gate_line=False):
    """Route every net between its terminals, each pin out to a Via1 landing with a free Metal2 way.

    fixed holds every shape already drawn, terminals the joined groups of
    each net and pins the nets that need a Via1 landing on a Metal2 track
    with a free Metal2 way to the cell's top or bottom edge. A pin's way
    is one more terminal of its net, reached through the graph's way
    edges, so that the ways are negotiated with the routes. The nets are
    routed on Metal1 alone first and then with Metal2, each stage a fixed
    number of passes with the nets in a fixed order, so the result is
    deterministic. iterations caps the passes of every stage.
    """
    graph = Graph(template, width, x_lanes, allow_metal2, allow_poly, pins, gate_line)

    # join touching terminals and judge every element beside the fixed shapes
    groups = merged_groups(terminals)
    for pin in pins:
        groups.setdefault(pin, [])
    nets = sorted(groups)
    graph.judge(list(fixed), [], nets)
    print(f"exvalo route: graph of {graph.size_text()}", flush=True)

    # nodes of each group, a pin's own node as one more group
    node_groups = {net: [(graph.nodes_on(shapes, net), shapes) for shapes in groups[net]] for net in nets}
    for pin in pins:
        if not any(graph.allowed[edge] for edge, pin_of in graph.way_pin.items() if pin_of == pin):
            raise RouteError([pin], f"pin {pin} has no Via1 landing on a Metal2 track with a free Metal2 way "
                                    f"to the cell's top or bottom edge")
        node_groups[pin].append(({graph.pin_node(pin)}, []))

    # supplies last, then nets with more groups first
    order = list(order or sorted(nets, key=lambda n: (n in SUPPLIES, -len(node_groups[n]), n)))

    # each negotiation in turn, Metal1 first, so that Metal2 stays out where Metal1 can finish
    stages = [(False, METAL1_PASSES if allow_metal2 else (iterations or PASSES))]
    if allow_metal2:
        stages.append((True, PASSES))
    failed, total, routes = [], 0, None
    stages = [(metal2, min(passes, iterations) if iterations else passes) for metal2, passes in stages]
    for growth, history in NEGOTIATIONS:
        for metal2, passes in stages:
            routes, used, failed = negotiate(graph, order, node_groups, passes, metal2, growth, history)
            total += used
            if routes is not None:
                break
        if routes is not None:
            break
        print(f"exvalo route: negotiation with growth {growth} and history {history} left "
              f"{', '.join(failed)} unrouted", flush=True)
    else:
        done = ", ".join(f"{passes} with Metal2" if metal2 else f"{passes} on Metal1" for metal2, passes in stages)
        raise RouteError(failed, f"after {done} passes in each of {len(NEGOTIATIONS)} negotiations")

    # each pin's landing and way
    landings, keepouts = {}, []
    for pin in sorted(pins):
        edge = next(element for element in routes[pin] if graph.way_pin.get(element) == pin)
        landings[pin] = graph.drawn(edge, pin)[0]
        keepouts += [with_net(shape, f"way:{pin}") for shape in graph.reserved[edge]]

    # draw every route, then check the whole with the spacing checks
    added = {net: [shape for element in routes[net] if element >= graph.node_count
                   for shape in graph.drawn(element, net) if graph.way_pin.get(element) is None]
             for net in order}
    final_check(graph, fixed, landings, keepouts, added)
    shapes = [shape for net in order for shape in added[net]]
    shapes += [landings[pin] for pin in sorted(landings)]
    return Routed(shapes, landings, order, total, keepouts, graph.size_text())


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


# negotiation

def negotiate(graph, order, node_groups, passes, metal2, growth, history_cost):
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
        present = PRESENT_COST * growth ** number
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

        # find the elements where nets still clash, and a pin's own metal across its way
        clashing = {}
        for net in order:
            route_elements = routes.get(net, ())
            for element in route_elements:
                crowd = users[element]
                if len(crowd) > 1 or net not in crowd:
                    clashing.setdefault(net, []).append(element)
                blocked = graph.way_blocks.get(element) if graph.way_pin.get(element) == net else None
                across = [other for other in route_elements if other in blocked] if blocked else []
                if across:
                    clashing.setdefault(net, []).extend(across)
        print(f"exvalo route: pass {number + 1}{' with Metal2' if metal2 else ''}: "
              f"{len(failed)} nets without a path, {len(clashing)} nets clashing", flush=True)
        if not failed and not clashing:
            return routes, number + 1, []
        for elements in clashing.values():
            for element in elements:
                history[element] += history_cost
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
    """Join a net's groups one by one, growing a tree from each group in turn until one joins them all.

    groups holds each group's nodes and shapes. Returns the edges of the
    route in order, empty for a net that is joined already, or None when
    no start reaches every group. The start matters because each step
    must fill its gaps to the tree so far, so a tree grown from one group
    may wall itself off from another that a tree from elsewhere reaches.
    """
    if not groups or any(not nodes for nodes, _ in groups):
        return None
    for start in range(len(groups)):
        # a tree cannot grow out of a pin's node
        if all(graph.layer[node] == PIN for node in groups[start][0]):
            continue
        found = grow_tree(graph, usable, net, groups[start:] + groups[:start], present, history, users)
        if found is not None:
            return found
    return None


def grow_tree(graph, usable, net, groups, present, history, users):
    """Join a net's groups one by one to a tree grown from the first group, nearest first."""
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
        if cost > best[node] or graph.layer[node] == PIN:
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
