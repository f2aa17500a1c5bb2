"""Strict parser of the hand-kept CDL (cells/FAMILY.cdl).

The CDL is the schematic that LVS judges against, so the generator reads it only to refuse a
topology table that differs from it.  Only what a hand-kept cell CDL needs is accepted:
comments ('*', '*.PININFO'), blank lines, '+' continuations, .SUBCKT/.ENDS and MOS lines
`Mname d g s b model W=.. L=..`.  Anything else is an error naming the file and line, never
skipped: a silently dropped line would make the comparison pass on a partial netlist.

parse_extracted reads a netlist that Magic extracted (`signoff extract`) by the same rules, with
X device lines besides M lines, plain numbers only, and C lines of wiring capacitance, which are
counted and not kept.
"""

from dataclasses import dataclass, field
from pathlib import Path
import re


class CdlError(ValueError):
    """A CDL that cannot be read or holds something this parser does not accept."""

    def __init__(self, path, line, what):
        self.path, self.line, self.what = str(path), line, what
        where = f"{self.path}:{line}" if line else self.path
        super().__init__(f"{where}: {what}")


@dataclass
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float  # um
    l: float  # um
    # other key=value parameters (e.g. m=1, AS=..), kept out of comparisons
    params: dict = field(default_factory=dict, compare=False)


@dataclass
class Subckt:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)  # name -> Device, in file order
    line: int = field(default=0, compare=False)
    capacitors: int = field(default=0, compare=False)  # extracted netlists only


# A plain number in um, optionally with the 'u' suffix; other SPICE scale suffixes are refused
# because a bare number here is already in um (0.42n would be a typo, not 0.42 nm).
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_UM_SUFFIX = re.compile(r"[uU]")
_MULTIPLIER_KEYS = ("m", "mult")


def _number_um(text):
    """The value of 'text' in um, or None when it is not a plain number with an optional 'u'."""
    match = _NUMBER.match(text)
    if not match:
        return None
    rest = text[match.end():]
    if rest and not _UM_SUFFIX.fullmatch(rest):
        return None
    return float(match.group(0))


def _statements(path, text):
    """(first line number, text) of each statement, continuations joined, comments dropped."""
    statements = []
    for lineno, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise CdlError(path, lineno, "'+' continuation with no statement before it")
            first, joined = statements[-1]
            statements[-1] = (first, joined + " " + line[1:])
            continue
        statements.append((lineno, line))
    return statements


def _device(path, lineno, tokens, plain=False):
    name = tokens[0]
    # 'W = 0.42' is read as 'W=0.42'
    words = re.sub(r"\s*=\s*", "=", " ".join(tokens[1:])).split()
    positional = [t for t in words if "=" not in t]
    keyed = [t for t in words if "=" in t]
    if len(positional) < 5:
        raise CdlError(path, lineno, f"device {name}: {len(positional)} of the 5 fields "
                                     "'d g s b model' (too few nodes)")
    if len(positional) > 5:
        raise CdlError(path, lineno, f"device {name}: {len(positional)} fields before the "
                                     "parameters, expected 'd g s b model'")
    first_keyed = next((i for i, t in enumerate(words) if "=" in t), len(words))
    if any("=" not in t for t in words[first_keyed:]):
        raise CdlError(path, lineno, f"device {name}: a node after the parameters")
    d, g, s, b, model = positional

    params = {}
    for token in keyed:
        key, _, value = token.partition("=")
        if not key or not value:
            raise CdlError(path, lineno, f"device {name}: malformed parameter '{token}'")
        if key.lower() in params:
            raise CdlError(path, lineno, f"device {name}: parameter {key} given twice")
        params[key.lower()] = (key, value)

    sizes = {}
    for key in ("w", "l"):
        if key not in params:
            raise CdlError(path, lineno, f"device {name}: no {key.upper()}= parameter")
        spelled, value = params.pop(key)
        um = _number_um(value)
        if plain and um is not None and _UM_SUFFIX.search(value):
            raise CdlError(path, lineno, f"device {name}: {spelled}={value} is not a plain number")
        if um is None:
            raise CdlError(path, lineno, f"device {name}: {spelled}={value} is not a number "
                                         "in um (plain or with a 'u' suffix)")
        if um <= 0:
            raise CdlError(path, lineno, f"device {name}: {spelled}={value} is not positive")
        sizes[key] = um

    for key in _MULTIPLIER_KEYS:
        if key in params:
            spelled, value = params[key]
            if _number_um(value) != 1.0 or value[-1:] in "uU":
                raise CdlError(path, lineno, f"device {name}: {spelled}={value}; the "
                                             "multiplier must be 1 (one line per device)")

    return Device(name, model, d, g, s, b, sizes["w"], sizes["l"],
                  {spelled: value for spelled, value in params.values()})


def _capacitor(path, lineno, tokens):
    if len(tokens) != 4 or _NUMBER.fullmatch(tokens[3]) is None:
        raise CdlError(path, lineno, f"capacitor {tokens[0]}: not 'Cname node node farads'")


def parse_cdl(path):
    """Every subcircuit of the CDL at 'path', by name, in file order."""
    return _parse(path, extracted=False)


def parse_extracted(path):
    """Every subcircuit of a netlist that Magic extracted, by name, in file order."""
    return _parse(path, extracted=True)


def _parse(path, extracted):
    path_text = str(path)
    device_heads = ("m", "x") if extracted else ("m",)
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CdlError(path_text, 0, "no such file") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise CdlError(path_text, 0, f"cannot read: {exc}") from None

    subckts = {}
    current = None
    device_keys = set()  # SPICE names are case-insensitive: MNA1 and mna1 are the same device
    for lineno, line in _statements(path_text, text):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if current is not None:
                raise CdlError(path_text, lineno, f".SUBCKT inside .SUBCKT {current.name} "
                                                  f"(line {current.line}); nesting is not accepted")
            if len(tokens) < 2:
                raise CdlError(path_text, lineno, ".SUBCKT without a name")
            name, ports = tokens[1], tokens[2:]
            if name in subckts:
                raise CdlError(path_text, lineno, f".SUBCKT {name} defined twice "
                                                  f"(first at line {subckts[name].line})")
            if any("=" in p or p.lower().startswith("params:") for p in ports):
                raise CdlError(path_text, lineno, f".SUBCKT {name}: parameters are not accepted")
            seen = set()
            for port in ports:
                if port in seen:
                    raise CdlError(path_text, lineno, f".SUBCKT {name}: port {port} given twice")
                seen.add(port)
            current = Subckt(name, ports, {}, lineno)
            device_keys = set()
        elif head == ".ends":
            if current is None:
                raise CdlError(path_text, lineno, ".ENDS with no open .SUBCKT")
            if len(tokens) > 2:
                raise CdlError(path_text, lineno, f".ENDS {' '.join(tokens[1:])}: one name at most")
            if len(tokens) == 2 and tokens[1] != current.name:
                raise CdlError(path_text, lineno, f".ENDS {tokens[1]} closes .SUBCKT "
                                                  f"{current.name} (line {current.line})")
            subckts[current.name] = current
            current = None
        elif head.startswith("."):
            raise CdlError(path_text, lineno, f"dot-card {tokens[0]} is not accepted "
                                              "(only .SUBCKT and .ENDS)")
        elif extracted and head.startswith("c") and current is not None:
            _capacitor(path_text, lineno, tokens)
            current.capacitors += 1
        elif head.startswith(device_heads):
            if current is None:
                raise CdlError(path_text, lineno, f"device {tokens[0]} outside any .SUBCKT")
            device = _device(path_text, lineno, tokens, plain=extracted)
            if device.name.lower() in device_keys:
                raise CdlError(path_text, lineno, f"device {device.name} appears twice in "
                                                  f".SUBCKT {current.name}")
            device_keys.add(device.name.lower())
            current.devices[device.name] = device
        else:
            accepted = "MOS devices, M... or X..., and capacitors" if extracted else "MOS devices, M..."
            raise CdlError(path_text, lineno, f"element {tokens[0]} is not accepted (only {accepted})")

    if current is not None:
        raise CdlError(path_text, current.line, f".SUBCKT {current.name} has no .ENDS")
    if not subckts:
        raise CdlError(path_text, 0, "no .SUBCKT in the file")
    return subckts
