import itertools
import re

# FAMILY FUNCTIONS
# Liberty syntax: ! & | ^ and parentheses, pins by name.
FUNCTIONS = {
    "maj3": {"inputs": ("A", "B", "C"), "output": "X", "function": "(A&B) | (A&C) | (B&C)"},
}

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(.))")


class LogicError(Exception):
    pass


def family_logic(family):
    if family not in FUNCTIONS:
        raise LogicError(f"no function for family '{family}'")
    return FUNCTIONS[family]


def _tokens(expression):
    tokens = []
    for match in TOKEN.finditer(expression.strip()):
        name, symbol = match.groups()
        if name:
            tokens.append(("pin", name))
        elif symbol in "!&|^()":
            tokens.append((symbol, symbol))
        elif symbol.strip():
            raise LogicError(f"'{symbol}' in '{expression}'")
    return tokens


def parse(expression, pins):
    """A tree of ('pin', name), ('!', x), ('&', x, y), ('|', x, y), ('^', x, y)."""
    tokens = _tokens(expression)
    position = 0

    def peek():
        return tokens[position][0] if position < len(tokens) else None

    def take(kind):
        nonlocal position
        if peek() != kind:
            raise LogicError(f"'{expression}': expected {kind} at token {position}")
        position += 1
        return tokens[position - 1]

    def binary(operand, operator):
        def rule():
            left = operand()
            while peek() == operator:
                take(operator)
                left = (operator, left, operand())
            return left
        return rule

    def atom():
        if peek() == "!":
            take("!")
            return ("!", atom())
        if peek() == "(":
            take("(")
            inner = disjunction()
            take(")")
            return inner
        name = take("pin")[1]
        if name not in pins:
            raise LogicError(f"'{expression}': {name} is not a pin ({' '.join(pins)})")
        return ("pin", name)

    conjunction = binary(atom, "&")
    exclusive = binary(conjunction, "^")
    disjunction = binary(exclusive, "|")
    tree = disjunction()
    if position != len(tokens):
        raise LogicError(f"'{expression}': left over from token {position}")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        return int(values[tree[1]])
    if kind == "!":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def verilog(tree):
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "!":
        return f"~{verilog(tree[1])}"
    return f"({verilog(tree[1])} {kind} {verilog(tree[2])})"


def vectors(pins):
    """Every input vector as {pin: 0 or 1}, the first pin the most significant."""
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def when(values):
    return "&".join(pin if level else f"!{pin}" for pin, level in values.items())


def arcs(inputs, expression):
    """For each input: its sense and the side states in which it moves the output."""
    tree = parse(expression, inputs)
    found = []
    for pin in inputs:
        others = [p for p in inputs if p != pin]
        sides, senses = [], set()
        for side in vectors(others):
            low = evaluate(tree, {**side, pin: 0})
            high = evaluate(tree, {**side, pin: 1})
            if low != high:
                sides.append(side)
                senses.add("positive_unate" if high else "negative_unate")
        if not sides:
            continue
        sense = senses.pop() if len(senses) == 1 else "non_unate"
        found.append({"pin": pin, "sense": sense, "sides": sides})
    return found
