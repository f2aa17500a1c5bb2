import argparse
import itertools
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from gemel import logic, topologies
from gemel.characterize import grid, measure, sequential
from gemel.characterize.combinational import Bench
from gemel.characterize.corners import CORNERS, corner as find_corner
from gemel.characterize.deck import (KIT, DeckError, kit_library, kit_subckt, models_path,
                                     parameters, source_line)
from gemel.characterize.ngspice import Session, SessionError
from gemel.characterize.run import fresh_folder, in_processes
from gemel.kitcmp import KitcmpError, slowest_input

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
OUTPUT_DEVICES = ("MNX", "MPX")
W_OUT = {NFET: 0.65, PFET: 1.0}   # each output finger, as drive 1's output
SENSED = "A"                      # the input whose capacitance is measured
WORKERS = 3

# BENCHES
SLEW_NS = 0.1
LOADS_FF = (10, 20, 40)
LADDER_FF = 40

# CHOICE
# A new drive takes the least input capacitance among its candidates at AIM at both corners,
# or else among those within LIMIT once the extracted cell's ratio, which runs 5 to 10 % above
# the schematic's, is allowed for.
LIMIT = 1.25
EXTRACTION = 1.10
AIM = 1.0


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Drive:
    drive: int                 # output fingers
    w_n: float = 0.42          # every first-stage device of the row
    w_p: float = 0.42
    first_fingers: int = 1

    def parameters(self):
        return dict(w_n=self.w_n, w_p=self.w_p, w_out_n=W_OUT[NFET], w_out_p=W_OUT[PFET],
                    fingers=self.drive, first_fingers=self.first_fingers)

    def first_stage(self):
        text = f"{self.w_n:g}/{self.w_p:g}"
        return text + (f" in {self.first_fingers} fingers" if self.first_fingers > 1 else "")


CANDIDATES = {
    "maj3": [Drive(1),
             Drive(2), Drive(2, 0.42, 0.55), Drive(2, 0.42, 0.64), Drive(2, 0.5, 0.75),
             Drive(2, 0.55, 0.84), Drive(2, first_fingers=2),
             Drive(4), Drive(4, 0.5, 0.75), Drive(4, 0.55, 0.84), Drive(4, 0.65, 1.0),
             Drive(4, first_fingers=2), Drive(4, 0.42, 0.5, 2)],
    "th22": [Drive(1), Drive(2), Drive(2, 0.42, 0.55), Drive(2, 0.42, 0.64),
             Drive(2, 0.55, 0.84)],
    # th23 resets through three pfets in series, so its p-row grows first
    "th23": [Drive(1), Drive(2), Drive(2, 0.42, 0.64), Drive(2, 0.42, 0.84), Drive(2, 0.42, 1.0),
             Drive(2, 0.55, 0.84)],
}
KIT_CELLS = ("maj3_1", "maj3_2", "maj3_4")   # measured in the maj3 session

# The kit's cell and load each drive is compared with; the first decides.
TWINS = {1: [("maj3_1", 10)], 2: [("maj3_2", 20)], 4: [("maj3_4", 40)]}
STATE_TWINS = {1: [("maj3_1", 10)], 2: [("maj3_2", 20), ("maj3_1", 10)]}


def twins(family, drive):
    facts = logic.family_logic(family)
    return (STATE_TWINS if "statetable" in facts else TWINS)[drive]


# NETLISTS
def devices(family, drive):
    """The family's drive-1 devices at this drive's widths, each finger a device of its own."""
    rows = []
    names = set()
    for device in topologies.load(family).devices(1):
        if device["model"] not in W_OUT:
            raise SizingError(f"{family}: {device['name']} is a {device['model']}, which a drive "
                              "does not size")
        names.add(device["name"])
        if device["name"] in OUTPUT_DEVICES:
            width, count = W_OUT[device["model"]], drive.drive
        else:
            width = drive.w_n if device["model"] == NFET else drive.w_p
            count = drive.first_fingers
        rows += [{**device, "name": f"{device['name']}_{k}" if count > 1 else device["name"],
                  "w": width} for k in range(count)]
    if not names.issuperset(OUTPUT_DEVICES):
        raise SizingError(f"{family}: no output inverter {' '.join(OUTPUT_DEVICES)}")
    return rows


def cell_subckt(name, family, drive):
    lines = [f".subckt {name} {' '.join(topologies.load(family).PORTS)}"]
    lines += [f"X{d['name']} {d['d']} {d['g']} {d['s']} {d['b']} {d['model']} w={d['w']:g} "
              f"l={d['l']:g}" for d in devices(family, drive)]
    return "\n".join([*lines, ".ends"])


def kit_first_stage(text):
    """n/p widths of the devices that the kit's cell gates with A."""
    widths = {}
    for line in text.split("\n")[1:]:
        fields = line.split()
        if len(fields) > 6 and fields[2] == SENSED and fields[5] in W_OUT:
            width = next(f for f in fields if f.lower().startswith("w="))[2:]
            widths.setdefault(fields[5], set()).add(float(width.rstrip("u")) * 1e-6)
    if set(widths) != set(W_OUT) or any(len(found) != 1 for found in widths.values()):
        raise SizingError(f"{text.split()[1]}: A's devices have widths {widths}")
    return f"{widths[NFET].pop():g}/{widths[PFET].pop():g}"


def instance(suffix, cell, ports):
    """Each cell on its own supply, output and sense source on A; the other inputs shared."""
    nets = {"VGND": "0", "VNB": "0", "VPB": f"vpwr_{suffix}", "VPWR": f"vpwr_{suffix}",
            SENSED: f"{SENSED.lower()}_{suffix}", "X": f"x_{suffix}"}
    return f"X{suffix} {' '.join(nets.get(port, port) for port in ports)} {cell}"


def deck_text(family, corner, cells, inputs, slots):
    """cells: (suffix, subcircuit, ports, its text) of every cell, all on the same sources."""
    lines = [f"* drive sizing: {family} at {corner.name}",
             f'.lib "{models_path()}" {corner.process}',
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}",
             *parameters(inputs, slots), "",
             *(text for *_, text in cells), "",
             *(source_line(pin, slots) for pin in inputs)]
    for suffix, name, ports, _ in cells:
        lines += [f"VVPWR_{suffix} vpwr_{suffix} 0 {{vdd}}",
                  f"VSENSE_{suffix} {SENSED.lower()} {SENSED.lower()}_{suffix} 0",
                  instance(suffix, name, ports),
                  f"CLOAD_{suffix} x_{suffix} 0 {{cload}}"]
    return "\n".join([*lines, ".end"]) + "\n"


# MEASUREMENTS
def vectors(pin, suffixes):
    found = [f"v({pin.lower()})"]
    for suffix in suffixes:
        found += [f"v(x_{suffix})", f"vvpwr_{suffix}#branch"]
        if pin == SENSED:
            found.append(f"vsense_{suffix}#branch")
    return found


def keep(slot, key, edge):
    """The slower of the kept edge and this one, with its supply energy."""
    delay = edge["delay_ns"] * 1e3
    if delay > slot.get(key, -1.0):
        slot[key] = delay
        slot[f"{key}_energy_fj"] = edge["supplied_pj"] * 1e3


def capacitance_ff(waves, suffix, edges):
    """The sensed input's charge into one cell over each (edge, rising), their mean over vdd."""
    name = f"vsense_{suffix}#branch"
    charges = []
    for k, rising in edges:
        charge = measure.integral(waves.time, waves.data[name], waves.times[k],
                                  waves.times[k + 1])
        charge = charge if rising else -charge
        if not charge > 0:
            raise measure.MeasureError(f"{waves.deck}: {waves.what}, {charge * 1e15:.4g} fC "
                                       f"into X{suffix} over {SENSED}'s edge {k + 1}")
        charges.append(charge)
    return sum(charges) / len(charges) / waves.vdd * 1e15


def combinational(bench, suffixes, load_ff):
    """Each cell's slowest rise and fall of every input over its side states, and the largest
    capacitance of the sensed input over them."""
    facts = logic.family_logic("maj3")
    found = {suffix: {"delays": {}, "capacitance_ff": 0.0} for suffix in suffixes}
    for arc in logic.arcs(facts["inputs"], facts["function"]):
        pin, positive = arc["pin"], arc["sense"] == "positive_unate"
        for side in arc["sides"]:
            levels = {p: (0,) for p in bench.inputs}
            levels.update({p: (v,) for p, v in side.items()})
            levels[pin] = (0, 1, 0)
            waves = bench.drive(levels, SLEW_NS, load_ff * 1e-3, vectors(pin, suffixes))
            for suffix in suffixes:
                slot = found[suffix]["delays"].setdefault(pin, {})
                for k, in_rising in ((0, True), (1, False)):
                    out_rising = in_rising == positive
                    keep(slot, "rise" if out_rising else "fall",
                         waves.edge(k, pin, in_rising, f"x_{suffix}", f"vvpwr_{suffix}",
                                    out_rising))
                if pin == SENSED:
                    capacitance = capacitance_ff(waves, suffix, ((0, True), (1, False)))
                    found[suffix]["capacitance_ff"] = max(found[suffix]["capacitance_ff"],
                                                          capacitance)
    return found


def state_holding(bench, suffixes, load_ff):
    """Each cell's slowest set and reset by every input, from each pair of side states that lets
    the input complete them, and the largest capacitance of the sensed input over them."""
    load_pf = load_ff * 1e-3
    found = {suffix: {"delays": {}, "capacitance_ff": 0.0} for suffix in suffixes}
    for arc in logic.state_arcs(bench.table):
        pin = arc["pin"]
        for rise, fall in itertools.product(arc["sides"]["rise"], arc["sides"]["fall"]):
            levels, measured, outputs = sequential.plan(bench.table, pin,
                                                         {"rise": rise, "fall": fall})
            windows = [grid.window_s(SLEW_NS, load_pf) if before != after
                       else sequential.hold_window_s(SLEW_NS)
                       for before, after in zip(outputs, outputs[1:])]
            waves = bench.run(levels, outputs, SLEW_NS, load_pf, vectors(pin, suffixes), windows)
            for suffix in suffixes:
                bench.rests(waves, f"x_{suffix}", outputs)
                slot = found[suffix]["delays"].setdefault(pin, {})
                edges = []
                for edge, k in measured.items():
                    in_rising = levels[pin][k + 1] == 1
                    keep(slot, edge, waves.edge(k, pin, in_rising, f"x_{suffix}",
                                                f"vvpwr_{suffix}", edge == "rise"))
                    edges.append((k, in_rising))
                if pin == SENSED:
                    capacitance = capacitance_ff(waves, suffix, edges)
                    found[suffix]["capacitance_ff"] = max(found[suffix]["capacitance_ff"],
                                                          capacitance)
    return found


def summary(found):
    pin, tpd = slowest_input(found["delays"])
    slot = found["delays"][pin]
    return {"tpd_ps": tpd, "pin": pin, "capacitance_ff": found["capacitance_ff"],
            "energy_fj": 0.5 * (slot["rise_energy_fj"] + slot["fall_energy_fj"])}


# ONE FAMILY AT ONE CORNER
def run(family, corner_name, folder):
    """{load in fF: {suffix: figures}}: candidate k as c{k}, the kit's cells by name."""
    corner = find_corner(corner_name)
    folder = fresh_folder(folder)
    facts = logic.family_logic(family)
    table = logic.state_table(facts) if "statetable" in facts else None
    slots = sequential.edge_slots(table) if table else 2
    ports = topologies.load(family).PORTS
    cells = [(f"c{k}", f"sizing_{family}_{k}", ports,
              cell_subckt(f"sizing_{family}_{k}", family, drive))
             for k, drive in enumerate(CANDIDATES[family])]
    if family == "maj3":
        for name in KIT_CELLS:
            text = kit_subckt(kit_library(), KIT + name)
            cells.append((name, KIT + name, text.split("\n")[0].split()[2:], text))
    deck = folder / "sizing.cir"
    deck.write_text(deck_text(family, corner, cells, facts["inputs"], slots))
    # ngspice writes model notes (bsim4v5.out) to the working folder
    os.chdir(folder)
    session = Session(deck, folder)
    if table:
        bench = sequential.Bench(session, corner.vdd, table, edges=slots)
    else:
        bench = Bench(session, corner.vdd, facts["inputs"], edges=slots)
    suffixes = [suffix for suffix, *_ in cells]
    figures = {}
    for load in LOADS_FF:
        found = (state_holding if table else combinational)(bench, suffixes, load)
        figures[load] = {suffix: summary(value) for suffix, value in found.items()}
    session.close()
    return figures


def _task(job):
    try:
        return run(*job), None
    except (SizingError, KitcmpError, DeckError, SessionError, measure.MeasureError,
            logic.LogicError) as err:
        return None, f"{job[0]} at {job[1]}: {err}"


# CHOICE AND LADDER
class Figures:
    """The measured figures of every session, by corner."""

    def __init__(self, measured, corners):
        self.measured = measured
        self.corners = corners

    def ours(self, family, k, corner, load):
        return self.measured[family, corner][load][f"c{k}"]

    def kit(self, name, corner, load):
        return self.measured["maj3", corner][load][name]

    def ratio(self, family, k, corner, twin):
        name, load = twin
        return (self.ours(family, k, corner, load)["tpd_ps"]
                / self.kit(name, corner, load)["tpd_ps"])

    def worst_ratio(self, family, k):
        drive = CANDIDATES[family][k].drive
        return max(self.ratio(family, k, corner, twin) for corner in self.corners
                   for twin in twins(family, drive))

    def capacitance(self, family, k):
        """The sensed input's largest capacitance over the corners at the first twin's load."""
        load = twins(family, CANDIDATES[family][k].drive)[0][1]
        return max(self.ours(family, k, corner, load)["capacitance_ff"]
                   for corner in self.corners)

    def ladder_faults(self, family, below, k):
        """Faults of candidate k against the chosen drive below it, at LADDER_FF."""
        low, high = CANDIDATES[family][below].drive, CANDIDATES[family][k].drive
        faults = []
        for corner in self.corners:
            slow = self.ours(family, below, corner, LADDER_FF)
            fast = self.ours(family, k, corner, LADDER_FF)
            if not fast["tpd_ps"] < slow["tpd_ps"]:
                faults.append(f"{corner}: no faster than drive {low} at {LADDER_FF} fF")
            if fast["capacitance_ff"] / slow["capacitance_ff"] > high / low:
                faults.append(f"{corner}: {SENSED} grows "
                              f"{fast['capacitance_ff'] / slow['capacitance_ff']:.2f}x "
                              f"from drive {low}")
        return faults


def choose(figures, family, drive, below):
    """(candidate index or None, the reason) for one new drive of a family."""
    ladder = [k for k, d in enumerate(CANDIDATES[family])
              if d.drive == drive and not figures.ladder_faults(family, below, k)]
    within = [k for k in ladder if figures.worst_ratio(family, k) <= LIMIT / EXTRACTION]
    aimed = [k for k in within if figures.worst_ratio(family, k) <= AIM]
    if aimed:
        reason = f"the least {SENSED} capacitance at a ratio of {AIM:g} or less"
    elif within:
        reason = (f"none reaches {AIM:g}; the least {SENSED} capacitance within "
                  f"{LIMIT:g} / {EXTRACTION:g}")
    else:
        return None, (f"none is within {LIMIT:g} / {EXTRACTION:g} and keeps the ladder "
                      f"from drive {CANDIDATES[family][below].drive}")
    return min(aimed or within, key=lambda k: figures.capacitance(family, k)), reason


# TABLES
def pair(values, digits):
    return " / ".join(f"{value:.{digits}f}" for value in values)


def family_table(figures, family, kit_stages):
    corners = figures.corners
    head = ("| cell | first stage n/p (um) | compared with | "
            + " | ".join(f"tpd {c} (ps) | ratio {c}" for c in corners)
            + f" | tpd at {LADDER_FF} fF, {' / '.join(corners)} (ps) "
            f"| {SENSED}, {' / '.join(corners)} (fF) | energy, {' / '.join(corners)} (fJ) |")
    lines = [head, "|" + "---|" * (head.count("|") - 1)]
    for k, drive in enumerate(CANDIDATES[family]):
        for name, load in twins(family, drive.drive):
            own = [figures.ours(family, k, c, load) for c in corners]
            kit = [figures.kit(name, c, load) for c in corners]
            cells = " | ".join(f"{o['tpd_ps']:.1f} | {o['tpd_ps'] / t['tpd_ps']:.3f}"
                               for o, t in zip(own, kit))
            ladder = [figures.ours(family, k, c, LADDER_FF)["tpd_ps"] for c in corners]
            lines.append(f"| gemel_{family}_{drive.drive} | {drive.first_stage()} "
                         f"| {name} at {load} fF | {cells} | {pair(ladder, 1)} "
                         f"| {pair([o['capacitance_ff'] for o in own], 2)} "
                         f"| {pair([o['energy_fj'] for o in own], 1)} |")
    if family == "maj3":
        for name in KIT_CELLS:
            load = TWINS[int(name[-1])][0][1]
            kit = [figures.kit(name, c, load) for c in corners]
            cells = " | ".join(f"{t['tpd_ps']:.1f} | " for t in kit)
            ladder = [figures.kit(name, c, LADDER_FF)["tpd_ps"] for c in corners]
            lines.append(f"| {KIT}{name} | {kit_stages[name]} | its own load, {load} fF | {cells} "
                         f"| {pair(ladder, 1)} | {pair([t['capacitance_ff'] for t in kit], 2)} "
                         f"| {pair([t['energy_fj'] for t in kit], 1)} |")
    return lines


def choices(figures):
    """Lines naming each new drive's choice and its ladder from drive 1."""
    lines = []
    for family in CANDIDATES:
        below = next(k for k, d in enumerate(CANDIDATES[family]) if d == Drive(1))
        drives = sorted({d.drive for d in CANDIDATES[family]} - {1})
        for drive in drives:
            k, reason = choose(figures, family, drive, below)
            cell = f"gemel_{family}_{drive}"
            if k is None:
                lines.append(f"- {cell}: no candidate; {reason}.")
                continue
            chosen = CANDIDATES[family][k]
            ladder = ", ".join(f"{c} {figures.ours(family, below, c, LADDER_FF)['tpd_ps']:.1f} "
                               f"to {figures.ours(family, k, c, LADDER_FF)['tpd_ps']:.1f} ps"
                               for c in figures.corners)
            growth = max(figures.ours(family, k, c, LADDER_FF)["capacitance_ff"]
                         / figures.ours(family, below, c, LADDER_FF)["capacitance_ff"]
                         for c in figures.corners)
            lines.append(f"- {cell}: first stage {chosen.first_stage()}, {chosen.drive} output "
                         f"fingers; worst ratio {figures.worst_ratio(family, k):.3f}, "
                         f"{SENSED} {figures.capacitance(family, k):.2f} fF; {reason}. "
                         f"At {LADDER_FF} fF from drive {CANDIDATES[family][below].drive}: "
                         f"{ladder}; {SENSED} {growth:.2f}x.")
            below = k
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/drive_sizing.py")
    parser.add_argument("--corner", nargs="+", default=["tt", "ss"], choices=sorted(CORNERS))
    parser.add_argument("--runs", default="build/studies/drive_sizing")
    args = parser.parse_args(argv)
    runs = Path(args.runs).resolve()
    try:
        kit_stages = {name: kit_first_stage(kit_subckt(kit_library(), KIT + name))
                      for name in KIT_CELLS}
    except (SizingError, DeckError) as err:
        print(f"drive_sizing: {err}", file=sys.stderr)
        return 1
    jobs = [(family, corner, runs / corner / family)
            for corner in args.corner for family in CANDIDATES]
    results = in_processes(_task, jobs, WORKERS)
    errors = [error for _, error in results if error]
    for error in errors:
        print(f"drive_sizing: {error}", file=sys.stderr)
    if errors:
        return 1
    figures = Figures({(job[0], job[1]): found for job, (found, _) in zip(jobs, results)},
                      args.corner)
    conditions = ", ".join(f"{c} {find_corner(c).vdd:g} V {find_corner(c).temp:g} C"
                           for c in args.corner)
    print(f"Schematic netlists, {SLEW_NS * 1e3:g} ps input ramp (20-80 %), {conditions}. tpd is "
          "the slowest input's mean of its rise and fall delays (set and reset for th22 and "
          f"th23). {SENSED} is that input's charge over the swing, and the choice takes the "
          "larger of the corners' figures. Energy is the supply energy per output transition, "
          "the load's included.")
    for family in CANDIDATES:
        print(f"\n{family}\n")
        print("\n".join(family_table(figures, family, kit_stages)))
    print("\nChoice\n")
    print("\n".join(choices(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
