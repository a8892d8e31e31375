"""Cell layout from a netlist"""

import math
import multiprocessing
from dataclasses import dataclass, field

import klayout.db as db

from .. import netlist as netlist_reader
from .fold import fold
from .geometry import Rules, Shape, box, centred, nm
from .graph import MAGIC_VIA1_BORDER
from . import partition
from .place import EXHAUSTIVE_COLUMNS, draw, make_columns, place
from .clearance import Occupancy
from .route import RouteError, Terminal, route
from .template import widest_finger

SUPPLIES = ("VDD", "VSS")

# least area of each routed layer: the kit's rule and its name
LEAST_AREA = {"metal1": ("M1_d", "M1.d"), "metal2": ("Mn_d", "M2.d")}

# routing passes per stage for a part's first try with split columns
SPLIT_PASSES = 8

# gate contacts of a cell in one piece, tried in turn; the gate contact
# line last, which draws wider cells but finishes some that the router's
# own contacts do not
PAD_TRIALS = ("staggered", "routed", "line")


class LayoutError(Exception):
    """A cell that cannot be laid out, with the reason."""


@dataclass
class Port:
    """One pin: its net, direction, use and Metal1 shapes."""
    name: str
    direction: str
    use: str
    shapes: list
    label: Shape


@dataclass
class CellLayout:
    """Every shape of a cell and its pins."""
    name: str
    width: float
    height: float
    shapes: list
    ports: list
    notes: list = field(default_factory=list)
    lanes: list = field(default_factory=list)
    passes: int = 0
    graph: str = ""
    keepouts: list = field(default_factory=list)


def rails(template, width):
    """Draw the VSS and VDD rails across the cell."""
    half = template["rails"]["width"] / 2
    height = template["row"]["height"]
    return [box("metal1", 0, -half, width, half, "VSS"),
            box("metal1", 0, height - half, width, height + half, "VDD")]


def nwell(template, width):
    """Draw the NWell, wider than the cell on both sides."""
    well = template["nwell"]
    return [box("nwell", -well["side"], well["bottom"], width + well["side"], well["top"], "VDD")]


def directions(cell, functions=None):
    """Return each port's direction from PININFO or the cell's functions."""
    result = {}
    outputs = set()
    for function in functions or []:
        outputs.add(function.split("=")[0].strip())
    for port in cell.ports:
        if port in SUPPLIES:
            result[port] = "inout"
        elif port in cell.directions:
            result[port] = cell.directions[port]
        elif outputs:
            result[port] = "output" if port in outputs else "input"
        else:
            raise LayoutError(f"{cell.path}: no direction for port {port}; add a *.PININFO line")
    return result


def contact_nets(cell, fingers):
    """Return the nets that need a contact wherever they meet diffusion."""
    count = {}
    for finger in fingers:
        for net in (finger.drain, finger.source):
            count[net] = count.get(net, 0) + 1
    gates = {finger.gate for finger in fingers}
    return {net for net, n in count.items() if n != 2 or net in gates or net in cell.ports}


def build(path, template, functions=None, passes=None):
    """Lay out one cell netlist: fold, place, draw, route and add the pins.

    A cell with two or more pass networks and more columns than the
    placer searches exhaustively is laid out part by part and the parts
    are joined (see partition.py). passes caps the router's passes in
    every stage, the router's own counts where None.
    """
    cell = read_logic(path)
    ways = directions(cell, functions)
    parts = partition.divide(cell)
    if len(parts) > 1 and len(make_columns(fingers_of(cell, template))) > EXHAUSTIVE_COLUMNS:
        return build_parts(cell, template, ways, parts, passes)
    return build_flat(cell, template, ways, passes=passes)


def read_logic(path):
    """Read a logic cell's netlist, refusing one without both supplies or without devices."""
    cell = netlist_reader.read(path)
    missing = [s for s in SUPPLIES if s not in cell.ports]
    if missing:
        raise LayoutError(f"{path}: subcircuit {cell.name} lacks supply ports {', '.join(missing)}")
    if not cell.devices:
        raise LayoutError(f"{path}: subcircuit {cell.name} has no devices; the tap is drawn by build_tap")
    return cell


def fingers_of(cell, template):
    """Fold every device of a cell into fingers, refusing bodies and lengths the template cannot draw."""
    rules = template["rules"]
    fingers = []
    for device in cell.devices:
        body = "VDD" if device.kind == "p" else "VSS"
        if device.body != body:
            raise LayoutError(f"{cell.path}:{device.line}: {device.name} body is {device.body}, not {body}")
        if abs(device.l - rules["Gat_a"]) > 1e-6:
            raise LayoutError(f"{cell.path}:{device.line}: {device.name} length {device.l} um; the template "
                              f"draws {rules['Gat_a']} um gates only")
        for finger in fold(device, widest_finger(template, device.kind), template["grid"]["step"]):
            fingers.append(finger)
    return fingers


def build_flat(cell, template, ways, pins=None, whole=True, split=False, passes=None, pads=None):
    """Lay out a cell in one piece: fold, place, draw, route and add the pins.

    pins are the ports that get a Via1 landing on a Metal2 track, every
    signal port where None. A part of a cell (whole false) is left
    without the Metal1 area fix, which the joined cell gets once. split
    draws each transmission gate as a split column, and passes caps the
    router's passes in every stage. pads chooses the gate contacts:
    "staggered" where the router places them and signal contacts sit at
    the least pitch, "routed" where the router places them and signal
    contacts keep room for a strap to pass a pad, "line" on one gate
    contact line before routing. None tries them in that order.
    """
    if pads is None:
        for number, trial in enumerate(PAD_TRIALS, start=1):
            try:
                return build_flat(cell, template, ways, pins, whole, split, passes, trial)
            except RouteError as error:
                if number == len(PAD_TRIALS):
                    raise
                print(f"exvalo layout: {cell.name} with {trial} gate contacts: {error}; "
                      f"trying {PAD_TRIALS[number]} gate contacts", flush=True)

    # place and draw the devices
    if pins is None:
        pins = [p for p in cell.ports if p not in SUPPLIES]
    routed_pads = pads != "line"
    placement, device_shapes, groups = draw_devices(cell, template, pins, split, pads)
    width = placement.width
    rail_shapes = {r.net: r for r in rails(template, width)}
    fixed = list(rail_shapes.values()) + [s for s in device_shapes if s.layer in (
        "metal1", "metal2", "via1", "poly", "polycont", "ndiff", "pdiff", "ndiffc", "pdiffc")]

    # collect the terminals, supplies joined through their rails
    terminals = []
    supply = {net: Terminal(net, [rail_shapes[net]]) for net in SUPPLIES}
    for net, layer, x, shapes in groups:
        tied = net in SUPPLIES and any(s.y1 <= 0 or s.y2 >= nm(template["row"]["height"]) for s in shapes)
        if tied:
            supply[net].shapes += shapes
        else:
            terminals.append(Terminal(net, shapes))
    for net in SUPPLIES:
        if any(t.net == net for t in terminals):
            terminals.append(supply[net])

    # route, with lanes through the split columns' gate contacts too
    lanes = placement.gate_x + placement.contact_x + [x for _, layer, x, _ in groups if layer == "metal1"]
    routed = route(template, width, lanes, fixed, terminals, pins, allow_poly=routed_pads, iterations=passes,
                   gate_line=not routed_pads)
    shapes = list(rail_shapes.values()) + nwell(template, width) + device_shapes + routed.shapes
    if whole:
        shapes = fix_min_area(shapes, template, width, routed.keepouts)

    ports = pin_ports(cell, ways, shapes, rail_shapes, routed.access)
    return CellLayout(cell.name, width, template["row"]["height"], shapes, ports, lanes=lanes,
                      passes=routed.passes, graph=routed.graph, keepouts=routed.keepouts)


def draw_devices(cell, template, pins, split=False, pads="staggered"):
    """Fold, place and draw a cell's devices with their gate contacts or Metal2 columns, before routing.

    Returns the placement, the shapes and the terminal groups.
    """
    fingers = fingers_of(cell, template)
    routed_pads = pads != "line"
    placement = place(fingers, template, contact_nets(cell, fingers), pins, split or routed_pads, routed_pads,
                      pads == "staggered")
    shapes, groups = draw(placement, template)
    if not routed_pads:
        contact_shapes, groups = gate_contacts(groups, template)
        shapes += contact_shapes
    else:
        column_shapes, groups = metal2_columns(groups, template, placement.width)
        shapes += column_shapes
    return placement, shapes, groups


def placed(path, template):
    """Draw a cell's devices as the router's first trial receives them, on rails, without routes.

    The free Metal1 tracks of this drawing bound those of any routed
    layout of the cell from above.
    """
    cell = read_logic(path)
    pins = [p for p in cell.ports if p not in SUPPLIES]
    placement, shapes, _ = draw_devices(cell, template, pins, pads=PAD_TRIALS[0])
    width = placement.width
    return CellLayout(cell.name, width, template["row"]["height"], rails(template, width) + shapes, [])


def metal2_columns(groups, template, width):
    """Join a signal net's pMOS and nMOS contacts that stand one above the other by a Metal2 column.

    Only inner junctions get a column: at the cell's first and last
    junctions Metal1 runs across the gap with no gate beyond it. Each end
    takes a flat Via1 on its strap, the nMOS one raised so that its
    Metal1 keeps M1.b from the VSS rail. Returns the new shapes and the
    terminal groups, each column's straps joined into one.
    """
    rules = template["rules"]
    height = template["row"]["height"]
    middle = nm(height / 2)
    metal1 = (rules["V1_a"] + 2 * rules["V1_c1"], rules["V1_a"] + 2 * rules["V1_c"])
    metal2 = (rules["V1_a"] + 2 * rules["Mn_c"], rules["V1_a"] + 2 * rules["Mn_c1"])
    via = rules["V1_a"] + 2 * MAGIC_VIA1_BORDER
    lowest = template["rails"]["width"] / 2 + rules["M1_b"] + metal1[1] / 2

    # Each landing is a Metal1 piece of its own, so it is drawn tall enough
    # for M1.d, growing away from its rail.
    tall = math.ceil(rules["M1_d"] / metal1[0] / template["grid"]["step"] - 1e-9) * template["grid"]["step"]

    # find the straps of each net at each x, in the pMOS and the nMOS band
    straps = {}
    for index, (net, layer, x, shapes) in enumerate(groups):
        if layer != "metal1" or net in SUPPLIES or not shapes:
            continue
        side = "p" if shapes[0].y1 > middle else "n"
        straps.setdefault((net, round(x, 3)), {})[side] = index
    xs = sorted({round(x, 3) for _, layer, x, _ in groups if layer == "metal1"})
    inner = set(xs[1:-1])

    shapes, joined, result = [], set(), []
    for (net, x), sides in sorted(straps.items()):
        if len(sides) < 2 or x not in inner:
            continue
        top, bottom = groups[sides["p"]][3][0], groups[sides["n"]][3][0]
        top_y = (top.y1 + top.y2) / 2000
        bottom_y = max((bottom.y1 + bottom.y2) / 2000, lowest)
        half = metal1[0] / 2
        top_edge = top_y + metal1[1] / 2
        bottom_edge = bottom_y - metal1[1] / 2
        column = [box("metal1", x - half, top_edge - tall, x + half, top_edge, net),
                  centred("via1", x, top_y, via, via, net),
                  box("metal1", x - half, bottom_edge, x + half, bottom_edge + tall, net),
                  centred("via1", x, bottom_y, via, via, net),
                  box("metal2", x - metal2[0] / 2, bottom_y - metal2[1] / 2, x + metal2[0] / 2,
                      top_y + metal2[1] / 2, net)]
        shapes += column
        joined |= {sides["p"], sides["n"]}
        result.append((net, "metal1", x, groups[sides["p"]][3] + groups[sides["n"]][3] + column))
    result += [group for index, group in enumerate(groups) if index not in joined]
    return shapes, result


def pin_ports(cell, ways, shapes, rail_shapes, landings):
    """Return the cell's pins: the rails for the supplies, each signal's Metal1 with its landing."""
    ports = []
    for name in cell.ports:
        if name in SUPPLIES:
            rail = rail_shapes[name]
            ports.append(Port(name, "inout", "power" if name == "VDD" else "ground", [rail], rail))
            continue
        metal = [s for s in shapes if s.layer == "metal1" and s.net == name]
        ports.append(Port(name, ways[name], "signal", metal, landings.get(name)))
    return ports


def build_part(part, template, pins, passes=None):
    """Lay out one part of a cell, trying three ways in a fixed order.

    Every shared net gets a Via1 landing on a Metal2 track, so that the
    join can reach it. The part is drawn first with split columns and at
    most SPLIT_PASSES passes in each routing stage, then with columns
    paired by gate and the full passes, and last with landings on the
    cell's own pins (pins here) only. The order comes from the full
    adder's trials on the maze router that came before the graph router.
    On the graph router the full adder's XOR part settles with paired
    columns, and its sum and carry parts only with landings on their own
    pins.
    """
    ways = {port: "inout" for port in part.ports}
    own = [p for p in pins if p not in SUPPLIES]
    trials = [("split columns", dict(split=True, passes=SPLIT_PASSES, pads="line")),
              ("paired columns", dict(pads="line")),
              (f"landings on {', '.join(own) or 'no pin'} only", dict(pins=own, pads="line"))]
    for number, (label, options) in enumerate(trials, start=1):
        try:
            if passes is not None:
                options = dict(options, passes=min(passes, options.get("passes", passes)))
            return build_flat(part, template, ways, whole=False, **options)
        except RouteError as error:
            if number == len(trials):
                raise RouteError(error.nets, f"part {part.name}, each of its {len(trials)} ways tried") from None
            print(f"exvalo layout: {part.name} with {label}: {error}; trying {trials[number][0]}", flush=True)


def try_part(part, template, pins, passes=None):
    """Lay out one part and return its layout, or the error that stopped it."""
    try:
        return build_part(part, template, pins, passes)
    except (RouteError, LayoutError) as error:
        return error


def build_parts(cell, template, ways, parts, passes=None):
    """Lay out each part alone, set the parts side by side and join the nets between them.

    Each part is routed as a cell whose ports are the nets it shares. The
    parts run in parallel, one process each, and their order is fixed
    before they start, so the result does not depend on which finishes
    first.
    """
    ordered = partition.order(parts)
    subcells = [partition.part_cell(cell, part) for part in ordered]
    for part in ordered:
        print(f"exvalo layout: {cell.name}: part {part.name} of {len(part.devices)} devices, "
              f"shared nets {', '.join(part.external)}", flush=True)
    context = multiprocessing.get_context("fork")
    with context.Pool(len(subcells)) as pool:
        results = pool.starmap(try_part, [(sub, template, [port for port in sub.ports if port in cell.ports], passes)
                                          for sub in subcells])

    # report the first failed part in part order, whichever failed first in time
    for result in results:
        if isinstance(result, Exception):
            raise result
    layouts = results

    # set the parts side by side, without their own rails and wells
    width = round(sum(layout.width for layout in layouts), 6)
    shapes, lanes, offsets = [], [], []
    x = 0.0
    for layout in layouts:
        dx = nm(x)
        own_rails = rails(template, layout.width)
        shapes += [s.moved(dx, 0) for s in layout.shapes if s.layer != "nwell" and s not in own_rails]
        lanes += [round(value + x, 6) for value in layout.lanes]
        offsets.append(dx)
        x = round(x + layout.width, 6)
    rail_shapes = {r.net: r for r in rails(template, width)}

    # join each net that two or more parts share, one terminal per part
    shared = sorted({net for part in ordered for net in part.external
                     if sum(net in other.external for other in ordered) > 1})
    terminals = []
    for net in shared:
        for layout, dx in zip(layouts, offsets):
            own = [s.moved(dx, 0) for s in layout.shapes if s.net == net and s.layer in ("metal1", "metal2")]
            if own:
                terminals.append(Terminal(net, own))
    print(f"exvalo layout: {cell.name}: joining {', '.join(shared)} across {len(layouts)} parts "
          f"{width} um wide", flush=True)
    # keep the ways of the cell's own pins, which the parts reserved, free of the join's Metal2
    ways = {f"way:{port}" for port in cell.ports}
    keepouts = [s.moved(dx, 0) for layout, dx in zip(layouts, offsets) for s in layout.keepouts if s.net in ways]
    fixed = list(rail_shapes.values()) + keepouts + [s for s in shapes if s.layer in (
        "metal1", "metal2", "via1", "poly", "polycont", "ndiff", "pdiff", "ndiffc", "pdiffc")]
    routed = route(template, width, lanes, fixed, terminals, [], allow_poly=False, iterations=passes, gate_line=True)
    shapes = list(rail_shapes.values()) + nwell(template, width) + shapes + routed.shapes
    shapes = fix_min_area(shapes, template, width, keepouts)

    # pins, each with the landing that its part gave it
    landings = {port.name: port.label.moved(dx, 0) for layout, dx in zip(layouts, offsets)
                for port in layout.ports if port.name in cell.ports and port.label is not None}
    ports = pin_ports(cell, ways, shapes, rail_shapes, landings)
    return CellLayout(cell.name, width, template["row"]["height"], shapes, ports, lanes=lanes,
                      passes=routed.passes, graph=f"{routed.graph} to join the parts")


def gate_contacts(groups, template):
    """Contact every gate net's poly on the gate contact line, before routing.

    Neighbouring poly columns of one gate net are joined by a poly bar on
    the line and share one contact, on the first of them, so that a strap
    between them crosses the bar on Metal1. Each contact gets its poly pad,
    its contact and a Metal1 pad in the gap between the bands, where the
    template leaves room for one on every column at the least gate pitch.
    The router then joins Metal1 pads only, and the signal straps keep M1.b
    from every pad. Returns the new shapes and the terminal groups with the
    poly columns replaced by their Metal1 pads.
    """
    rules = template["rules"]
    y = template["gate_contact"]["y"]
    size, poly_pad = rules["Cnt_a"], rules["Cnt_a"] + 2 * rules["Cnt_d"]
    shapes, result = [], []
    columns = [(net, x) for net, layer, x, _ in groups if layer in ("poly", "split")]
    result = [group for group in groups if group[1] not in ("poly", "split")]

    # runs of neighbouring columns with one gate net; a split column, marked with no net, ends a run
    runs = []
    for net, x in columns:
        if runs and net is not None and runs[-1][0] == net:
            runs[-1][1].append(x)
        else:
            runs.append((net, [x]))

    # one contact for each run
    for net, xs in runs:
        if net is None:
            continue
        if len(xs) > 1:
            shapes.append(box("poly", xs[0], y - rules["Gat_a"] / 2, xs[-1], y + rules["Gat_a"] / 2, net))
        x = xs[0]
        pad = centred("metal1", x, y, size + 2 * rules["M1_c1"], size, net)
        shapes += [centred("poly", x, y, poly_pad, poly_pad, net), centred("polycont", x, y, size, size, net), pad]
        result.append((net, "metal1", x, [pad]))
    return shapes, result


def build_tap(path, template):
    """Draw the tap: an n tie under the VDD rail and a p tie in the body."""
    cell = netlist_reader.read(path)
    if cell.devices:
        raise LayoutError(f"{path}: the tap has devices; it holds ties only")
    if sorted(cell.ports) != sorted(SUPPLIES):
        raise LayoutError(f"{path}: the tap's ports must be VDD and VSS")
    rules = template["rules"]
    tap = template["tap"]
    width = round(tap["width_sites"] * template["site"]["width"], 6)
    edge = template["edge"]["diffusion"]
    size, space, enclosure = rules["Cnt_a"], rules["Cnt_b"], rules["Cnt_c"]
    rail_shapes = {r.net: r for r in rails(template, width)}
    shapes = list(rail_shapes.values()) + nwell(template, width)

    # n tie under the VDD rail, full width so that taps abut
    shapes.append(box("nsd", 0, tap["ntie_bottom"], width, tap["ntie_top"], "VDD"))
    shapes += contact_row("nsc", 0, width, (tap["ntie_bottom"] + tap["ntie_top"]) / 2, size, space,
                          enclosure + edge, "VDD")

    # p tie in the body, strapped down to the VSS rail
    inset = tap["ptie_inset"]
    shapes.append(box("psd", inset, tap["ptie_bottom"], width - inset, tap["ptie_top"], "VSS"))
    y = tap["ptie_bottom"] + enclosure + size / 2
    contacts = contact_row("psc", inset, width - inset, y, size, space, enclosure, "VSS")
    shapes += contacts
    left = min(c.x1 for c in contacts) / 1000 - rules["M1_c1"]
    right = max(c.x2 for c in contacts) / 1000 + rules["M1_c1"]
    shapes.append(box("metal1", left, 0, right, y + size / 2, "VSS"))

    ports = [Port("VDD", "inout", "power", [rail_shapes["VDD"]], rail_shapes["VDD"]),
             Port("VSS", "inout", "ground", [rail_shapes["VSS"]], rail_shapes["VSS"])]
    ports.sort(key=lambda p: cell.ports.index(p.name))
    return CellLayout(cell.name, width, template["row"]["height"], shapes, ports)


def contact_row(layer, low, high, y, size, space, enclosure, net):
    """Place a centred row of contacts between two x limits."""
    room = high - low - 2 * enclosure
    count = int((room + space + 1e-9) // (size + space))
    if count < 1:
        raise LayoutError(f"no room for a {layer} contact between {low} and {high} um")
    span = count * size + (count - 1) * space
    start = round(low + (high - low - span) / 2, 3)
    return [box(layer, start + i * (size + space), y - size / 2, start + i * (size + space) + size,
                y + size / 2, net) for i in range(count)]


def merged_area(shapes):
    """Return the area in um^2 of each merged polygon of the shapes."""
    region = db.Region()
    for s in shapes:
        region.insert(db.Box(s.x1, s.y1, s.x2, s.y2))
    region.merge()
    return [(polygon, polygon.area() / 1e6) for polygon in region.each()]


def fix_min_area(shapes, template, width, keepouts=()):
    """Stretch Metal1 and Metal2 pieces under the kit's least area (M1.d, M2.d) along their lane.

    Metal1 of a supply joins its rail and is left as it is. keepouts hold
    the pin ways, which a stretched Metal2 piece keeps clear of.
    """
    rules = template["rules"]
    checker = Rules(rules)
    height = nm(template["row"]["height"])
    result = list(shapes)
    for layer, (rule, name) in LEAST_AREA.items():
        least = rules[rule]
        margin = nm(template["edge"]["metal1"]) if layer == "metal1" else nm(rules["Mn_b"] / 2)
        nets = sorted({s.net for s in shapes if s.layer == layer and not (layer == "metal1" and s.net in SUPPLIES)})
        for net in nets:
            own = [s for s in result if s.layer == layer and s.net == net]
            for polygon, area in merged_area(own):
                if area >= least - 1e-9:
                    continue
                pieces = [s for s in own if polygon.bbox().overlaps(db.Box(s.x1, s.y1, s.x2, s.y2))
                          or polygon.bbox().touches(db.Box(s.x1, s.y1, s.x2, s.y2))]
                limits = (margin, nm(width) - margin, margin if layer == "metal2" else None,
                          height - margin if layer == "metal2" else None)
                grown = stretch(pieces, result + list(keepouts), area, least, checker, limits, nm(width))
                if grown is None:
                    raise LayoutError(f"{layer} of net {net} is {area:.4f} um^2, under {name}, "
                                      f"and cannot be stretched")
                result.append(grown)
    return result


def stretch(pieces, shapes, area, least, checker, limits, width):
    """Find one extension of a piece, sideways or up and down, that brings it to the least area.

    limits are the lowest and highest x and y that the extension may
    reach, None where the cell sets no limit, and width the cell's width.
    """
    occupancy = Occupancy(checker, [s for s in shapes if s.layer == "metal1" and s.width >= width])
    occupancy.add(shapes)
    need = (least - area) * 1e6
    low_x, high_x, low_y, high_y = limits
    for piece in sorted(pieces, key=lambda s: (s.x1, s.y1)):
        across = int(need / piece.height) + 10
        across += (-across) % 5
        along = int(need / piece.width) + 10
        along += (-along) % 5
        layer = piece.layer
        options = [Shape(layer, piece.x2 - 5, piece.y1, piece.x2 + across, piece.y2, piece.net),
                   Shape(layer, piece.x1 - across, piece.y1, piece.x1 + 5, piece.y2, piece.net),
                   Shape(layer, piece.x1, piece.y2 - 5, piece.x2, piece.y2 + along, piece.net),
                   Shape(layer, piece.x1, piece.y1 - along, piece.x2, piece.y1 + 5, piece.net)]
        for grown in options:
            if grown.x1 < low_x or grown.x2 > high_x:
                continue
            if (low_y is not None and grown.y1 < low_y) or (high_y is not None and grown.y2 > high_y):
                continue

            # a piece inside the polygon gains nothing by growing
            target = db.Box(grown.x1, grown.y1, grown.x2, grown.y2)
            if not any(polygon.bbox().overlaps(target) and area >= least - 1e-9
                       for polygon, area in merged_area(pieces + [grown])):
                continue
            if occupancy.clear([grown], pieces):
                return grown
    return None
