"""DVL map, cover, branches, merge and sizing tests"""

import pytest

from exvalo.dvl import cover, emit, kmap, merge
from exvalo.dvl.emit import Transistor
from exvalo.dvl.sizing import Sizes, SizingError


def table_of(rule, count):
    """Return the truth table of a Python rule over count inputs, input 0 first."""
    return tuple(bool(rule(*[kmap.bit(m, i, count) for i in range(count)])) for m in range(1 << count))


# classes of single loops
def test_loop_classes_of_and_complement():
    loops = kmap.loops(table_of(lambda a, b: not (a and b), 2), 2)
    found = {loop.name(["A", "B"]): loop.kind for loop in loops}
    assert found["~A -> 1"] == "1"
    assert found["A -> ~B"] == "~x"
    assert found["B -> ~A"] == "~x"
    assert found["A & B -> 0"] == "0"
    assert "A -> 0" not in found


def test_loops_come_largest_first():
    sizes = [loop.size for loop in kmap.loops(table_of(lambda a, b, c: a ^ b ^ c, 3), 3)]
    assert sizes == sorted(sizes, reverse=True)


def test_one_literal_function_has_a_loop_without_controls():
    loops = kmap.loops(table_of(lambda a, b: not a, 2), 2)
    assert loops[0].controls == () and loops[0].kind == "~x" and loops[0].passed == 0


def test_map_with_wrong_square_count_fails():
    with pytest.raises(ValueError, match="has 8 squares"):
        kmap.loops((True, False, True), 3)


def test_gray_order():
    assert kmap.gray(2) == [0, 1, 3, 2]


# cover order and redundancy
def test_cover_of_f3_complement_matches_the_hand_cover():
    # ~Y = ~A & B & C: two 0 loops of four squares, then the x pass loop beats ~x
    table = table_of(lambda a, b, c: (not a) and b and c, 3)
    chosen = [loop.name(["A", "B", "C"]) for loop in cover.choose(table, 3)]
    assert chosen == ["A -> 0", "~B -> 0", "~A & B -> C"]


def test_cover_priority_zero_before_one():
    # ~X of an OR: the 0 loops are not larger, so 0 > 1 decides the order
    table = table_of(lambda a, b: a == b, 2)
    chosen = cover.choose(table, 2)
    assert [loop.kind for loop in chosen] == ["x", "~x"]


def test_cover_drops_a_redundant_loop():
    # and2's complement: the second 1 loop is left redundant by the pass loop
    table = table_of(lambda a, b: not (a and b), 2)
    chosen = [loop.name(["A", "B"]) for loop in cover.choose(table, 2)]
    assert chosen == ["~A -> 1", "A -> ~B"]


def test_cover_counts_present_inverters_on_ties():
    # xor's complement: with true_A present, passing A costs no new inverter
    table = table_of(lambda a, b: a == b, 2)
    plain = [loop.name(["A", "B"]) for loop in cover.greedy(table, 2)]
    helped = [loop.name(["A", "B"]) for loop in cover.greedy(table, 2, {("not", 0), ("true", 0)})]
    assert plain[0] == "A -> B"
    assert helped[0] == "B -> A"


def test_loop_cost_counts_only_missing_inverters():
    passing = kmap.Loop(((0, True),), "x", 1, frozenset())
    assert cover.cost(passing, set()) == 2 + 3 * cover.INVERTER_DEVICES
    assert cover.cost(passing, {("not", 0), ("not", 1), ("true", 1)}) == 2


def test_every_square_is_covered_with_its_value():
    for code in range(1, 255):
        table = tuple(bool((code >> m) & 1) for m in range(8))
        for loop in cover.choose(table, 3):
            for m in loop.squares:
                value = {"0": False, "1": True}.get(loop.kind)
                if value is None:
                    value = kmap.bit(m, loop.passed, 3) == (loop.kind == "x")
                assert table[m] == value


def test_inverters_of_each_loop_class():
    one = kmap.Loop(((0, True), (1, False)), "1", None, frozenset())
    zero = kmap.Loop(((0, True), (1, False)), "0", None, frozenset())
    passing = kmap.Loop(((0, True),), "x", 1, frozenset())
    assert cover.inverters(one) == {("not", 0), ("not", 1)}
    assert cover.inverters(zero) == {("not", 1)}
    assert cover.inverters(passing) == {("not", 0), ("not", 1), ("true", 1)}


# branches
def test_one_loop_gets_its_twin_nmos():
    loop = kmap.Loop(((0, False), (1, False)), "1", None, frozenset())
    devices = emit.emit([loop], ["A", "B"], "not_X")
    pmos = [d for d in devices if d.kind == "p"]
    nmos = [d for d in devices if d.kind == "n"]
    assert [d.gate for d in pmos] == ["A", "B"] and pmos[-1].source == "VDD"
    assert [d.gate for d in nmos] == ["not_A", "not_B"] and nmos[-1].source == "VDD"
    assert pmos[0].drain == nmos[0].drain == "not_X"
    assert pmos[0].source != nmos[0].source


def test_pass_loop_ends_at_internal_literal():
    loop = kmap.Loop(((0, True),), "~x", 1, frozenset())
    devices = emit.emit([loop], ["A", "B"], "not_X")
    assert {d.source for d in devices} == {"not_B"}
    assert {(d.kind, d.gate) for d in devices} == {("n", "A"), ("p", "not_A")}


# merge
def device(gate, source, width, kind="n", drain="not_X"):
    """Return one network device for the merge tests."""
    return Transistor(kind, drain, gate, source, 2, "nmos", "test", width)


TERMINALS = {"VDD", "VSS", "not_X", "not_A", "true_B"}


def test_equal_gates_merge_and_join_sources():
    first, second = device("A", "not_X_1", 0.5), device("A", "not_X_2", 0.5)
    below = device("B", "VSS", 0.5, drain="not_X_2")
    devices, merges = merge.merge([first, second, below], TERMINALS)
    assert len(devices) == 2 and devices[0].width == 1.0
    assert below.drain == "not_X_1"
    assert merges[0].gate == "A"


def test_different_gates_never_merge():
    devices, merges = merge.merge([device("A", "VSS", 0.5), device("B", "VSS", 0.5)], TERMINALS)
    assert len(devices) == 2 and merges == []


def test_different_types_never_merge():
    devices, merges = merge.merge([device("A", "VSS", 0.5), device("A", "VSS", 0.5, kind="p")], TERMINALS)
    assert len(devices) == 2 and merges == []


@pytest.mark.parametrize("widths", [(0.3, 0.72), (0.72, 0.3)])
def test_unequal_widths_are_summed_in_both_orders(widths):
    devices, merges = merge.merge([device("A", "not_X_1", widths[0]), device("A", "not_X_2", widths[1])],
                                  TERMINALS)
    assert [d.width for d in devices] == [1.02]
    assert merges[0].widths == widths


def test_two_different_terminals_never_join():
    devices, _ = merge.merge([device("A", "not_A", 0.5), device("A", "true_B", 0.5)], TERMINALS)
    assert len(devices) == 2


def test_internal_source_joins_onto_terminal_in_both_orders():
    for pair in ((device("A", "VSS", 0.5), device("A", "not_X_1", 0.5)),
                 (device("A", "not_X_1", 0.5), device("A", "VSS", 0.5))):
        devices, merges = merge.merge(list(pair), TERMINALS)
        assert len(devices) == 1 and devices[0].source == "VSS"


# sizing
def test_branch_widths_follow_the_ratio_table(work_tree):
    sizes = Sizes(root=work_tree)
    assert sizes.branch_width("n", "nmos", 1) == sizes.snap(sizes.w0["n"])
    assert sizes.branch_width("p", "tg", 2) == sizes.snap(sizes.w0["p"] * sizes.table["tg"][2])
    with pytest.raises(SizingError, match="no pmos ratio for 5"):
        sizes.branch_width("p", "pmos", 5)


def test_missing_ratio_table_fails(tmp_path):
    with pytest.raises(SizingError, match="ratio table missing"):
        Sizes(root=tmp_path)


def test_garbled_ratio_table_fails(tmp_path):
    path = tmp_path / "studies" / "sizing" / "ratios.toml"
    path.parent.mkdir(parents=True)
    path.write_text("[inputs]\nw0_nmos = 0.24\n")
    with pytest.raises(SizingError, match="cannot read"):
        Sizes(root=tmp_path)


def test_cover_keeps_present_inverters_over_the_whole_cover(work_tree):
    # With true_A present, passing A and ~A covers xnor with no new inverter,
    # where A -> B and ~A -> ~B need true_B. The greedy takes B -> A first,
    # but the pass (01) priority then adds A -> B, which leaves B -> A
    # redundant. A known miss while signoff/pending lists it.
    key = "release1:synth_cover_miss:present_inverter_tie"
    listed = any(row.split()[0] == key for row in (work_tree / "signoff" / "pending").read_text().splitlines()
                 if row.strip())
    table = table_of(lambda a, b: a == b, 2)
    chosen = [loop.name(["A", "B"]) for loop in cover.choose(table, 2, {("not", 0), ("true", 0)})]
    met = chosen == ["B -> A", "~B -> ~A"]
    assert met != listed, f"cover {chosen}; the pending row {key} must be listed exactly while this misses"


# don't cares from node variables
def xnor_with_node():
    """Return ~S over A, B, CI and X = A ^ B, None where X disagrees with A and B."""
    table = []
    for m in range(16):
        a, b, ci, x = (kmap.bit(m, i, 4) for i in range(4))
        table.append(None if x != (a ^ b) else not (x ^ ci))
    return tuple(table)


def test_dont_cares_widen_pass_loops():
    loops = {loop.name(["A", "B", "CI", "X"]): loop for loop in kmap.loops(xnor_with_node(), 4)}
    assert loops["CI -> X"].kind == "x" and loops["CI -> X"].size == 8
    assert loops["~CI -> ~X"].kind == "~x"


def test_loop_of_dont_cares_alone_has_no_class():
    # A & ~B & ~X and ~A & ~B & X never occur
    table = xnor_with_node()
    assert kmap.classify(table, 4, ((0, True), (1, False), (3, False)),
                         [m for m in range(16) if kmap.bit(m, 0, 4) and not kmap.bit(m, 1, 4)
                          and not kmap.bit(m, 3, 4)]) is None


def test_cover_leaves_dont_cares_and_keeps_two_loops():
    # the node's true literal is its own net, so present holds it from the start
    chosen = cover.choose(xnor_with_node(), 4, {("true", 3)})
    assert [loop.name(["A", "B", "CI", "X"]) for loop in chosen] == ["CI -> X", "~CI -> ~X"]


def test_drop_redundant_ignores_dont_cares_in_both_orders():
    # two loops that share every needed square: the later one goes
    first = kmap.Loop(((0, True),), "1", None, frozenset({0, 1}))
    second = kmap.Loop(((1, True),), "1", None, frozenset({1, 2}))
    assert cover.drop_redundant([first, second], needed={1}) == [first]
    assert cover.drop_redundant([second, first], needed={1}) == [second]
    assert cover.drop_redundant([first, second]) == [first, second]
