"""Refuse a topology table that differs from the hand-kept CDL.

A topology table (gemel/topologies/FAMILY.py) gives a cell's port order and its devices as
dicts {"name", "model", "d", "g", "s", "b", "w", "l"}, w and l in um.  The CDL is the schematic
LVS judges against; the layout is drawn from the table, so the two must name the same devices
with the same models, nets and sizes before anything is drawn. Every input pin drives gates
only: a table that ties an input to a source or drain is refused, whatever the CDL says.
"""

import math

from gemel.cdl import CdlError, parse_cdl

DEVICE_KEYS = ("name", "model", "d", "g", "s", "b", "w", "l")
NET_KEYS = ("model", "d", "g", "s", "b")
SIZE_TOLERANCE_UM = 0.0005  # 0.5 nm, half the 1 nm grid: a size within it snaps to the CDL's
_FLOAT_SLACK = 1e-9         # so that exactly 0.5 nm, read from decimal text, still passes


class TopologyError(ValueError):
    """A topology table that is malformed or differs from the CDL; one problem a line."""

    def __init__(self, problems):
        self.problems = list(problems)
        super().__init__("\n".join(self.problems))


def _table_problems(cell, ports, devices):
    """Problems of the table's own form; the comparison needs a well-formed table."""
    problems = []
    if not isinstance(ports, (list, tuple)) or not all(isinstance(p, str) and p for p in ports):
        problems.append(f"{cell}: ports must be a list of net names, got {ports!r}")
    if not isinstance(devices, (list, tuple)):
        return problems + [f"{cell}: devices must be a list of dicts, got {type(devices).__name__}"]
    names = set()
    for index, entry in enumerate(devices):
        label = f"device {entry.get('name')}" if isinstance(entry, dict) and isinstance(
            entry.get("name"), str) else f"device #{index}"
        if not isinstance(entry, dict):
            problems.append(f"{cell}: {label}: a dict expected, got {type(entry).__name__}")
            continue
        missing = [k for k in DEVICE_KEYS if k not in entry]
        unknown = sorted(k for k in entry if k not in DEVICE_KEYS)
        if missing:
            problems.append(f"{cell}: {label}: missing key(s) {', '.join(missing)}")
        if unknown:
            problems.append(f"{cell}: {label}: unknown key(s) {', '.join(map(str, unknown))}")
        for key in ("name",) + NET_KEYS:
            if key in entry and not (isinstance(entry[key], str) and entry[key]):
                problems.append(f"{cell}: {label}: {key} must be a non-empty string, "
                                f"got {entry[key]!r}")
        for key in ("w", "l"):
            value = entry.get(key)
            if key in entry and (isinstance(value, bool) or not isinstance(value, (int, float))
                                 or not math.isfinite(value) or value <= 0):
                problems.append(f"{cell}: {label}: {key} must be a positive number in um, "
                                f"got {value!r}")
        name = entry.get("name")
        if isinstance(name, str):
            if name in names:
                problems.append(f"{cell}: {label}: appears twice in the topology table")
            names.add(name)
    return problems


def _pair(a, b):
    return "/".join(sorted((a, b)))


def _input_problems(cell, inputs, devices):
    """An input pin on a diffusion terminal: Liberty's pin capacitance, the delay tables and the
    router's antenna areas all take an input to be gates only."""
    problems = []
    for entry in devices:
        for key, terminal in (("d", "drain"), ("s", "source")):
            if entry[key] in inputs:
                problems.append(f"{cell}: input pin {entry[key]} on the {terminal} of device "
                                f"{entry['name']}; an input must drive gates only")
    return problems


def validate(cell, ports, devices, cdl_path, inputs):
    """Raise TopologyError unless the table equals the CDL's .SUBCKT 'cell' and its input pins
    drive gates only."""
    problems = _table_problems(cell, ports, devices)
    if problems:
        raise TopologyError(problems)
    unknown = [pin for pin in inputs if pin not in ports]
    if unknown:
        raise TopologyError([f"{cell}: input pin(s) {', '.join(unknown)} not among the ports"])
    problems = _input_problems(cell, set(inputs), devices)

    try:
        subckts = parse_cdl(cdl_path)
    except CdlError as exc:
        raise TopologyError(problems + [f"{cell}: cannot check against the CDL: {exc}"]) from exc
    where = str(cdl_path)
    if cell not in subckts:
        raise TopologyError(problems + [f"{cell}: no .SUBCKT {cell} in {where}"])
    subckt = subckts[cell]

    if list(ports) != subckt.ports:
        problems.append(f"{cell}: ports {' '.join(ports)} in the topology table, "
                        f"{' '.join(subckt.ports)} in {where}")

    table = {entry["name"]: entry for entry in devices}
    for name, device in subckt.devices.items():
        entry = table.get(name)
        if entry is None:
            problems.append(f"{cell}: device {name}: in {where}, missing from the topology table")
            continue
        prefix = f"{cell}: device {name}"
        if entry["model"] != device.model:
            problems.append(f"{prefix}: model {entry['model']} in the topology table, "
                            f"{device.model} in {where}")
        if entry["g"] != device.g:
            problems.append(f"{prefix}: gate net {entry['g']} in the topology table, "
                            f"{device.g} in {where}")
        if entry["b"] != device.b:
            problems.append(f"{prefix}: bulk net {entry['b']} in the topology table, "
                            f"{device.b} in {where}")
        # drain and source of a MOS device are interchangeable
        if {entry["d"], entry["s"]} != {device.d, device.s}:
            problems.append(f"{prefix}: drain/source nets {_pair(entry['d'], entry['s'])} in "
                            f"the topology table, {_pair(device.d, device.s)} in {where}")
        for key, label in (("w", "W"), ("l", "L")):
            drawn, kept = float(entry[key]), getattr(device, key)
            if abs(drawn - kept) > SIZE_TOLERANCE_UM + _FLOAT_SLACK:
                problems.append(f"{prefix}: {label} {drawn:g} um in the topology table, "
                                f"{kept:g} um in {where}")
    for name in table:
        if name not in subckt.devices:
            problems.append(f"{cell}: device {name}: in the topology table, not in {where}")

    if problems:
        raise TopologyError(problems)
