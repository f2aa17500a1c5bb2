"""Command line: python -m gemel.cli gds CELL | lef CELL."""
import argparse
import sys

from gemel import topologies


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m gemel.cli")
    ap.add_argument("what", choices=["gds", "lef"])
    ap.add_argument("cell")
    ap.add_argument("--build", default="build")
    a = ap.parse_args(argv)
    gds = f"{a.build}/gds/{a.cell}.gds"
    try:
        if a.what == "gds":
            from gemel import pcell
            pcell.write_gds(a.cell, gds)
            print(f"wrote {gds}")
        else:
            from gemel import lef
            family, _ = topologies.split_cell_name(a.cell)
            out = f"{a.build}/lef/{a.cell}.lef"
            lef.write_lef(gds, a.cell, out, topologies.pin_table(family))
            print(f"wrote {out}")
    except Exception as e:  # any failure is a failed build, named
        print(f"gemel.cli {a.what} {a.cell}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
