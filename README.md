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
    make test     runs pytest, builds every cell, counts pin access, checks each cell's area
                  against its row (the stand-in for signoff's bounding-box area), runs
                  `signoff run signoff/gemel.toml` whole, prints signoff/pending

One cell while working on it: `make gds CELL=gemel_maj3_1`, `make lef CELL=gemel_maj3_1`.
`make views` copies the built LEF to the committed views/lef/.

## Tools

- `signoff`, the installed sign-off command. Only a last line of `SIGNOFF PASS` is signed off;
  `SIGNOFF OPEN` means everything failing is listed on signoff/pending.
- Python >= 3.11 with the pinned packages of pyproject.toml (`pip install -e .`): KLayout's
  Python module (klayout.db), numpy, pytest.
- Magic, Netgen and ngspice, used by signoff.
- `PDK_ROOT` pointing at the kit, with sky130A under it (`PDK=sky130A`).

## Specification

signoff/gemel.limits.toml (what sign-off judges), spec/routing.toml (pin access and routed
blocks, judged by the project's own check) and signoff/pending (the open list) are locked copies
of the specification. The limits files are refreshed with
`rsync -rl --exclude pending ../shared/lock/ .`; signoff/pending may only lose or narrow rows, or
gain 'tool:' rows. `signoff run` checks the copies (its lock check).

CI runs `.ci/run`: installs what it uses, builds a venv from pyproject.toml, runs `make test`.
