import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from gemel import logic, topologies

CORNERS = ("tt", "ss")
KIT = "sky130_fd_sc_hd__"
KIT_CELLS = ("maj3_1", "dlxtp_1")
BENCH_PREFIX = "kitcmp_"

# Benches print six significant digits, so a mean of two printed figures may differ from the
# printed tpd by a few units in the sixth digit.
TOLERANCE = 2e-5

FIGURE_LINE = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*")


class DelayTableError(Exception):
    pass


# SIGN-OFF RUN
def read_config(path):
    try:
        with Path(path).open("rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise DelayTableError(f"cannot read {path}: {err}") from None


def drawn_cells(config, path):
    """[(cell, bench)]: each cell of the library with its kitcmp bench."""
    cells = config.get("library", {}).get("cells")
    if not cells:
        raise DelayTableError(f"{path}: no [library] cells")
    benches = {}
    for bench in config.get("bench", []):
        if bench.get("name", "").startswith(BENCH_PREFIX):
            benches.setdefault(bench.get("cell"), []).append(bench["name"])
    drawn = []
    for cell in cells:
        found = benches.get(cell, [])
        if len(found) != 1:
            named = ", ".join(found) if found else "none"
            raise DelayTableError(f"{path}: {cell} needs exactly one {BENCH_PREFIX} bench "
                                  f"(found: {named}), so it has no kitcmp figure")
        drawn.append((cell, found[0]))
    return drawn


def read_verdict(run):
    path = Path(run, "report.json")
    try:
        report = json.loads(path.read_text())
    except OSError as err:
        raise DelayTableError(f"no sign-off report {path}: {err.strerror}") from None
    except json.JSONDecodeError as err:
        raise DelayTableError(f"{path}: {err}") from None
    if not isinstance(report, dict) or not report.get("verdict"):
        raise DelayTableError(f"{path}: no verdict, so the run did not finish")
    return report["verdict"]


def read_log(path):
    """{name: value} of a bench's command.log, in which every line is 'name = number'."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise DelayTableError(f"no {path}: {err.strerror}") from None
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.fullmatch(line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DelayTableError(f"{path}:{number}: garbled line '{line.strip()}'")
        if match[1] in figures:
            raise DelayTableError(f"{path}:{number}: {match[1]} printed twice")
        figures[match[1]] = value
    if not figures:
        raise DelayTableError(f"{path}: no figures")
    return figures


# FIGURES OF ONE BENCH
def delay(figures, name, where):
    if name not in figures:
        raise DelayTableError(f"{where}: no {name}")
    value = figures[name]
    if not value > 0:
        raise DelayTableError(f"{where}: {name} = {value:g}")
    return value


def slowest_input(figures, inputs, where):
    """(pin, ps) of the input with the largest mean of its rise and fall."""
    means = {pin: 0.5 * (delay(figures, f"{pin.lower()}_rise_ps", where)
                         + delay(figures, f"{pin.lower()}_fall_ps", where))
             for pin in inputs}
    pin = max(means, key=lambda p: (means[p], p))
    return pin, means[pin]


def corner_figures(figures, inputs, where):
    """The slowest input, our tpd and the kit cells' tpd at one corner."""
    pin, mean = slowest_input(figures, inputs, where)
    tpd = delay(figures, "tpd_ps", where)
    if abs(tpd - mean) > TOLERANCE * max(tpd, mean):
        raise DelayTableError(f"{where}: tpd_ps = {tpd:g}, but the slowest input {pin} "
                              f"gives {mean:g}")
    kit = {name: delay(figures, f"{name}_kit_tpd_ps", where) for name in KIT_CELLS}
    return {"input": pin, "tpd": tpd, "kit": kit,
            "ratio": {name: tpd / kit[name] for name in KIT_CELLS}}


def cell_inputs(cell):
    try:
        family, _ = topologies.split_cell_name(cell)
        return logic.family_logic(family)["inputs"]
    except (ValueError, logic.LogicError) as err:
        raise DelayTableError(f"{cell}: {err}") from None


def rows(config, config_path, run):
    """Each drawn cell's figures at every corner; every fault found is raised at once."""
    drawn = drawn_cells(config, config_path)
    verdict = read_verdict(run)
    table, faults = [], []
    for cell, bench in drawn:
        row = {"cell": cell, "bench": bench}
        for corner in CORNERS:
            log = Path(run, "spec", bench, corner, "command.log")
            try:
                row[corner] = corner_figures(read_log(log), cell_inputs(cell), log)
            except DelayTableError as err:
                faults.append(str(err))
        table.append(row)
    if faults:
        raise DelayTableError("\n".join(faults))
    return table, verdict


# TABLE
def markdown(table, run, verdict):
    kit_columns = [f"{name} {corner}" for name in KIT_CELLS for corner in CORNERS]
    header = ["cell"]
    for corner in CORNERS:
        header += [f"slowest input {corner}", f"tpd {corner}"]
    header += kit_columns + [f"over {column}" for column in kit_columns]
    lines = [f"Sign-off's figures (verdict {verdict}), read from "
             f"{Path(run, 'spec')}/kitcmp_*/{{{','.join(CORNERS)}}}/command.log. Delays are in "
             f"ps. A tpd is the mean of rise and fall from the slowest input, and for a latch it "
             f"is the slower of D to Q and GATE to Q. The columns maj3_1 and dlxtp_1 hold "
             f"{KIT}maj3_1 and {KIT}dlxtp_1 simulated in the same bench, and each ratio is our "
             f"tpd over the kit's.", "",
             "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in table:
        cells = [row["cell"]]
        for corner in CORNERS:
            cells += [row[corner]["input"], f"{row[corner]['tpd']:.1f}"]
        cells += [f"{row[corner]['kit'][name]:.1f}" for name in KIT_CELLS for corner in CORNERS]
        cells += [f"{row[corner]['ratio'][name]:.3f}" for name in KIT_CELLS for corner in CORNERS]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gemel.delaytable")
    parser.add_argument("config", nargs="?", default="signoff/gemel.toml")
    parser.add_argument("--run", help="sign-off's run folder (default build/signoff/NAME)")
    args = parser.parse_args(argv)
    try:
        config = read_config(args.config)
        run = args.run or Path("build/signoff", config.get("name", Path(args.config).stem))
        table, verdict = rows(config, args.config, run)
    except DelayTableError as err:
        for line in str(err).splitlines():
            print(f"delaytable: {line}", file=sys.stderr)
        return 1
    print(markdown(table, run, verdict), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
