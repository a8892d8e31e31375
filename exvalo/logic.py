"""Boolean expressions and truth tables"""

import re
from dataclasses import dataclass
from typing import NamedTuple

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
WORD = re.compile(r"[A-Za-z0-9_]+")
DIGITS = re.compile(r"(\d+)")

# names that no output may take
RESERVED = ("VDD", "VSS", "maj")
SUPPLIES = ("VDD", "VSS")

OPERATORS = "~!&^|(),"
ARTICLES = {"output": "an", "node": "a"}
BINARY = {"|": "or", "^": "xor", "&": "and"}


class LogicError(Exception):
    """A function that cannot be used, with where it was given and the column."""


def error(where, column, what):
    """Build a LogicError that names the place of the problem."""
    return LogicError(f"{where}, column {column}: {what}")


class Token(NamedTuple):
    """One word or symbol of an expression."""
    kind: str
    text: str
    column: int


@dataclass(frozen=True)
class Function:
    """One output of a cell and the expression that drives it."""
    name: str
    text: str
    tree: tuple
    variables: tuple

    def evaluate(self, values):
        """Return the output for values, a map of variable name to bool."""
        return value_of(self.tree, values)


@dataclass
class Source:
    """Where the parts of one function were given, as 1-based columns."""
    where: str
    name_column: int
    expression_column: int
    uses: dict


def value_of(tree, values):
    """Evaluate a parsed tree for the variable values."""
    kind = tree[0]
    if kind == "var":
        return bool(values[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not value_of(tree[1], values)
    results = [value_of(branch, values) for branch in tree[1:]]
    if kind == "and":
        return all(results)
    if kind == "or":
        return any(results)
    if kind == "xor":
        return sum(results) % 2 == 1
    if kind == "maj":
        return 2 * sum(results) > len(results)
    raise ValueError(f"unknown node {kind!r}")


def tokens_of(text, start, where):
    """Split the expression part of text, from index start, into tokens."""
    tokens = []
    index = start
    while index < len(text):
        char = text[index]
        column = index + 1

        # skip spaces
        if char.isspace():
            index += 1
            continue

        # take an operator or parenthesis
        if char in OPERATORS:
            tokens.append(Token(char, char, column))
            index += 1
            continue

        # take a name or constant
        match = WORD.match(text, index)
        if match is None:
            raise error(where, column, f"unexpected character {char!r}")
        word = match.group()
        if NAME.fullmatch(word):
            tokens.append(Token("name", word, column))
        elif word in ("0", "1"):
            tokens.append(Token("const", word, column))
        else:
            raise error(where, column, f"{word!r} is neither a name nor the constant 0 or 1")
        index = match.end()

    # mark the end just past the last character
    tokens.append(Token("end", "", len(text.rstrip()) + 1))
    return tokens


def written(tree, syntax):
    """Write a parsed tree in another tool's syntax.

    syntax maps "not" to the complement's prefix, "and", "or" and "xor" to
    their operators, and "1" and "0" to the constants. A majority of three
    is written as the sum of its pairs.
    """
    kind = tree[0]
    if kind == "var":
        return tree[1]
    if kind == "const":
        return syntax["1"] if tree[1] else syntax["0"]
    if kind == "not":
        return syntax["not"] + written(tree[1], syntax)
    branches = [written(branch, syntax) for branch in tree[1:]]
    if kind in ("and", "or", "xor"):
        return "(" + syntax[kind].join(branches) + ")"
    if kind == "maj":
        if len(branches) != 3:
            raise ValueError("maj is written for three operands only")
        pairs = [f"({branches[i]}{syntax['and']}{branches[j]})"
                 for i in range(len(branches)) for j in range(i + 1, len(branches))]
        return "(" + syntax["or"].join(pairs) + ")"
    raise ValueError(f"unknown node {kind!r}")


def merged(kind, branches):
    """Join branches under one node, flattening branches of the same operator."""
    if len(branches) == 1:
        return branches[0]
    flat = []
    for branch in branches:
        if branch[0] == kind:
            flat.extend(branch[1:])
        else:
            flat.append(branch)
    return (kind, *flat)


class Parser:
    """Recursive descent over the tokens of one expression."""

    def __init__(self, tokens, where):
        self.tokens = tokens
        self.index = 0
        self.where = where
        self.uses = {}

    def peek(self):
        """Return the next token without taking it."""
        return self.tokens[self.index]

    def take(self):
        """Return the next token and move past it."""
        token = self.tokens[self.index]
        if token.kind != "end":
            self.index += 1
        return token

    def stray(self, token):
        """Build the error for a token found where an operator or the end belongs."""
        if token.kind == ")":
            return error(self.where, token.column, "unmatched ')'")
        if token.kind == ",":
            return error(self.where, token.column, "unexpected ','")
        return error(self.where, token.column, f"missing operator before '{token.text}'")

    def expression(self):
        """Read a whole expression: or, the loosest operator."""
        return self.chain("|", self.exclusive)

    def exclusive(self):
        """Read an xor of and terms."""
        return self.chain("^", self.product)

    def product(self):
        """Read an and of unary terms."""
        return self.chain("&", self.unary)

    def chain(self, symbol, operand):
        """Read operands joined by one operator, left to right."""
        branches = [operand()]
        while self.peek().kind == symbol:
            self.take()
            branches.append(operand())
        return merged(BINARY[symbol], branches)

    def unary(self):
        """Read a term with any number of prefix nots."""
        if self.peek().kind in ("~", "!"):
            self.take()
            return ("not", self.unary())
        return self.operand()

    def operand(self):
        """Read a name, constant, majority or parenthesised expression."""
        token = self.take()

        # catch a missing operand
        if token.kind == "end":
            raise error(self.where, token.column, "missing operand at the end of the expression")
        if token.kind not in ("name", "const", "("):
            raise error(self.where, token.column, f"missing operand before '{token.text}'")

        # read a parenthesised expression
        if token.kind == "(":
            inner = self.expression()
            self.close(token)
            return inner

        # read a constant
        if token.kind == "const":
            return ("const", token.text == "1")

        # read a majority
        if token.text == "maj":
            return self.majority(token)

        # refuse the supplies as inputs
        if token.text in SUPPLIES:
            raise error(self.where, token.column,
                        f"{token.text} is a supply, not an input; write 1 or 0 for a constant")

        # record the first use
        self.uses.setdefault(token.text, token.column)
        return ("var", token.text)

    def close(self, opening):
        """Take the ')' that matches opening."""
        token = self.take()
        if token.kind == ")":
            return
        if token.kind == "end":
            raise error(self.where, opening.column, "unclosed parenthesis")
        raise self.stray(token)

    def majority(self, name):
        """Read maj(a, b, c, ...) after its name."""

        # open the argument list
        opening = self.take()
        if opening.kind != "(":
            raise error(self.where, name.column, "maj needs its arguments in parentheses")

        # read the arguments
        arguments = []
        if self.peek().kind == ")":
            self.take()
        else:
            arguments.append(self.expression())
            while self.peek().kind == ",":
                self.take()
                arguments.append(self.expression())
            self.close(opening)

        # check the count
        if len(arguments) < 3 or len(arguments) % 2 == 0:
            raise error(self.where, name.column, "maj takes an odd number of at least 3 arguments, "
                                                 f"found {len(arguments)}")
        return ("maj", *arguments)


def read_function(text, where, role="output"):
    """Parse NAME = expression and return the function with its columns.

    role names what NAME is, an output or a node, in the messages.
    """

    # split at the first '='
    equals = text.find("=")
    if equals < 0:
        raise error(where, 1, "expected NAME = expression")

    # check the output name
    name = text[:equals].strip()
    if not name:
        raise error(where, 1, f"missing {role} name before '='")
    name_column = len(text) - len(text.lstrip()) + 1
    if not NAME.fullmatch(name):
        raise error(where, name_column, f"{role} name {name!r} is not an identifier")
    if name in RESERVED:
        raise error(where, name_column, f"{name} is reserved and cannot name {ARTICLES[role]} {role}")

    # check the expression is there
    expression = text[equals + 1:].strip()
    if not expression:
        raise error(where, equals + 2, "empty expression")
    tail = text[equals + 1:]
    expression_column = equals + 2 + len(tail) - len(tail.lstrip())

    # parse to the end
    parser = Parser(tokens_of(text, equals + 1, where), where)
    tree = parser.expression()
    if parser.peek().kind != "end":
        raise parser.stray(parser.peek())

    function = Function(name=name, text=expression, tree=tree, variables=tuple(parser.uses))
    return function, Source(where, name_column, expression_column, dict(parser.uses))


def parse(text, where="--func 1"):
    """Parse one function given as NAME = expression."""
    return read_function(text, where)[0]


def truth_table(function, inputs):
    """Return the output for every input combination, inputs[0] the most significant bit."""
    missing = [name for name in function.variables if name not in inputs]
    if missing:
        raise ValueError(f"{function.name} uses {', '.join(missing)}, which are not among the inputs")
    count = len(inputs)
    rows = []
    for row in range(2 ** count):
        values = {name: bool(row >> (count - 1 - index) & 1) for index, name in enumerate(inputs)}
        rows.append(function.evaluate(values))
    return tuple(rows)


def depends_on(table, index, count):
    """Tell whether a table over count inputs changes with input number index."""
    bit = 1 << (count - 1 - index)
    return any(table[row] != table[row | bit] for row in range(len(table)) if not row & bit)


def expression_of(table, inputs):
    """Write a table as a sum of minterms over the inputs."""
    count = len(inputs)
    if len(table) != 2 ** count:
        raise ValueError(f"a table over {count} inputs has {2 ** count} rows, not {len(table)}")
    if all(table) or not any(table):
        raise LogicError(f"table is constant {int(table[0])}; it has no expression over its inputs")

    # write one product per true row
    terms = []
    for row, value in enumerate(table):
        if value:
            literals = [name if row >> (count - 1 - index) & 1 else f"~{name}"
                        for index, name in enumerate(inputs)]
            terms.append(" & ".join(literals))
    return " | ".join(terms)


def name_key(name):
    """Return a sort key that orders the digit runs of a name by value."""
    parts = DIGITS.split(name)
    return [int(part) if index % 2 else part for index, part in enumerate(parts)], name


def sort_names(names):
    """Sort names in natural order: A2 before A10."""
    return sorted(names, key=name_key)


def substituted(tree, trees):
    """Replace every variable that names a node by the node's tree."""
    kind = tree[0]
    if kind == "var":
        return trees.get(tree[1], tree)
    if kind == "const":
        return tree
    return (kind, *[substituted(branch, trees) for branch in tree[1:]])


def variables_of(tree):
    """Return the variables of a tree in the order they first appear."""
    if tree[0] == "var":
        return (tree[1],)
    if tree[0] == "const":
        return ()
    found = []
    for branch in tree[1:]:
        for name in variables_of(branch):
            if name not in found:
                found.append(name)
    return tuple(found)


def expanded(function, trees):
    """Return a function with its nodes replaced by their trees; its text stays as written."""
    tree = substituted(function.tree, trees)
    return Function(name=function.name, text=function.text, tree=tree, variables=variables_of(tree))


def parse_cell(texts, inputs=None, label="--func"):
    """Parse a cell's functions and settle its inputs.

    Returns the functions and the inputs: the given list, or else the
    variables in natural order. Every input must change some output.
    """
    _, functions, inputs = parse_design((), texts, inputs, label)
    return functions, inputs


def parse_design(node_texts, texts, inputs=None, label="--func"):
    """Parse a cell's internal nodes and functions and settle its inputs.

    A node is NAME = expression over the inputs and earlier nodes, and the
    functions may use every node. Returns the nodes, the functions and the
    inputs. Each node's and function's tree is written over the inputs
    alone, with the nodes replaced by their trees, while its text stays as
    given. Every input must change some output. A node need not appear in
    a function's text: synthesis may use it wherever it saves devices.
    """

    # parse each node and function
    if not texts:
        raise error(label, 1, "no function given")
    parsed_nodes = [read_function(text, f"--node {number}", role="node")
                    for number, text in enumerate(node_texts, start=1)]
    parsed = [read_function(text, f"{label} {number}") for number, text in enumerate(texts, start=1)]
    node_names = [function.name for function, _ in parsed_nodes]

    # check node and output names
    defined = {}
    for function, source in parsed_nodes + parsed:
        role = "node" if source.where.startswith("--node") else "output"
        if function.name in defined:
            raise error(source.where, source.name_column,
                        f"{role} {function.name} is defined twice, first in {defined[function.name]}")
        defined[function.name] = source.where
    outputs = {function.name for function, _ in parsed}

    # check the given inputs
    if inputs is not None:
        for name in inputs:
            if list(inputs).count(name) > 1:
                raise error("--inputs", 1, f"{name} is listed twice")
            if not NAME.fullmatch(name) or name in RESERVED:
                raise error("--inputs", 1, f"{name!r} cannot name an input")
            if name in outputs:
                raise error("--inputs", 1, f"{name} is an output of the cell")
            if name in node_names:
                raise error("--inputs", 1, f"{name} is a node of the cell")

    # check each variable: a node uses inputs and earlier nodes, a function inputs and nodes
    for position, (function, source) in enumerate(parsed_nodes + parsed):
        allowed = set(node_names[:position])
        for name in function.variables:
            if name in outputs:
                raise error(source.where, source.uses[name], f"output {name} is used as an input")
            if name in node_names and name not in allowed:
                raise error(source.where, source.uses[name], f"node {name} is used before it is defined")
            if inputs is not None and name not in inputs and name not in allowed:
                raise error(source.where, source.uses[name],
                            f"{name} is not among the inputs {', '.join(inputs)}")

    # write every tree over the inputs
    trees = {}
    nodes = []
    for function, _ in parsed_nodes:
        node = expanded(function, trees)
        trees[node.name] = node.tree
        nodes.append(node)
    functions = [expanded(function, trees) for function, _ in parsed]

    # settle the inputs
    if inputs is None:
        inputs = sort_names({name for function, _ in parsed_nodes + parsed for name in function.variables}
                            - set(node_names))
    else:
        inputs = list(inputs)

    # refuse constant nodes and outputs
    tables = [truth_table(function, inputs) for function in functions]
    for (function, source), table in zip(parsed_nodes + parsed,
                                         [truth_table(node, inputs) for node in nodes] + tables):
        if all(table) or not any(table):
            raise error(source.where, source.expression_column,
                        f"{'node' if function.name in node_names else 'output'} {function.name} "
                        f"is constant {int(table[0])}")

    # find the inputs that change some output
    count = len(inputs)
    used = {name for index, name in enumerate(inputs)
            if any(depends_on(table, index, count) for table in tables)}

    # refuse input variables without effect
    for function, source in parsed_nodes + parsed:
        for name in function.variables:
            if name not in node_names and name not in used:
                raise error(source.where, source.uses[name], f"{name} has no effect on any output")

    # refuse given inputs without effect
    for name in inputs:
        if name not in used:
            raise error("--inputs", 1, f"{name} has no effect on any output")
    return nodes, functions, inputs
