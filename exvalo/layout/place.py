"""Two-row placement of fingers"""

import itertools
import math
import random
from dataclasses import dataclass, field

from .geometry import box, centred

# exhaustive search up to this many columns, a seeded local search above
EXHAUSTIVE_COLUMNS = 8
LOCAL_SEARCH_SEED = 1
LOCAL_SEARCH_STEPS = 4000

# sites that a cell may grow by to line its pins up with Metal2 tracks
EXTRA_SITES = 1

# pairings of a gate's pMOS and nMOS fingers tried, at most
PAIRING_LIMIT = 24

# supply nets, which tie to the rails and take no routing channel
SUPPLIES = ("VDD", "VSS")


class PlaceError(Exception):
    """A netlist that the placer cannot arrange."""


@dataclass
class Column:
    """One poly column: a gate net with a pMOS and an nMOS finger or either.

    A split column holds the nMOS and pMOS of a transmission gate, whose
    gates differ. Its poly is cut in the gap between the bands, and each
    half has its own gate contact, the nMOS's left of the column and the
    pMOS's right of it. gate is then the nMOS's gate.
    """
    gate: str
    p: object = None
    n: object = None
    split: bool = False

    def gates(self):
        """Return each gate net of the column with its contact's side, -1 left, 0 centred, 1 right."""
        if self.split:
            return [(self.n.gate, -1), (self.p.gate, 1)]
        return [(self.gate, 0)]


@dataclass
class Placement:
    """Column order, finger orientation, slot kinds and x positions."""
    columns: list
    flips: dict
    slots: dict
    gate_x: list
    width: float
    contact_x: list = field(default_factory=list)
    routed_pads: bool = False
    staggered: bool = False


def make_columns(fingers, pairing=None):
    """Pair pMOS and nMOS fingers that share a gate net into columns.

    pairing maps a gate net to the order of its nMOS fingers, which are
    paired in that order with the gate's pMOS fingers.
    """
    by_gate = {}
    for finger in fingers:
        by_gate.setdefault(finger.gate, {"p": [], "n": []})[finger.kind].append(finger)
    columns = []
    for gate in sorted(by_gate):
        p_list, n_list = by_gate[gate]["p"], by_gate[gate]["n"]
        if pairing and gate in pairing:
            n_list = [n_list[i] for i in pairing[gate]]
        for index in range(max(len(p_list), len(n_list))):
            columns.append(Column(gate,
                                  p_list[index] if index < len(p_list) else None,
                                  n_list[index] if index < len(n_list) else None))
    return columns


def transmission_gates(fingers, widest_p, supplies=False):
    """Pair nMOS and pMOS fingers that join the same two nets under different gates.

    Each pair becomes a split column. A pMOS finger wider than widest_p
    leaves no room for the split gate contacts and stays unpaired. With
    supplies set, a pair may hold a supply too, as a 1 loop's pMOS and
    its twin nMOS from VDD do. Returns the split columns and the fingers
    left over, in netlist order.
    """
    taken = set()
    columns = []
    for n in fingers:
        if n.kind != "n" or ({n.drain, n.source} & set(SUPPLIES) and not supplies):
            continue
        for p in fingers:
            if (p.kind == "p" and id(p) not in taken and p.gate != n.gate and p.width <= widest_p + 1e-9
                    and {p.drain, p.source} == {n.drain, n.source}):
                columns.append(Column(n.gate, p, n, split=True))
                taken |= {id(p), id(n)}
                break
    return columns, [finger for finger in fingers if id(finger) not in taken]


def pairings(fingers, limit):
    """List the ways of pairing each gate's pMOS and nMOS fingers, at most limit of them.

    Only gates with two or more fingers of each kind have a choice. The
    first entry is the plain order, so a netlist without a choice gives one.
    """
    counts = {}
    for finger in fingers:
        counts.setdefault(finger.gate, {"p": 0, "n": 0})[finger.kind] += 1
    choices = [(gate, list(itertools.permutations(range(count["n"]))))
               for gate, count in sorted(counts.items()) if count["p"] >= 2 and count["n"] >= 2]
    result = []
    for combination in itertools.product(*[options for _, options in choices]):
        result.append({gate: order for (gate, _), order in zip(choices, combination)})
        if len(result) >= limit:
            break
    return result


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
    """Gate-to-gate and edge distances from the kit's rules.

    A finger narrower than a contacted diffusion gets a dog-bone: the
    diffusion widens to hold the contact, and the contact keeps Cnt.c plus
    Gat.d from the gate instead of Cnt.f, so that the widened corner keeps
    Gat.d from the gate's endcap. The kit's transistor PCells do the same.
    """

    def __init__(self, template, staggered=False, routed_pads=False):
        r = template["rules"]
        self.rules = r

        # Staggered gate pads leave a signal strap room to pass between
        # them, so its contact needs no crossing room (Layout, Design, step 3).
        # Where the router places the gate contacts, a split column needs
        # no room for pads beside its cut either.
        self.staggered = staggered
        self.routed_pads = routed_pads
        self.gate = r["Gat_a"]
        self.half_gate = r["Gat_a"] / 2
        self.contacted = r["Cnt_a"] + 2 * r["Cnt_c"]
        self.pad = r["Cnt_a"] + 2 * r["Cnt_d"] + r["Gat_b"]
        self.shared = max(self.pad, r["Gat_a"] + r["Gat_b"])
        self.edge_margin = template["edge"]["diffusion"]
        self.pad_edge = template["edge"]["poly"] + r["Cnt_a"] / 2 + r["Cnt_d"]

        # Where two fingers of different widths share diffusion, the wider
        # one's diffusion runs Act.c past its gate before it steps down, and
        # the step keeps Gat.d from the narrower gate's endcap.
        self.extension = self.half_gate + r["Act_c"]
        self.step_down = self.extension + r["Gat_d"] + self.half_gate

        # gate centre to a signal strap's centre: a gate contact's Metal1
        # pad, M1.b, and half a minimum wire
        self.crossing = r["Cnt_a"] / 2 + r["M1_c1"] + r["M1_b"] + r["M1_a"] / 2

        # A split column's gate contacts sit beside the cut, each poly pad
        # Gat.b from the other half's poly. The centre offset, the pads'
        # outer poly and Metal1 edges, and the nearest signal strap follow.
        self.poly_pad = r["Cnt_a"] + 2 * r["Cnt_d"]
        self.metal_pad = r["Cnt_a"] / 2 + r["M1_c1"]
        self.split_pad = self.half_gate + r["Gat_b"] + self.poly_pad / 2
        self.split_poly = self.split_pad + self.poly_pad / 2
        self.split_metal = self.split_pad + self.metal_pad
        self.split_strap = self.split_metal + r["M1_b"] + r["M1_a"] / 2

        # gate to gate beside a split column: poly pad to poly pad, or Metal1 pad to pad
        self.beside_split = max(self.split_poly + r["Gat_b"] + self.poly_pad / 2,
                                self.split_metal + r["M1_b"] + self.metal_pad)
        self.between_splits = max(2 * self.split_poly + r["Gat_b"], 2 * self.split_metal + r["M1_b"])

    def narrow(self, width):
        """Tell whether a finger needs a dog-bone at its contacts."""
        return width < self.contacted - 1e-9

    def to_contact(self, width):
        """Return the space from a finger's gate to its contact."""
        r = self.rules
        return r["Cnt_c"] + r["Gat_d"] if self.narrow(width) else r["Cnt_f"]

    def reach(self, width, net=None, split=False):
        """Return the gate centre to the far side of its contact's diffusion."""
        r = self.rules
        return self.contact_offset(width, net, split) + r["Cnt_a"] / 2 + r["Cnt_c"]

    def contact_offset(self, width, net=None, split=False):
        """Return the gate centre to its contact's centre.

        A signal net's strap leaves its contact through the gap between the
        rows, so it keeps M1.b from a gate contact pad on the gate beside it,
        which a split column moves out to one side. Supply straps run to
        their rail and need no such room.
        """
        offset = self.half_gate + self.to_contact(width) + self.rules["Cnt_a"] / 2
        split = split and not self.routed_pads
        if net is not None and net not in SUPPLIES and not self.staggered:
            offset = max(offset, self.split_strap if split else self.crossing)
        return offset

    def edge(self, width, net=None, split=False):
        """Return the least distance from the cell edge to an end gate."""
        least = self.edge_margin + self.reach(width, net, split)
        if split and not self.routed_pads:
            least = max(least, self.split_poly + self.rules["Gat_b"] / 2)
        return least

    def junction(self, kind, left=None, right=None, left_net=None, right_net=None, splits=(False, False)):
        """Return the least gate pitch across one junction kind.

        left and right are the widths of the fingers on either side of the
        junction in this row, None where there is none, left_net and
        right_net the nets that the junction holds on either side, and
        splits tells whether the columns on either side are split.
        """
        r = self.rules
        left_split, right_split = splits
        if self.routed_pads:
            left_split = right_split = False
        if kind in ("shared", "contact") and abs(left - right) > 1e-9:
            least = self.step_down
        else:
            least = 0
        if left_split and right_split:
            least = max(least, self.between_splits)
        elif left_split or right_split:
            least = max(least, self.beside_split)
        if kind == "shared":
            return max(self.shared, least)
        if kind == "contact":
            return max(self.contact_offset(left, left_net, left_split)
                       + self.contact_offset(right, right_net, right_split), self.pad, least)
        if kind == "break":
            return max(self.reach(left, left_net, left_split) + self.reach(right, right_net, right_split)
                       + r["Act_b"], least)
        if kind == "edge":
            if left is not None:
                return self.reach(left, left_net, left_split) + r["Gat_d"] + self.half_gate
            return self.reach(right, right_net, right_split) + r["Gat_d"] + self.half_gate
        return max(self.pad, least)

    def split_fits(self, template):
        """Return the widest pMOS finger that leaves room for a split column's gate contacts.

        The nMOS half's poly ends one poly width above the bottom of its
        pad, the pMOS half's bar starts Gat.b higher and is one poly width
        tall, and the pMOS diffusion keeps Gat.d from that bar.
        """
        r = self.rules
        top = self.split_bar(template)[1][1]
        return round(template["pmos"]["band_top"] - (top + r["Gat_d"]), 6)

    def split_bar(self, template):
        """Return the y ranges of a split column's nMOS bar and pMOS bar."""
        r = self.rules
        y = template["gate_contact"]["y"]
        n_low = y - self.poly_pad / 2
        n_high = n_low + r["Gat_a"]
        p_low = n_high + r["Gat_b"]
        return (round(n_low, 6), round(n_high, 6)), (round(p_low, 6), round(p_low + r["Gat_a"], 6))


# fingers of one row up to which the lower bound searches every chain order
BOUND_FINGERS = 16


@dataclass
class RowBound:
    """The shortest chain of one row: its length edge to edge, its fingers in order and its junctions."""
    length: float
    fingers: list
    flips: list
    junctions: list

    def breaks(self):
        """Count the diffusion breaks of the chain."""
        return sum(1 for kind, _, _ in self.junctions if kind == "break")


def row_bound(row, kind, pitches, keep_contact, step):
    """Find the order and flips of one row's fingers with the least length, edges included.

    The length is the sum of the row's junction pitches from Pitches, each
    snapped up to the grid as the placer snaps it, with no room for gate
    pads beside the signal contacts when pitches are staggered. The search
    is exact over every order and flip (dynamic programming over subsets),
    so it holds at most BOUND_FINGERS fingers.
    """
    if not row:
        raise PlaceError(f"the {kind}MOS row has no fingers to bound")
    if len(row) > BOUND_FINGERS:
        raise PlaceError(f"the {kind}MOS row has {len(row)} fingers; the lower bound searches at most "
                         f"{BOUND_FINGERS}")

    def junction(left, left_flip, right, right_flip):
        left_net = ends(left, left_flip)[1]
        right_net = ends(right, right_flip)[0]
        if left_net != right_net:
            name = "break"
        else:
            name = "contact" if left_net in keep_contact else "shared"
        pitch = pitches.junction(name, left.width, right.width, strap_net(left_net, kind), strap_net(right_net, kind))
        return snap_up(pitch, step), (name, left_net, right_net)

    # every pitch once: edges of each finger and flip, and each junction between two
    count = len(row)
    states = [(index, flip) for index in range(count) for flip in (False, True)]
    left_edge = [snap_up(pitches.edge(row[i].width, strap_net(ends(row[i], f)[0], kind)), step) for i, f in states]
    right_edge = [snap_up(pitches.edge(row[i].width, strap_net(ends(row[i], f)[1], kind)), step) for i, f in states]
    table = [[junction(row[i], f, row[j], g)[0] for j, g in states] for i, f in states]

    # add one finger at a time, keeping the shortest chain of each set of fingers and its last state
    size = len(states)
    infinity = float("inf")
    best = [[infinity] * size for _ in range(1 << count)]
    parent = [[-1] * size for _ in range(1 << count)]
    for state, (index, _) in enumerate(states):
        best[1 << index][state] = left_edge[state]
    for mask in range(1, 1 << count):
        row_best = best[mask]
        for state in range(size):
            length = row_best[state]
            if length == infinity:
                continue
            pitches_from = table[state]
            for following in range(size):
                bit = 1 << (following >> 1)
                if mask & bit:
                    continue
                total = length + pitches_from[following]
                if total < best[mask | bit][following] - 1e-9:
                    best[mask | bit][following] = total
                    parent[mask | bit][following] = state

    # close each full chain at the right edge and keep the shortest, the lowest state on a tie
    full = (1 << count) - 1
    length, last = min((round(best[full][state] + right_edge[state], 6), state) for state in range(size))

    # walk back to the first finger
    order, flips = [], []
    mask, state = full, last
    while state >= 0:
        index, flip = states[state]
        order.append(index)
        flips.append(flip)
        state, mask = parent[mask][state], mask & ~(1 << index)
    order.reverse()
    flips.reverse()

    # name the chain's junctions
    fingers = [row[index] for index in order]
    junctions = [junction(a, fa, b, fb)[1] for a, fa, b, fb in zip(fingers, flips, fingers[1:], flips[1:])]
    return RowBound(length, fingers, flips, junctions)


def lower_bound(fingers, template, keep_contact):
    """Return the lower bound of a cell's width in um and each row's shortest chain (R27).

    Each row is bounded alone, by its shortest chain with staggered gate
    pads. A real placement also lines the rows' fingers up in columns, so
    it is never narrower than the longer row's chain.
    """
    pitches = Pitches(template, staggered=True)
    step = template["grid"]["step"]
    rows = {}
    for kind in ("p", "n"):
        rows[kind] = row_bound([f for f in fingers if f.kind == kind], kind, pitches, keep_contact, step)
    return max(row.length for row in rows.values()), rows


def snap_up(value, step):
    """Round a length up to the grid."""
    return math.ceil(value / step - 1e-9) * step


def layout_rows(columns, order):
    """Return the pMOS and nMOS rows of one column order."""
    ordered = [columns[i] for i in order]
    return [c.p for c in ordered], [c.n for c in ordered]


def strap_net(net, kind):
    """Name a contact's net for the crossing room: a supply in the other row's band is a signal.

    The twin nMOS of a 1 loop takes VDD in the nMOS band, and its strap
    crosses the gap to a VDD strap or the rail like any signal.
    """
    if (net == "VDD" and kind == "n") or (net == "VSS" and kind == "p"):
        return f"{net}_crossing"
    return net


def junction_pitch(pitches, row, slots, position, kind, splits):
    """Return the least pitch that one row needs between two neighbouring columns."""
    left, right = row[position - 1], row[position]
    junction, left_net, right_net = slots[position]
    return pitches.junction(junction, left.width if left else None, right.width if right else None,
                            strap_net(left_net, kind), strap_net(right_net, kind),
                            (splits[position - 1], splits[position]))


def row_contacts(slots, kind):
    """Return each net's contact positions in one row, junction p at p - 0.5.

    A supply in its own band is left out, because its strap runs to its
    rail. A supply in the other band counts under its crossing name.
    """
    found = {}
    for position, (junction, left, right) in enumerate(slots):
        if junction in ("none", "shared"):
            continue
        for net, offset in ((left, -0.1), (right, 0.1)):
            if net is not None:
                name = strap_net(net, kind)
                if name not in SUPPLIES:
                    found.setdefault(name, []).append(position - 0.5 + (offset if junction == "break" else 0))
    return found


def supply_positions(slots, supply):
    """Return the positions of one supply's contacts in a row."""
    return [position - 0.5 + (offset if junction == "break" else 0)
            for position, (junction, left, right) in enumerate(slots)
            for net, offset in ((left, -0.1), (right, 0.1)) if net == supply]


def forced_crossings(columns, order, p_slots, n_slots):
    """Count the Metal1 crossings that a column order forces between signal nets.

    Metal1 cannot pass over the pMOS contacts to the VDD rail or under the
    nMOS contacts to the VSS rail, so a net with contacts in both rows is a
    wall from top to bottom. Two walls whose order differs between the rows
    cross, and a net that is no wall itself, with contacts and gate columns
    on both sides of a wall, must cross it. A gate column can be reached on either side of a
    wall that passes across it. The count is an estimate for ranking only.
    """
    top, bottom = row_contacts(p_slots, "p"), row_contacts(n_slots, "n")

    # A supply contact in the other band reaches its rail through the
    # nearest strap of that supply in its own band, so that pair is a wall.
    for supply, here, there, own in (("VDD", bottom, top, p_slots), ("VSS", top, bottom, n_slots)):
        name = strap_net(supply, "n" if supply == "VDD" else "p")
        straps = supply_positions(own, supply)
        if name in here and straps:
            there[name] = sorted({min(straps, key=lambda x: (abs(x - y), x)) for y in here[name]})
    gates = {}
    for position, index in enumerate(order):
        for gate, _ in columns[index].gates():
            if gate not in SUPPLIES:
                gates.setdefault(gate, []).append(position)
    walls = {net: (min(top[net]), max(top[net]), min(bottom[net]), max(bottom[net]))
             for net in sorted(set(top) & set(bottom))}

    def side(x, low, high):
        return "left" if x < low else "right" if x > high else "inside"

    count = 0
    names = sorted(walls)
    for first, second in itertools.combinations(names, 2):
        a, b = walls[first], walls[second]
        upper = side(a[0], b[0], b[1]) if a[1] < b[0] or a[0] > b[1] else "inside"
        lower = side(a[2], b[2], b[3]) if a[3] < b[2] or a[2] > b[3] else "inside"
        if "inside" in (upper, lower) or upper != lower:
            count += 1
    for net in sorted(set(top) | set(bottom) | set(gates)):
        for wall in names:
            if wall == net or net in walls:
                continue
            low_top, high_top, low_bottom, high_bottom = walls[wall]
            options = [{side(x, low_top, high_top)} for x in top.get(net, [])]
            options += [{side(x, low_bottom, high_bottom)} for x in bottom.get(net, [])]
            options += [{side(x, low_top, high_top), side(x, low_bottom, high_bottom)} - {"inside"}
                        or {"inside"} for x in gates.get(net, [])]
            if not any(all(where in choice for choice in options) for where in ("left", "right")):
                count += 1
    return count


def evaluate(columns, order, keep_contact, pitches, step):
    """Score a column order: width first, then estimated wire length."""
    p_row, n_row = layout_rows(columns, order)
    p_flips, _ = orient(p_row)
    n_flips, _ = orient(n_row)
    p_slots = slot_kinds(p_row, p_flips, keep_contact)
    n_slots = slot_kinds(n_row, n_flips, keep_contact)
    splits = [columns[i].split for i in order]

    # gate positions
    left = max([pitches.edge(row[0].width, strap_net(slots[0][2], kind), splits[0])
                for row, slots, kind in ((p_row, p_slots, "p"), (n_row, n_slots, "n")) if row[0]] + [pitches.pad_edge])
    xs = [snap_up(left, step)]
    for position in range(1, len(order)):
        pitch = max(junction_pitch(pitches, row, slots, position, kind, splits)
                    for row, slots, kind in ((p_row, p_slots, "p"), (n_row, n_slots, "n")))
        xs.append(round(xs[-1] + snap_up(pitch, step), 6))
    right = max([pitches.edge(row[-1].width, strap_net(slots[-1][1], kind), splits[-1])
                 for row, slots, kind in ((p_row, p_slots, "p"), (n_row, n_slots, "n")) if row[-1]] + [pitches.pad_edge])
    extent = xs[-1] + right

    # wire length estimate: span of each net's terminals
    spots = {}
    for position, column in enumerate(columns[i] for i in order):
        for gate, side in column.gates():
            spots.setdefault(gate, []).append(round(xs[position] + side * pitches.split_pad, 6))
    for slots in (p_slots, n_slots):
        for position, (kind, left_net, right_net) in enumerate(slots):
            x = xs[min(position, len(xs) - 1)]
            for net in (left_net, right_net):
                if net is not None and kind != "shared":
                    spots.setdefault(net, []).append(x)
    length = sum(max(v) - min(v) for v in spots.values())

    # Metal1 crossings that the order forces
    crossings = forced_crossings(columns, order, p_slots, n_slots)

    # channel density: signal nets whose span covers each gate or junction
    spans = [(min(v), max(v)) for net, v in spots.items() if net not in SUPPLIES]
    density = max(sum(1 for low, high in spans if low - 1e-9 <= x <= high + 1e-9) for x in xs)
    return (round(extent, 6), crossings, density, round(length, 6)), (xs, extent, p_flips, n_flips, p_slots, n_slots)


def ranking(score, site):
    """Rank a placement by forced crossings, then whole sites, channel density, extent and length.

    Crossings come before width because each one needs Metal2 in the cell,
    and a pass network with fewer of them routes where a narrower one does
    not finish.
    """
    extent, crossings, density, length = score
    return (crossings, round(snap_up(extent, site), 6), density, extent, length)


def place(fingers, template, keep_contact, pins=(), split=False, routed_pads=False, staggered=False):
    """Order columns and orient fingers, with the fewest forced crossings, then the narrowest.

    keep_contact holds every net that needs a contact wherever it appears in
    diffusion: ports, supplies, gate nets and nets of three or more fingers.
    With split set, each transmission gate becomes a split column. With
    routed_pads set the router places the gate contacts: a split column
    takes no pad room, may hold a supply (a 1 loop's pMOS with its twin
    nMOS), and the cell takes no extra site for its pins. staggered drops
    the crossing room beside signal contacts too.
    """
    step = template["grid"]["step"]
    site = template["site"]["width"]
    pitches = Pitches(template, staggered, routed_pads)
    if not fingers:
        raise PlaceError("the netlist has no devices to place")

    # search pairings and column orders
    best = None
    widest_p = template["pmos"]["band_top"] - template["pmos"]["band_bottom"] if routed_pads else \
        pitches.split_fits(template)
    splits, rest = transmission_gates(fingers, widest_p, routed_pads) if split else ([], fingers)
    for pairing in pairings(rest, PAIRING_LIMIT):
        columns = splits + make_columns(rest, pairing)
        count = len(columns)
        if count <= EXHAUSTIVE_COLUMNS:
            for order in itertools.permutations(range(count)):
                score, detail = evaluate(columns, order, keep_contact, pitches, step)
                score = ranking(score, site)
                if best is None or score < best[0]:
                    best = (score, columns, order, detail)
            continue
        generator = random.Random(LOCAL_SEARCH_SEED)
        order = list(range(count))
        score, detail = evaluate(columns, order, keep_contact, pitches, step)
        local = (ranking(score, site), columns, tuple(order), detail)
        for _ in range(LOCAL_SEARCH_STEPS):
            trial = neighbour(local[2], generator)
            score, detail = evaluate(columns, trial, keep_contact, pitches, step)
            score = ranking(score, site)

            # Accept an equal score too, so that the search drifts across
            # plateaus, where most orders of a large cell score alike.
            if score <= local[0]:
                local = (score, columns, tuple(trial), detail)
        if best is None or local[0] < best[0]:
            best = local

    # fix the order
    _, columns, order, (xs, extent, p_flips, n_flips, p_slots, n_slots) = best

    # Shift the columns within the spare width so that the most pins line
    # up with Metal2 tracks. An extra site is taken only where it lines up
    # more pins.
    ordered = [columns[i] for i in order]
    slots = {"p": p_slots, "n": n_slots}
    choice = None
    for extra in range((0 if routed_pads else EXTRA_SITES) + 1):
        width = snap_up(extent, site) + extra * site
        spare = round((width - extent) / step)
        centre = spare // 2
        for steps in sorted(range(spare + 1), key=lambda steps: (abs(steps - centre), steps)):
            aligned = aligned_pins(ordered, [x + steps * step for x in xs], slots, pitches, pins, template)
            if choice is None or aligned > choice[0]:
                choice = (aligned, width, steps * step)
    _, width, shift = choice
    xs = [round(x + shift, 6) for x in xs]
    flips = {"p": p_flips, "n": n_flips}
    return Placement(ordered, flips, {"p": p_slots, "n": n_slots}, xs, round(width, 6), routed_pads=routed_pads,
                     staggered=staggered)


def neighbour(order, generator):
    """Return a column order one move from order: a swap, a reversed run or a moved column.

    Swaps alone do not carry a whole segment of columns to the far end
    of the row, which a full adder's best order needs.
    """
    trial = list(order)
    move = generator.randrange(3)
    first, last = sorted(generator.sample(range(len(trial)), 2))
    if move == 0:
        trial[first], trial[last] = trial[last], trial[first]
    elif move == 1:
        trial[first:last + 1] = reversed(trial[first:last + 1])
    elif generator.randrange(2):
        trial.insert(last, trial.pop(first))
    else:
        trial.insert(first, trial.pop(last))
    return trial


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


def contact_places(gate_x, pitches, row, slot, position, step, kind, splits=None):
    """Return (x, net, finger width) of each contact at one junction of a row.

    splits tells for each column whether it is split, none where None.
    """
    kind_name, left_net, right_net = slot
    places = []
    splits = splits or [False] * len(row)
    if kind_name in ("none", "shared"):
        return places
    if kind_name == "contact":
        left, right = row[position - 1], row[position]
        low_x = gate_x[position - 1] + pitches.contact_offset(left.width, strap_net(left_net, kind),
                                                               splits[position - 1])
        high_x = gate_x[position] - pitches.contact_offset(right.width, strap_net(right_net, kind),
                                                           splits[position])
        x = math.floor((low_x + high_x) / 2 / step + 1e-9) * step
        places.append((x, left_net, min(left.width, right.width)))
        return places
    if left_net is not None:
        finger = row[position - 1]
        places.append((gate_x[position - 1] + pitches.contact_offset(finger.width, strap_net(left_net, kind),
                                                                     splits[position - 1]),
                       left_net, finger.width))
    if right_net is not None:
        finger = row[position]
        places.append((gate_x[position] - pitches.contact_offset(finger.width, strap_net(right_net, kind),
                                                                 splits[position]),
                       right_net, finger.width))
    return places


def aligned_pins(columns, gate_x, slots, pitches, pins, template):
    """Count the pin nets with a gate contact or a strap centred within reach of a Metal2 track.

    A Via1 landing turned upright (V1.c across, V1.c1 along) fits inside a
    strap or gate pad whose centre lies this close to the track.
    """
    r = template["rules"]
    step = template["grid"]["step"]
    reach = (r["Cnt_a"] + 2 * r["M1_c1"] - (r["V1_a"] + 2 * r["V1_c"])) / 2
    offset, pitch = template["metal2"]["x_offset"], template["metal2"]["x_pitch"]
    spots = {}
    splits = [column.split for column in columns]
    for position, column in enumerate(columns):
        for gate, side in column.gates():
            spots.setdefault(gate, []).append(gate_x[position] + side * pitches.split_pad)
    for kind in ("p", "n"):
        row = [getattr(column, kind) for column in columns]
        for position, slot in enumerate(slots[kind]):
            for x, net, _ in contact_places(gate_x, pitches, row, slot, position, step, kind, splits):
                spots.setdefault(net, []).append(x)
    count = 0
    for net in pins:
        for x in spots.get(net, []):
            nearest = offset + round((x - offset) / pitch) * pitch
            if abs(x - nearest) <= reach + 1e-9:
                count += 1
                break
    return count


def split_gates(column, x, pitches, template):
    """Draw a split column's two poly halves with their gate contacts.

    The nMOS half rises to a bar that runs left to its pad, and the pMOS
    half falls to a bar Gat.b higher that runs right to its pad, which is
    stretched up to meet the bar. Both contacts sit on the gate contact
    line. Returns the shapes and the terminals: each half's Metal1 pad, and
    a marker that keeps gate_contacts from joining columns across this one.
    """
    rules = template["rules"]
    half_gate = rules["Gat_a"] / 2
    y = template["gate_contact"]["y"]
    size = rules["Cnt_a"]
    (n_low, n_high), (p_low, p_high) = pitches.split_bar(template)
    pad = pitches.poly_pad
    shapes, terminals = [], []
    for finger, side in ((column.n, -1), (column.p, 1)):
        low, high = finger_span(finger.kind, finger.width, template)
        centre = x + side * pitches.split_pad
        if side < 0:
            strip = box("poly", x - half_gate, low - rules["Gat_c"], x + half_gate, n_high, finger.gate)
            bar = box("poly", centre, n_low, x + half_gate, n_high, finger.gate)
            poly_pad = centred("poly", centre, y, pad, pad, finger.gate)
        else:
            strip = box("poly", x - half_gate, p_low, x + half_gate, high + rules["Gat_c"], finger.gate)
            bar = box("poly", x - half_gate, p_low, centre, p_high, finger.gate)
            poly_pad = box("poly", centre - pad / 2, y - pad / 2, centre + pad / 2, p_high, finger.gate)
        metal = centred("metal1", centre, y, size + 2 * rules["M1_c1"], size, finger.gate)
        shapes += [strip, bar, poly_pad, centred("polycont", centre, y, size, size, finger.gate), metal]
        terminals.append((finger.gate, "metal1", round(centre, 6), [metal]))
    terminals.append((None, "split", round(x, 6), []))
    return shapes, terminals


def gate_stub(finger, x, template, reach_lane):
    """Draw a finger's gate with its endcaps, out into the gap to the nearest lane where reach_lane is set.

    The router contacts the gate on a lane, so a gate that no column
    carries across the gap runs on to the first lane beyond its endcap
    where a poly node keeps Gat.d from the finger.
    """
    rules = template["rules"]
    half_gate = rules["Gat_a"] / 2
    low, high = finger_span(finger.kind, finger.width, template)
    bottom, top = low - rules["Gat_c"], high + rules["Gat_c"]
    if reach_lane:
        lanes = template["lanes"]["y"]
        if finger.kind == "n":
            top = max(top, min(y for y in lanes if y - half_gate >= high + rules["Gat_d"] - 1e-9) + half_gate)
        else:
            bottom = min(bottom, max(y for y in lanes if y + half_gate <= low - rules["Gat_d"] + 1e-9) - half_gate)
    return box("poly", x - half_gate, round(bottom, 6), x + half_gate, round(top, 6), finger.gate)


def draw(placement, template):
    """Draw diffusion, gates, contacts and their Metal1 straps.

    Returns the shapes and the terminals: for each net, a list of groups of
    shapes that are already joined (a strap, a gate stub).
    """
    rules = template["rules"]
    step = template["grid"]["step"]
    pitches = Pitches(template, placement.staggered, placement.routed_pads)
    half_gate = rules["Gat_a"] / 2
    gate_y = template["gate_contact"]["y"]
    height = template["row"]["height"]
    shapes = []
    terminals = []
    splits = [column.split for column in placement.columns]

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
            left_x = x - (pitches.reach(finger.width, strap_net(slots[position][2], kind), splits[position])
                          if left_kind in ("edge", "break") else
                          (x - placement.gate_x[position - 1]) / 2)
            right_x = x + (pitches.reach(finger.width, strap_net(slots[position + 1][1], kind), splits[position])
                           if right_kind in ("edge", "break") else
                           (placement.gate_x[position + 1] - x) / 2)

            # run a wider finger Act.c past its gate before the step
            if left_kind in ("shared", "contact") and row[position - 1].width < finger.width - 1e-9:
                left_x = min(left_x, x - pitches.extension)
            if right_kind in ("shared", "contact") and row[position + 1].width < finger.width - 1e-9:
                right_x = max(right_x, x + pitches.extension)
            shapes.append(box(layer, left_x, low, right_x, high))

        # contacts and straps at each junction
        for position, (kind_name, left_net, right_net) in enumerate(slots):
            if kind_name in ("none", "shared"):
                continue
            places = contact_places(placement.gate_x, pitches, row, slots[position], position, step, kind, splits)
            for x, net, width in places:
                x = round(x, 6)
                placement.contact_x.append(x)
                low, high = finger_span(kind, max(width, pitches.contacted), template)

                # widen a narrow finger's diffusion around its contact
                if pitches.narrow(width):
                    half = rules["Cnt_a"] / 2 + rules["Cnt_c"]
                    shapes.append(box(layer, x - half, low, x + half, high))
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
        if placement.routed_pads:
            for finger in (column.n, column.p):
                if finger is not None:
                    stub = gate_stub(finger, x, template, column.split or None in (column.n, column.p))
                    shapes.append(stub)
                    terminals.append((finger.gate, "poly", round(x, 6), [stub]))
            if not column.split and column.n is not None and column.p is not None:
                low = finger_span("n", column.n.width, template)[1]
                high = finger_span("p", column.p.width, template)[0]
                bridge = box("poly", x - half_gate, low, x + half_gate, high, column.gate)
                shapes.append(bridge)
                terminals.append((column.gate, "poly", round(x, 6), [bridge]))
            continue
        if column.split:
            split_shapes, split_terminals = split_gates(column, x, pitches, template)
            shapes += split_shapes
            terminals += split_terminals
            continue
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
