import argparse
import os
import sys
from pathlib import Path

from gemel import logic, topologies
from gemel.characterize import grid, measure
from gemel.characterize.combinational import Bench
from gemel.characterize.corners import CORNERS, corner as find_corner
from gemel.characterize.deck import DeckError, circuit
from gemel.characterize.ngspice import Session, SessionError
from gemel.characterize.run import fresh_folder, in_processes, store_vectors

# WRITE SEQUENCE
# From power-up (D low, GATE high) the latch closes on 0, then stores 1 over 0, 1 over 1, 0 over 1
# and 0 over 0. D moves only while GATE is low, and the store is judged HOLD_S after each fall of
# GATE.
WRITES = (1, 1, 0, 0)
HOLD_S = 5e-9
SLEW_NS = grid.SLEWS_NS[grid.PROBE[0]]
LOAD_PF = grid.LOADS_PF[grid.PROBE[1]]


class WriteTestError(Exception):
    pass


def sequence(latch, writes=WRITES):
    """Levels of the data and the enable, and the closing edges to judge the store after.

    Returns {pin: levels} and a list of (edge index, value written, value before).
    """
    data, enable = latch["data_in"], latch["enable"]
    levels = {data: [0, 0], enable: [1, 0]}
    checks = [(0, 0, None)]
    stored = 0
    for value in writes:
        if levels[data][-1] != value:
            levels[data].append(value)
            levels[enable].append(0)
        for gate in (1, 0):
            levels[data].append(value)
            levels[enable].append(gate)
        checks.append((len(levels[data]) - 2, value, stored))
        stored = value
    return {pin: tuple(values) for pin, values in levels.items()}, checks


def judge(values, targets, vdd):
    """(whether every node lies within grid.RAIL_FRACTION of vdd of its target, the node furthest off,
    its volts off)"""
    name, off = measure.worst(values, targets)
    return off <= grid.RAIL_FRACTION * vdd, name, off


def check_writes(waves, checks, output, store, vdd, ramp):
    """For each check, (what was written, whether the store holds it, the node furthest off, its
    volts, its volts off), judged HOLD_S after the enable's 50 % crossing."""
    found = []
    for k, value, before in checks:
        at = waves.times[k] + ramp / 2 + HOLD_S
        targets = {output: value * vdd,
                   **{f"v({node})": (value if polarity else 1 - value) * vdd
                      for node, polarity in store.items()}}
        values = {name: measure.level_at(waves.time, waves.data[name], at) for name in targets}
        ok, name, off = judge(values, targets, vdd)
        what = f"closed on {value}" if before is None else f"{value} over {before}"
        found.append((what, ok, name[2:-1].removeprefix("xdut."), values[name], off))
    return found


def run_corner(cell, corner_name, netlist, runs):
    """One session: the write sequence at one corner. Returns report lines and failures."""
    corner = find_corner(corner_name)
    family, _ = topologies.split_cell_name(cell)
    facts = logic.family_logic(family)
    if "latch" not in facts:
        raise WriteTestError(f"{cell} has no latch to write")
    store = store_vectors(cell, netlist)
    levels, checks = sequence(facts["latch"])
    enable = facts["latch"]["enable"]
    ramp = grid.ramp_s(SLEW_NS)
    edges = len(levels[enable]) - 1
    checked = {k for k, _, _ in checks}
    windows = [ramp / 2 + HOLD_S + 2 * grid.STEP_S if k in checked
               else grid.window_s(SLEW_NS, LOAD_PF) for k in range(edges)]

    folder = fresh_folder(Path(runs) / cell / corner_name)
    deck = folder / "circuit.cir"
    deck.write_text(circuit(cell, corner, netlist, facts["inputs"], [facts["output"]], edges))
    os.chdir(folder)
    session = Session(deck, folder)
    bench = Bench(session, corner.vdd, facts["inputs"], edges=edges)
    output = f"v({facts['output'].lower()})"
    waves = bench.drive(levels, SLEW_NS, LOAD_PF, [output, *(f"v({node})" for node in store)],
                        windows)
    session.close()

    try:
        found = check_writes(waves, checks, output, store, corner.vdd, ramp)
    except measure.MeasureError as err:
        raise measure.MeasureError(f"{deck}: {err}") from None
    lines, failures = [], []
    for what, ok, node, volts, off in found:
        text = (f"{cell} at {corner_name}: {what}: worst {node} at {volts:.4g} V, "
                f"{off * 1e3:.1f} mV off its rail")
        lines.append(text)
        if not ok:
            failures.append(f"{text} (limit {grid.RAIL_FRACTION * corner.vdd * 1e3:.0f} mV), "
                            f"{HOLD_S * 1e9:g} ns after {enable} fell; deck {deck}")
    return lines, failures


def _task(job):
    try:
        return run_corner(*job), None
    except (WriteTestError, DeckError, SessionError, measure.MeasureError,
            logic.LogicError) as err:
        return None, f"{job[0]} at {job[1]}: {err}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gemel.writetest")
    parser.add_argument("cell")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"], choices=sorted(CORNERS))
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--runs", default="build/writetest")
    args = parser.parse_args(argv)
    netlist = (Path(args.netlists) / f"{args.cell}.spice").resolve()
    if not netlist.is_file():
        print(f"writetest: no netlist {netlist}", file=sys.stderr)
        return 1
    jobs = [(args.cell, name, netlist, Path(args.runs).resolve()) for name in args.corners]
    results = in_processes(_task, jobs, len(jobs))
    status = 0
    for found, error in results:
        if error:
            print(f"writetest: {error}", file=sys.stderr)
            status = 1
            continue
        lines, failures = found
        for line in lines:
            print(line)
        for failure in failures:
            print(f"writetest: FAIL {failure}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
