import argparse
import itertools
import math
import os
import sys
from pathlib import Path

from gemel import logic, topologies
from gemel.characterize import measure, sequential
from gemel.characterize.combinational import Bench
from gemel.characterize.deck import (BENCH_SUPPLIES, KIT, DeckError, parameters,
                                     signoff_environment, source_line, subckt_ports)
from gemel.characterize.ngspice import Session, SessionError

SLEW_NS = 0.1
LOAD_PF = 0.01

# THE KIT'S CELLS BESIDE OURS
# Every cell beside the kit's maj3_1 and its latch at LOAD_PF. A drive above 1 also beside the
# kit's cell of its drive at that drive's load (DRIVE_TWINS), whose figures carry the load in
# their names (tpd_20ff_ps); for the maj3 drives that comparison is the delay_ratio, and the one
# at LOAD_PF is printed as delay_ratio_10ff.
TWINS = {"gemel_maj3_1": "maj3_1", "gemel_th22_1": "maj3_1", "gemel_th23_1": "maj3_1",
         "gemel_dicelat_1": "maj3_1", "gemel_maj3_2": "maj3_1", "gemel_maj3_4": "maj3_1",
         "gemel_th22_2": "maj3_1", "gemel_th23_2": "maj3_1"}
DRIVE_TWINS = {"gemel_maj3_2": ("maj3_2", 0.02), "gemel_maj3_4": ("maj3_4", 0.04),
               "gemel_th22_2": ("maj3_2", 0.02), "gemel_th23_2": ("maj3_2", 0.02)}
DRIVE_RATIO = ("gemel_maj3_2", "gemel_maj3_4")
TWIN_FAMILIES = {"maj3_1": "maj3", "maj3_2": "maj3", "maj3_4": "maj3"}
LATCH = "dlxtp_1"
LATCH_INPUTS = ("D", "GATE")

# LATCH SEQUENCE
# GATE high: D rises and falls (D to Q). Then GATE closes, D rises, GATE opens (GATE to Q
# rise), GATE closes, D falls, GATE opens (GATE to Q fall).
LATCH_D = (0, 1, 0, 0, 1, 1, 1, 0, 0)
LATCH_GATE = (1, 1, 1, 0, 0, 1, 0, 0, 1)
LATCH_EDGES = {"d_q_rise": (0, "D", True), "d_q_fall": (1, "D", False),
               "gate_q_rise": (4, "GATE", True), "gate_q_fall": (7, "GATE", True)}
EDGE_SLOTS = len(LATCH_D) - 1
# Each latch's D pin sits behind its own 0 V source, whose current is D's charge into that cell.
SENSED = ("D",)
SUPPLIES = BENCH_SUPPLIES


class KitcmpError(Exception):
    pass


def instance(name, cell, netlist, suffix, inputs, sensed=()):
    """An instance line: inputs on the shared sources, its own supply and output nodes, and
    its own node behind a sense source for each input in `sensed`.
    """
    pins = []
    for port in subckt_ports(netlist, cell):
        if port in SUPPLIES:
            pins.append(f"{SUPPLIES[port]}_{suffix}" if SUPPLIES[port] != "0" else "0")
        elif port in inputs and port not in sensed:
            pins.append(port)
        else:
            pins.append(f"{port.lower()}_{suffix}")
    return f"{name} {' '.join(pins)} {cell}"


def sources(inputs, twin_inputs):
    """One source for each input name: our cell and the kit's twin share those they both have."""
    return tuple(dict.fromkeys((*inputs, *twin_inputs, *LATCH_INPUTS)))


def sense_source(pin, suffix):
    return f"VSENSE_{pin}_{suffix} {pin} {pin.lower()}_{suffix} 0"


def sense_current(pin, suffix):
    return f"vsense_{pin.lower()}_{suffix}#branch"


def kit_names(cell):
    """The kit's cells in the deck, in the order of their netlists: the twin, the latch and the
    drive's twin if there is one."""
    names = [TWINS[cell], LATCH]
    if cell in DRIVE_TWINS:
        names.append(DRIVE_TWINS[cell][0])
    return names


def load_tag(load_pf):
    return f"{load_pf * 1e3:g}ff"


def tagged(printed, tag):
    """Figures of another load: the tag before the unit (tpd_20ff_ps), or at the end of a
    ratio."""
    renamed = {}
    for name, value in printed.items():
        if name.endswith(("_ps", "_fj")):
            renamed[f"{name[:-3]}_{tag}{name[-3:]}"] = value
        else:
            renamed[f"{name}_{tag}"] = value
    return renamed


def deck_text(cell, header, netlist, kit_netlists, inputs, output, twin, slots, sensed=()):
    """Our cell, the kit's twin ({"inputs", "output"}), the kit's latch and the drive's twin
    (instance XD, the twin's pins) on shared sources; each pin in `sensed` reaches our cell and
    the kit's latch through a sense source of its own.
    """
    twin_cell = KIT + TWINS[cell]
    latch = KIT + LATCH
    all_inputs = sources(inputs, twin["inputs"])
    drive = [instance("XD", KIT + DRIVE_TWINS[cell][0], kit_netlists[2], "d", twin["inputs"]),
             f"CD {twin['output'].lower()}_d 0 {{cload}}"] if cell in DRIVE_TWINS else []
    lines = [
        f"* kitcmp {cell}: {cell} beside {' and '.join(KIT + name for name in kit_names(cell))}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *(f'.include "{path}"' for path in kit_netlists),
        *parameters(all_inputs, slots),
        "",
        *(f"VVPWR_{suffix} vpwr_{suffix} 0 {{vdd}}"
          for suffix in ("g", "k", "l", *(("d",) if drive else ()))),
        *(source_line(pin, slots) for pin in all_inputs),
        *(sense_source(pin, suffix) for pin in sensed for suffix in ("g", "l")),
        instance("XG", cell, netlist, "g", inputs, sensed),
        instance("XK", twin_cell, kit_netlists[0], "k", twin["inputs"]),
        instance("XL", latch, kit_netlists[1], "l", LATCH_INPUTS, sensed),
        f"CG {output.lower()}_g 0 {{cload}}",
        f"CK {twin['output'].lower()}_k 0 {{cload}}",
        "CL q_l 0 {cload}",
        *drive,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def slowest_input(delays):
    """{pin: {"rise": ps, "fall": ps}} -> (pin, tpd) of the largest mean of rise and fall."""
    if not delays:
        raise KitcmpError("no input to compare")
    means = {pin: 0.5 * (d["rise"] + d["fall"]) for pin, d in delays.items()}
    pin = max(means, key=lambda p: (means[p], p))
    return pin, means[pin]


def combinational(bench, inputs, output, expression, suffixes, load_pf=LOAD_PF):
    """Per cell: each input's slowest rise and fall over its side states, and their energy."""
    found = {suffix: {} for suffix in suffixes}
    node = output.lower()
    for arc in logic.arcs(inputs, expression):
        pin, positive = arc["pin"], arc["sense"] == "positive_unate"
        for side in arc["sides"]:
            levels = {p: (0,) for p in bench.inputs}
            levels.update({p: (v,) for p, v in side.items()})
            levels[pin] = (0, 1, 0)
            vectors = [f"v({pin.lower()})"]
            for suffix in suffixes:
                vectors += [f"v({node}_{suffix})", f"vvpwr_{suffix}#branch"]
            waves = bench.drive(levels, SLEW_NS, load_pf, vectors)
            for suffix in suffixes:
                for k, in_rising in ((0, True), (1, False)):
                    out_rising = in_rising == positive
                    edge = waves.edge(k, pin, in_rising, f"{node}_{suffix}", f"vvpwr_{suffix}",
                                      out_rising)
                    key = "rise" if out_rising else "fall"
                    slot = found[suffix].setdefault(pin, {})
                    if edge["delay_ns"] * 1e3 > slot.get(key, -1.0):
                        slot[key] = edge["delay_ns"] * 1e3
                        slot[f"{key}_energy_fj"] = edge["supplied_pj"] * 1e3
    return found


def state_holding(bench, output, suffix, load_pf=LOAD_PF):
    """Each input's slowest set and reset of our state-holding cell, and their energy."""
    found = {suffix: {}}
    for arc in logic.state_arcs(bench.table):
        pin = arc["pin"]
        for rise, fall in itertools.product(arc["sides"]["rise"], arc["sides"]["fall"]):
            edges = bench.arc_pair(pin, {"rise": rise, "fall": fall}, SLEW_NS, load_pf,
                                   f"{output}_{suffix}", f"vvpwr_{suffix}")
            slot = found[suffix].setdefault(pin, {})
            for key, edge in edges.items():
                if edge["delay_ns"] * 1e3 > slot.get(key, -1.0):
                    slot[key] = edge["delay_ns"] * 1e3
                    slot[f"{key}_energy_fj"] = edge["supplied_pj"] * 1e3
    return found


def latch(bench, suffixes=("l",), d_capacitance=False):
    """Each latch's D to Q and GATE to Q edges of the latch sequence, and their energy; with
    `d_capacitance`, D's capacitance of each latch behind its sense source too.
    """
    levels = {pin: (0,) for pin in bench.inputs}
    levels.update({"D": LATCH_D, "GATE": LATCH_GATE})
    vectors = ["v(d)", "v(gate)"]
    for suffix in suffixes:
        vectors += [f"v(q_{suffix})", f"vvpwr_{suffix}#branch"]
        if d_capacitance:
            vectors.append(sense_current("D", suffix))
    waves = bench.drive(levels, SLEW_NS, LOAD_PF, vectors)
    figures = {suffix: {} for suffix in suffixes}
    for suffix in suffixes:
        for name, (k, pin, in_rising) in LATCH_EDGES.items():
            edge = waves.edge(k, pin, in_rising, f"q_{suffix}", f"vvpwr_{suffix}",
                              name.endswith("rise"))
            figures[suffix][name] = edge["delay_ns"] * 1e3
            figures[suffix][f"{name}_energy_fj"] = edge["supplied_pj"] * 1e3
        if d_capacitance:
            figures[suffix]["d_cap_ff"] = d_capacitance_ff(waves, suffix)
    return figures


def d_capacitance_ff(waves, suffix):
    """D's charge into one latch over the D rise and over the D fall with GATE high, each
    window running from the edge to the next; their mean over vdd.
    """
    name = sense_current("D", suffix)
    where = f"{waves.deck}: {waves.what}, D's charge into X{suffix.upper()}"
    if name not in waves.data:
        raise measure.MeasureError(f"{where}: no vector {name}")
    charges = {}
    for edge in ("rise", "fall"):
        k = LATCH_EDGES[f"d_q_{edge}"][0]
        try:
            charges[edge] = measure.integral(waves.time, waves.data[name], waves.times[k],
                                             waves.times[k + 1])
        except measure.MeasureError as err:
            raise measure.MeasureError(f"{where}, D {edge}: {err}") from None
    charges["fall"] = -charges["fall"]
    for edge, charge in charges.items():
        if not charge > 0:
            raise measure.MeasureError(f"{where}: {charge * 1e15:.4g} fC over the D {edge}")
    return 0.5 * (charges["rise"] + charges["fall"]) / waves.vdd * 1e15


def latch_printed(figures, prefix, pins=False):
    """Mean D to Q and GATE to Q delays, the slower as tpd, and the energy of D to Q; with
    `pins`, each edge and each pin's energy as kitref reads them.
    """
    d_q = 0.5 * (figures["d_q_rise"] + figures["d_q_fall"])
    gate_q = 0.5 * (figures["gate_q_rise"] + figures["gate_q_fall"])
    printed = {f"{prefix}d_q_ps": d_q, f"{prefix}gate_q_ps": gate_q,
               f"{prefix}tpd_ps": max(d_q, gate_q),
               f"{prefix}energy_fj": 0.5 * (figures["d_q_rise_energy_fj"]
                                            + figures["d_q_fall_energy_fj"])}
    if pins:
        for pin in ("d", "gate"):
            printed[f"{prefix}{pin}_rise_ps"] = figures[f"{pin}_q_rise"]
            printed[f"{prefix}{pin}_fall_ps"] = figures[f"{pin}_q_fall"]
            printed[f"{prefix}{pin}_energy_fj"] = 0.5 * (figures[f"{pin}_q_rise_energy_fj"]
                                                         + figures[f"{pin}_q_fall_energy_fj"])
    return printed


def twin_printed(found, prefix):
    """The slowest input's mean delay as tpd, its edges and energy, then every input's."""
    printed = {}
    pin, tpd = slowest_input(found)
    slot = found[pin]
    printed[f"{prefix}tpd_ps"] = tpd
    printed[f"{prefix}tpd_rise_ps"] = slot["rise"]
    printed[f"{prefix}tpd_fall_ps"] = slot["fall"]
    printed[f"{prefix}energy_fj"] = 0.5 * (slot["rise_energy_fj"] + slot["fall_energy_fj"])
    for name, value in sorted(found.items()):
        printed[f"{prefix}{name.lower()}_rise_ps"] = value["rise"]
        printed[f"{prefix}{name.lower()}_fall_ps"] = value["fall"]
        printed[f"{prefix}{name.lower()}_energy_fj"] = 0.5 * (value["rise_energy_fj"]
                                                             + value["fall_energy_fj"])
    return printed


def latch_figures_of(cell, found, latches):
    """Our latch beside the kit's latch, and the kit's twin beside both."""
    kit = f"{LATCH}_kit_"
    printed = latch_printed(latches["g"], "", pins=True)
    printed.update(twin_printed(found["k"], f"{TWINS[cell]}_kit_"))
    printed.update(latch_printed(latches["l"], kit, pins=True))
    printed["d_q_ratio"] = printed["d_q_ps"] / printed[f"{kit}d_q_ps"]
    printed["gate_q_ratio"] = printed["gate_q_ps"] / printed[f"{kit}gate_q_ps"]
    printed["energy_ratio"] = printed["energy_fj"] / printed[f"{kit}energy_fj"]
    printed.update(capacitance_printed(latches))
    return printed


def capacitance_printed(latches):
    """D's capacitance of our latch and of the kit's, and ours over the kit's."""
    printed = {}
    for suffix, name in (("g", "d_cap_ff"), ("l", f"{LATCH}_kit_d_cap_ff")):
        value = latches[suffix].get("d_cap_ff")
        if value is None:
            raise KitcmpError(f"no {name}: D's charge into X{suffix.upper()} was not measured")
        if not (math.isfinite(value) and value > 0):
            raise KitcmpError(f"{name} is {value}")
        printed[name] = value
    printed["d_cap_ratio"] = printed["d_cap_ff"] / printed[f"{LATCH}_kit_d_cap_ff"]
    return printed


def compared(ours, theirs, twin, beside=None):
    """Our cell's and a kit cell's figures at one load, those of `beside`, and ours over the
    kit cell's."""
    printed = {**twin_printed(ours, ""), **twin_printed(theirs, f"{twin}_kit_"), **(beside or {})}
    printed["delay_ratio"] = printed["tpd_ps"] / printed[f"{twin}_kit_tpd_ps"]
    printed["energy_ratio"] = printed["energy_fj"] / printed[f"{twin}_kit_energy_fj"]
    return printed


def figures_of(cell, found, latch_figures, drive_found=None):
    """At LOAD_PF beside the twin and the latch; for a drive above 1, at its load beside the
    drive's twin too (`drive_found`, suffixes g and d)."""
    printed = compared(found["g"], found["k"], TWINS[cell],
                       latch_printed(latch_figures, f"{LATCH}_kit_"))
    if cell not in DRIVE_TWINS:
        return printed
    if drive_found is None:
        raise KitcmpError(f"{cell}: no figures at its drive's load")
    twin, load_pf = DRIVE_TWINS[cell]
    drive = tagged(compared(drive_found["g"], drive_found["d"], twin), load_tag(load_pf))
    if cell in DRIVE_RATIO:
        tag = load_tag(LOAD_PF)
        for name in ("delay_ratio", "energy_ratio"):
            printed[f"{name}_{tag}"] = printed.pop(name)
            printed[name] = drive.pop(f"{name}_{load_tag(load_pf)}")
    printed.update(drive)
    return printed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gemel.kitcmp")
    parser.add_argument("cell", choices=sorted(TWINS))
    parser.add_argument("--kit-netlists", default="build/extracted")
    args = parser.parse_args(argv)
    try:
        header = Path(signoff_environment("SIGNOFF_HEADER", "kitcmp")).resolve()
        netlist = Path(signoff_environment("SIGNOFF_NETLIST", "kitcmp")).resolve()
        folder = Path(signoff_environment("SIGNOFF_DIR", "kitcmp")).resolve()
        vdd = float(signoff_environment("SIGNOFF_VDD", "kitcmp"))
        kit_netlists = [Path(args.kit_netlists, f"{KIT}{name}.spice").resolve()
                        for name in kit_names(args.cell)]
        for path in kit_netlists:
            if not path.is_file():
                raise KitcmpError(f"no kit netlist {path} (make extract)")
        family, _ = topologies.split_cell_name(args.cell)
        facts = logic.family_logic(family)
        twin = logic.family_logic(TWIN_FAMILIES[TWINS[args.cell]])
        inputs, output = facts["inputs"], facts["output"]
        table = logic.state_table(facts) if "statetable" in facts else None
        slots = max(EDGE_SLOTS, sequential.edge_slots(table)) if table else EDGE_SLOTS
        sensed = SENSED if "latch" in facts else ()
        deck = folder / "kitcmp.cir"
        deck.write_text(deck_text(args.cell, header, netlist, kit_netlists, inputs, output, twin,
                                  slots, sensed))
        os.chdir(folder)
        session = Session(deck, folder)
        if "latch" in facts:
            bench = Bench(session, vdd, sources(inputs, twin["inputs"]), edges=slots)
            found = combinational(bench, twin["inputs"], twin["output"], twin["function"],
                                  ("k",))
            printed = latch_figures_of(args.cell, found, latch(bench, ("g", "l"), d_capacitance=True))
        elif table:
            bench = sequential.Bench(session, vdd, table, sources(inputs, twin["inputs"]),
                                     edges=slots)
            found = combinational(bench, twin["inputs"], twin["output"], twin["function"],
                                  ("k",))
            found.update(state_holding(bench, output, "g"))
            drive_found = None
            if args.cell in DRIVE_TWINS:
                load_pf = DRIVE_TWINS[args.cell][1]
                drive_found = combinational(bench, twin["inputs"], twin["output"],
                                            twin["function"], ("d",), load_pf)
                drive_found.update(state_holding(bench, output, "g", load_pf))
            printed = figures_of(args.cell, found, latch(bench)["l"], drive_found)
        else:
            bench = Bench(session, vdd, sources(inputs, twin["inputs"]), edges=slots)
            found = combinational(bench, inputs, output, facts["function"], ("g", "k"))
            drive_found = None
            if args.cell in DRIVE_TWINS:
                drive_found = combinational(bench, inputs, output, facts["function"],
                                            ("g", "d"), DRIVE_TWINS[args.cell][1])
            printed = figures_of(args.cell, found, latch(bench)["l"], drive_found)
        session.close()
    except (KitcmpError, DeckError, SessionError, measure.MeasureError, logic.LogicError) as err:
        print(f"kitcmp: {err}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
