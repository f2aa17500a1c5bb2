import argparse
import sys
from pathlib import Path

from gemel import kitcmp, logic, topologies
from gemel.kitref import KitrefError, liberty_capacitance_ff, table_delays_ps
from gemel.liberty_reader import LibertyError

# Every drive of a family at one load: its delay must fall as the drive rises, and its input
# capacitance must not grow faster than the drive.
LOAD_PF = 0.04
SLEW_NS = kitcmp.SLEW_NS
# A family whose ladder fails stays in signoff/pending as miss:ladder_FAMILY, printed and
# not failing; such a row with nothing failing under it fails.
MISS_PREFIX = "miss:ladder_"


class LadderError(Exception):
    pass


def cell_figures(liberty, cell):
    """(slowest input, its mean of rise and fall delay in ps, largest input capacitance in fF)
    of a cell at SLEW_NS and LOAD_PF, from the Liberty tables."""
    family, _ = topologies.split_cell_name(cell)
    facts = logic.family_logic(family)
    delays = table_delays_ps(liberty, cell, facts["output"], facts["inputs"], SLEW_NS, LOAD_PF)
    pin, tpd = kitcmp.slowest_input(delays)
    capacitance = max(liberty_capacitance_ff(liberty, cell, p) for p in facts["inputs"])
    return pin, tpd, capacitance


def families(cells):
    """{family: [(drive, cell)] ascending}."""
    found = {}
    for cell in cells:
        family, drive = topologies.split_cell_name(cell)
        found.setdefault(family, []).append((drive, cell))
    return {family: sorted(drives) for family, drives in found.items()}


def judge(figures):
    """Faults of one family's ladder, {drive: (pin, tpd_ps, capacitance_ff)} in any order:
    each drive against the next one up."""
    drives = sorted(figures)
    faults = []
    for low, high in zip(drives, drives[1:]):
        _, tpd_low, cap_low = figures[low]
        _, tpd_high, cap_high = figures[high]
        if not tpd_high < tpd_low:
            faults.append(f"drive {high} is no faster than drive {low}: {tpd_high:.1f} ps "
                          f"against {tpd_low:.1f} ps")
        if cap_high / cap_low > high / low:
            faults.append(f"drive {high}'s input capacitance is {cap_high / cap_low:.2f}x drive "
                          f"{low}'s, more than the drive's {high / low:g}x")
    return faults


def listed_misses(path):
    """The families that signoff/pending lists as a miss of this check."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise LadderError(f"cannot read {path}: {err}") from None
    found = set()
    for line in text.splitlines():
        fields = line.split(None, 1)
        if fields and fields[0].startswith(MISS_PREFIX):
            family = fields[0][len(MISS_PREFIX):]
            if not family:
                raise LadderError(f"{path}: '{fields[0]}' names no family")
            found.add(family)
    return found


def unlisted(faults, listed):
    """(faults that fail, listed faults, listed families with no fault): faults are
    (family, text)."""
    failing = [(family, text) for family, text in faults if family not in listed]
    missed = [(family, text) for family, text in faults if family in listed]
    empty = sorted(listed - {family for family, _ in faults})
    return failing, missed, empty


def report(libraries, cells):
    """Markdown lines and faults over every corner's library."""
    lines = [f"Drive ladder at {LOAD_PF * 1e3:g} fF and {SLEW_NS * 1e3:g} ps input slew, from "
             "the Liberty tables: the slowest input's mean of rise and fall delay, and the "
             "largest input capacitance.", "",
             "| corner | cell | slowest input | tpd ps | input fF | tpd over the drive below "
             "| capacitance over the drive below | result |",
             "|---|---|---|---|---|---|---|---|"]
    faults = []
    for corner, liberty in libraries.items():
        for family, drives in families(cells).items():
            figures = {drive: cell_figures(liberty, cell) for drive, cell in drives}
            found = judge(figures)
            faults += [(family, f"{corner} {family}: {fault}") for fault in found]
            below = None
            for drive, cell in drives:
                pin, tpd, cap = figures[drive]
                if below is None:
                    ratios = ("", "")
                else:
                    ratios = (f"{tpd / figures[below][1]:.3f}", f"{cap / figures[below][2]:.3f}")
                verdict = "fail" if found else ("pass" if len(drives) > 1 else "one drive")
                lines.append(f"| {corner} | {cell} | {pin} | {tpd:.1f} | {cap:.3f} | "
                             f"{ratios[0]} | {ratios[1]} | {verdict} |")
                below = drive
    return lines, faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gemel.ladder")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", nargs="+", required=True, metavar="CORNER=LIBERTY")
    parser.add_argument("--out", default="build/reports/ladder.md")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)
    try:
        libraries = {}
        for item in args.lib:
            corner, _, path = item.partition("=")
            if not corner or not path:
                raise LadderError(f"'{item}' is not CORNER=LIBERTY")
            libraries[corner] = path
        lines, faults = report(libraries, args.cells)
        failing, missed, empty = unlisted(faults, listed_misses(args.pending))
    except (LadderError, KitrefError, LibertyError, logic.LogicError, ValueError,
            KeyError) as err:
        print(f"ladder: {err}", file=sys.stderr)
        return 1
    lines += [""] + [f"- listed miss ({MISS_PREFIX}{family} in {args.pending}): {text}"
                     for family, text in missed]
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    for _, text in failing:
        print(f"ladder: {text}", file=sys.stderr)
    for family in empty:
        print(f"ladder: nothing fails under {MISS_PREFIX}{family} in {args.pending}: remove the "
              "row", file=sys.stderr)
    return 1 if failing or empty else 0


if __name__ == "__main__":
    sys.exit(main())
