import collections
import itertools
import re

# FAMILY FUNCTIONS
# Liberty syntax: ! & | ^ and parentheses, pins by name.
FUNCTIONS = {
    "maj3": {"inputs": ("A", "B", "C"), "output": "X", "function": "(A&B) | (A&C) | (B&C)"},
}

# STATE-HOLDING FAMILIES
# A Liberty statetable over the inputs and one internal node; the output is a function of both.
# `store` names the storage nodes of the netlist, each at the stored value (1) or at its inverse
# (0); the seu benches strike them.
STATE_FUNCTIONS = {
    "th22": {"inputs": ("A", "B"), "output": "X", "function": "IQ",
             "statetable": {"node": "IQ",
                            "table": ("L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N")},
             "store": {"y": 0, "X": 1}},
    "th23": {"inputs": ("A", "B", "C"), "output": "X", "function": "IQ",
             "statetable": {"node": "IQ",
                            "table": ("L L L : - : L", "H H - : - : H", "H L H : - : H",
                                      "L H H : - : H", "L L H : - : N", "L H L : - : N",
                                      "H L L : - : N")}},
    # NCL-E TH23: with EN high as th23, with EN low it holds.
    "th23e": {"inputs": ("A", "B", "C", "EN"), "output": "X", "function": "IQ",
              "statetable": {"node": "IQ",
                             "table": ("H H - H : - : H", "H - H H : - : H", "- H H H : - : H",
                                       "L L L H : - : L", "L L H H : - : N", "L H L H : - : N",
                                       "H L L H : - : N", "- - - L : - : N")}},
}

# LATCHES
# A Liberty latch group, and the storage nodes as above.
LATCH_FUNCTIONS = {
    "dicelat": {"inputs": ("D", "GATE"), "output": "Q", "function": "IQ",
                "latch": {"state": ("IQ", "IQN"), "enable": "GATE", "data_in": "D"},
                "store": {"x0": 1, "x1": 0, "x2": 1, "x3": 0}},
}

# Symbols read in a statetable row: input levels, present state, next state.
INPUT_SYMBOLS = {"L": (0,), "H": (1,), "-": (0, 1)}
NEXT_SYMBOLS = ("L", "H", "N")
SETTLE_ROUNDS = 2  # one node rests after one step or never

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(.))")


class LogicError(Exception):
    pass


def family_logic(family):
    if family in FUNCTIONS:
        return FUNCTIONS[family]
    if family in STATE_FUNCTIONS:
        return STATE_FUNCTIONS[family]
    if family in LATCH_FUNCTIONS:
        return LATCH_FUNCTIONS[family]
    raise LogicError(f"no function for family '{family}'")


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


# STATE-HOLDING CELLS
class StateTable:
    """A statetable with one internal node, read into {(input levels, present state): next state}.

    Every input combination and present state must meet rows that agree on the next state.
    """

    def __init__(self, inputs, node, rows, function):
        self.inputs = tuple(inputs)
        self.node = node
        self.rows = tuple(rows)
        self.output = parse(function, (*self.inputs, node))
        parsed = [self._row(row) for row in self.rows]
        self.next_states = {}
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            for present in (0, 1):
                found = {following for levels, presents, following in parsed
                         if present in presents
                         and all(bit in allowed for bit, allowed in zip(bits, levels))}
                case = f"{when(dict(zip(self.inputs, bits)))} with {node}={present}"
                if not found:
                    raise LogicError(f"statetable of {node}: no row for {case}")
                if len(found) > 1:
                    raise LogicError(f"statetable of {node}: rows disagree for {case}")
                symbol = found.pop()
                self.next_states[bits, present] = present if symbol == "N" else int(symbol == "H")

    def _row(self, row):
        fields = row.split(":") if isinstance(row, str) else []
        if len(fields) != 3:
            raise LogicError(f"statetable row {row!r}: expected inputs : {self.node} : "
                             f"next {self.node}")
        levels, present, following = (field.split() for field in fields)
        if len(levels) != len(self.inputs) or len(present) != 1 or len(following) != 1:
            raise LogicError(f"statetable row {row!r}: expected {len(self.inputs)} input "
                             f"symbols and one symbol for {self.node} on each side")
        for symbol in levels + present:
            if symbol not in INPUT_SYMBOLS:
                raise LogicError(f"statetable row {row!r}: unknown symbol {symbol!r} "
                                 f"(inputs and present state: {' '.join(INPUT_SYMBOLS)})")
        if following[0] not in NEXT_SYMBOLS:
            raise LogicError(f"statetable row {row!r}: unknown next state {following[0]!r} "
                             f"({' '.join(NEXT_SYMBOLS)})")
        return [INPUT_SYMBOLS[s] for s in levels], INPUT_SYMBOLS[present[0]], following[0]

    def vector(self, values):
        return tuple(int(values[pin]) for pin in self.inputs)

    def settle(self, values, present):
        """The state the node comes to rest in; a table that never rests is refused."""
        bits = self.vector(values)
        for _ in range(SETTLE_ROUNDS):
            following = self.next_states[bits, present]
            if following == present:
                return present
            present = following
        raise LogicError(f"statetable of {self.node} does not rest at {when(values)}")

    def output_level(self, values, present):
        return evaluate(self.output, {**values, self.node: present})

    def power_up(self):
        """The first input vector whose state does not depend on the present one, and that state."""
        for values in vectors(self.inputs):
            states = {self.settle(values, present) for present in (0, 1)}
            if len(states) == 1:
                return values, states.pop()
        raise LogicError(f"statetable of {self.node}: no input vector sets the state from power-up")

    def moves(self, values, present):
        """Each (values, state) one input edge away."""
        found = []
        for pin in self.inputs:
            after = {**values, pin: 1 - values[pin]}
            found.append((after, self.settle(after, present)))
        return found

    def path(self, start, goal):
        """The shortest run of (values, state), one input edge a step, from start to the first goal.

        start is (values, state); goal is a test of (values, state).
        """
        routes = {(self.vector(start[0]), start[1]): []}
        queue = collections.deque([start])
        while queue:
            values, present = queue.popleft()
            route = routes[self.vector(values), present]
            if goal(values, present):
                return route
            for after, state in self.moves(values, present):
                if (self.vector(after), state) not in routes:
                    routes[self.vector(after), state] = route + [(after, state)]
                    queue.append((after, state))
        return None

    def reachable(self):
        """Every rest state that a run of input edges from power-up reaches, in the order found."""
        start = self.power_up()
        found, queue = {(self.vector(start[0]), start[1]): start}, collections.deque([start])
        while queue:
            for after, state in self.moves(*queue.popleft()):
                if (self.vector(after), state) not in found:
                    found[self.vector(after), state] = (after, state)
                    queue.append((after, state))
        return list(found.values())


def latch_rows(latch, inputs):
    """The statetable of a latch group: its state follows data_in while enable is high."""
    enable, data = latch.get("enable"), latch.get("data_in")
    for role, pin in (("enable", enable), ("data_in", data)):
        if pin not in inputs:
            raise LogicError(f"latch {role} {pin!r} is not an input ({' '.join(inputs)})")
    if enable == data:
        raise LogicError(f"latch enable and data_in are both {enable}")

    def row(levels, following):
        symbols = " ".join(levels.get(pin, "-") for pin in inputs)
        return f"{symbols} : - : {following}"

    return (row({data: "L", enable: "H"}, "L"), row({data: "H", enable: "H"}, "H"),
            row({enable: "L"}, "N"))


def state_table(facts):
    """The statetable of a state-holding family, or the one that its latch group stands for."""
    if "latch" in facts:
        latch = facts["latch"]
        return StateTable(facts["inputs"], latch["state"][0],
                          latch_rows(latch, facts["inputs"]), facts["function"])
    statetable = facts["statetable"]
    return StateTable(facts["inputs"], statetable["node"], statetable["table"], facts["function"])


def state_arcs(table):
    """For each input: its sense and, per output edge, the side states in which it moves the output.

    A side state holds the other inputs and the present state of the node, taken from rest states
    that power-up reaches.
    """
    rests = table.reachable()
    found = []
    for pin in table.inputs:
        sides, senses = {"rise": [], "fall": []}, set()
        for values, present in rests:
            after = {**values, pin: 1 - values[pin]}
            before_level = table.output_level(values, present)
            after_level = table.output_level(after, table.settle(after, present))
            if before_level == after_level:
                continue
            side = {p: v for p, v in values.items() if p != pin}
            side[table.node] = present
            sides["rise" if after_level else "fall"].append(side)
            senses.add("positive_unate" if after[pin] == after_level else "negative_unate")
        if not senses:
            continue
        for edge in sides:
            sides[edge].sort(key=lambda side: [side[name] for name in side])
        sense = senses.pop() if len(senses) == 1 else "non_unate"
        found.append({"pin": pin, "sense": sense, "sides": sides})
    return found
