"""The Liberty function parser: Liberty's `function` syntax as a tree, its pins, its value for given
levels, and the same function as a Verilog expression.

Operators: ! and postfix ' (not), & * and juxtaposition (and), ^ (xor), | + (or), parentheses, the
constants 0 and 1. Names are pin or state names ([A-Za-z_] then word characters and brackets).
"""
from __future__ import annotations

import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


def parse_tree(text: str):
    """Liberty's function syntax as a tree of tuples: ("name", n), ("const", c), ("not", x),
    ("and", a, b), ("xor", a, b), ("or", a, b). Operators: ! and postfix ' (not), & * and
    juxtaposition (and), ^ (xor), | + (or), parentheses, constants 0 and 1."""
    tokens = []
    for m in TOKEN.finditer(text):
        name, const, op = m.groups()
        if name:
            tokens.append(("name", name))
        elif const:
            tokens.append(("const", int(const)))
        elif op and not op.isspace():
            if op not in "!'&*^|+()":
                raise FunctionError(f"function {text!r}: unknown character {op!r}")
            tokens.append(("op", op))
    pos = 0

    def peek():
        return tokens[pos] if pos < len(tokens) else (None, None)

    def take():
        nonlocal pos
        pos += 1
        return tokens[pos - 1]

    def atom():
        kind, value = peek()
        if kind == "op" and value == "!":
            take()
            return ("not", atom())
        if kind == "op" and value == "(":
            take()
            node = orexpr()
            if peek() != ("op", ")"):
                raise FunctionError(f"function {text!r}: missing ')'")
            take()
        elif kind in ("name", "const"):
            take()
            node = (kind, value)
        else:
            raise FunctionError(f"function {text!r}: unexpected {value!r}")
        while peek() == ("op", "'"):
            take()
            node = ("not", node)
        return node

    def andexpr():
        node = atom()
        while True:
            kind, value = peek()
            if kind == "op" and value in "&*":
                take()
            elif not (kind in ("name", "const") or (kind == "op" and value in "!(")):
                return node
            node = ("and", node, atom())

    def xorexpr():
        node = andexpr()
        while peek() == ("op", "^"):
            take()
            node = ("xor", node, andexpr())
        return node

    def orexpr():
        node = xorexpr()
        while peek()[0] == "op" and peek()[1] in "|+":
            take()
            node = ("or", node, xorexpr())
        return node

    if not tokens:
        raise FunctionError("function is empty")
    tree = orexpr()
    if pos != len(tokens):
        raise FunctionError(f"function {text!r}: unexpected {tokens[pos][1]!r}")
    return tree


def names_of(tree) -> list[str]:
    if tree[0] == "name":
        return [tree[1]]
    if tree[0] == "const":
        return []
    return sorted({n for child in tree[1:] for n in names_of(child)})


def evaluate(tree, values: dict[str, int]) -> int:
    kind = tree[0]
    if kind == "name":
        return int(values[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    a, b = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": a & b, "xor": a ^ b, "or": a | b}[kind]


def verilog_expression(tree) -> str:
    """The same function as a Verilog expression, fully parenthesised."""
    kind = tree[0]
    if kind == "name":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "not":
        return f"~{verilog_expression(tree[1])}"
    op = {"and": "&", "xor": "^", "or": "|"}[kind]
    return f"({verilog_expression(tree[1])} {op} {verilog_expression(tree[2])})"


def parse_function(text: str):
    """A callable of {pin: 0 or 1} for a Liberty function; `.names` lists its pins."""
    tree = parse_tree(text)
    names = names_of(tree)

    def function(values: dict[str, int]) -> int:
        missing = [n for n in names if n not in values]
        if missing:
            raise FunctionError(f"function {text!r}: no value for {', '.join(missing)}")
        return evaluate(tree, values)

    function.names = names
    return function
