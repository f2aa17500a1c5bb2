import argparse
import sys
import time

from gemel.characterize import run
from gemel.characterize.corners import CORNERS


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gemel.characterize")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"], choices=sorted(CORNERS))
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--out", default="build/characterize")
    parser.add_argument("--runs", default="build/characterize/runs")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--step-check", metavar="CELL",
                        help="also compare one arc at the table's step with a 1 ps step")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        paths = run.run(args.cells, args.corners, args.netlists, args.out, args.runs,
                        jobs=args.jobs, step_cell=args.step_check)
    except (run.CharacterizeError, KeyError, ValueError) as err:
        print(f"characterize: {err}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}")
    print(f"characterize: {len(paths)} sessions in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
