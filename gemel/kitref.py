import argparse
import math
import os
import re
import sys
from bisect import bisect_right
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gemel import kitcmp, logic, topologies
from gemel.benchrun import BenchRunError, run_command_bench
from gemel.characterize.corners import corner as find_corner
from gemel.characterize.deck import DeckError
from gemel.liberty_reader import LibertyError, read_cell

KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{conditions}.lib"
TOLERANCE_PCT = 15.0

# The kit's ss_100C_1v60 tables run slower than its combined models at ss, so at ss the kit
# comparison is recorded and gates nothing.
KIT_GATED_CORNERS = ("tt",)

LOAD_UNIT = re.compile(r'capacitive_load_unit\s*\(\s*([0-9]+(?:\.[0-9]*)?)\s*,\s*"?(\w+)"?\s*\)')
CAPACITANCE_UNITS_FF = {"pf": 1e3, "ff": 1.0}


class KitrefError(Exception):
    pass


def _bracket(index, value):
    if not index[0] <= value <= index[-1]:
        raise KitrefError(f"{value} lies outside the index {index[0]} to {index[-1]}")
    k = min(bisect_right(index, value), len(index) - 1)
    return k - 1, (value - index[k - 1]) / (index[k] - index[k - 1])


def interpolate_line(index, values, x):
    """Linear value of a one-dimensional table at x, which must lie inside its index."""
    i, u = _bracket(index, x)
    return (1 - u) * values[i] + u * values[i + 1]


def interpolate(index_1, index_2, rows, x, y):
    """Bilinear value of a table at (x, y), which must lie inside its indices."""
    i, u = _bracket(index_1, x)
    j, v = _bracket(index_2, y)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def table_delays_ps(liberty, cell, output, pins, slew_ns, load_pf):
    """{pin: {"rise", "fall"}} of each arc's cell_rise and cell_fall at one point."""
    group = read_cell(liberty, cell).find("pin", output)
    delays = {}
    for pin in pins:
        timing = group.find("timing", related_pin=pin)
        delays[pin] = {edge: interpolate(*timing.table(f"cell_{edge}"), slew_ns, load_pf) * 1e3
                       for edge in ("rise", "fall")}
    return delays


def own_energy_fj(cell_group, pin, timing_type, slew_ns):
    """The input's own energy over its arc's two edges (both rises of a rising_edge arc), from
    the input's own table."""
    power = cell_group.find("pin", pin).find("internal_power")
    edges = ("rise", "rise") if timing_type == "rising_edge" else ("rise", "fall")
    return sum(interpolate_line(*power.line(f"{edge}_power"), slew_ns) for edge in edges) * 1e3


def table_energy_fj(liberty, cell, output, pins, slew_ns, load_pf, own=False):
    """{pin: {"energy": fJ}}: rise_power plus fall_power of each arc at one point; with `own`,
    and the input's own energy over the arc's edges."""
    cell_group = read_cell(liberty, cell)
    group = cell_group.find("pin", output)
    energy = {}
    for pin in pins:
        power = group.find("internal_power", related_pin=pin)
        fj = sum(interpolate(*power.table(f"{edge}_power"), slew_ns, load_pf)
                 for edge in ("rise", "fall")) * 1e3
        if own:
            timing_type = group.find("timing", related_pin=pin).attributes.get("timing_type")
            fj += own_energy_fj(cell_group, pin, timing_type, slew_ns)
        energy[pin] = {"energy": fj}
    return energy


def compare(measured, table, gated):
    """Rows of (pin, figure, measured, table, error %, gated, pass), the worst first."""
    rows = []
    for pin in sorted(table):
        for edge in table[pin]:
            if pin not in measured or edge not in measured[pin]:
                raise KitrefError(f"no measured {edge} of {pin}")
            error = 100.0 * (measured[pin][edge] - table[pin][edge]) / table[pin][edge]
            rows.append((pin, edge, measured[pin][edge], table[pin][edge], error, gated,
                         abs(error) <= TOLERANCE_PCT))
    return sorted(rows, key=lambda row: -abs(row[4]))


# PIN CAPACITANCE
def liberty_capacitance_ff(liberty, cell, pin):
    """A pin's capacitance in fF, by the library's capacitive_load_unit."""
    try:
        text = Path(liberty).read_text()
    except OSError as err:
        raise KitrefError(f"cannot read {liberty}: {err}") from None
    unit = LOAD_UNIT.search(text)
    if not unit or unit[2].lower() not in CAPACITANCE_UNITS_FF:
        raise KitrefError(f"{liberty}: no capacitive_load_unit in pF or fF")
    scale = float(unit[1]) * CAPACITANCE_UNITS_FF[unit[2].lower()]
    value = read_cell(liberty, cell).find("pin", pin).attributes.get("capacitance")
    if value is None:
        raise KitrefError(f"{liberty}: pin {pin} of {cell} has no capacitance")
    try:
        number = float(value) * scale
    except ValueError:
        raise KitrefError(f"{liberty}: capacitance of pin {pin} of {cell} is '{value}'") from None
    if not (math.isfinite(number) and number > 0):
        raise KitrefError(f"{liberty}: capacitance of pin {pin} of {cell} is {value}")
    return number


def compare_capacitance(pin, measured_ff, liberty_ff):
    """A gated row of a pin's capacitance; its difference is the Liberty's from kitcmp's."""
    if not (math.isfinite(measured_ff) and measured_ff > 0):
        raise KitrefError(f"kitcmp's capacitance of {pin} is {measured_ff}")
    error = 100.0 * (liberty_ff - measured_ff) / measured_ff
    return (pin, "capacitance", measured_ff, liberty_ff, error, True,
            abs(error) <= TOLERANCE_PCT)


def figure(figures, name):
    if name not in figures:
        raise KitrefError(f"kitcmp printed no {name}")
    return figures[name]


def measured_delays(figures, prefix, pins, tag=""):
    """{pin: {"rise", "fall"}} as kitcmp printed them; a `tag` names the figures of a drive's
    own load (a_rise_20ff_ps)."""
    tag = f"_{tag}" if tag else ""
    return {pin: {edge: figure(figures, f"{prefix}{pin.lower()}_{edge}{tag}_ps")
                  for edge in ("rise", "fall")} for pin in pins}


def measured_energy(figures, prefix, pins, vdd, load_pf, tag=""):
    """Rise plus fall energy from the supplies, less the load's CV2 (fJ)."""
    load_fj = load_pf * vdd ** 2 * 1e3
    tag = f"_{tag}" if tag else ""
    return {pin: {"energy": 2 * figure(figures, f"{prefix}{pin.lower()}_energy{tag}_fj")
                  - load_fj} for pin in pins}


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            raise KitrefError(f"unparsed line from kitcmp: '{line}'")
        try:
            figures[name] = float(value)
        except ValueError:
            raise KitrefError(f"unparsed value from kitcmp: '{line}'") from None
    if not figures:
        raise KitrefError("kitcmp printed no figures")
    return figures


def run_kitcmp(cell, corner, netlists, folder):
    """kitcmp at one corner, outside sign-off: the same deck on the combined models."""
    try:
        lines = run_command_bench("gemel.kitcmp", cell, corner,
                                  (Path(netlists) / f"{cell}.spice").resolve(), folder,
                                  ("--kit-netlists", str(Path(netlists).resolve())))
    except BenchRunError as err:
        raise KitrefError(str(err)) from None
    return parse_figures("\n".join(lines))


def kit_reference(facts, cell):
    """(the kit's cell read against the kit's Liberty, its prefix in kitcmp, its pins and output):
    the kit's latch beside a latch, else the twin."""
    if "latch" in facts:
        return kitcmp.KIT + kitcmp.LATCH, f"{kitcmp.LATCH}_kit_", kitcmp.LATCH_INPUTS, "Q"
    twin = logic.family_logic(kitcmp.TWIN_FAMILIES[kitcmp.TWINS[cell]])
    return (kitcmp.KIT + kitcmp.TWINS[cell], f"{kitcmp.TWINS[cell]}_kit_", twin["inputs"],
            twin["output"])


def passes(facts, cell, load_pf):
    """(load, figure tag, the kit's cell, its prefix, pins and output) of each comparison that
    kitcmp makes: at LOAD_PF, and a drive above 1 at its own load beside the kit's drive."""
    found = [(load_pf, "", *kit_reference(facts, cell))]
    if cell in kitcmp.DRIVE_TWINS:
        twin, drive_load = kitcmp.DRIVE_TWINS[cell]
        family = logic.family_logic(kitcmp.TWIN_FAMILIES[twin])
        found.append((drive_load, kitcmp.load_tag(drive_load), kitcmp.KIT + twin,
                      f"{twin}_kit_", family["inputs"], family["output"]))
    return found


def report(cell, corner_names, netlists, views, runs, slew_ns=kitcmp.SLEW_NS,
           load_pf=kitcmp.LOAD_PF):
    family, _ = topologies.split_cell_name(cell)
    facts = logic.family_logic(family)
    corners = [find_corner(name) for name in corner_names]
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        runs_done = list(pool.map(lambda c: run_kitcmp(cell, c, netlists, Path(runs) / c.name),
                                  corners))
    sections = []
    for corner, figures in zip(corners, runs_done):
        name = corner.name
        kit_liberty = Path(os.environ.get("PDK_ROOT", "")) / KIT_LIBERTY.format(
            conditions=corner.conditions)
        own_liberty = Path(views) / f"gemel_{name}.lib"
        compared = []
        for load, tag, kit_cell, kit_prefix, kit_pins, kit_output in passes(facts, cell,
                                                                             load_pf):
            compared += [(load, tag, kit_cell, kit_prefix, kit_liberty, kit_cell,
                          name in KIT_GATED_CORNERS, kit_pins, kit_output),
                         (load, tag, cell, "", own_liberty, cell, True, facts["inputs"],
                          facts["output"])]
        for load, tag, title, prefix, liberty, library_cell, gated, pins, output in compared:
            where = f"{title} at {name}, {load * 1e3:g} fF, against {liberty.name}"
            delays = compare(measured_delays(figures, prefix, pins, tag),
                             table_delays_ps(liberty, library_cell, output, pins, slew_ns,
                                             load), gated)
            # A latch's Liberty, as the kit's dlxtp_1, holds each input's own energy in the
            # input's table, apart from the output's.
            energy = compare(measured_energy(figures, prefix, pins, corner.vdd, load, tag),
                             table_energy_fj(liberty, library_cell, output, pins, slew_ns,
                                             load, own="latch" in facts), gated)
            rows = delays + energy
            if library_cell == cell and "latch" in facts:
                data = facts["latch"]["data_in"]
                rows.append(compare_capacitance(
                    data, figure(figures, f"{data.lower()}_cap_ff"),
                    liberty_capacitance_ff(liberty, cell, data)))
            sections.append((where, rows))
    return sections


def markdown(sections, command):
    lines = [f"Made by `{command}`. Delays in ps, energy in fJ (rise plus fall less the "
             "load's CV2) and a latch's data capacitance in fF (charge over swing). A "
             "capacitance's difference is the Liberty's from kitcmp's.", ""]
    for title, rows in sections:
        lines += [f"{title}:", "",
                  "| pin | figure | kitcmp | Liberty | difference | gated | result |",
                  "|---|---|---|---|---|---|---|"]
        for pin, edge, measured, table, error, gated, passed in rows:
            result = ("pass" if passed else "FAIL") if gated else "recorded"
            digits = 2 if edge == "capacitance" else 1
            lines.append(f"| {pin} | {edge} | {measured:.{digits}f} | {table:.{digits}f} | "
                         f"{error:+.1f} % | {'yes' if gated else 'no'} | {result} |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gemel.kitref")
    parser.add_argument("cell", choices=sorted(kitcmp.TWINS))
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--views", default="views/lib")
    parser.add_argument("--runs", default="build/kitref")
    parser.add_argument("--out", default="build/reports/kitref.md")
    args = parser.parse_args(argv)
    command = f"python -m gemel.kitref {args.cell} --corners {' '.join(args.corners)}"
    try:
        sections = report(args.cell, args.corners, args.netlists, args.views, args.runs)
    except (KitrefError, LibertyError, DeckError, KeyError) as err:
        print(f"kitref: {err}", file=sys.stderr)
        return 1
    text = markdown(sections, command)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(text)
    failed = [(title, row) for title, rows in sections for row in rows if row[5] and not row[6]]
    for title, (pin, edge, measured, table, error, _, _) in failed:
        print(f"kitref: {title}: {pin} {edge}: kitcmp {measured:.4g}, Liberty {table:.4g} "
              f"({error:+.1f} %)", file=sys.stderr)
    if failed:
        print(f"kitref: {len(failed)} figures differ from their Liberty by more than "
              f"{TOLERANCE_PCT:g} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
