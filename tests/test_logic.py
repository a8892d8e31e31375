"""Expression parser and truth table tests"""

import itertools

import pytest

from exvalo.logic import LogicError, expression_of, parse, parse_cell, parse_design, sort_names, truth_table

A, B, C, D = (("var", name) for name in "ABCD")


def tree_of(expression):
    """Parse Y = expression and return its tree."""
    return parse(f"Y = {expression}").tree


def test_and_binds_tighter_than_or():
    assert tree_of("A | B & C") == ("or", A, ("and", B, C))


def test_and_binds_tighter_than_xor():
    assert tree_of("A ^ B & C") == ("xor", A, ("and", B, C))


def test_xor_binds_tighter_than_or():
    assert tree_of("A | B ^ C") == ("or", A, ("xor", B, C))


def test_not_binds_tightest():
    assert tree_of("~A & B") == ("and", ("not", A), B)


def test_bang_is_not():
    assert tree_of("!A & !(B | C)") == tree_of("~A & ~(B | C)")


def test_parentheses_override_precedence():
    assert tree_of("(A | B) & C") == ("and", ("or", A, B), C)


def test_chains_of_one_operator_flatten():
    assert tree_of("A & B & C & D") == ("and", A, B, C, D)
    assert tree_of("A ^ (B ^ C)") == ("xor", A, B, C)

    # keep mixed operators nested
    assert tree_of("A & B | C & D") == ("or", ("and", A, B), ("and", C, D))


def test_majority_of_three():
    function = parse("CO = maj(A, B, C)")
    assert function.tree == ("maj", A, B, C)

    # compare with a count of true inputs
    expected = tuple(sum(row) >= 2 for row in itertools.product((0, 1), repeat=3))
    assert truth_table(function, ["A", "B", "C"]) == expected


def test_majority_of_five():
    names = ["A", "B", "C", "D", "E"]
    function = parse("Y = maj(A, B, C, D, E)")

    # compare with a count of true inputs
    expected = tuple(sum(row) >= 3 for row in itertools.product((0, 1), repeat=5))
    assert truth_table(function, names) == expected


def test_majority_takes_expressions():
    assert tree_of("maj(A | B, C, ~D)") == ("maj", ("or", A, B), C, ("not", D))


def test_constants_inside_expressions():
    function = parse("Y = A & 1 | B & 0")
    assert function.tree == ("or", ("and", A, ("const", True)), ("and", B, ("const", False)))
    assert truth_table(function, ["A", "B"]) == (False, False, True, True)


def test_function_keeps_name_text_and_variables():
    function = parse("  S =  B & A | ~B ")
    assert function.name == "S"
    assert function.text == "B & A | ~B"

    # list variables once, in order of first use
    assert function.variables == ("B", "A")
    assert function.evaluate({"A": True, "B": False})


def test_truth_table_takes_first_input_as_most_significant():
    function = parse("Y = A & ~B")
    assert truth_table(function, ["A", "B"]) == (False, False, True, False)
    assert truth_table(function, ["B", "A"]) == (False, True, False, False)


def test_expression_of_round_trips_every_two_input_table():
    inputs = ["A", "B"]
    for table in itertools.product((False, True), repeat=4):
        if len(set(table)) == 1:
            continue
        function = parse(f"Y = {expression_of(table, inputs)}")
        assert truth_table(function, inputs) == table


def test_expression_of_refuses_a_constant_table():
    with pytest.raises(LogicError, match="constant 1"):
        expression_of((True,) * 4, ["A", "B"])


def test_sort_names_orders_numbers_by_value():
    names = ["D", "CI", "A10", "B", "A2", "C", "A"]
    assert sort_names(names) == ["A", "A2", "A10", "B", "C", "CI", "D"]


def test_cell_inputs_come_sorted_or_as_given():
    texts = ["S = CI ^ B ^ A", "CO = maj(A, B, CI)"]
    functions, inputs = parse_cell(texts)
    assert [function.name for function in functions] == ["S", "CO"]
    assert inputs == ["A", "B", "CI"]

    # keep a given order
    assert parse_cell(texts, ["CI", "A", "B"])[1] == ["CI", "A", "B"]


# function text, column and a piece of the message
BAD_FUNCTIONS = [
    pytest.param("Y = A & & B", 9, "missing operand before '&'", id="double-operator"),
    pytest.param("Y = A &", 8, "missing operand at the end", id="missing-operand"),
    pytest.param("Y = (A & B", 5, "unclosed parenthesis", id="unclosed"),
    pytest.param("Y = A & B)", 10, "unmatched ')'", id="unmatched"),
    pytest.param("Y = A B", 7, "missing operator before 'B'", id="trailing-name"),
    pytest.param("Y = A $ B", 7, "unexpected character '$'", id="unknown-character"),
    pytest.param("Y = A & 2", 9, "neither a name nor the constant", id="bad-constant"),
    pytest.param("A & B", 1, "expected NAME = expression", id="no-name"),
    pytest.param("Y =", 4, "empty expression", id="empty"),
    pytest.param("Y = maj(A, B)", 5, "maj takes an odd number of at least 3 arguments, found 2",
                 id="maj-two"),
    pytest.param("Y = maj(A, B, C, D)", 5, "found 4", id="maj-four"),
    pytest.param("Y = maj(A, B, C", 8, "unclosed parenthesis", id="maj-unclosed"),
    pytest.param("  VDD = A", 3, "VDD is reserved", id="reserved-output"),
    pytest.param("maj = A", 1, "maj is reserved", id="reserved-maj"),
    pytest.param("2Y = A", 1, "'2Y' is not an identifier", id="bad-output-name"),
    pytest.param("Y = A & VSS", 9, "VSS is a supply", id="supply-input"),
]


@pytest.mark.parametrize("text, column, problem", BAD_FUNCTIONS)
def test_bad_function_names_the_column(text, column, problem):
    with pytest.raises(LogicError) as caught:
        parse(text, "--func 3")
    message = str(caught.value)
    assert message.startswith(f"--func 3, column {column}: ")
    assert problem in message


# functions, given inputs, where, column and a piece of the message
BAD_CELLS = [
    pytest.param(["Y = A & B"], ["A"], "--func 1", 9, "B is not among the inputs A",
                 id="unknown-variable"),
    pytest.param(["X = A", "Y =  A & ~A"], None, "--func 2", 6, "output Y is constant 0",
                 id="constant-0"),
    pytest.param(["Y = A | ~A"], None, "--func 1", 5, "output Y is constant 1", id="constant-1"),
    pytest.param(["Y = A", " Y = B"], None, "--func 2", 2, "output Y is defined twice, first in --func 1",
                 id="repeated-output"),
    pytest.param(["X = A", "Y = B | X & X"], None, "--func 2", 9, "output X is used as an input",
                 id="output-as-input"),
    pytest.param(["X = A & (B | ~B)", "Y = A | B & ~B"], None, "--func 1", 10,
                 "B has no effect on any output", id="variable-without-effect"),
    pytest.param(["Y = A"], ["A", "B"], "--inputs", 1, "B has no effect on any output",
                 id="input-without-effect"),
    pytest.param(["Y = A & B"], ["A", "B", "A"], "--inputs", 1, "A is listed twice",
                 id="repeated-input"),
]


@pytest.mark.parametrize("texts, inputs, where, column, problem", BAD_CELLS)
def test_bad_cell_names_the_column(texts, inputs, where, column, problem):
    with pytest.raises(LogicError) as caught:
        parse_cell(texts, inputs)
    message = str(caught.value)
    assert message.startswith(f"{where}, column {column}: ")
    assert problem in message


def test_variable_used_by_a_later_output_has_effect():
    functions, inputs = parse_cell(["X = A | C & ~C", "Y = C"])
    assert inputs == ["A", "C"]


# internal nodes
def test_nodes_are_written_over_the_inputs():
    nodes, functions, inputs = parse_design(["X = A ^ B"], ["S = X ^ CI", "CO = maj(A, B, CI)"])
    assert inputs == ["A", "B", "CI"]
    assert [node.name for node in nodes] == ["X"]
    assert functions[0].text == "X ^ CI"
    assert functions[0].variables == ("A", "B", "CI")
    assert truth_table(functions[0], inputs) == tuple(bool(m in (1, 2, 4, 7)) for m in range(8))


def test_later_node_uses_an_earlier_one():
    nodes, functions, inputs = parse_design(["X = A ^ B", "Z = X & C"], ["Y = Z | D"])
    assert inputs == ["A", "B", "C", "D"]
    assert nodes[1].variables == ("A", "B", "C")


# nodes, functions, given inputs, where, column and a piece of the message
BAD_NODES = [
    pytest.param(["X = Z ^ B", "Z = A"], ["Y = X & Z"], None, "--node 1", 5, "node Z is used before it is defined",
                 id="node-before-definition"),
    pytest.param(["X = A ^ B", "X = A & B"], ["Y = X"], None, "--node 2", 1, "node X is defined twice",
                 id="repeated-node"),
    pytest.param(["X = A ^ B"], ["X = A & B"], None, "--func 1", 1, "output X is defined twice, first in --node 1",
                 id="node-and-output"),
    pytest.param(["X = A & ~A"], ["Y = X ^ B"], None, "--node 1", 5, "node X is constant 0",
                 id="constant-node"),
    pytest.param(["X = A ^ Y"], ["Y = A"], None, "--node 1", 9, "output Y is used as an input",
                 id="node-uses-output"),
    pytest.param(["X = A ^ B"], ["Y = X"], ["A", "B", "X"], "--inputs", 1, "X is a node of the cell",
                 id="node-as-input"),
    pytest.param(["maj = A ^ B"], ["Y = A"], None, "--node 1", 1, "maj is reserved and cannot name a node",
                 id="reserved-node"),
    pytest.param(["X = "], ["Y = A"], None, "--node 1", 4, "empty expression", id="empty-node"),
]


@pytest.mark.parametrize("node_texts, texts, inputs, where, column, problem", BAD_NODES)
def test_bad_node_names_the_column(node_texts, texts, inputs, where, column, problem):
    with pytest.raises(LogicError) as caught:
        parse_design(node_texts, texts, inputs)
    message = str(caught.value)
    assert message.startswith(f"{where}, column {column}: ")
    assert problem in message
