"""A row cell's area: its prBoundary (and its LEF SIZE) against the specification's area row.

Stands in for signoff's spec row CELL_area, which measures the bounding box of every drawn layer
(the n-well's and the rails' overhang included); see the tool: row in signoff/pending.
"""
import re
import sys
import tomllib
from pathlib import Path

from gemel import lef

PROJECT_ROOT = Path(__file__).resolve().parents[1]
LIMITS = PROJECT_ROOT / "signoff" / "gemel.limits.toml"


class AreaError(Exception):
    """The area cannot be measured or the row cannot be read."""


def boundary_area_um2(gds_path, cell_name):
    layout, cell = lef.read_cell(gds_path, cell_name)
    w, h = lef.cell_size(layout, cell)
    return round(w * layout.dbu * h * layout.dbu, 6)


def lef_size_um(lef_path, cell_name):
    """(width, height) from the macro's SIZE line; no macro or no SIZE is an error."""
    text = Path(lef_path).read_text()
    macro = re.search(rf"^MACRO {re.escape(cell_name)}\s*$(.*?)^END {re.escape(cell_name)}\s*$", text, re.M | re.S)
    if not macro:
        raise AreaError(f"{lef_path}: no MACRO {cell_name}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro[1], re.M)
    if not size:
        raise AreaError(f"{lef_path}: MACRO {cell_name} has no SIZE")
    return float(size[1]), float(size[2])


def area_limit_um2(cell_name, limits_path=LIMITS):
    """The binding (not stretch) row whose figure is CELL.area_um2; none or several is an error."""
    try:
        spec = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise AreaError(f"cannot read {limits_path}: {err}") from None
    rows = [r for r in spec.get("spec", []) if r.get("figure") == f"{cell_name}.area_um2"
            and not r.get("stretch", False)]
    if len(rows) != 1 or "max" not in rows[0]:
        raise AreaError(f"{limits_path}: {len(rows)} binding area rows with a max for {cell_name}")
    return rows[0]["name"], float(rows[0]["max"])


def check(gds_path, lef_path, cell_name, limits_path=LIMITS):
    """(row, area, limit); raises AreaError when the LEF and the layout disagree or the limit is passed."""
    area = boundary_area_um2(gds_path, cell_name)
    w, h = lef_size_um(lef_path, cell_name)
    if abs(w * h - area) > 1e-6:
        raise AreaError(f"{cell_name}: LEF SIZE {w} x {h} = {w * h:.6f} um2, prBoundary {area} um2")
    row, limit = area_limit_um2(cell_name, limits_path)
    if area > limit:
        raise AreaError(f"{row}: {cell_name} is {area} um2, at most {limit}")
    return row, area, limit


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python -m gemel.area GDS LEF CELL", file=sys.stderr)
        return 2
    try:
        row, area, limit = check(*argv)
    except (AreaError, lef.LefError, OSError) as err:
        print(f"area: {err}", file=sys.stderr)
        return 1
    print(f"{row}: {argv[2]} {area} um2 (at most {limit})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
