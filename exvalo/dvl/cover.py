"""Cover of the pseudo Karnaugh map"""

from .kmap import CLASSES, loops

# devices of one internal inverter
INVERTER_DEVICES = 2


def branch_devices(loop):
    """Return the devices of a loop's branch before merging.

    A 0 loop is one nMOS series; a 1 loop is a pMOS series and its twin
    nMOS series; a pass loop is an nMOS and a pMOS series.
    """
    controls = len(loop.controls)
    return controls if loop.kind == "0" else 2 * controls


def inverters(loop):
    """Return the internal inverters that a loop's branch needs.

    ("not", i) is the input inverter of input i and ("true", i) the second
    inverter behind it, which gives the restored true literal.
    """
    needed = set()

    # complemented gates: nMOS on ~v, pMOS on v
    for index, polarity in loop.controls:
        if loop.kind != "0" or not polarity:
            needed.add(("not", index))

    # pass literal: ~x from the input inverter, x from the second one
    if loop.passed is not None:
        needed.add(("not", loop.passed))
        if loop.kind == "x":
            needed.add(("true", loop.passed))
    return needed


def cost(loop, present):
    """Return the devices that a loop adds to a cell that has the given inverters."""
    return branch_devices(loop) + INVERTER_DEVICES * len(inverters(loop) - present)


def greedy(table, count, present=frozenset()):
    """Take loops until every square of a function's map is covered.

    Loops are taken largest first, then by the first paper's priority
    0 > 1 > x > ~x, then by fewest devices, then in the map's loop order,
    each only while it covers a square not yet covered. present names the
    internal inverters that the cell already has from other outputs.
    """
    candidates = loops(table, count)
    order = {id(loop): position for position, loop in enumerate(candidates)}
    uncovered = cared(table)
    have = set(present)
    chosen = []
    while uncovered:
        useful = [loop for loop in candidates if loop.squares & uncovered]
        best = min(useful, key=lambda loop: (-loop.size, CLASSES.index(loop.kind),
                                              cost(loop, have), order[id(loop)]))
        chosen.append(best)
        uncovered -= best.squares
        have |= inverters(best)
    return chosen


def cared(table):
    """Return the squares that are not don't cares."""
    return {m for m, value in enumerate(table) if value is not None}


def drop_redundant(chosen, needed=None):
    """Drop loops whose needed squares the other loops cover, latest first.

    needed is the set of squares that are not don't cares, every square
    when it is None.
    """
    chosen = list(chosen)
    for loop in list(reversed(chosen)):
        others = set()
        for other in chosen:
            if other is not loop:
                others |= other.squares
        own = loop.squares if needed is None else loop.squares & needed
        if own <= others:
            chosen.remove(loop)
    return chosen


def choose(table, count, present=frozenset()):
    """Cover a function's map and return the loops of its branches.

    An entry of None in the table is a don't care, a square that the
    inputs never reach because a node variable disagrees with its inputs.
    """
    return drop_redundant(greedy(table, count, present), cared(table))
