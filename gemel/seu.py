import argparse
import csv
import os
import sys
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

from gemel import logic, topologies
from gemel.characterize import grid, measure
from gemel.characterize.deck import (BENCH_SUPPLIES, KIT, DeckError, deck_lines, instance,
                                     kit_cells, nodes_present, pwl, signoff_environment,
                                     subckt_ports)
from gemel.characterize.ngspice import Session, SessionError

SUPPLIES = BENCH_SUPPLIES
LOAD = KIT + "inv_1"  # on the output
LATCH_DATA_DRIVER = KIT + "inv_1"  # D, fed by the ideal source inverted
LATCH_GATE_DRIVER = KIT + "clkbuf_1"
INPUT_DRIVER = KIT + "buf_1"  # each input of a C-element
STRIKES = "strikes.csv"

# STRIKE
# ngspice's EXP source with both delays at the strike time gives
# i(t) = I (exp(-t / FALL_TAU_S) - exp(-t / RISE_TAU_S)), whose integral is I (FALL - RISE).
# A positive current leaves the struck node, a negative one enters it.
RISE_TAU_S = 50e-12
FALL_TAU_S = 200e-12
CAP_FC = 100
CHARGES_FC = (1, 2, 3, 5, 7, 10, 15, 20, 30, 50, 70, 100)  # ascending, the last at the cap
BISECT_STEPS = 8
CHARGE_AGREEMENT = 0.01  # the charge integrated from the source's current, over the charge asked

# TIMING
# The cell takes its holding state MOVE_S into the run (the latch's GATE falls, or one input of
# a C-element moves away from the other), is struck at STRIKE_S and judged JUDGE_S later.
STEP_S = 5e-12  # ten steps in the strike's 50 ps rise
RAMP_S = 100e-12  # ideal sources, 0 to 100 %
MOVE_S = 1e-9
STRIKE_S = 4e-9
BEFORE_S = 10e-12  # pre-strike levels, this long before the strike
JUDGE_S = 5e-9
STOP_S = STRIKE_S + JUDGE_S + 0.2e-9


class SeuError(Exception):
    pass


class NoFlip(SeuError):
    pass


@dataclass(frozen=True, eq=False)
class Hold:
    """One holding state: the ideal sources' points (levels in units of vdd) and the level of
    every judged node (the storage nodes and the output)."""
    name: str
    label: str
    sources: dict
    levels: dict


@dataclass(frozen=True)
class Strike:
    hold: Hold
    nodes: tuple
    charge_fc: float
    search: str


@dataclass(frozen=True)
class Outcome:
    strike: Strike
    flip: bool
    worst: str
    off: float  # volts, the worst node JUDGE_S after the strike against its pre-strike level
    excursion: float  # volts, the output's furthest move from its pre-strike level meanwhile
    glitch: bool
    injected_fc: dict  # {node: charge the source took from it; negative: put into it}


@dataclass(frozen=True)
class Bench:
    cell: str
    store: dict  # {storage node: polarity}
    output: str
    nets: dict  # {judged node: net in the deck}
    sources: dict  # {ideal source: net}
    circuit: list  # deck lines of the drivers, the cell and its load
    holds: list
    latch: bool


# SEARCH
def sweep(flips, charges):
    """(the last charge seen to hold or None, the first seen to flip or None), charges
    ascending."""
    held = None
    for charge in charges:
        if flips(charge):
            return held, charge
        held = charge
    return held, None


def bisect(flips, held, flipped, steps=BISECT_STEPS):
    """A fixed count of halvings between a charge seen to hold and one seen to flip: (the last
    charge seen to hold, the least seen to flip)."""
    if not held < flipped:
        raise SeuError(f"no interval to halve between {held} and {flipped} fC")
    for _ in range(steps):
        middle = (held + flipped) / 2
        if flips(middle):
            flipped = middle
        else:
            held = middle
    return held, flipped


def critical_charge(flips, cap=CAP_FC, floor=CHARGES_FC[0], steps=BISECT_STEPS):
    """The strike at the cap first, where no flip is an error with no figure; then the floor;
    then halving between them. (last charge seen to hold or None, least seen to flip)."""
    if not flips(cap):
        raise NoFlip(f"no flip at the cap of {cap:g} fC")
    if flips(floor):
        return None, floor
    return bisect(flips, floor, cap, steps)


# JUDGE
def amplitude(charge_fc, level):
    """The EXP source's peak parameter that takes `charge_fc` from a node at 1 or puts it into
    a node at 0."""
    if level not in (0, 1):
        raise SeuError(f"a storage node at level {level}")
    current = charge_fc * 1e-15 / (FALL_TAU_S - RISE_TAU_S)
    return current if level == 1 else -current


def judge_flip(after, before, vdd):
    """(flip, worst node, volts off): the node furthest from its pre-strike level decides."""
    node, off = measure.worst(after, before)
    return off > grid.RAIL_FRACTION * vdd, node, off


def check_held(before, levels, vdd, hold):
    """Every judged node on its rail before the strike, or the bench has not set the state."""
    node, off = measure.worst(before, {name: level * vdd for name, level in levels.items()})
    if off > grid.RAIL_FRACTION * vdd:
        raise SeuError(f"{hold}: {node} at {before[node]:.3f} V before the strike, "
                       f"{off:.3f} V off its rail")


def check_charge(injected, asked_fc, before, vdd):
    """Each struck node gave up the charge asked if it stood high and took it if it stood low,
    within CHARGE_AGREEMENT."""
    for node, charge in injected.items():
        want = asked_fc if before[node] > vdd / 2 else -asked_fc
        if abs(charge - want) > CHARGE_AGREEMENT * asked_fc:
            raise SeuError(f"the strike on {node} ({before[node]:.3f} V) moved {charge:.4g} fC, "
                           f"not {want:.4g} fC")


def judge(data, bench, strike, vdd):
    """The outcome of one strike from its transient's vectors."""
    if "time" not in data:
        raise measure.MeasureError("no time vector")
    time = data["time"]
    vectors = {node: data.get(f"v({net})") for node, net in bench.nets.items()}
    missing = [node for node, vector in vectors.items() if vector is None]
    if missing:
        raise measure.MeasureError(f"no vector of {' '.join(missing)}")
    before = {node: measure.level_at(time, vector, STRIKE_S - BEFORE_S)
              for node, vector in vectors.items()}
    check_held(before, strike.hold.levels, vdd, strike.hold.name)
    after = {node: measure.level_at(time, vector, STRIKE_S + JUDGE_S)
             for node, vector in vectors.items()}
    flip, worst, off = judge_flip(after, before, vdd)
    window = (time >= STRIKE_S) & (time <= STRIKE_S + JUDGE_S)
    excursion = float(max(abs(vectors[bench.output][window] - before[bench.output])))
    injected = {}
    for node in strike.nodes:
        current = data.get(f"{sense_source(node)}#branch")
        if current is None:
            raise measure.MeasureError(f"no current of the strike on {node}")
        injected[node] = 1e15 * measure.integral(time, current, STRIKE_S - BEFORE_S, time[-1])
    check_charge(injected, strike.charge_fc, before, vdd)
    glitch = not flip and excursion > grid.RAIL_FRACTION * vdd
    return Outcome(strike, flip, worst, off, excursion, glitch, injected)


# BENCHES
def strike_source(node):
    return f"istrike_{node.lower()}"


def sense_source(node):
    return f"vsense_{node.lower()}"


def node_nets(store, output, ports):
    """{node: net}: a node that is a pin of the cell on the instance's net, any other inside
    the instance."""
    nets = {}
    for node in (*store, output):
        nets[node] = node.lower() if node in ports else f"xdut.{node}"
    return nets


def strike_lines(nets, store):
    lines = []
    for node in store:
        lines.append(f"{strike_source(node)} {nets[node]} sense_{node.lower()} "
                     f"exp(0 0 {STRIKE_S:g} {RISE_TAU_S:g} {STRIKE_S:g} {FALL_TAU_S:g})")
        lines.append(f"{sense_source(node)} sense_{node.lower()} 0 0")
    return lines


def step_points(start, moves):
    """(seconds, level) of an ideal source from `start`, each (time, level) a 100 ps ramp."""
    points = [(0.0, start)]
    for time, level in moves:
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + RAMP_S, level)]
    return points


def latch_bench(cell, facts, netlist, kit_netlist):
    """The latch written through the kit's inv_1 with GATE from its clkbuf_1, Q on a kit inv_1;
    it holds each value with GATE low."""
    store = facts["store"]
    output = facts["output"]
    data_pin, gate_pin = facts["latch"]["data_in"], facts["latch"]["enable"]
    ports = subckt_ports(netlist, cell)
    nets = node_nets(store, output, ports)
    holds = []
    for value in (0, 1):
        levels = {node: value if polarity else 1 - value for node, polarity in store.items()}
        levels[output] = value
        holds.append(Hold(f"holding {value}", f"holding_{value}",
                          {"vdata": step_points(1 - value, []),
                           "vgate": step_points(1, [(MOVE_S, 0)])}, levels))
    lines = [instance("XDATA", LATCH_DATA_DRIVER, subckt_ports(kit_netlist, LATCH_DATA_DRIVER),
                      {**SUPPLIES, "A": "data_b", "Y": data_pin.lower()}),
             instance("XGATE", LATCH_GATE_DRIVER, subckt_ports(kit_netlist, LATCH_GATE_DRIVER),
                      {**SUPPLIES, "A": "gate_in", "X": gate_pin.lower()}),
             instance("XDUT", cell, ports, {**SUPPLIES, data_pin: data_pin.lower(),
                                            gate_pin: gate_pin.lower(), output: output.lower()}),
             instance("XLOAD", LOAD, subckt_ports(kit_netlist, LOAD),
                      {**SUPPLIES, "A": output.lower(), "Y": "load"})]
    sources = {"vdata": "data_b", "vgate": "gate_in"}
    return Bench(cell, store, output, nets, sources, lines, holds, True)


def c_element_holds(inputs, output, store):
    """Both holding input states, A=1 B=0 and A=0 B=1, with the output at each value: both
    inputs start at the output's value and one of them moves away."""
    first, second = inputs
    holds = []
    for levels_in in ((1, 0), (0, 1)):
        for value in (1, 0):
            moves = {pin: step_points(value, [(MOVE_S, level)])
                     for pin, level in zip(inputs, levels_in)}
            levels = {node: value if polarity else 1 - value for node, polarity in store.items()}
            levels[output] = value
            name = f"{first}={levels_in[0]} {second}={levels_in[1]} {output}={value}"
            label = f"{first}{levels_in[0]}_{second}{levels_in[1]}_{output}{value}".lower()
            holds.append(Hold(name, label, {f"v{pin.lower()}": moves[pin] for pin in inputs},
                              levels))
    return holds


def c_element_bench(cell, facts, netlist, kit_netlist):
    """Each input through the kit's buf_1, the output on a kit inv_1."""
    store, output, inputs = facts["store"], facts["output"], facts["inputs"]
    if len(inputs) != 2 or output not in store:
        raise SeuError(f"{cell} is not a two-input C-element holding on its output")
    ports = subckt_ports(netlist, cell)
    nets = node_nets(store, output, ports)
    holds = c_element_holds(inputs, output, store)
    lines = []
    driver_ports = subckt_ports(kit_netlist, INPUT_DRIVER)
    for pin in inputs:
        lines.append(instance(f"XDRIVE_{pin}", INPUT_DRIVER, driver_ports,
                              {**SUPPLIES, "A": f"{pin.lower()}_in", "X": pin.lower()}))
    lines.append(instance("XDUT", cell, ports, {**SUPPLIES, **{pin: pin.lower() for pin in inputs},
                                                output: output.lower()}))
    lines.append(instance("XLOAD", LOAD, subckt_ports(kit_netlist, LOAD),
                          {**SUPPLIES, "A": output.lower(), "Y": "load"}))
    sources = {f"v{pin.lower()}": f"{pin.lower()}_in" for pin in inputs}
    return Bench(cell, store, output, nets, sources, lines, holds, False)


def cell_facts(cell):
    family, _ = topologies.split_cell_name(cell)
    facts = logic.family_logic(family)
    if "store" not in facts:
        raise SeuError(f"{cell} names no storage nodes to strike")
    return facts


def make_bench(cell, netlist, kit_netlist):
    facts = cell_facts(cell)
    nodes_present(netlist, cell, [node for node in facts["store"]
                                  if node not in subckt_ports(netlist, cell)])
    if "latch" in facts:
        return latch_bench(cell, facts, netlist, kit_netlist)
    if "statetable" in facts:
        return c_element_bench(cell, facts, netlist, kit_netlist)
    raise SeuError(f"{cell} neither latches nor holds a state")


def source_lines(bench, hold, vdd):
    return ["VVPWR vpwr 0 {vdd}",
            *(pwl(source.upper(), net, hold.sources[source], vdd)
              for source, net in bench.sources.items())]


def deck_text(bench, header, netlist, kit_netlist, vdd):
    """The first holding state's sources, the circuit and a silent strike source on each storage
    node; each strike alters them."""
    lines = deck_lines(f"seu: {bench.cell} holding, its storage nodes struck",
                       (header, netlist, kit_netlist),
                       [*source_lines(bench, bench.holds[0], vdd), *bench.circuit,
                        *strike_lines(bench.nets, bench.store)])
    return "\n".join(lines) + "\n"


class Striker:
    """One ngspice session that runs one transient a strike and keeps every outcome."""

    def __init__(self, session, bench, vdd):
        self.session, self.bench, self.vdd = session, bench, vdd
        self.outcomes = []

    def strike(self, hold, nodes, charge_fc, search):
        for source, points in hold.sources.items():
            self.session.pwl(source, [(time, level * self.vdd) for time, level in points])
        for node in self.bench.store:
            peak = amplitude(charge_fc, hold.levels[node]) if node in nodes else 0.0
            self.session.command(f"alter @{strike_source(node)}[exp] = [ 0 {peak:.9g} "
                                 f"{STRIKE_S:g} {RISE_TAU_S:g} {STRIKE_S:g} {FALL_TAU_S:g} ]")
        vectors = [f"v({net})" for net in self.bench.nets.values()]
        vectors += [f"{sense_source(node)}#branch" for node in nodes]
        data = self.session.transient(STEP_S, STOP_S, vectors)
        outcome = judge(data, self.bench, Strike(hold, tuple(nodes), charge_fc, search),
                        self.vdd)
        self.outcomes.append(outcome)
        return outcome

    def flips(self, hold, nodes, search):
        return lambda charge: self.strike(hold, nodes, charge, search).flip


# THE LATCH: SINGLE STRIKES ON EACH NODE, THEN EVERY PAIR
def latch_strikes(striker, charges=CHARGES_FC):
    bench = striker.bench
    for hold in bench.holds:
        for node in bench.store:
            for charge in charges:
                striker.strike(hold, (node,), charge, "single")
    pairs = []
    for hold in bench.holds:
        for pair in combinations(bench.store, 2):
            flips = striker.flips(hold, pair, "pair")
            held, flipped = sweep(flips, charges)
            if flipped is not None and held is not None:
                held, flipped = bisect(flips, held, flipped)
            pairs.append((hold, pair, held, flipped))
    return pairs


def latch_report(bench, outcomes, pairs, vdd):
    limit = grid.RAIL_FRACTION * vdd
    single = [item for item in outcomes if item.strike.search == "single"]
    lines, figures = [], []
    for hold in bench.holds:
        for node in bench.store:
            mine = [item for item in single
                    if item.strike.hold == hold and item.strike.nodes == (node,)]
            if not mine:
                continue
            flipped = [item for item in mine if item.flip]
            glitched = [item for item in mine if item.glitch]
            furthest = max(mine, key=lambda item: item.off)
            charges = [item.strike.charge_fc for item in mine]
            text = (f"* {node} {hold.name}: {len(mine)} strikes, {min(charges):g} to "
                    f"{max(charges):g} fC; {len(flipped)} flips")
            if flipped:
                text += f" (the least at {min(i.strike.charge_fc for i in flipped):g} fC)"
            text += f", {len(glitched)} glitches of {bench.output}"
            if glitched:
                text += f" (the least at {min(i.strike.charge_fc for i in glitched):g} fC)"
            text += (f"; furthest off {JUDGE_S * 1e9:g} ns after: {furthest.worst} by "
                     f"{furthest.off * 1e3:.2f} mV at {furthest.strike.charge_fc:g} fC "
                     f"(limit {limit * 1e3:.0f} mV)")
            lines.append(text)
            prefix = f"{node.lower()}_{hold.label}"
            figures += [f"{prefix}_strikes = {len(mine)}", f"{prefix}_flips = {len(flipped)}",
                        f"{prefix}_glitches = {len(glitched)}",
                        f"{prefix}_residual_mv = {furthest.off * 1e3:.2f}"]
    weakest = None
    for hold, pair, held, flipped in pairs:
        name = " and ".join(pair)
        if flipped is None:
            lines.append(f"* pair {name} {hold.name}: no flip up to {held:g} fC")
            continue
        seen = "" if held is None else f"held at {held:.2f} fC, "
        lines.append(f"* pair {name} {hold.name}: {seen}flipped at {flipped:.2f} fC")
        figures.append(f"pair_{'_'.join(pair).lower()}_{hold.label}_qcrit_fc = {flipped:.2f}")
        if weakest is None or flipped < weakest[2]:
            weakest = (hold, pair, flipped)
    figures += [f"single_strikes = {len(single)}",
                f"single_flips = {sum(item.flip for item in single)}",
                f"q_glitches = {sum(item.glitch for item in single)}"]
    if weakest is None:
        lines.append(f"* double_qcrit_fc: no pair flips up to {CHARGES_FC[-1]:g} fC")
    else:
        hold, pair, flipped = weakest
        lines.append(f"* double_qcrit_fc: {' and '.join(pair)} struck together, {hold.name}")
        figures.append(f"double_qcrit_fc = {flipped:.2f}")
    return lines + figures


# THE C-ELEMENT: EACH NODE IN EACH HOLDING STATE, THE CAP FIRST
def c_element_strikes(striker):
    """{(hold, node): (last charge seen to hold or None, least seen to flip), or None where the
    node holds at the cap}."""
    bench = striker.bench
    found = {}
    for hold in bench.holds:
        for node in bench.store:
            try:
                found[(hold, node)] = critical_charge(striker.flips(hold, (node,), "critical"))
            except NoFlip:
                found[(hold, node)] = None
    return found


def c_element_report(found, strikes):
    """Comment lines and figures, and whether the cell flipped at all. A case that holds at the
    cap has no figure of its own; a cell with no case that flips has no qcrit_fc."""
    lines, figures = [], []
    for (hold, node), charges in found.items():
        if charges is None:
            lines.append(f"* {node} struck {hold.name}: no flip at the cap of {CAP_FC:g} fC "
                         "(no figure)")
            continue
        held, flipped = charges
        seen = "" if held is None else f"held at {held:.2f} fC, "
        lines.append(f"* {node} struck {hold.name}: {seen}flipped at {flipped:.2f} fC")
        figures.append(f"{hold.label}_{node.lower()}_qcrit_fc = {flipped:.2f}")
    flipping = {case: charges for case, charges in found.items() if charges is not None}
    figures += [f"strikes = {strikes}", f"cases = {len(found)}",
                f"cases_held_at_cap = {len(found) - len(flipping)}"]
    if not flipping:
        lines.append(f"* error: no case flips at the cap of {CAP_FC:g} fC, so there is no "
                     "critical charge")
        return lines + figures, False
    (hold, node), (_, least) = min(flipping.items(), key=lambda item: item[1][1])
    lines.append(f"* qcrit_fc: {node} struck {hold.name}")
    figures.append(f"qcrit_fc = {least:.2f}")
    return lines + figures, True


# RECORD
def write_strikes(path, outcomes):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["hold", "nodes", "charge_fc", "search", "flip", "worst", "off_v",
                        "excursion_v", "glitch", "injected_fc"])
        for item in outcomes:
            strike = item.strike
            table.writerow([strike.hold.label, " ".join(strike.nodes), f"{strike.charge_fc:.9g}",
                            strike.search, int(item.flip), item.worst, f"{item.off:.6f}",
                            f"{item.excursion:.6f}", int(item.glitch),
                            " ".join(f"{item.injected_fc[node]:.6g}" for node in strike.nodes)])


def read_strikes(path):
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as err:
        raise SeuError(f"cannot read {path}: {err}") from None
    found = []
    for row in rows:
        try:
            found.append({"hold": row["hold"], "nodes": tuple(row["nodes"].split()),
                          "charge_fc": float(row["charge_fc"]), "search": row["search"],
                          "flip": bool(int(row["flip"])),
                          "injected_fc": [float(value) for value in row["injected_fc"].split()]})
        except (KeyError, TypeError, ValueError, AttributeError):
            raise SeuError(f"{path}: unparsed row {row}") from None
    if not found:
        raise SeuError(f"{path} holds no strike")
    return found


def run(cell):
    header = Path(signoff_environment("SIGNOFF_HEADER", "seu")).resolve()
    netlist = Path(signoff_environment("SIGNOFF_NETLIST", "seu")).resolve()
    folder = Path(signoff_environment("SIGNOFF_DIR", "seu")).resolve()
    vdd = float(signoff_environment("SIGNOFF_VDD", "seu"))
    kit_netlist = kit_cells(folder, (LOAD, LATCH_DATA_DRIVER, LATCH_GATE_DRIVER, INPUT_DRIVER))
    bench = make_bench(cell, netlist, kit_netlist)
    deck = folder / "seu.cir"
    deck.write_text(deck_text(bench, header, netlist, kit_netlist, vdd))
    os.chdir(folder)
    session = Session(deck, folder)
    striker = Striker(session, bench, vdd)
    try:
        if bench.latch:
            pairs = latch_strikes(striker)
            lines, ok = latch_report(bench, striker.outcomes, pairs, vdd), True
        else:
            found = c_element_strikes(striker)
            lines, ok = c_element_report(found, len(striker.outcomes))
    finally:
        session.close()
        write_strikes(folder / STRIKES, striker.outcomes)
    return lines, ok


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gemel.seu")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        lines, ok = run(args.cell)
    except (SeuError, DeckError, SessionError, measure.MeasureError, logic.LogicError,
            ValueError) as err:
        print(f"seu: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if not ok:
        print("seu: no strike flipped the cell", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
