"""Pseudo Karnaugh map and its loops"""

from dataclasses import dataclass
from itertools import product

# classes of loop in the first paper's priority order
CLASSES = ("0", "1", "x", "~x")


@dataclass(frozen=True)
class Loop:
    """One loop of the map: a cube of control literals and its class.

    controls holds (input index, polarity) pairs sorted by index, where
    polarity True is the true literal. passed is the input index whose
    literal a pass loop carries, else None.
    """
    controls: tuple
    kind: str
    passed: int | None
    squares: frozenset

    @property
    def size(self):
        """Return the number of squares that the loop covers."""
        return len(self.squares)

    def name(self, inputs):
        """Return the loop as text, such as '~A & B -> C'."""
        cube = " & ".join(literal_name(inputs, literal) for literal in self.controls) or "always"
        if self.kind in ("0", "1"):
            return f"{cube} -> {self.kind}"
        return f"{cube} -> {literal_name(inputs, (self.passed, self.kind == 'x'))}"


def literal_name(inputs, literal):
    """Return a literal as text, such as 'A' or '~A'."""
    index, polarity = literal
    return inputs[index] if polarity else "~" + inputs[index]


def gray(bits):
    """Return the Gray sequence of codes of the given bit count."""
    return [code ^ (code >> 1) for code in range(1 << bits)]


def grid(count):
    """Return the input indices of the rows and columns and their Gray codes.

    The first half of the inputs, rounded down, labels the rows and the rest
    the columns, so three inputs give two rows and four columns.
    """
    rows = list(range(count // 2))
    columns = list(range(count // 2, count))
    return rows, columns, gray(len(rows)), gray(len(columns))


def square(row_code, column_code, column_bits):
    """Return the minterm of one square of the grid."""
    return (row_code << column_bits) | column_code


def bit(minterm, index, count):
    """Return the value of one input in a minterm; input 0 is the most significant bit."""
    return bool((minterm >> (count - 1 - index)) & 1)


def classify(table, count, controls, squares):
    """Return the class and pass input of a cube, or None when it has none.

    A square whose table entry is None is a don't care: the inputs never
    reach it, so only the other squares decide the class. A cube of don't
    cares alone has no class.
    """
    cared = [m for m in squares if table[m] is not None]
    if not cared:
        return None

    # constant loops
    values = {table[m] for m in cared}
    if values == {False}:
        return "0", None
    if values == {True}:
        return "1", None

    # pass loops: the function equals one free input's literal
    fixed = {index for index, _ in controls}
    for index in range(count):
        if index in fixed:
            continue
        if all(table[m] == bit(m, index, count) for m in cared):
            return "x", index
        if all(table[m] != bit(m, index, count) for m in cared):
            return "~x", index
    return None


def loops(table, count):
    """Return every loop of a function's map in a fixed order.

    The order is by size, don't cares included, largest first, then by the
    control literals. A loop with no controls exists only when the function
    is one literal.
    """
    if len(table) != 1 << count:
        raise ValueError(f"a map of {count} inputs has {1 << count} squares, not {len(table)}")
    found = []

    # walk every cube: each input is free, 0 or 1
    for choice in product((None, False, True), repeat=count):
        controls = tuple((index, value) for index, value in enumerate(choice) if value is not None)
        squares = frozenset(m for m in range(1 << count)
                            if all(bit(m, index, count) == value for index, value in controls))
        found_class = classify(table, count, controls, squares)
        if found_class is not None:
            kind, passed = found_class
            found.append(Loop(controls, kind, passed, squares))

    # order largest first, then by controls
    found.sort(key=lambda loop: (-loop.size, [(index, not value) for index, value in loop.controls]))
    return found
