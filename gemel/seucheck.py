import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from gemel import logic, seu
from gemel.benchrun import BenchRunError, run_command_bench
from gemel.characterize import grid
from gemel.characterize.corners import corner as find_corner
from gemel.characterize.deck import DeckError, corner_lines, kit_cells
from gemel.characterize.run import fresh_folder

NGSPICE = "ngspice"
# The direct run's strike is a PWL current from the double exponential's formula, not ngspice's
# EXP source; after LENGTH_S it is below e^-10 of its peak and is cut to zero.
SAMPLE_S = 2e-12
LENGTH_S = 2e-9
FIGURE = {True: "double_qcrit_fc", False: "qcrit_fc"}  # latch, C-element
SEARCHES = ("pair", "critical")
FIGURE_DIGITS = 0.005  # fC, the bench prints two decimals
MEASURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)


class SeuCheckError(Exception):
    pass


# STRIKE
def strike_points(charge_fc):
    """(seconds, amperes) of one strike from STRIKE_S, the current flowing in the strike's
    sense."""
    peak = charge_fc * 1e-15 / (seu.FALL_TAU_S - seu.RISE_TAU_S)
    after = np.arange(0.0, LENGTH_S + SAMPLE_S / 2, SAMPLE_S)
    current = peak * (np.exp(-after / seu.FALL_TAU_S) - np.exp(-after / seu.RISE_TAU_S))
    points = [(0.0, 0.0)] + [(seu.STRIKE_S + t, i) for t, i in zip(after, current)]
    return points + [(seu.STRIKE_S + LENGTH_S + SAMPLE_S, 0.0)]


def strike_lines(nodes, nets, levels, charge_fc):
    """A PWL current source a struck node, turned by the node's level: out of a node at 1 into
    the ground, into a node at 0 from it. i(VHIT_N) is the current in the strike's sense."""
    pairs = " ".join(f"{t:.12g} {i:.9g}" for t, i in strike_points(charge_fc))
    lines = []
    for node in nodes:
        name = node.lower()
        if levels[node] == 1:
            lines += [f"IHIT_{name} {nets[node]} hit_{name} pwl({pairs})",
                      f"VHIT_{name} hit_{name} 0 0"]
        elif levels[node] == 0:
            lines += [f"VHIT_{name} 0 hit_{name} 0",
                      f"IHIT_{name} hit_{name} {nets[node]} pwl({pairs})"]
        else:
            raise SeuCheckError(f"{node} at level {levels[node]}")
    return lines


# DIRECT DECK
def measure_lines(bench, nodes):
    lines = []
    for k, net in enumerate(bench.nets.values()):
        lines.append(f".meas tran before_{k} find v({net}) at={seu.STRIKE_S - seu.BEFORE_S:.6g}")
        lines.append(f".meas tran after_{k} find v({net}) at={seu.STRIKE_S + seu.JUDGE_S:.6g}")
    for node in nodes:
        lines.append(f".meas tran charge_{node.lower()} integ i(vhit_{node.lower()}) "
                     f"from={seu.STRIKE_S - seu.BEFORE_S:.6g} to={seu.STOP_S:.6g}")
    return lines


def direct_deck(bench, corner, netlist, kit_netlist, hold, nodes, charge_fc):
    lines = [f"* seucheck: {bench.cell} at {corner.name}, {' and '.join(nodes)} struck with "
             f"{charge_fc:.6g} fC, {hold.name}",
             *corner_lines(corner),
             f'.include "{netlist}"',
             f'.include "{kit_netlist}"',
             "",
             *seu.source_lines(bench, hold, corner.vdd),
             *bench.circuit,
             *strike_lines(nodes, bench.nets, hold.levels, charge_fc),
             f".tran {seu.STEP_S:g} {seu.STOP_S:g}",
             *measure_lines(bench, nodes),
             ".end"]
    return "\n".join(lines) + "\n"


def read_measures(text, bench, nodes):
    """({node: volts} before, {node: volts} after, {node: fC}) of a direct run; a measure that
    is missing or not a number stops."""
    said = {}
    for name, value in MEASURE.findall(text):
        try:
            said[name.lower()] = float(value)
        except ValueError:
            said[name.lower()] = None
        if said[name.lower()] is None or not np.isfinite(said[name.lower()]):
            raise SeuCheckError(f"direct transient: {name} = {value}")
    wanted = [f"{when}_{k}" for k in range(len(bench.nets)) for when in ("before", "after")]
    wanted += [f"charge_{node.lower()}" for node in nodes]
    missing = [name for name in wanted if name not in said]
    if missing:
        raise SeuCheckError(f"direct transient: no measure {' '.join(missing)}")
    nodes_judged = list(bench.nets)
    before = {node: said[f"before_{k}"] for k, node in enumerate(nodes_judged)}
    after = {node: said[f"after_{k}"] for k, node in enumerate(nodes_judged)}
    charges = {node: 1e15 * said[f"charge_{node.lower()}"] for node in nodes}
    return before, after, charges


def direct_verdict(before, after, levels, vdd):
    """(flip, node furthest off, volts): every judged node first on its rail, then any node more
    than a tenth of vdd off its pre-strike level is a flip."""
    limit = grid.RAIL_FRACTION * vdd
    for node, level in levels.items():
        if abs(before[node] - level * vdd) > limit:
            raise SeuCheckError(f"direct transient: {node} at {before[node]:.3f} V before the "
                                f"strike, not at {level}")
    node = max(after, key=lambda name: abs(after[name] - before[name]))
    off = abs(after[node] - before[node])
    return off > limit, node, off


def run_direct(bench, corner, netlist, folder, hold, nodes, charge_fc):
    folder = fresh_folder(folder)
    kit_netlist = kit_cells(folder, (seu.LOAD, seu.LATCH_DATA_DRIVER, seu.LATCH_GATE_DRIVER,
                                     seu.INPUT_DRIVER))
    deck = folder / "direct.cir"
    deck.write_text(direct_deck(bench, corner, netlist, kit_netlist, hold, nodes, charge_fc))
    done = subprocess.run([NGSPICE, "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "direct.txt").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*error", done.stdout + done.stderr, re.I | re.M):
        raise SeuCheckError(f"direct transient failed, see {folder / 'direct.txt'}")
    before, after, charges = read_measures(done.stdout, bench, nodes)
    return direct_verdict(before, after, hold.levels, corner.vdd), charges


# THE BENCH'S RECORD
def read_figures(lines):
    found = {}
    for line in lines:
        name, _, value = line.partition("=")
        try:
            found[name.strip()] = float(value)
        except ValueError:
            raise SeuCheckError(f"unparsed figure line '{line}'") from None
    return found


def reported_case(records, figure):
    """(hold label, nodes, search, last charge seen to hold, least seen to flip) of the case that
    gave the reported critical charge: its least flipping strike and, below it, its strike
    closest under it that held."""
    flipped = [row for row in records if row["search"] in SEARCHES and row["flip"]]
    if not flipped:
        raise SeuCheckError("the record holds no search strike that flipped")
    least = min(flipped, key=lambda row: row["charge_fc"])
    if abs(least["charge_fc"] - figure) > FIGURE_DIGITS:
        raise SeuCheckError(f"the record's least flipping charge {least['charge_fc']:.4f} fC is "
                            f"not the reported {figure:g} fC")
    case = (least["hold"], least["nodes"], least["search"])
    held = [row for row in records if (row["hold"], row["nodes"], row["search"]) == case
            and not row["flip"] and row["charge_fc"] < least["charge_fc"]]
    if not held:
        raise SeuCheckError(f"no strike of {' and '.join(case[1])} ({case[0]}) held below "
                            f"{least['charge_fc']:g} fC")
    below = max(held, key=lambda row: row["charge_fc"])
    return case[0], case[1], case[2], below, least


def check(cell, netlist, corner_name, out):
    corner = find_corner(corner_name)
    netlist = Path(netlist).resolve()
    folder = (Path(out) / cell / corner.name).resolve()
    lines = run_command_bench("gemel.seu", cell, corner, netlist, folder / "bench")
    records = seu.read_strikes(folder / "bench" / seu.STRIKES)
    kit_netlist = kit_cells(fresh_folder(folder / "kit"),
                            (seu.LOAD, seu.LATCH_DATA_DRIVER, seu.LATCH_GATE_DRIVER,
                             seu.INPUT_DRIVER))
    bench = seu.make_bench(cell, netlist, kit_netlist)
    name = FIGURE[bench.latch]
    figures = read_figures(lines)
    if name not in figures:
        raise SeuCheckError(f"the bench printed no {name}")
    label, nodes, _, below, least = reported_case(records, figures[name])
    hold = next((hold for hold in bench.holds if hold.label == label), None)
    if hold is None:
        raise SeuCheckError(f"no holding state {label}")
    rows, agree = [], True
    for row, want in ((below, False), (least, True)):
        (flip, node, off), charges = run_direct(bench, corner, netlist,
                                                folder / f"direct_{'flip' if want else 'hold'}",
                                                hold, nodes, row["charge_fc"])
        for struck, bench_charge in zip(nodes, row["injected_fc"]):
            asked = row["charge_fc"]
            direct = charges[struck]
            signed = asked if hold.levels[struck] == 1 else -asked
            good = (flip == row["flip"] == want
                    and abs(direct - asked) <= seu.CHARGE_AGREEMENT * asked
                    and abs(bench_charge - signed) <= seu.CHARGE_AGREEMENT * asked)
            agree &= good
            rows.append(f"| {' and '.join(nodes)} | {hold.name} | {asked:.4f} | "
                        f"{'flip' if row['flip'] else 'holds'} | {'flip' if flip else 'holds'} | "
                        f"{node} {off * 1e3:.1f} mV | {struck} | {bench_charge:+.4f} | "
                        f"{direct:.4f} | {'yes' if good else 'NO'} |")
    head = [f"{cell} at {corner.name}: {name} = {figures[name]:g} fC",
            "| struck | state | charge fC | bench | direct | direct: furthest off | node | "
            "bench charge fC | direct charge fC | agree |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    return head + rows, agree


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gemel.seucheck")
    parser.add_argument("cell")
    parser.add_argument("--netlist", required=True, help="the cell's extracted netlist")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/seu_check")
    args = parser.parse_args(argv)
    try:
        lines, agree = check(args.cell, args.netlist, args.corner, args.out)
    except (SeuCheckError, seu.SeuError, BenchRunError, DeckError, logic.LogicError, KeyError,
            ValueError) as err:
        print(f"seucheck: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if not agree:
        print("seucheck: the bench and the direct transients disagree", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
