import json
import multiprocessing
import os
import shutil
from pathlib import Path

from gemel import logic, tech, topologies
from gemel.characterize import combinational, grid, latch, sequential
from gemel.characterize.corners import corner as find_corner
from gemel.characterize.deck import circuit, nodes_present
from gemel.characterize.ngspice import Session

ROW_HEIGHT_UM = 2.72


class CharacterizeError(Exception):
    pass


def cell_facts(cell):
    family, drive = topologies.split_cell_name(cell)
    facts = logic.family_logic(family)
    if family not in topologies.FAMILIES:
        raise CharacterizeError(f"{cell}: no drawn layout to take the area from (no topology "
                                f"table for family '{family}')")
    sites = topologies.load(family).layout(drive)["sites"]
    found = {
        "family": family,
        "inputs": list(facts["inputs"]),
        "output": facts["output"],
        "function": facts["function"],
        "footprint": f"gemel_{family}",
        "area_um2": round(sites * tech.SITE_W * ROW_HEIGHT_UM, 4),
    }
    if "statetable" in facts:
        found["statetable"] = {"node": facts["statetable"]["node"],
                               "table": list(facts["statetable"]["table"])}
    if "latch" in facts:
        found["latch"] = {"state": list(facts["latch"]["state"]),
                          "enable": facts["latch"]["enable"],
                          "data_in": facts["latch"]["data_in"]}
    return found


def store_vectors(cell, netlist):
    """The storage nodes of a latch's netlist as the deck's instance names them: {node: polarity}."""
    family, _ = topologies.split_cell_name(cell)
    store = logic.family_logic(family)["store"]
    nodes_present(netlist, cell, store)
    return {f"xdut.{node}": polarity for node, polarity in store.items()}


def fresh_folder(folder):
    """An empty run folder, nothing of an earlier run left in it."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def in_processes(task, jobs, workers):
    """task(job) for each job, each in a spawned process of its own: libngspice holds one circuit
    a process."""
    context = multiprocessing.get_context("spawn")
    with context.Pool(processes=workers, maxtasksperchild=1) as pool:
        return pool.map(task, jobs, chunksize=1)


def _open(cell, corner, netlist, folder, facts, table=None):
    fresh_folder(folder)
    deck = folder / "circuit.cir"
    edges = sequential.edge_slots(table) if table else 2
    held = [facts["output"]] if table else []
    if "latch" in facts:
        held += list(store_vectors(cell, netlist))
    deck.write_text(circuit(cell, corner, netlist, facts["inputs"], [facts["output"]], edges,
                            held))
    # ngspice writes model notes (bsim4v5.out) to the working folder
    os.chdir(folder)
    return Session(deck, folder)


def characterize_cell(cell, corner_name, netlist, out, runs):
    """One session: every table of CELL at one corner, written as JSON under `out`."""
    corner = find_corner(corner_name)
    facts = cell_facts(cell)
    table = logic.state_table(facts) if "statetable" in facts or "latch" in facts else None
    _, drive = topologies.split_cell_name(cell)
    loads = grid.loads_pf(drive)
    if "latch" in facts and loads != grid.LOADS_PF:
        raise CharacterizeError(f"{cell}: the latch is characterised at drive 1's loads only")
    session = _open(cell, corner, netlist, Path(runs) / cell / corner_name, facts, table)
    if "latch" in facts:
        bench = latch.Bench(session, corner.vdd, table, facts["latch"], facts["output"],
                            store_vectors(cell, netlist))
        tables = latch.characterize(bench)
    elif table:
        bench = sequential.Bench(session, corner.vdd, table, strength=drive)
        tables = sequential.characterize(bench, facts["output"], loads)
    else:
        bench = combinational.Bench(session, corner.vdd, facts["inputs"], strength=drive)
        tables = combinational.characterize(bench, facts["function"], facts["output"], loads)
    session.close()
    result = {
        "cell": cell, **facts,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                   "temp": corner.temp, "library": corner.library},
        "netlist": Path(netlist).name,
        "slews_ns": list(grid.SLEWS_NS),
        "loads_pf": list(loads),
        "max_transition_ns": grid.MAX_TRANSITION_NS,
        "max_capacitance_pf": loads[-1],
        "step_s": grid.STEP_S,
        **tables,
    }
    path = Path(out) / cell / f"{corner_name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1) + "\n")
    return str(path)


def step_check(cell, corner_name, netlist, out, runs):
    """The probe point of the first arc at the table's step and at the finer one, in one session."""
    corner = find_corner(corner_name)
    facts = cell_facts(cell)
    if "latch" in facts:
        raise CharacterizeError(f"{cell}: the step check takes a cell with no latch group")
    table = logic.state_table(facts) if "statetable" in facts else None
    session = _open(cell, corner, netlist, Path(runs) / cell / f"{corner_name}_step", facts, table)
    slew = grid.SLEWS_NS[grid.PROBE[0]]
    load = grid.LOADS_PF[grid.PROBE[1]]
    figures = {}
    if table:
        arc = logic.state_arcs(table)[0]
        sides = {edge: arc["sides"][edge][0] for edge in sequential.EDGES}
        side = " then ".join(logic.when(sides[edge]) for edge in sequential.EDGES)
        for step in (grid.STEP_S, grid.CHECK_STEP_S):
            bench = sequential.Bench(session, corner.vdd, table, step=step)
            figures[step] = bench.arc_pair(arc["pin"], sides, slew, load, facts["output"])
    else:
        arc = logic.arcs(facts["inputs"], facts["function"])[0]
        side = logic.when(arc["sides"][0])
        positive = arc["sense"] == "positive_unate"
        for step in (grid.STEP_S, grid.CHECK_STEP_S):
            bench = combinational.Bench(session, corner.vdd, facts["inputs"], step=step)
            figures[step] = bench.edge_pair(arc["pin"], arc["sides"][0], positive, slew, load,
                                            facts["output"])
    session.close()
    report = compare_steps(figures[grid.STEP_S], figures[grid.CHECK_STEP_S])
    report.update(cell=cell, corner=corner_name, pin=arc["pin"], slew_ns=slew, load_pf=load,
                  side=side, step_s=grid.STEP_S, check_step_s=grid.CHECK_STEP_S)
    path = Path(out) / "step_check.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=1) + "\n")
    if report["worst_ps"] > grid.STEP_AGREEMENT_S * 1e12:
        raise CharacterizeError(f"{cell} at {corner_name}: {report['worst']} differs by "
                                f"{report['worst_ps']:.3f} ps between steps of "
                                f"{grid.STEP_S * 1e12:g} and {grid.CHECK_STEP_S * 1e12:g} ps")
    return str(path)


def compare_steps(coarse, fine):
    """Differences in ps of every delay and transition; the worst named."""
    differences = {}
    for edge in ("rise", "fall"):
        for key in ("delay_ns", "transition_ns"):
            differences[f"{edge}_{key[:-3]}"] = abs(coarse[edge][key] - fine[edge][key]) * 1e3
    worst = max(differences, key=differences.get)
    return {"differences_ps": differences, "worst": worst, "worst_ps": differences[worst]}


def _task(job):
    kind, args = job
    try:
        return None, (characterize_cell if kind == "cell" else step_check)(*args)
    except Exception as err:  # a failed session stops the run; the message names its deck
        return f"{kind} {args[0]} {args[1]}: {err}", None


def run(cells, corners, netlists, out, runs, jobs=None, step_cell=None):
    netlists, out, runs = (Path(p).resolve() for p in (netlists, out, runs))
    jobs_list = []
    for cell in cells:
        netlist = Path(netlists) / f"{cell}.spice"
        if not netlist.is_file():
            raise CharacterizeError(f"no extracted netlist {netlist} (make extract)")
        for corner_name in corners:
            find_corner(corner_name)
            jobs_list.append(("cell", (cell, corner_name, netlist, out, runs)))
    if step_cell:
        jobs_list.append(("step", (step_cell, "tt", netlists / f"{step_cell}.spice", out, runs)))
    workers = min(jobs or os.cpu_count() or 1, len(jobs_list))
    results = in_processes(_task, jobs_list, workers)
    failures = [error for error, _ in results if error]
    if failures:
        raise CharacterizeError("\n".join(failures))
    return [path for _, path in results]
