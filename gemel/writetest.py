import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from gemel import logic, topologies
from gemel.characterize import grid, measure
from gemel.characterize.deck import (BENCH_SUPPLIES, KIT, DeckError, instance, kit_cells,
                                     nodes_present, pwl, signoff_environment, subckt_ports)
from gemel.characterize.ngspice import Session, SessionError

DATA_DRIVER = KIT + "inv_1"
GATE_DRIVER = KIT + "clkbuf_1"
LOAD = KIT + "inv_1"  # on each Q
LATCHES = ("xl1", "xl2", "xl3")  # one D net, as in a TMR register
SUPPLIES = BENCH_SUPPLIES

# WRITE SEQUENCE
# From 0: 0 over 0, 1 over 0, 1 over 1, 0 over 1, first with D moving while GATE is open, then
# with D set before GATE opens. A moving D waits at the other value when GATE opens.
START_VALUE = 0
VALUES = (0, 1, 1, 0)

# TIMING
# GATE opens LEAD_S after D takes its level and stays open OPEN_S; a moving D moves MOVE_S after
# GATE rises, 3 ns before it falls, well inside a block's setup. The store is judged HOLD_S after
# GATE's 50 % fall at the latch pins.
RAMP_S = 100e-12  # ideal sources, 0 to 100 %
START_S = 3e-9  # GATE open from power-up with D low; this first close is not judged
LEAD_S = 2e-9
MOVE_S = 1e-9
OPEN_S = 4e-9
HOLD_S = 5e-9
GAP_S = 1e-9


class WriteTestError(Exception):
    pass


@dataclass(frozen=True)
class Write:
    value: int
    before: int
    moving: bool  # D moves while GATE is open, else it is set before GATE opens

    def __str__(self):
        when = "D moves while GATE is open" if self.moving else "D set before GATE opens"
        return f"{self.value} over {self.before}, {when}"


@dataclass(frozen=True)
class Timing:
    data: list  # (seconds, level) of D
    gate: list  # (seconds, level) of GATE's source
    closes: list  # when GATE's source starts to fall, one a write
    stop: float


@dataclass(frozen=True)
class Judged:
    write: Write
    latch: str
    node: str
    volts: float
    off: float
    data_volts: float
    ok: bool


def sequence(values=VALUES, start=START_VALUE):
    writes, stored = [], start
    for moving in (True, False):
        for value in values:
            writes.append(Write(value, stored, moving))
            stored = value
    return writes


def _step(points, time, level):
    if points[-1][1] != level:
        points += [(time, points[-1][1]), (time + RAMP_S, level)]


def schedule(writes):
    data, gate = [(0.0, START_VALUE)], [(0.0, 1)]
    _step(gate, START_S, 0)
    time = START_S + HOLD_S + GAP_S
    closes = []
    for write in writes:
        _step(data, time, 1 - write.value if write.moving else write.value)
        opens = time + LEAD_S
        _step(gate, opens, 1)
        if write.moving:
            _step(data, opens + MOVE_S, write.value)
        closes.append(opens + OPEN_S)
        _step(gate, opens + OPEN_S, 0)
        time = opens + OPEN_S + HOLD_S + GAP_S
    return Timing(data, gate, closes, time)


def probes(latch, store):
    """{node: net} of one latch: Q on its own net, the store inside the instance."""
    return {"Q": f"q_{latch}", **{node: f"{latch}.{node}" for node in store}}


def targets(value, store, vdd):
    """The rails after writing `value`: Q follows D, each storage node by its polarity."""
    return {"Q": value * vdd,
            **{node: (value if polarity else 1 - value) * vdd for node, polarity in store.items()}}


def worst_latch(values, rails):
    """(latch, node, volts off) furthest off its rail over every latch; the first of equals."""
    found = []
    for latch in LATCHES:
        if latch not in values:
            raise measure.MeasureError(f"no value of {latch}")
        found.append((latch, *measure.worst(values[latch], rails)))
    return max(found, key=lambda item: item[2])


def judge(values, rails, vdd):
    """(whether every node of every latch lies within grid.RAIL_FRACTION of vdd of its rail,
    the worst latch, its worst node, volts off)"""
    latch, node, off = worst_latch(values, rails)
    return off <= grid.RAIL_FRACTION * vdd, latch, node, off


def judge_writes(data, writes, closes, store, vdd):
    if len(writes) != len(closes):
        raise WriteTestError(f"{len(writes)} writes and {len(closes)} closing edges")
    if "time" not in data or "v(gate)" not in data or "v(d)" not in data:
        raise measure.MeasureError("no time, v(gate) or v(d) to judge the writes by")
    time = data["time"]
    found = []
    for write, close in zip(writes, closes):
        falls = measure.crossing(time, data["v(gate)"], measure.DELAY_THRESHOLD * vdd, False,
                                 close)
        at = falls + HOLD_S
        values = {}
        for latch in LATCHES:
            nets = probes(latch, store)
            values[latch] = {node: measure.level_at(time, data[f"v({net})"], at)
                             for node, net in nets.items() if f"v({net})" in data}
        rails = targets(write.value, store, vdd)
        ok, latch, node, off = judge(values, rails, vdd)
        found.append(Judged(write, latch, probes(latch, store)[node], values[latch][node], off,
                            measure.level_at(time, data["v(d)"], falls), ok))
    return found


def report(found, vdd):
    """A comment line a write, then the figures."""
    limit = grid.RAIL_FRACTION * vdd
    lines = []
    for k, item in enumerate(found, 1):
        verdict = "holds" if item.ok else "fails"
        lines.append(f"* write {k}: {item.write}; D at {item.data_volts:.3f} V as GATE fell; "
                     f"worst {item.node} at {item.volts:.3f} V, {item.off:.3f} V off its rail "
                     f"(limit {limit:.3f} V), {verdict}")
    lines.append(f"writes = {len(found)}")
    lines.append(f"errors = {sum(not item.ok for item in found)}")
    return lines


# DECK
def deck_text(cell, header, netlist, kit_cells, timing, vdd):
    """Three latches on the kit inv_1's output, GATE from the kit's clkbuf_1, a kit inv_1 on each
    Q. The data source is D inverted."""
    latch_ports = subckt_ports(netlist, cell)
    driver_ports = {name: subckt_ports(kit_cells, name)
                    for name in (DATA_DRIVER, GATE_DRIVER, LOAD)}
    data_b = [(time, 1 - level) for time, level in timing.data]
    lines = [
        f"* write_dicelat_1: three {cell} on one D net from {DATA_DRIVER}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{kit_cells}"',
        "",
        "VVPWR vpwr 0 {vdd}",
        pwl("VDATA", "d_b", data_b, vdd),
        pwl("VGATE", "gate_in", timing.gate, vdd),
        instance("XDATA", DATA_DRIVER, driver_ports[DATA_DRIVER],
                 {**SUPPLIES, "A": "d_b", "Y": "d"}),
        instance("XGATE", GATE_DRIVER, driver_ports[GATE_DRIVER],
                 {**SUPPLIES, "A": "gate_in", "X": "gate"}),
    ]
    for latch in LATCHES:
        lines.append(instance(latch.upper(), cell, latch_ports,
                              {**SUPPLIES, "D": "d", "GATE": "gate", "Q": f"q_{latch}"}))
        lines.append(instance(f"XLOAD_{latch}", LOAD, driver_ports[LOAD],
                              {**SUPPLIES, "A": f"q_{latch}", "Y": f"load_{latch}"}))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def simulate(cell, header, netlist, folder, vdd, timing, store):
    """One session, one transient: the vectors that judge_writes reads."""
    kit_netlist = kit_cells(folder, (DATA_DRIVER, GATE_DRIVER, LOAD))
    deck = folder / "write.cir"
    deck.write_text(deck_text(cell, header, netlist, kit_netlist, timing, vdd))
    vectors = ["v(d)", "v(gate)"]
    for latch in LATCHES:
        vectors += [f"v({net})" for net in probes(latch, store).values()]
    os.chdir(folder)
    session = Session(deck, folder)
    data = session.transient(grid.STEP_S, timing.stop, vectors)
    session.close()
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gemel.writetest")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        header = Path(signoff_environment("SIGNOFF_HEADER", "writetest")).resolve()
        netlist = Path(signoff_environment("SIGNOFF_NETLIST", "writetest")).resolve()
        folder = Path(signoff_environment("SIGNOFF_DIR", "writetest")).resolve()
        vdd = float(signoff_environment("SIGNOFF_VDD", "writetest"))
        family, _ = topologies.split_cell_name(args.cell)
        facts = logic.family_logic(family)
        if "latch" not in facts or "store" not in facts:
            raise WriteTestError(f"{args.cell} has no latch and store to write")
        store = facts["store"]
        nodes_present(netlist, args.cell, store)
        writes = sequence()
        timing = schedule(writes)
        data = simulate(args.cell, header, netlist, folder, vdd, timing, store)
        found = judge_writes(data, writes, timing.closes, store, vdd)
    except (WriteTestError, DeckError, SessionError, measure.MeasureError, logic.LogicError,
            ValueError) as err:
        print(f"writetest: {err}", file=sys.stderr)
        return 1
    for line in report(found, vdd):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
