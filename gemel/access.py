"""Access points of each signal pin at li1/met1 track crossings (spec/routing.toml [pin_access]).

Counted on the grid only (design review DR14): a crossing serves a pin when
  (a) the mcon square (ct.1) centred on it lies wholly inside the pin's merged li1,
  (b) a met1 pad on that mcon, grown by m1.5 in x and m1.4 in y or by m1.4 in x and m1.5 in y,
      keeps m1.2 from every met1 shape of the cell (rails and obstructions), and
  (c) the mcon keeps ct.2 from every mcon of the cell.

    python -m gemel.access GDS CELL [--spec spec/routing.toml]

prints pin, count and points, then the least; exits 1 when a pin is below min_access_points,
2 on any error.
"""

import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from gemel import tech
from gemel.lef import LefError, cell_size, flat_region, read_cell, signal_pins

DEFAULT_SPEC = Path(__file__).resolve().parents[1] / "spec" / "routing.toml"


class AccessError(Exception):
    """The count cannot be made: missing or unreadable input."""


def _dbu(value_um):
    return int(round(value_um / tech.DBU))


def track_crossings(width):
    """(x, y) in um of the li1/met1 track crossings inside a cell `width` um wide, rails excluded."""
    xs = []
    k = 0
    while tech.LI_TRACK_X0 + tech.LI_TRACK_PITCH * k < width:
        xs.append(round(tech.LI_TRACK_X0 + tech.LI_TRACK_PITCH * k, 3))
        k += 1
    return [(x, y) for x in xs for y in tech.M1_SIGNAL_TRACKS]


def _mcon_box(x, y):
    half = _dbu(tech.rule("ct.1")) // 2
    cx, cy = _dbu(x), _dbu(y)
    return db.Box(cx - half, cy - half, cx + half, cy + half)


def _keeps_space(shape, others, space):
    """True when `shape` neither touches nor comes closer than `space` (dbu) to any of `others`."""
    region = db.Region(shape)
    if not region.interacting(others).is_empty():
        return False
    return region.separation_check(others, space).is_empty()


def pin_access_points(pin_li1, other_met1, other_mcon, width):
    """Crossings (x, y) in um that serve the pin; regions in dbu (tech.DBU)."""
    wide, narrow = _dbu(tech.rule("m1.5")), _dbu(tech.rule("m1.4"))
    m1_space, ct_space = _dbu(tech.rule("m1.2")), _dbu(tech.rule("ct.2"))
    pin = pin_li1.merged()
    points = []
    for x, y in track_crossings(width):
        mcon = _mcon_box(x, y)
        if not (db.Region(mcon) - pin).is_empty():
            continue
        pads = (mcon.enlarged(wide, narrow), mcon.enlarged(narrow, wide))
        if not any(_keeps_space(pad, other_met1, m1_space) for pad in pads):
            continue
        if not _keeps_space(mcon, other_mcon, ct_space):
            continue
        points.append((x, y))
    return points


def count_from_gds(gds_path, cell_name):
    """{signal pin: [(x, y)]} for the pins labelled on li1.label; no signal pin is an error."""
    try:
        layout, cell = read_cell(gds_path, cell_name)
        pins = signal_pins(layout, cell)
        width, _ = cell_size(layout, cell)
    except LefError as err:
        raise AccessError(str(err)) from None
    if not pins:
        raise AccessError(f"{gds_path}: cell {cell_name} has no signal pin (no li1.label text)")
    met1 = flat_region(layout, cell, "met1")
    mcon = flat_region(layout, cell, "mcon")
    return {name: pin_access_points(region, met1, mcon, width * tech.DBU)
            for name, region in sorted(pins.items())}


def least(counts):
    """(pin, n) of the pin with the fewest access points; ties go to the first name."""
    if not counts:
        raise AccessError("no pins to compare")
    sizes = {name: v if isinstance(v, int) else len(v) for name, v in counts.items()}
    name = min(sizes, key=lambda n: (sizes[n], n))
    return name, sizes[name]


def min_access_points(spec_path):
    """[pin_access] min_access_points from the spec; a missing file, table or key is an error."""
    path = Path(spec_path)
    try:
        with path.open("rb") as fh:
            spec = tomllib.load(fh)
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise AccessError(f"cannot read {spec_path}: {err}") from None
    table = spec.get("pin_access")
    if not isinstance(table, dict):
        raise AccessError(f"{spec_path}: no [pin_access] table")
    value = table.get("min_access_points")
    if isinstance(value, bool) or not isinstance(value, int):
        raise AccessError(f"{spec_path}: [pin_access] min_access_points missing or not an integer")
    return value


def _table(counts):
    rows = [("pin", "count", "points")]
    for name, points in counts.items():
        rows.append((name, str(len(points)),
                     " ".join(f"({x:.3f},{y:.3f})" for x, y in points) or "-"))
    w0 = max(len(r[0]) for r in rows)
    w1 = max(len(r[1]) for r in rows)
    return "\n".join(f"{a:<{w0}}  {b:>{w1}}  {c}" for a, b, c in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gemel.access",
                                     description="Access points of each signal pin at track crossings.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--spec", default=str(DEFAULT_SPEC), help="routing specification (TOML)")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return 0 if stop.code == 0 else 2
    try:
        minimum = min_access_points(args.spec)
        counts = count_from_gds(args.gds, args.cell)
    except (AccessError, LefError, RuntimeError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    print(_table(counts))
    pin, n = least(counts)
    print(f"least: {pin} {n} (min_access_points {minimum})")
    below = [name for name, points in counts.items() if len(points) < minimum]
    if below:
        print(f"below min_access_points {minimum}: {' '.join(below)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
