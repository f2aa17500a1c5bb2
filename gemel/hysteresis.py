import argparse
import csv
import itertools
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from gemel import logic, topologies
from gemel.benchrun import BenchRunError, run_command_bench
from gemel.characterize import grid, measure
from gemel.characterize.corners import corner as find_corner
from gemel.characterize.deck import (BENCH_SUPPLIES, KIT, DeckError, corner_lines, deck_lines,
                                     instance, kit_cells, pwl, signoff_environment,
                                     subckt_ports)
from gemel.characterize.ngspice import Session, SessionError
from gemel.characterize.run import fresh_folder

INPUTS = ("A", "B", "C")
OUTPUT = "X"
DRIVER = KIT + "buf_1"  # on each input, fed by an ideal source
LOAD = KIT + "inv_1"  # on X
SUPPLIES = BENCH_SUPPLIES
SAMPLES = "samples.csv"

# TIMING
# A reset runs through three series pfets: at ss X comes within a tenth of vdd of 0 about 1.2 ns
# after the source's edge. Each step lasts 4 ns and X is sampled 3.5 ns after the edge.
RAMP_S = 100e-12  # ideal sources, 0 to 100 %
START_S = 4e-9  # power-up at NULL, not judged
STEP_S = 4e-9
SAMPLE_S = 3.5e-9
# X is sampled only on settled rails, so the transient's time step is 20 ps, four times the
# characteriser's; the 100 ps edges are still met at their corners.
TIME_STEP_S = 20e-12

# SECOND SOURCE
AGREE_FRACTION = 0.01  # of vdd, between the bench's sample and the direct transient's
NGSPICE = "ngspice"
MEASURE = re.compile(r"^\s*(x_step\d+)\s*=\s*(\S+)", re.M)


class HysteresisError(Exception):
    pass


@dataclass(frozen=True)
class Sequence:
    number: int
    up: tuple  # order in which the inputs rise from NULL
    down: tuple  # order in which they return to NULL

    def __str__(self):
        return f"sequence {self.number} (up {' '.join(self.up)}, down {' '.join(self.down)})"


@dataclass(frozen=True)
class Step:
    sequence: Sequence
    index: int  # 1 to 6 within its sequence
    pin: str
    level: int
    levels: tuple  # of INPUTS after the step


@dataclass(frozen=True)
class Judged:
    number: int  # 1 to len(steps) over the whole transient
    step: Step
    expected: int
    volts: float
    off: float
    ok: bool


# SEQUENCES
def sequences(pins=INPUTS):
    orders = list(itertools.permutations(pins))
    return [Sequence(k, up, down)
            for k, (up, down) in enumerate(itertools.product(orders, orders), 1)]


def steps_of(chosen, pins=INPUTS):
    """Each sequence's six single-input steps, from NULL to DATA and back to NULL."""
    levels = dict.fromkeys(pins, 0)
    found = []
    for sequence in chosen:
        moves = [(pin, 1) for pin in sequence.up] + [(pin, 0) for pin in sequence.down]
        for index, (pin, level) in enumerate(moves, 1):
            levels[pin] = level
            found.append(Step(sequence, index, pin, level, tuple(levels[p] for p in pins)))
    return found


def expected(levels, present):
    """X after a step: set by a majority, reset only at NULL, held otherwise."""
    high = sum(levels)
    if high >= 2:
        return 1
    if high == 0:
        return 0
    return present


def expected_values(steps, start=0):
    values, present = [], start
    for step in steps:
        present = expected(step.levels, present)
        values.append(present)
    return values


def edges(steps):
    """The time at which each step's source starts to move."""
    return [START_S + k * STEP_S for k in range(len(steps))]


def stop_time(steps):
    return START_S + len(steps) * STEP_S


def source_points(steps, pin):
    """(seconds, level) of one input's ideal source."""
    points = [(0.0, 0)]
    for step, edge in zip(steps, edges(steps)):
        if step.pin == pin and step.level != points[-1][1]:
            points += [(edge, points[-1][1]), (edge + RAMP_S, step.level)]
    return points


# JUDGE
def sample(data, steps, vdd):
    """X at each step's sample time. Every input must then lie at its level, or the bench has
    not applied the sequence and stops."""
    for pin in (*INPUTS, OUTPUT):
        if f"v({pin.lower()})" not in data:
            raise measure.MeasureError(f"no vector v({pin.lower()})")
    if "time" not in data:
        raise measure.MeasureError("no time vector")
    limit = grid.RAIL_FRACTION * vdd
    time, volts = data["time"], []
    for number, (step, edge) in enumerate(zip(steps, edges(steps)), 1):
        at = edge + SAMPLE_S
        for pin, level in zip(INPUTS, step.levels):
            value = measure.level_at(time, data[f"v({pin.lower()})"], at)
            if abs(value - level * vdd) > limit:
                raise HysteresisError(f"step {number}: input {pin} at {value:.3f} V, not at "
                                      f"{level}")
        volts.append(measure.level_at(time, data[f"v({OUTPUT.lower()})"], at))
    return volts


def judge(steps, volts, vdd):
    """Each step against its expected value; X more than a tenth of vdd off that rail is an
    error."""
    if len(volts) != len(steps):
        raise HysteresisError(f"{len(volts)} samples for {len(steps)} steps")
    limit = grid.RAIL_FRACTION * vdd
    found = []
    for number, (step, want, value) in enumerate(zip(steps, expected_values(steps), volts), 1):
        if value is None or not math.isfinite(value):
            raise measure.MeasureError(f"step {number}: no value of X")
        off = abs(value - want * vdd)
        found.append(Judged(number, step, want, value, off, off <= limit))
    return found


def describe(item):
    step = item.step
    return (f"step {item.number}: {step.sequence} step {step.index}, {step.pin} to "
            f"{step.level}; X at {item.volts:.4g} V, expected {item.expected}, "
            f"{item.off:.4g} V off")


def report(found, vdd):
    """A comment line a failing step and one for the closest call, then the figures."""
    limit = grid.RAIL_FRACTION * vdd
    lines = [f"* fails: {describe(item)} (limit {limit:.3f} V)" for item in found if not item.ok]
    if found:
        closest = max(found, key=lambda item: item.off)
        lines.append(f"* furthest off: {describe(closest)} (limit {limit:.3f} V)")
    lines.append(f"steps = {len(found)}")
    lines.append(f"errors = {sum(not item.ok for item in found)}")
    return lines


def write_samples(path, found):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["step", "sequence", "index", "pin", "level", *INPUTS, "expected",
                        "volts", "off", "ok"])
        for item in found:
            step = item.step
            table.writerow([item.number, step.sequence.number, step.index, step.pin, step.level,
                            *step.levels, item.expected, f"{item.volts:.6f}",
                            f"{item.off:.6f}", int(item.ok)])


def read_samples(path, sequence):
    """{index within the sequence: volts} of one sequence from a bench's samples file."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as err:
        raise HysteresisError(f"cannot read {path}: {err}") from None
    found = {}
    for row in rows:
        try:
            if int(row["sequence"]) == sequence:
                found[int(row["index"])] = float(row["volts"])
        except (KeyError, TypeError, ValueError):
            raise HysteresisError(f"{path}: unparsed row {row}") from None
    return found


# DECK
def circuit(cell, netlist, kit_netlist, steps, vdd):
    """The cell with a kit buffer on each input and a kit inverter on X."""
    cell_ports = subckt_ports(netlist, cell)
    driver_ports = subckt_ports(kit_netlist, DRIVER)
    load_ports = subckt_ports(kit_netlist, LOAD)
    lines = ["VVPWR vpwr 0 {vdd}"]
    for pin in INPUTS:
        node = pin.lower()
        lines.append(pwl(f"V{pin}", f"{node}_in", source_points(steps, pin), vdd))
        lines.append(instance(f"XDRIVE_{pin}", DRIVER, driver_ports,
                                        {**SUPPLIES, "A": f"{node}_in", "X": node}))
    lines.append(instance("XDUT", cell, cell_ports,
                                    {**SUPPLIES, **{pin: pin.lower() for pin in INPUTS},
                                     OUTPUT: OUTPUT.lower()}))
    lines.append(instance("XLOAD", LOAD, load_ports,
                                    {**SUPPLIES, "A": OUTPUT.lower(), "Y": "load"}))
    return lines


def deck_text(cell, header, netlist, kit_netlist, steps, vdd):
    lines = deck_lines(f"hyst: {cell} through every order of NULL to DATA and back",
                       (header, netlist, kit_netlist),
                       circuit(cell, netlist, kit_netlist, steps, vdd))
    return "\n".join(lines) + "\n"


def simulate(cell, header, netlist, folder, vdd, steps):
    """One session, one transient: the vectors that sample reads."""
    kit_netlist = kit_cells(folder, (DRIVER, LOAD))
    deck = folder / "hysteresis.cir"
    deck.write_text(deck_text(cell, header, netlist, kit_netlist, steps, vdd))
    os.chdir(folder)
    session = Session(deck, folder)
    data = session.transient(TIME_STEP_S, stop_time(steps),
                             [f"v({pin.lower()})" for pin in (*INPUTS, OUTPUT)])
    session.close()
    return data


def check_cell(cell):
    family, _ = topologies.split_cell_name(cell)
    facts = logic.family_logic(family)
    if tuple(facts.get("inputs", ())) != INPUTS or facts.get("output") != OUTPUT:
        raise HysteresisError(f"{cell} is not a threshold gate of A B C onto X")


def bench(cell):
    header = Path(signoff_environment("SIGNOFF_HEADER", "hysteresis")).resolve()
    netlist = Path(signoff_environment("SIGNOFF_NETLIST", "hysteresis")).resolve()
    folder = Path(signoff_environment("SIGNOFF_DIR", "hysteresis")).resolve()
    vdd = float(signoff_environment("SIGNOFF_VDD", "hysteresis"))
    check_cell(cell)
    subckt_ports(netlist, cell)
    steps = steps_of(sequences())
    data = simulate(cell, header, netlist, folder, vdd, steps)
    found = judge(steps, sample(data, steps, vdd), vdd)
    write_samples(folder / SAMPLES, found)
    return report(found, vdd)


# SECOND SOURCE
def direct_deck(cell, corner, netlist, kit_netlist, sequence):
    """One sequence alone, from NULL at power-up, X read by .meas at each sample time."""
    steps = steps_of([sequence])
    lines = [f"* {cell} at {corner.name}: {sequence} alone",
             *corner_lines(corner),
             f'.include "{netlist}"',
             f'.include "{kit_netlist}"',
             "",
             *circuit(cell, netlist, kit_netlist, steps, corner.vdd),
             f".tran {TIME_STEP_S:g} {START_S + 6 * STEP_S:g}"]
    for index in range(1, 7):
        at = START_S + (index - 1) * STEP_S + SAMPLE_S
        lines.append(f".meas tran x_step{index} find v(x) at={at:.6g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def read_measures(text):
    """{index: volts} of the direct deck's measures; a failed or missing one stops."""
    found = {}
    for name, value in MEASURE.findall(text):
        try:
            found[int(name[len("x_step"):])] = float(value)
        except ValueError:
            raise HysteresisError(f"direct transient: {name} = {value}") from None
    missing = [k for k in range(1, 7) if k not in found]
    if missing:
        raise HysteresisError(f"direct transient: no measure of step {' '.join(map(str, missing))}")
    return found


def compare(bench_volts, direct_volts, vdd):
    """(index, bench volts, direct volts, agree) for the six steps of one sequence."""
    rows = []
    for index in range(1, 7):
        if index not in bench_volts:
            raise HysteresisError(f"no bench sample of step {index}")
        ours, theirs = bench_volts[index], direct_volts[index]
        rows.append((index, ours, theirs, abs(ours - theirs) <= AGREE_FRACTION * vdd))
    return rows


def run_direct(cell, corner, netlist, folder, sequence):
    fresh_folder(folder)
    deck = folder / "direct.cir"
    kit_netlist = kit_cells(folder, (DRIVER, LOAD))
    deck.write_text(direct_deck(cell, corner, netlist, kit_netlist, sequence))
    done = subprocess.run([NGSPICE, "-b", deck.name], cwd=folder, capture_output=True,
                          text=True)
    (folder / "direct.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*error", done.stdout + done.stderr, re.I | re.M):
        raise HysteresisError(f"direct transient failed, see {folder / 'direct.log'}")
    return read_measures(done.stdout)


def check_sequence(cell, number, netlist, corner_name, out):
    check_cell(cell)
    corner = find_corner(corner_name)
    chosen = {sequence.number: sequence for sequence in sequences()}
    if number not in chosen:
        raise HysteresisError(f"no sequence {number} (1 to {len(chosen)})")
    sequence = chosen[number]
    netlist = Path(netlist).resolve()
    folder = (Path(out) / corner.name).resolve()
    figures = run_command_bench("gemel.hysteresis", cell, corner, netlist, folder / "bench")
    bench_volts = read_samples(folder / "bench" / SAMPLES, number)
    direct_volts = run_direct(cell, corner, netlist, folder / "direct", sequence)
    rows = compare(bench_volts, direct_volts, corner.vdd)
    wanted = expected_values(steps_of([sequence]))
    lines = [f"{cell} at {corner.name}, {sequence}; bench: {', '.join(figures)}",
             "| step | A B C | expected | bench V | direct V | difference mV | agree |",
             "|---|---|---|---|---|---|---|"]
    for (index, ours, theirs, agree), step, want in zip(rows, steps_of([sequence]), wanted):
        lines.append(f"| {index} | {' '.join(map(str, step.levels))} | {want} | {ours:.4f} | "
                     f"{theirs:.4f} | {1e3 * (ours - theirs):+.2f} | {'yes' if agree else 'NO'} |")
    return lines, all(row[3] for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gemel.hysteresis")
    parser.add_argument("cell")
    parser.add_argument("--check-sequence", type=int, metavar="K",
                        help="run sequence K alone as a direct transient beside the bench")
    parser.add_argument("--netlist", help="with --check-sequence: the cell's netlist")
    parser.add_argument("--corner", default="tt", help="with --check-sequence")
    parser.add_argument("--out", default="build/hyst_check", help="with --check-sequence")
    args = parser.parse_args(argv)
    try:
        if args.check_sequence is None:
            lines = bench(args.cell)
        else:
            if not args.netlist:
                raise HysteresisError("--check-sequence needs --netlist")
            lines, agree = check_sequence(args.cell, args.check_sequence, args.netlist,
                                          args.corner, args.out)
            if not agree:
                print("\n".join(lines))
                print("hysteresis: the bench and the direct transient disagree", file=sys.stderr)
                return 1
    except (HysteresisError, BenchRunError, DeckError, SessionError, measure.MeasureError,
            logic.LogicError, KeyError, ValueError) as err:
        print(f"hysteresis: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
