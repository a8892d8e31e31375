"""Two-row placement of fingers"""

import itertools
import math
import random
from dataclasses import dataclass, field

from .geometry import box

# exhaustive search up to this many columns, a seeded local search above
EXHAUSTIVE_COLUMNS = 8
LOCAL_SEARCH_SEED = 1
LOCAL_SEARCH_STEPS = 4000


class PlaceError(Exception):
    """A netlist that the placer cannot arrange."""


@dataclass
class Column:
    """One poly column: a gate net with a pMOS and an nMOS finger or either."""
    gate: str
    p: object = None
    n: object = None


@dataclass
class Placement:
    """Column order, finger orientation, slot kinds and x positions."""
    columns: list
    flips: dict
    slots: dict
    gate_x: list
    width: float
    contact_x: list = field(default_factory=list)


def make_columns(fingers):
    """Pair pMOS and nMOS fingers that share a gate net into columns."""
    by_gate = {}
    for finger in fingers:
        by_gate.setdefault(finger.gate, {"p": [], "n": []})[finger.kind].append(finger)
    columns = []
    for gate in sorted(by_gate):
        p_list, n_list = by_gate[gate]["p"], by_gate[gate]["n"]
        for index in range(max(len(p_list), len(n_list))):
            columns.append(Column(gate,
                                  p_list[index] if index < len(p_list) else None,
                                  n_list[index] if index < len(n_list) else None))
    return columns


def ends(finger, flipped):
    """Return the left and right diffusion nets of a finger."""
    return (finger.source, finger.drain) if flipped else (finger.drain, finger.source)


def orient_segment(fingers, supplies=("VDD", "VSS")):
    """Choose orientations of adjacent fingers to share the most diffusion.

    Dynamic programming over the fingers, left to right. Among equal
    shares, a supply net goes to the ends rather than between two fingers,
    because its strap runs to the rail and cuts Metal1 across the band.
    Further ties go to the path with fewer flips, so the result is
    deterministic.
    """
    best = {flip: ((0, 0), [flip]) for flip in (False, True)}
    for previous, finger in zip(fingers, fingers[1:]):
        step = {}
        for flip in (False, True):
            left, _ = ends(finger, flip)
            options = []
            for previous_flip, (score, path) in best.items():
                _, previous_right = ends(previous, previous_flip)
                shared = 1 if previous_right == left else 0
                inner_supply = 1 if shared and left in supplies else 0
                total = (score[0] + shared, score[1] - inner_supply)
                options.append((total, -sum(path), path + [flip]))
            score, _, path = max(options, key=lambda item: (item[0], item[1], [not f for f in item[2]]))
            step[flip] = (score, path)
        best = step
    score, path = max(best.values(), key=lambda item: (item[0], -sum(item[1]), [not f for f in item[1]]))
    return score[0], path


def orient(row):
    """Return per-position flips and the number of shared junctions of a row."""
    flips = {}
    shared = 0
    segment = []
    for position, finger in enumerate(row + [None]):
        if finger is not None:
            segment.append(position)
            continue
        if segment:
            score, path = orient_segment([row[p] for p in segment])
            for p, f in zip(segment, path):
                flips[p] = f
            shared += score
            segment = []
    return flips, shared


def slot_kinds(row, flips, keep_contact):
    """Name each junction of a row: shared, contact, break or edge."""
    kinds = []
    for position in range(len(row) + 1):
        left = row[position - 1] if position > 0 else None
        right = row[position] if position < len(row) else None
        if left is None and right is None:
            kinds.append(("none", None, None))
        elif left is None:
            kinds.append(("edge", None, ends(right, flips[position])[0]))
        elif right is None:
            kinds.append(("edge", ends(left, flips[position - 1])[1], None))
        else:
            left_net = ends(left, flips[position - 1])[1]
            right_net = ends(right, flips[position])[0]
            if left_net != right_net:
                kinds.append(("break", left_net, right_net))
            elif left_net in keep_contact:
                kinds.append(("contact", left_net, right_net))
            else:
                kinds.append(("shared", left_net, right_net))
    return kinds


class Pitches:
    """Gate-to-gate and edge distances from the kit's rules."""

    def __init__(self, template):
        r = template["rules"]
        self.gate = r["Gat_a"]
        half_gate = r["Gat_a"] / 2
        # gate edge to a contact's far side of its diffusion
        self.reach = half_gate + r["Cnt_f"] + r["Cnt_a"] + r["Cnt_c"]
        self.contact = 2 * (half_gate + r["Cnt_f"]) + r["Cnt_a"]
        self.pad = r["Cnt_a"] + 2 * r["Cnt_d"] + r["Gat_b"]
        self.shared = max(self.pad, r["Gat_a"] + r["Gat_b"])
        self.break_ = 2 * self.reach + r["Act_b"]
        self.end = self.reach + r["Gat_d"] + half_gate
        self.edge = template["edge"]["diffusion"] + self.reach
        self.pad_edge = template["edge"]["poly"] + r["Cnt_a"] / 2 + r["Cnt_d"]

    def junction(self, kind):
        """Return the least gate pitch across one junction kind."""
        return {"shared": self.shared, "contact": max(self.contact, self.pad), "break": self.break_,
                "edge": self.end, "none": self.pad}[kind]


def snap_up(value, step):
    """Round a length up to the grid."""
    return math.ceil(value / step - 1e-9) * step


def layout_rows(columns, order):
    """Return the pMOS and nMOS rows of one column order."""
    ordered = [columns[i] for i in order]
    return [c.p for c in ordered], [c.n for c in ordered]


def evaluate(columns, order, keep_contact, pitches, step):
    """Score a column order: width first, then estimated wire length."""
    p_row, n_row = layout_rows(columns, order)
    p_flips, _ = orient(p_row)
    n_flips, _ = orient(n_row)
    p_slots = slot_kinds(p_row, p_flips, keep_contact)
    n_slots = slot_kinds(n_row, n_flips, keep_contact)

    # gate positions
    left = max(pitches.edge if p_row[0] else 0, pitches.edge if n_row[0] else 0, pitches.pad_edge)
    xs = [snap_up(left, step)]
    for position in range(1, len(order)):
        pitch = max(pitches.junction(p_slots[position][0]), pitches.junction(n_slots[position][0]))
        xs.append(round(xs[-1] + snap_up(pitch, step), 6))
    right = max(pitches.edge if p_row[-1] else 0, pitches.edge if n_row[-1] else 0, pitches.pad_edge)
    extent = xs[-1] + right

    # wire length estimate: span of each net's terminals
    spots = {}
    for position, column in enumerate(columns[i] for i in order):
        spots.setdefault(column.gate, []).append(xs[position])
    for slots in (p_slots, n_slots):
        for position, (kind, left_net, right_net) in enumerate(slots):
            x = xs[min(position, len(xs) - 1)]
            for net in (left_net, right_net):
                if net is not None and kind != "shared":
                    spots.setdefault(net, []).append(x)
    length = sum(max(v) - min(v) for v in spots.values())
    return (round(extent, 6), round(length, 6)), (xs, extent, p_flips, n_flips, p_slots, n_slots)


def place(fingers, template, keep_contact):
    """Order columns and orient fingers for the narrowest cell.

    keep_contact holds every net that needs a contact wherever it appears in
    diffusion: ports, supplies, gate nets and nets of three or more fingers.
    """
    step = template["grid"]["step"]
    site = template["site"]["width"]
    pitches = Pitches(template)
    columns = make_columns(fingers)
    if not columns:
        raise PlaceError("the netlist has no devices to place")

    # search column orders
    count = len(columns)
    best = None
    if count <= EXHAUSTIVE_COLUMNS:
        candidates = itertools.permutations(range(count))
        for order in candidates:
            score, detail = evaluate(columns, order, keep_contact, pitches, step)
            if best is None or score < best[0]:
                best = (score, order, detail)
    else:
        generator = random.Random(LOCAL_SEARCH_SEED)
        order = list(range(count))
        score, detail = evaluate(columns, order, keep_contact, pitches, step)
        best = (score, tuple(order), detail)
        for _ in range(LOCAL_SEARCH_STEPS):
            i, j = generator.sample(range(count), 2)
            trial = list(best[1])
            trial[i], trial[j] = trial[j], trial[i]
            score, detail = evaluate(columns, trial, keep_contact, pitches, step)
            if score < best[0]:
                best = (score, tuple(trial), detail)

    # fix the positions
    _, order, (xs, extent, p_flips, n_flips, p_slots, n_slots) = best
    width = snap_up(extent, site)
    shift = snap_up((width - extent) / 2, step) if width > extent else 0
    xs = [round(x + shift, 6) for x in xs]
    ordered = [columns[i] for i in order]
    flips = {"p": p_flips, "n": n_flips}
    return Placement(ordered, flips, {"p": p_slots, "n": n_slots}, xs, round(width, 6))


def contact_stack(low, high, rules):
    """Return contact y ranges that fit a diffusion piece, from the low end."""
    size, space, enclosure = rules["Cnt_a"], rules["Cnt_b"], rules["Cnt_c"]
    first = low + enclosure
    stack = []
    y = first
    while y + size <= high - enclosure + 1e-9:
        stack.append((round(y, 6), round(y + size, 6)))
        y += size + space
    return stack


def finger_span(kind, width, template):
    """Return the y range of a finger's diffusion in its band."""
    if kind == "n":
        low = template["nmos"]["band_bottom"]
        return low, round(low + width, 6)
    high = template["pmos"]["band_top"]
    return round(high - width, 6), high


def draw(placement, template):
    """Draw diffusion, gates, contacts and their Metal1 straps.

    Returns the shapes and the terminals: for each net, a list of groups of
    shapes that are already joined (a strap, a gate stub).
    """
    rules = template["rules"]
    pitches = Pitches(template)
    half_gate = rules["Gat_a"] / 2
    gate_y = template["gate_contact"]["y"]
    height = template["row"]["height"]
    shapes = []
    terminals = []

    # gates and diffusion per row
    for kind in ("p", "n"):
        layer = "pdiff" if kind == "p" else "ndiff"
        contact_layer = "pdiffc" if kind == "p" else "ndiffc"
        slots = placement.slots[kind]
        row = [getattr(column, kind) for column in placement.columns]
        for position, finger in enumerate(row):
            if finger is None:
                continue
            x = placement.gate_x[position]
            low, high = finger_span(kind, finger.width, template)

            # diffusion from junction to junction
            left_kind = slots[position][0]
            right_kind = slots[position + 1][0]
            left_x = x - (pitches.reach if left_kind in ("edge", "break") else
                          (x - placement.gate_x[position - 1]) / 2)
            right_x = x + (pitches.reach if right_kind in ("edge", "break") else
                           (placement.gate_x[position + 1] - x) / 2)
            shapes.append(box(layer, left_x, low, right_x, high))

        # contacts and straps at each junction
        for position, (kind_name, left_net, right_net) in enumerate(slots):
            if kind_name in ("none", "shared"):
                continue
            places = []
            if kind_name == "contact":
                x = (placement.gate_x[position - 1] + placement.gate_x[position]) / 2
                widths = [row[position - 1].width, row[position].width]
                places.append((x, left_net, min(widths)))
            else:
                if left_net is not None:
                    x = placement.gate_x[position - 1] + pitches.reach - rules["Cnt_c"] - rules["Cnt_a"] / 2
                    places.append((x, left_net, row[position - 1].width))
                if right_net is not None:
                    x = placement.gate_x[position] - pitches.reach + rules["Cnt_c"] + rules["Cnt_a"] / 2
                    places.append((x, right_net, row[position].width))
            for x, net, width in places:
                x = round(x, 6)
                placement.contact_x.append(x)
                low, high = finger_span(kind, width, template)
                stack = contact_stack(low, high, rules)
                if kind == "p":
                    stack = [(round(high - (b - low), 6), round(high - (a - low), 6)) for a, b in stack]
                group = []
                for a, b in stack:
                    shapes.append(box(contact_layer, x - rules["Cnt_a"] / 2, a, x + rules["Cnt_a"] / 2, b, net))
                strap_low = min(a for a, _ in stack)
                strap_high = max(b for _, b in stack)
                half = rules["Cnt_a"] / 2 + rules["M1_c1"]
                strap = box("metal1", x - half, strap_low, x + half, strap_high, net)
                shapes.append(strap)
                group.append(strap)

                # join supply straps to their rail
                if net == "VSS" and kind == "n":
                    tie = box("metal1", x - half, 0, x + half, strap_high, net)
                    shapes.append(tie)
                    group.append(tie)
                elif net == "VDD" and kind == "p":
                    tie = box("metal1", x - half, strap_low, x + half, height, net)
                    shapes.append(tie)
                    group.append(tie)
                terminals.append((net, "metal1", x, group))

    # poly columns, each reaching the gate contact line
    for position, column in enumerate(placement.columns):
        x = placement.gate_x[position]
        ys = []
        if column.n is not None:
            low, high = finger_span("n", column.n.width, template)
            ys += [low - rules["Gat_c"], high + rules["Gat_c"]]
        if column.p is not None:
            low, high = finger_span("p", column.p.width, template)
            ys += [low - rules["Gat_c"], high + rules["Gat_c"]]
        ys += [gate_y - half_gate, gate_y + half_gate]
        gate = box("poly", x - half_gate, min(ys), x + half_gate, max(ys), column.gate)
        shapes.append(gate)
        terminals.append((column.gate, "poly", round(x, 6), [gate]))
    return shapes, terminals
