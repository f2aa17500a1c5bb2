import argparse
import itertools
import sys
from dataclasses import dataclass, field
from pathlib import Path

from gemel import topologies
from gemel.cdl import CdlError, parse_cdl

ROOT = Path(__file__).resolve().parents[1]
NFETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8")
PFETS = ("sky130_fd_pr__pfet_01v8_hvt",)
POWER, GROUND = "VPWR", "VGND"
RAILS = {POWER: 1, GROUND: 0}


@dataclass
class Result:
    cell: str
    combinations: int = 0
    stored: int = 0
    storage: tuple = ()
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems and self.combinations > 0

    def summary(self):
        states = (f"{self.stored} stored states" if self.storage else "no storage node")
        count = len(self.problems)
        verdict = "pass" if self.passed else f"FAIL ({count} problem{'s' * (count != 1)})"
        return f"{self.cell}: {self.combinations} input combinations, {states}, {verdict}"


# NETLIST
def _structure_problems(subckt, inputs, storage, outputs):
    problems = []
    for rail in RAILS:
        if rail not in subckt.ports:
            problems.append(f"no {rail} port")
    for pin in (*inputs, *outputs):
        if pin not in subckt.ports:
            problems.append(f"pin {pin} is not a port of {subckt.name}")
    diffusion = set()
    for device in subckt.devices.values():
        diffusion.update((device.d, device.s))
        if device.model not in NFETS + PFETS:
            problems.append(f"device {device.name}: {device.model} is not a switch of this "
                            f"check ({', '.join(NFETS + PFETS)})")
        for net in (device.d, device.s):
            if net in inputs:
                problems.append(f"device {device.name}: input pin {net} on a diffusion; the "
                                "switch model takes inputs on gates only")
    for device in subckt.devices.values():
        if device.g not in RAILS and device.g not in inputs and device.g not in diffusion:
            problems.append(f"device {device.name}: gate net {device.g} is driven by nothing "
                            "(no input, rail or diffusion)")
    for node in storage:
        if node in RAILS or node in inputs:
            problems.append(f"storage node {node} is a rail or an input")
        elif node not in diffusion:
            problems.append(f"storage node {node} is on no diffusion of {subckt.name}")
    if len(set(storage)) != len(storage):
        problems.append(f"storage nodes {' '.join(storage)} name one node twice")
    return problems


def _neighbours(subckt):
    """{net: [(device, net across it)]} over drain and source."""
    table = {}
    for device in subckt.devices.values():
        table.setdefault(device.d, []).append((device, device.s))
        table.setdefault(device.s, []).append((device, device.d))
    return table


# SWITCHES
def _conducts(device, values):
    """True or False for a known gate, None while the gate's net is undecided."""
    gate = values.get(device.g)
    if gate is None:
        return None
    return gate == 1 if device.model in NFETS else gate == 0


def _reaches(node, rail, neighbours, values, definite):
    """A path of conducting switches from node to rail; with definite False, undecided switches
    conduct too. The path may pass any net but a rail."""
    seen, frontier = {node}, [node]
    while frontier:
        net = frontier.pop()
        for device, other in neighbours.get(net, ()):
            state = _conducts(device, values)
            if state is False or (definite and state is None) or other in seen:
                continue
            if other == rail:
                return True
            if other in RAILS:
                continue
            seen.add(other)
            frontier.append(other)
    return False


@dataclass
class Drive:
    up: bool        # a path to VPWR that conducts
    down: bool
    up_maybe: bool  # one that conducts unless an undecided gate says otherwise
    down_maybe: bool

    @property
    def value(self):
        if self.up and not self.down_maybe:
            return 1
        if self.down and not self.up_maybe:
            return 0
        return None

    def fault(self):
        if not self.up_maybe and not self.down_maybe:
            return "floating"
        if self.up and self.down:
            return "pulled both ways"
        return None if self.value is not None else "undecided"


def _drive(node, neighbours, values):
    return Drive(*(_reaches(node, rail, neighbours, values, definite)
                   for definite in (True, False) for rail in (POWER, GROUND)))


def _hanging(node, neighbours, values):
    """The undecided gate nets of the switches that node may reach through."""
    seen, frontier, gates = {node}, [node], set()
    while frontier:
        net = frontier.pop()
        for device, other in neighbours.get(net, ()):
            state = _conducts(device, values)
            if state is None:
                gates.add(device.g)
            if state is False or other in seen or other in RAILS:
                continue
            seen.add(other)
            frontier.append(other)
    return sorted(gates)


def _settle(fixed, computed, neighbours):
    """Values of the computed nodes from the fixed ones, a node left None while it is not
    driven by exactly one network. Each pass only decides nodes, so len(computed) + 1 passes
    reach the end."""
    values = dict(dict.fromkeys(computed), **fixed)
    for _ in range(len(computed) + 1):
        changed = False
        for node in computed:
            if values[node] is None:
                value = _drive(node, neighbours, values).value
                if value is not None:
                    values[node] = value
                    changed = True
        if not changed:
            break
    return values


# CHECK
def _assignment(names, values):
    return " ".join(f"{name}={values[name]}" for name in names)


def check(subckt, inputs, storage, outputs):
    """Every input combination of subckt with its devices as ideal switches. A stored state
    is an assignment of the storage nodes in which none is pulled both ways or driven off its
    value; in each, every storage node and every other node on a gate or an output pin must be
    driven by exactly one network, and each input combination needs one stored state at least."""
    inputs, storage, outputs = tuple(inputs), tuple(storage), tuple(outputs)
    result = Result(subckt.name, storage=storage)
    result.problems = _structure_problems(subckt, inputs, storage, outputs)
    if result.problems:
        return result
    neighbours = _neighbours(subckt)
    gates = {device.g for device in subckt.devices.values()}
    computed = sorted((gates | set(outputs)) - set(RAILS) - set(inputs) - set(storage))

    for combination in itertools.product((0, 1), repeat=len(inputs)):
        result.combinations += 1
        applied = dict(RAILS, **dict(zip(inputs, combination)))
        where = _assignment(inputs, applied)
        stored = 0
        for state in itertools.product((0, 1), repeat=len(storage)):
            values = _settle(dict(applied, **dict(zip(storage, state))), computed, neighbours)
            drives = {node: _drive(node, neighbours, values) for node in storage}
            # A ratioed write fights the store on the nodes it writes: such a state is passing,
            # not stored, and the write is judged in the state it leaves.
            if any((drive.up and drive.down) or drive.value not in (None, values[node])
                   for node, drive in drives.items()):
                continue
            stored += 1
            at = f"{where}, state {_assignment(storage, values)}" if storage else where
            drives.update((node, _drive(node, neighbours, values)) for node in computed
                          if values[node] is None)
            for node, drive in drives.items():
                fault = drive.fault()
                if fault == "undecided":
                    fault += f" (hangs on {' '.join(_hanging(node, neighbours, values))})"
                if fault:
                    result.problems.append(f"{node} {fault} at {at}")
        result.stored += stored
        if storage and not stored:
            result.problems.append(f"no stored state at {where}: every assignment of "
                                   f"{' '.join(storage)} leaves a node pulled both ways or "
                                   "driven off its value")
    return result


def check_cell(cell, cdl_dir=ROOT / "cells"):
    """The drawn cell's CDL against its topology table's pins and storage nodes."""
    result = Result(cell)
    try:
        family, _ = topologies.split_cell_name(cell)
        table = topologies.load(family)
    except (ValueError, KeyError) as exc:
        result.problems.append(str(exc).strip("'\""))
        return result
    storage = getattr(table, "STORAGE", None)
    if storage is None:
        result.problems.append(f"no STORAGE in the topology table of {family}")
        return result
    path = Path(cdl_dir) / f"{family}.cdl"
    try:
        subckts = parse_cdl(path)
    except CdlError as exc:
        result.problems.append(str(exc))
        return result
    if cell not in subckts:
        result.problems.append(f"no .SUBCKT {cell} in {path}")
        return result
    pins = [pin for pin in table.PORTS if table.DIRECTIONS[pin] in ("INPUT", "OUTPUT")]
    inputs = [pin for pin in pins if table.DIRECTIONS[pin] == "INPUT"]
    outputs = [pin for pin in pins if table.DIRECTIONS[pin] == "OUTPUT"]
    return check(subckts[cell], inputs, storage, outputs)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m gemel.drivecheck",
        description="Every storage node of each cell driven by exactly one network, read off "
                    "the hand-kept CDL as ideal switches.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--cdl-dir", default=str(ROOT / "cells"))
    args = parser.parse_args(argv)
    failed = False
    for cell in args.cells:
        result = check_cell(cell, args.cdl_dir)
        for problem in result.problems:
            print(f"{cell}: {problem}")
        print(result.summary())
        failed |= not result.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
