# gemel-voter

Radiation-tolerant voting and state-holding standard cells for SKY130. The cells are drawn by
the project's own klayout.db PCells and drop into 2.72 um sky130_fd_sc_hd rows beside the kit's
cells (site unithd, tapless, met1 rails VPWR/VGND, signal pins on li1 at li1/met1 track crossings).

| cell | function |
|---|---|
| gemel_maj3_1, _2, _4 | majority voter, X = AB + AC + BC |
| gemel_th22_1, _2 | C-element: X sets at AB, resets at A'B', else holds |
| gemel_th23_1, _2 | TH23: sets on a majority, resets only at A'B'C', else holds |
| gemel_th23e_1 | NCL-E TH23, holds while EN is low |
| gemel_dicec22_1 | TH22 on a dual-interlocked (DICE) store |
| gemel_dicelat_1 | D latch (D GATE Q), transparent while GATE is high, on a DICE store |

gemel_maj3_1 is the first cell drawn (`CELLS` in the Makefile). Every cell, check and fault not
met yet stands on `signoff/pending`.

## Commands

    make          builds every cell: build/gds/CELL.gds, build/lef/CELL.lef
    make test     runs pytest, builds every cell, counts pin access, runs
                  `signoff run signoff/gemel.toml` whole and prints signoff/pending

Both start by building the project's venv (.venv) from pyproject.toml when it is missing or
older than pyproject.toml. `make BASE_PYTHON=/path/to/python3` picks the interpreter it is built
from (Python 3.11 or newer with the venv module).

One cell while working on it: `make gds CELL=gemel_maj3_1`, `make lef CELL=gemel_maj3_1`.
`make views` copies the built LEF to the committed views/lef/.

## Tools

- `signoff`, the installed sign-off command. Only a last line of `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means that everything failing is listed on signoff/pending.
- Python 3.11 or newer with the venv module. The Makefile installs the pinned packages of
  pyproject.toml (KLayout's Python module, numpy, pytest) into .venv from PyPI.
- Magic, Netgen and ngspice, used by signoff.
- `PDK_ROOT` pointing at the kit, with sky130A under it (`PDK=sky130A`).

## Specification

signoff/gemel.limits.toml (what sign-off judges), spec/routing.toml (pin access and routed
blocks, judged by the project's own check) and signoff/pending (the open list) are locked copies
of the specification. The limits files are refreshed with
`rsync -rl --exclude pending ../shared/lock/ .`; signoff/pending may only lose or narrow rows, or
gain 'tool:' rows. `signoff run` checks the copies (its lock check).

CI runs `.ci/run`, which installs the system packages it uses and runs `make test`.

## Documents

doc/design_review.rst holds the findings of the design reviews, each with the test or run that
covers it. doc/runs.md holds every figure with the commit and command that made it.
