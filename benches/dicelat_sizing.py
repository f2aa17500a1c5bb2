import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from gemel.characterize import grid, measure
from gemel.characterize.corners import CORNERS, corner as find_corner
from gemel.characterize.deck import (KIT, DeckError, kit_library, kit_subckt, models_path,
                                     subckt_ports)
from gemel.characterize.latch import BisectError, least_passing
from gemel.characterize.ngspice import Session, SessionError
from gemel.characterize.run import fresh_folder, in_processes
from gemel.kitcmp import LATCH_D, LATCH_EDGES, LATCH_GATE

NFET = "sky130_fd_pr__nfet_01v8"
SPECIAL_NFET = "sky130_fd_pr__special_nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
SUPPLIES = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
PORTS = ("D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q", "x0", "x1", "x2", "x3")
WORKERS = 3

# PARASITICS
# Wiring in fF, lumped to VGND. x0..x3, db, Q and GATE carry the sum of their coupling
# capacitors in the extraction of gemel_dicelat_1 at 566b445 (D there ran to four access
# diffusions, so D gets an estimate instead). dd runs to two stacks as db does there; gate_b and
# the stack middles are estimates. Every drain and source is given a contacted diffusion of
# DIFFUSION_UM, because the schematic's devices have no junctions otherwise.
WIRING_FF = {"x0": 1.565, "x1": 1.814, "x2": 1.393, "x3": 0.945, "db": 1.175, "Q": 0.280,
             "GATE": 2.158, "D": 0.5, "dd": 1.175, "gate_b": 1.0}
MIDDLE_FF = 0.5
DIFFUSION_UM = 0.26
L_UM = 0.15

# BENCHES
SLEW_NS = 0.1
LOAD_F = 10e-15
STEP_S = 5e-12
HOLD_S = 5e-9
STEPS = 8
GATE_FALL_S = 6e-9          # write bench: GATE's source crosses 50 % here
LEAD_S = (-0.5e-9, 3.5e-9)  # D's source ahead of GATE's: seen to fail, seen to pass
LATCHES_ON_D = 3
STRIKE_S = 4e-9             # strike bench: GATE falls at half this
RISE_TAU_S = 50e-12
FALL_TAU_S = 200e-12
CHARGES_FC = (1, 2, 5, 10, 20, 50, 100)
SINGLE_FC = 100
PAIRS = ((0, 1), (0, 2), (0, 3), (1, 2), (1, 3), (2, 3))


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Candidate:
    stack: float = 0.42            # GATE and data nfets of each write stack
    store_p: float = 0.42
    store_n: float = 0.42
    db: tuple = (0.42, 0.42)       # nfet, pfet
    dd: tuple = (0.42, 0.42)
    pull_up: float = 0.0           # pfet stacks of gate_b and data on every node, 0 for none
    shared_dd: bool = False        # x1 and x3 stacks on one dd device, as drawn

    def widths(self):
        text = (f"stack {self.stack:g}, store {self.store_p:g}/{self.store_n:g}, "
                f"db {self.db[0]:g}/{self.db[1]:g}, dd {self.dd[0]:g}/{self.dd[1]:g}")
        text += f", pull-up {self.pull_up:g}" if self.pull_up else ""
        return text + (", one dd device for x1 and x3" if self.shared_dd else "")


CANDIDATES = {
    "narrow": Candidate(),
    "stack_0.64": Candidate(stack=0.64),
    "stack_1.0": Candidate(stack=1.0),
    "inverters_stack_0.42": Candidate(db=(0.42, 0.64), dd=(0.65, 1.0)),
    "inverters_stack_0.64": Candidate(stack=0.64, db=(0.42, 0.64), dd=(0.65, 1.0)),
    "special": Candidate(stack=0.64, store_n=0.36),
    "store_0.55": Candidate(stack=0.64, store_p=0.55),
    "store_0.64_stack_0.42": Candidate(store_p=0.64, db=(0.42, 0.64), dd=(0.65, 1.0)),
    "store_0.64_stack_0.64": Candidate(stack=0.64, store_p=0.64, db=(0.42, 0.64), dd=(0.65, 1.0)),
    "store_0.64_stack_1.0": Candidate(stack=1.0, store_p=0.64, db=(0.42, 0.64), dd=(0.65, 1.0)),
    "store_1.0_stack_1.0": Candidate(stack=1.0, store_p=1.0, db=(0.42, 0.64), dd=(0.65, 1.0)),
    "pull_up": Candidate(pull_up=0.42),
    "pull_up_0.64": Candidate(stack=0.64, pull_up=0.64),
    "drawn": Candidate(stack=0.65, store_n=0.65, db=(0.65, 1.0), shared_dd=True),
}


# LATCH
def devices(candidate):
    """(name, drain, gate, source, body, model, W) of every device."""
    c = candidate
    store_n = SPECIAL_NFET if c.store_n < 0.42 else NFET
    rows = [("db_n", "db", "D", "VGND", "VNB", NFET, c.db[0]),
            ("db_p", "db", "D", "VPWR", "VPB", PFET, c.db[1]),
            ("dd_n", "dd", "db", "VGND", "VNB", NFET, c.dd[0]),
            ("dd_p", "dd", "db", "VPWR", "VPB", PFET, c.dd[1]),
            ("q_n", "Q", "x1", "VGND", "VNB", NFET, 0.65),
            ("q_p", "Q", "x1", "VPWR", "VPB", PFET, 1.0)]
    if c.pull_up:
        rows += [("gate_b_n", "gate_b", "GATE", "VGND", "VNB", NFET, 0.42),
                 ("gate_b_p", "gate_b", "GATE", "VPWR", "VPB", PFET, 0.42)]
    for i in range(4):
        node, data = f"x{i}", ("db", "dd")[i % 2]
        down = "down13" if c.shared_dd and i % 2 else f"down{i}"
        rows += [(f"store_n{i}", node, f"x{(i + 1) % 4}", "VGND", "VNB", store_n, c.store_n),
                 (f"store_p{i}", node, f"x{(i - 1) % 4}", "VPWR", "VPB", PFET, c.store_p),
                 (f"down_gate{i}", node, "GATE", down, "VNB", NFET, c.stack)]
        if i != 3 or not c.shared_dd:
            rows.append((f"down_data{i}", down, data, "VGND", "VNB", NFET, c.stack))
        if c.pull_up:
            rows += [(f"up_gate{i}", node, "gate_b", f"up{i}", "VPB", PFET, c.pull_up),
                     (f"up_data{i}", f"up{i}", data, "VPWR", "VPB", PFET, c.pull_up)]
    return rows


def latch_subckt(candidate):
    """The latch with its storage nodes as ports too, so that strike sources can reach them."""
    rows = devices(candidate)
    nets = {net for row in rows for net in row[1:5]}
    lines = [f".subckt gemel_dicelat_1 {' '.join(PORTS)}"]
    for name, drain, gate, source, body, model, width in rows:
        area, perimeter = width * DIFFUSION_UM, width + 2 * DIFFUSION_UM
        lines.append(f"X{name} {drain} {gate} {source} {body} {model} w={width:g} l={L_UM:g} "
                     f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    lines += [f"Cwire_{net} {net} VGND {ff:g}f" for net, ff in WIRING_FF.items() if net in nets]
    lines += [f"Cwire_{net} {net} VGND {MIDDLE_FF:g}f" for net in sorted(nets)
              if net.startswith(("down", "up"))]
    return "\n".join([*lines, ".ends"])


def kit_cell(cell):
    """A kit cell's subcircuit and its ports."""
    text = kit_subckt(kit_library(), KIT + cell)
    return text, text.split("\n")[0].split()[2:]


def instance(name, cell, ports, nets):
    """An instance line; supplies by the kit's names, every other port from `nets`."""
    return f"{name} {' '.join(SUPPLIES.get(port) or nets[port] for port in ports)} {cell}"


def header(title, corner, parts):
    return "\n".join([f"* {title}", f'.lib "{models_path()}" {corner.process}',
                      f".temp {corner.temp:g}", *parts, f"vpwr vpwr 0 {corner.vdd:g}"])


def our_latch(name, d, gate, q, prefix):
    nets = {"D": d, "GATE": gate, "Q": q, **{f"x{i}": f"{prefix}x{i}" for i in range(4)}}
    return instance(name, "gemel_dicelat_1", PORTS, nets)


# WAVEFORMS
def ramp_points(start, edges, vdd):
    """PWL points from level `start`; each edge (time of its 50 % crossing, level) a straight
    ramp of the bench's slew."""
    ramp = grid.ramp_s(SLEW_NS)
    points, level = [(0.0, start * vdd)], start
    for time, new in edges:
        if new != level:
            points += [(time - ramp / 2, level * vdd), (time + ramp / 2, new * vdd)]
            level = new
    return [*points, (1.0, level * vdd)]


def pwl_text(points):
    return "pwl(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + ")"


def store_targets(prefix, q, value, vdd):
    targets = {f"v({prefix}x{i})": (value if i % 2 == 0 else 1 - value) * vdd for i in range(4)}
    return {**targets, f"v({q})": value * vdd}


def off_rail(data, targets, at):
    values = {name: measure.level_at(data["time"], data[name], at) for name in targets}
    return measure.worst(values, targets)


# WRITE FROM THE KIT'S INV_1
def write_deck(corner, latch):
    (driver, driver_ports), (clock, clock_ports) = kit_cell("inv_1"), kit_cell("buf_1")
    lines = [header("write: the kit's inv_1 drives D of three latches", corner,
                    [latch, driver, clock]),
             "vd d_source 0 pwl(0 0 1 0)",
             f"vgate gate_source 0 {pwl_text(ramp_points(1, [(GATE_FALL_S, 0)], corner.vdd))}",
             instance("xdriver", f"{KIT}inv_1", driver_ports, {"A": "d_source", "Y": "d"}),
             instance("xclock", f"{KIT}buf_1", clock_ports, {"A": "gate_source", "X": "gate"})]
    lines += [our_latch(f"xlatch{k}", "d", "gate", f"q{k}", f"l{k}") for k in range(LATCHES_ON_D)]
    return "\n".join([*lines, ".end"]) + "\n"


def write_setups(session, vdd):
    """{value: the least setup of D to GATE's fall, at the latches' pins, that writes it over the
    other}; the writes with D still (1 over 1, 0 over 0) must hold too."""
    vectors = ["v(d)", "v(gate)", *(name for k in range(LATCHES_ON_D)
                                    for name in store_targets(f"l{k}", f"q{k}", 0, vdd))]
    seen = {}

    def written(value, before, lead):
        # the kit's inv_1 drives D, so its source carries the inverse
        session.pwl("vd", ramp_points(1 - before, [(GATE_FALL_S - lead, 1 - value)], vdd))
        data = session.transient(STEP_S, GATE_FALL_S + HOLD_S + 1e-9, vectors)
        gate_fall = measure.crossing(data["time"], data["v(gate)"], vdd / 2, False,
                                     GATE_FALL_S - 1e-9)
        for k in range(LATCHES_ON_D):
            _, off = off_rail(data, store_targets(f"l{k}", f"q{k}", value, vdd),
                              gate_fall + HOLD_S)
            if off > grid.RAIL_FRACTION * vdd:
                return False
        if value != before:
            d_move = measure.crossing(data["time"], data["v(d)"], vdd / 2, value == 1)
            seen[value, lead] = gate_fall - d_move
        return True

    setups = {}
    for value in (1, 0):
        try:
            lead = least_passing(lambda lead: written(value, 1 - value, lead), *LEAD_S, STEPS)
        except BisectError as err:
            raise SizingError(f"write of {value} over {1 - value}: {err}") from None
        setups[value] = seen[value, lead]
        if not written(value, value, LEAD_S[1]):
            raise SizingError(f"write of {value} over {value} fails")
    return setups


# D TO Q AND GATE TO Q BESIDE THE KIT'S LATCH
def timing_deck(corner, latch, kit_netlist):
    window = grid.window_s(SLEW_NS, LOAD_F * 1e12)
    times = [grid.LEAD_S + k * window for k in range(len(LATCH_D) - 1)]
    waves = {pin: pwl_text(ramp_points(levels[0], zip(times, levels[1:]), corner.vdd))
             for pin, levels in (("d", LATCH_D), ("gate", LATCH_GATE))}
    lines = [header("timing: the latch beside the kit's dlxtp_1", corner,
                    [latch, f'.include "{kit_netlist}"'])]
    for side in ("ours", "kit"):
        lines += [f"vd_{side} d_{side} 0 {waves['d']}",
                  f"vgate_{side} gate_{side} 0 {waves['gate']}",
                  f"cq_{side} q_{side} 0 {LOAD_F:g}"]
    nets = {"D": "d_kit", "GATE": "gate_kit", "Q": "q_kit"}
    lines += [our_latch("xours", "d_ours", "gate_ours", "q_ours", "ours_"),
              instance("xkit", f"{KIT}dlxtp_1", subckt_ports(kit_netlist, f"{KIT}dlxtp_1"),
                       nets)]
    return "\n".join([*lines, ".end"]) + "\n", times, times[-1] + window


def timing(session, vdd, times, stop):
    vectors = [f"v({pin}_{side})" for pin in ("d", "gate", "q") for side in ("ours", "kit")]
    ramp = grid.ramp_s(SLEW_NS)
    data = session.transient(STEP_S, stop + ramp, [*vectors, "vd_ours#branch", "vd_kit#branch"])
    starts = [time - ramp / 2 for time in times]
    ends = [*starts[1:], stop]
    found = {}
    for side in ("ours", "kit"):
        delays = {}
        for name, (k, pin, in_rising) in LATCH_EDGES.items():
            out_rising = name.endswith("rise")
            measure.settled(data["time"], data[f"v(q_{side})"], out_rising * vdd, ends[k],
                            grid.SETTLED_FRACTION * vdd)
            delays[name] = measure.delay(data["time"], data[f"v({pin.lower()}_{side})"],
                                         data[f"v(q_{side})"], vdd, in_rising, out_rising,
                                         starts[k])
        # D moves in the first two edges, GATE high
        charges = [abs(measure.integral(data["time"], data[f"vd_{side}#branch"], starts[k],
                                        ends[k])) for k in (0, 1)]
        found[side] = {"d_q": (delays["d_q_rise"] + delays["d_q_fall"]) / 2,
                       "gate_q": (delays["gate_q_rise"] + delays["gate_q_fall"]) / 2,
                       "d_cap": sum(charges) / 2 / vdd}
    return found


# STRIKES
def strike_deck(corner, latch):
    gate = ramp_points(1, [(STRIKE_S / 2, 0)], corner.vdd)
    lines = [header("strikes on the holding latch", corner, [latch]),
             "vd d 0 pwl(0 0 1 0)", f"vgate gate 0 {pwl_text(gate)}",
             our_latch("xlatch", "d", "gate", "q", "")]
    # a positive current leaves the node, a negative one enters it
    lines += [f"istrike{i} x{i} 0 exp(0 0 {STRIKE_S:g} {RISE_TAU_S:g} {STRIKE_S:g} "
              f"{FALL_TAU_S:g})" for i in range(4)]
    return "\n".join([*lines, ".end"]) + "\n"


def flips(session, vdd, value, charges_fc):
    """Whether the latch holding `value` is off its stored level HOLD_S after the strikes
    {node: charge in fC} (the other nodes unstruck)."""
    session.pwl("vd", [(0.0, value * vdd), (1.0, value * vdd)])
    targets = store_targets("", "q", value, vdd)
    for i in range(4):
        node_high = targets[f"v(x{i})"] > vdd / 2
        amplitude = charges_fc.get(i, 0) * 1e-15 / (FALL_TAU_S - RISE_TAU_S)
        amplitude = amplitude if node_high else -amplitude
        session.command(f"alter @istrike{i}[exp] = [ 0 {amplitude:.6g} {STRIKE_S:g} "
                        f"{RISE_TAU_S:g} {STRIKE_S:g} {FALL_TAU_S:g} ]")
    data = session.transient(STEP_S, STRIKE_S + HOLD_S + 0.2e-9, list(targets))
    name, off = off_rail(data, targets, STRIKE_S - 10e-12)
    if off > grid.RAIL_FRACTION * vdd:
        raise SizingError(f"holding {value}, {name} is {off:.3g} V off its rail before the strike")
    return off_rail(data, targets, STRIKE_S + HOLD_S)[1] > grid.RAIL_FRACTION * vdd


def critical_charges(session, vdd):
    """Single strikes of SINGLE_FC that flip, and the least two-node charge seen to flip:
    (charge in fC or None, pair, stored value) of the weakest pair."""
    single = [(i, value) for i in range(4) for value in (0, 1)
              if flips(session, vdd, value, {i: SINGLE_FC})]
    weakest = (None, None, None)
    for pair in PAIRS:
        for value in (0, 1):
            low, high = 0.0, None
            for charge in CHARGES_FC:
                if flips(session, vdd, value, dict.fromkeys(pair, charge)):
                    high = charge
                    break
                low = charge
            if high is None:
                continue
            for _ in range(STEPS):
                middle = (low + high) / 2
                if flips(session, vdd, value, dict.fromkeys(pair, middle)):
                    high = middle
                else:
                    low = middle
            if weakest[0] is None or high < weakest[0]:
                weakest = (high, pair, value)
    return single, weakest


# ONE CANDIDATE AT ONE CORNER
def run(name, corner_name, folder, kit_netlist):
    corner = find_corner(corner_name)
    vdd = corner.vdd
    folder = fresh_folder(folder)
    latch = latch_subckt(CANDIDATES[name])
    decks = {"write": write_deck(corner, latch), "strike": strike_deck(corner, latch)}
    decks["timing"], times, stop = timing_deck(corner, latch, kit_netlist)
    for bench, text in decks.items():
        (folder / f"{bench}.cir").write_text(text)
    os.chdir(folder)
    session = Session(folder / "write.cir", folder)
    figures = {"setup": write_setups(session, vdd)}
    for bench in ("timing", "strike"):
        session.command("remcirc")
        session.deck = folder / f"{bench}.cir"
        session.command(f"source {session.deck}")
        if bench == "timing":
            figures["timing"] = timing(session, vdd, times, stop)
        else:
            figures["single"], figures["weakest"] = critical_charges(session, vdd)
    session.close()
    return figures


def _task(job):
    try:
        return run(*job), None
    except (SizingError, BisectError, DeckError, SessionError, measure.MeasureError) as err:
        return None, f"{job[0]} at {job[1]}: {err}"


def row(name, figures):
    candidate = CANDIDATES[name]
    rows = devices(candidate)
    pfets = sum(model == PFET for *_, model, _ in rows)
    wide = sum(model != PFET and width > 0.42 for *_, model, width in rows)
    ours, kit = figures["timing"]["ours"], figures["timing"]["kit"]
    charge, pair, value = figures["weakest"]
    weakest = ("none to 100 fC" if charge is None
               else f"{charge:.1f} fC, x{pair[0]}+x{pair[1]}, D = {value}")
    single = ", ".join(f"x{node} at D = {held}" for node, held in figures["single"]) or "0"
    return (f"| {name} | {len(rows)} ({len(rows) - pfets} n of which {wide} wide, {pfets} p) "
            f"| {candidate.widths()} "
            f"| {figures['setup'][1] * 1e12:.0f} | {figures['setup'][0] * 1e12:.0f} "
            f"| {ours['d_q'] / kit['d_q']:.2f} ({ours['d_q'] * 1e12:.0f} ps) "
            f"| {ours['gate_q'] / kit['gate_q']:.2f} ({ours['gate_q'] * 1e12:.0f} ps) "
            f"| {ours['d_cap'] * 1e15:.2f} ({ours['d_cap'] / kit['d_cap']:.2f}) "
            f"| {weakest} | {single} |")


TABLE_HEAD = ("| candidate | devices | W (um) | setup of 1 (ps) | setup of 0 (ps) | d_q ratio "
              "| gate_q ratio | D cap (fF, ratio) | weakest pair | flips at 100 fC single |\n"
              "|---|---|---|---|---|---|---|---|---|---|")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/dicelat_sizing.py")
    parser.add_argument("--corner", nargs="+", default=["tt", "ss"], choices=sorted(CORNERS))
    parser.add_argument("--candidates", nargs="+", default=list(CANDIDATES),
                        choices=list(CANDIDATES))
    parser.add_argument("--kit-netlist", default=f"build/extracted/{KIT}dlxtp_1.spice")
    parser.add_argument("--runs", default="build/studies/dicelat_sizing")
    args = parser.parse_args(argv)
    kit_netlist = Path(args.kit_netlist).resolve()
    if not kit_netlist.is_file():
        print(f"dicelat_sizing: no kit netlist {kit_netlist}", file=sys.stderr)
        return 1
    runs = Path(args.runs).resolve()
    jobs = [(name, corner, runs / corner / name, kit_netlist)
            for corner in args.corner for name in args.candidates]
    results = in_processes(_task, jobs, WORKERS)
    status = 0
    for corner in args.corner:
        lines = []
        for job, (figures, error) in zip(jobs, results):
            if job[1] != corner:
                continue
            if error:
                print(f"dicelat_sizing: {error}", file=sys.stderr)
                status = 1
            else:
                lines.append(row(job[0], figures))
        print(f"\n{corner} ({find_corner(corner).vdd:g} V, {find_corner(corner).temp:g} C)\n")
        print("\n".join([TABLE_HEAD, *lines]))
    return status


if __name__ == "__main__":
    sys.exit(main())
