import re
from dataclasses import dataclass, field

TOKEN = re.compile(r'"[^"]*"|[(){};:,]|[^\s(){};:,"]+')


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)  # simple attributes, unquoted
    complex: dict = field(default_factory=dict)  # name -> [argument list of each use]
    groups: list = field(default_factory=list)
    arguments: list = field(default_factory=list)  # every name in the group's parentheses

    def find(self, kind, name=None, **attributes):
        """The one child group of this kind and name whose attributes match."""
        found = [group for group in self.groups
                 if group.kind == kind and (name is None or group.name == name)
                 and all(group.attributes.get(key) == value for key, value in attributes.items())]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.name}: {len(found)} groups {kind} "
                               f"{name or ''} {attributes or ''}")
        return found[0]

    def table(self, kind):
        """(index_1, index_2, rows) of a table group, as floats."""
        table = self.find(kind)
        try:
            index_1, index_2 = (_floats(table.complex[key][0][0]) for key in ("index_1", "index_2"))
            rows = [_floats(row) for row in table.complex["values"][0]]
        except (KeyError, IndexError) as err:
            raise LibertyError(f"{kind} of {self.kind} {self.name}: no {err}") from None
        if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
            raise LibertyError(f"{kind} of {self.kind} {self.name}: values do not fit the indices")
        return index_1, index_2, rows


    def line(self, kind):
        """(index_1, values) of a one-dimensional table group, as floats."""
        table = self.find(kind)
        try:
            index_1 = _floats(table.complex["index_1"][0][0])
            values = _floats(table.complex["values"][0][0])
        except (KeyError, IndexError) as err:
            raise LibertyError(f"{kind} of {self.kind} {self.name}: no {err}") from None
        if len(values) != len(index_1):
            raise LibertyError(f"{kind} of {self.kind} {self.name}: values do not fit the index")
        return index_1, values


def _floats(text):
    try:
        return [float(value) for value in text.split(",")]
    except ValueError:
        raise LibertyError(f"not a list of numbers: '{text[:40]}'") from None


def read_liberty(text):
    """The library group of a Liberty file's text; comments are dropped."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " ")
    tokens = [token.strip('"') if token.startswith('"') else token
              for token in TOKEN.findall(text)]
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise LibertyError("the text ends inside a group")
        token = tokens[position]
        if expected is not None and token != expected:
            raise LibertyError(f"'{token}' where '{expected}' belongs, at token {position}")
        position += 1
        return token

    def body(group):
        while tokens[position] != "}":
            name = take()
            if tokens[position] == ":":
                take(":")
                group.attributes[name] = take()
                take(";")
                continue
            take("(")
            arguments = []
            while tokens[position] != ")":
                token = take()
                if token != ",":
                    arguments.append(token)
            take(")")
            if tokens[position] == ";":
                take(";")
                group.complex.setdefault(name, []).append(arguments)
            else:
                take("{")
                child = Group(name, arguments[0] if arguments else "", arguments=arguments)
                body(child)
                take("}")
                group.groups.append(child)

    top = Group("file", "")
    tokens.append("}")
    try:
        body(top)
    except IndexError:
        raise LibertyError("the text ends inside a group") from None
    if position != len(tokens) - 1:
        raise LibertyError(f"left over from token {position}")
    return top


def read_library(text):
    return read_liberty(text).find("library")


def read_cell(path, cell):
    """The cell group of one cell, read from its own text so that a large library parses fast."""
    try:
        text = open(path).read()
    except OSError as err:
        raise LibertyError(f"cannot read {path}: {err}") from None
    start = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*{{', text, re.M)
    if not start:
        raise LibertyError(f"{path}: no cell {cell}")
    depth, position = 0, start.end() - 1
    for position in range(start.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            break
    if depth:
        raise LibertyError(f"{path}: cell {cell} is not closed")
    return read_liberty(text[start.start():position + 1]).find("cell", cell)
