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

gemel_maj3_1, _2 and _4, gemel_th22_1 and _2, gemel_th23_1 and _2, and gemel_dicelat_1 are drawn
(`CELLS` in the Makefile). Every cell, check and fault not met yet stands on `signoff/pending`.

## Commands

    make          builds the library: GDS and LEF of every cell, the netlists that
                  `signoff extract` writes, and the characterised views (Liberty at tt and
                  ss in build/lib/, a Verilog model of each cell in build/verilog/)
    make test     runs pytest and the switch-level drive check over the CDL, builds the
                  library, counts pin access, checks the drive ladder
                  (build/reports/ladder.md), runs the latch's setup check, routes
                  the tmr4 block, compares kitcmp's figures with the Liberty tables
                  (build/reports/kitref*.md) and the LEF's antenna areas with the
                  extraction (build/reports/antennaref*.md), runs the routing check and
                  `signoff run signoff/gemel.toml` whole, and prints the delay table and
                  signoff/pending

Both start by building the project's venv (.venv) from pyproject.toml when it is missing or
older than pyproject.toml. `make BASE_PYTHON=/path/to/python3` picks the interpreter it is built
from (Python 3.11 or newer with the venv module).

One cell while working on it: `make gds CELL=gemel_maj3_1`, `make lef CELL=gemel_maj3_1`.
`make characterize CORNERS="tt ss ff"` characterises at any of the three corners (one ngspice
session per cell and corner, `JOBS` sessions at once, `nproc` by default). `make views` copies
the built LEF, Liberty (tt and ss) and Verilog to the committed views/, which sign-off's
[[rebuilt]] check compares with build/.

Sign-off's bench write_dicelat_1 writes both values into three extracted gemel_dicelat_1 from
each previous value, with D driven by the kit's inv_1 as in a block, and counts an error when a
storage node or Q is more than 10 % of vdd off its rail 5 ns after GATE falls. `make setupref` tries the latch's characterised setup time
by a direct transient 10 ps either side of it and fails unless D is captured past it and missed
or captured late short of it.

Sign-off's benches seu_dicelat_1 and seu_th22_1 strike the extracted cells' storage nodes with
ngspice's EXP current (50 ps rise, 200 ps fall) while they hold a state set from the kit's own
cells: the latch's four nodes one at a time at 12 charges from 1 to 100 fC for each stored value,
then every pair at once (double_qcrit_fc), and th22's y and X in its four holding states
(qcrit_fc). `python -m gemel.seucheck CELL --netlist build/extracted/CELL.spice --corner tt`
re-runs the reported critical charge, one step below it and at it, as two direct transients
with a PWL strike computed from the double exponential's formula.

`make antennaref` checks the antenna areas of each LEF against the netlist that `signoff
extract` writes. Every input's ANTENNAGATEAREA must be within 1 % of the summed W x L of the
gates on its net, and every output's ANTENNADIFFAREA within 1 % of the source and drain areas
on it. The fingers of one output stage (one gate, one W) are summed, as
Magic splits the diffusion they share between them; an output whose net touches the diffusions
of n or p devices of different gates or sizes is refused, since how Magic divides those has
not been seen. The report for gemel_maj3_1
(build/reports/antennaref.md) also lists the figures of sky130_fd_sc_hd__maj3_1 from the kit's
LEF.

## Liberty

| library | file | process, voltage, temperature |
|---|---|---|
| gemel_tt_025C_1v80 | views/lib/gemel_tt.lib | tt, 1.80 V, 25 C |
| gemel_ss_100C_1v60 | views/lib/gemel_ss.lib | ss, 1.60 V, 100 C |

The tables are characterised on the netlist that `signoff extract` writes, with the kit's
combined models, by the kit's thresholds (delay at 50 %, slew 20-80 %, a straight ramp). Each
cell has the footprint of its own family (gemel_maj3), never the kit's: OpenROAD's resizer
swaps cells of one footprint, and the kit's maj3 has the same pins and function as ours.

## Using the cells in an OpenROAD flow

A block designer adds our views to an ORFS design's config.mk (platform sky130hd), as
blocks/tmr4/config.mk does:

    export ADDITIONAL_LEFS = $(wildcard $(GEMEL)/views/lef/*.lef)
    export ADDITIONAL_LIBS = $(GEMEL)/views/lib/gemel_tt.lib
    export ADDITIONAL_GDS  = $(patsubst $(GEMEL)/views/lef/%.lef,$(GEMEL)/build/gds/%.gds,$(ADDITIONAL_LEFS))

where GEMEL is this repository after `make`. Each signal pin of our LEFs carries the antenna
areas of its net, read off the GDS as the kit's LEF gives them (ANTENNAGATEAREA on inputs,
ANTENNADIFFAREA on outputs), so that OpenROAD's antenna check and repair see the gates behind
our pins. Set dont_touch on every gemel instance before the
first repair step (blocks/dont_touch.tcl, run as PRE_SYNTH_TCL). A hardened cell has an
unhardened twin in the kit with the same pins and function (gemel_maj3_1 and
sky130_fd_sc_hd__maj3_1, gemel_dicelat_1 and sky130_fd_sc_hd__dlxtp_1), and OpenROAD's repair
may otherwise swap one for the other. Note that
`global_connect` skips dont_touch instances, which leaves their supply pins open: lift the flag
around it, as blocks/connect_power.tcl does after the PDN. Our cells carry footprints of their
own (gemel_maj3, gemel_th22, gemel_th23, gemel_dicelat) for the same reason.

## The tmr4 block

tmr4 (blocks/tmr4/) is a triplicated 4-bit register: twelve gemel_dicelat_1, four gemel_maj3_1
voters, a gemel_th22_1 completion tree and a gemel_th23_1 that acknowledges the three enables
(set when two replicas are open, reset when all three are closed). ORFS places and routes it on
a fixed core of seven rows of 56 sites. `make test` runs it and reports four things:

| check | command | what it reports |
|---|---|---|
| routed at the fixed utilisation | `make block`, `make routecheck` | placed utilisation against spec/routing.toml's floor, route violations |
| pin access | `make routecheck` | pins with no access point or accessed with a violation (none allowed) |
| access points | `make routecheck`, `make access` | each gemel pin's on-track access points in the block and alone in a row, against the target of 3 (stretch 4) |
| delay beside the kit | `signoff run signoff/gemel.toml`, then `python -m gemel.delaytable` | each cell's slowest input and its delay beside sky130_fd_sc_hd__maj3_1 and sky130_fd_sc_hd__dlxtp_1 at tt and ss |

`make block` runs tmr4 (`FLOW_HOME` must name ORFS's flow folder) into build/blocks/tmr4/.
`make routecheck` judges what sign-off does not: placed utilisation, router and pin-access
violations, swapped cells, antenna violations and each pin's access points, against
spec/routing.toml, and writes build/reports/routing.md (a copy from a commit is
doc/routing.md). The antenna count is the route step's check_antennas report; a gemel input pin
whose LEF gives no ANTENNAGATEAREA makes the count an error, because the check cannot see the
gates behind it. A miss fails it unless signoff/pending lists it as `routing:BLOCK` or
`routing:BLOCK:ITEM`.

## Tools

- `signoff`, the installed sign-off command. Only a last line of `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means that everything failing is listed on signoff/pending.
- Python 3.11 or newer with the venv module. The Makefile installs the pinned packages of
  pyproject.toml (KLayout's Python module, numpy, pytest) into .venv from PyPI.
- OpenROAD-flow-scripts in `FLOW_HOME`, with OpenROAD and Yosys, for the blocks.
- Magic, Netgen and ngspice, used by signoff; libngspice (the shared library of ngspice), used
  by the characteriser and the kitcmp bench.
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
