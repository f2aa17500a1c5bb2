import argparse
import os
import sys
from pathlib import Path

from gemel import logic, topologies
from gemel.characterize import grid, measure
from gemel.characterize.corners import CORNERS, corner as find_corner
from gemel.characterize.deck import DeckError, models_path, nodes_present, subckt_ports
from gemel.characterize.ngspice import Session, SessionError
from gemel.characterize.run import fresh_folder, in_processes
from gemel.liberty import ResultError, read_result

# THE POINT
# The setup of D rising against GATE falling, both edges at the table's first slew, at the
# lightest load; tried a margin past it either way and far from it.
POINT = (0, 0)
MARGIN_S = 10e-12
FAR_S = 1e-9
LOAD_F = 0.5e-15
STEP_S = 1e-12
SETTLE_S = 5e-9

# A capture that comes more than PUSH_OUT later than the far one is late.
PUSH_OUT = 0.01


class SetupRefError(Exception):
    pass


def deck_text(cell, corner, netlist):
    """D rises at td and GATE falls at tg (50 % crossings), each a straight ramp."""
    pins = {"D": "D", "GATE": "GATE", "Q": "Q", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0",
            "VNB": "0"}
    ports = subckt_ports(netlist, cell)
    if sorted(ports) != sorted(pins):
        raise DeckError(f"{netlist}: ports {' '.join(ports)} are not those of a D latch")
    return "\n".join([
        f"* setupref {cell} at {corner.name}",
        f'.lib "{models_path()}" {corner.process}',
        f'.include "{Path(netlist).resolve()}"',
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g} ramp=1e-11 td=1e-9 tg=2e-9",
        "vpwr vpwr 0 {vdd}",
        "vd D 0 pwl(0 0 {td-ramp/2} 0 {td+ramp/2} {vdd})",
        "vgate GATE 0 pwl(0 {vdd} {tg-ramp/2} {vdd} {tg+ramp/2} 0)",
        f"xdut {' '.join(pins[port] for port in ports)} {cell}",
        f"cload Q 0 {LOAD_F:g}",
        ".end",
    ]) + "\n"


def verdict(figures):
    """Faults of the three runs: far from and past the setup the latch must store; short of it,
    it must not, or only late."""
    faults = []
    for name in ("far", "past"):
        if not figures[name]["stored"]:
            faults.append(f"{name} of the setup the latch does not store: "
                          f"{figures[name]['worst']}")
    short, far = figures["short"], figures["far"]
    if short["stored"] and far["stored"] and short["delay_ps"] <= far["delay_ps"] * (1 + PUSH_OUT):
        faults.append(f"short of the setup the latch stores in {short['delay_ps']:.1f} ps, "
                      f"against {far['delay_ps']:.1f} ps far from it")
    return faults


def run_corner(cell, corner_name, netlist, results, runs):
    corner = find_corner(corner_name)
    family, _ = topologies.split_cell_name(cell)
    store = logic.family_logic(family).get("store")
    if not store:
        raise SetupRefError(f"{cell} has no storage nodes to judge")
    result = read_result(Path(results) / cell / f"{corner_name}.json")
    entry = next((entry for entry in result.get("constraints", [])
                  if entry["timing_type"] == "setup_falling"), None)
    if entry is None:
        raise SetupRefError(f"{cell} at {corner_name}: the result has no setup_falling")
    i, j = POINT
    setup_s = entry["tables"]["rise"][i][j] * 1e-9
    gate_slew, data_slew = entry["related_slews_ns"][i], entry["constrained_slews_ns"][j]
    if gate_slew != data_slew:
        raise SetupRefError(f"the point takes one slew for both edges, not {gate_slew} and "
                            f"{data_slew} ns")
    ramp = gate_slew * 1e-9 / 0.6

    folder = fresh_folder(Path(runs) / cell / corner_name)
    deck = folder / "setupref.cir"
    nodes_present(netlist, cell, store)
    deck.write_text(deck_text(cell, corner, netlist))
    os.chdir(folder)
    session = Session(deck, folder)
    closing = setup_s + FAR_S + 1e-9
    figures = {}
    for name, gap in (("far", setup_s + FAR_S), ("past", setup_s + MARGIN_S),
                      ("short", setup_s - MARGIN_S)):
        session.alter(ramp=ramp, td=closing - gap, tg=closing)
        vectors = ["v(d)", "v(q)", *(f"v(xdut.{node})" for node in store)]
        data = session.transient(STEP_S, closing + ramp / 2 + SETTLE_S, vectors)
        at = data["time"][-1]
        targets = {"v(q)": corner.vdd,
                   **{f"v(xdut.{node})": corner.vdd * polarity for node, polarity in store.items()}}
        values = {key: measure.level_at(data["time"], data[key], at) for key in targets}
        worst, off = measure.worst(values, targets)
        stored = off <= grid.RAIL_FRACTION * corner.vdd
        try:
            delay = measure.delay(data["time"], data["v(d)"], data["v(q)"], corner.vdd, True,
                                  True) * 1e12
        except measure.MeasureError:
            delay = None
        if stored and delay is None:
            raise SetupRefError(f"{deck}: {name}: Q stores 1 with no crossing of 50 %")
        figures[name] = {"gap_ps": gap * 1e12, "stored": stored, "delay_ps": delay,
                         "worst": f"{worst[2:-1].removeprefix('xdut.')} {off * 1e3:.0f} mV off"}
    session.close()
    return setup_s * 1e12, gate_slew, figures


def _task(job):
    try:
        return run_corner(*job), None
    except (SetupRefError, ResultError, DeckError, SessionError, measure.MeasureError) as err:
        return None, f"{job[0]} at {job[1]}: {err}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gemel.setupref")
    parser.add_argument("cell")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"], choices=sorted(CORNERS))
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--results", default="build/characterize")
    parser.add_argument("--runs", default="build/setupref")
    args = parser.parse_args(argv)
    netlist = (Path(args.netlists) / f"{args.cell}.spice").resolve()
    if not netlist.is_file():
        print(f"setupref: no netlist {netlist}", file=sys.stderr)
        return 1
    jobs = [(args.cell, name, netlist, Path(args.results).resolve(), Path(args.runs).resolve())
            for name in args.corners]
    done = in_processes(_task, jobs, len(jobs))
    status = 0
    for (found, error), name in zip(done, args.corners):
        if error:
            print(f"setupref: {error}", file=sys.stderr)
            status = 1
            continue
        setup_ps, slew, figures = found
        print(f"{args.cell} at {name}: setup of D rise {setup_ps:.1f} ps at slews {slew} ns")
        for key, run in figures.items():
            delay = "no crossing" if run["delay_ps"] is None else f"D to Q {run['delay_ps']:.1f} ps"
            print(f"  {key:5} gap {run['gap_ps']:7.1f} ps: "
                  f"{'stores' if run['stored'] else 'does not store'}, {delay}, "
                  f"worst {run['worst']}")
        for fault in verdict(figures):
            print(f"setupref: FAIL {args.cell} at {name}: {fault}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
