# Runs

Every figure quoted in the project comes from a run listed here, with its commit and command.
Wall time is in seconds and the result is the last line of the run.

## Sign-off and CI

| what | command | commit | cores | wall time | result |
|---|---|---|---|---|---|
| CI on a clean clone, empty HOME | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME= CI=true bash .ci/run` | 28884c2 | 8 | 30 (venv and pip included) | exit 0; SIGNOFF OPEN (lock N/A: no ../shared beside the clone) |
| `make test` on a fresh clone, bare environment | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=$(mktemp -d) PDK_ROOT=/opt/pdk make test` | 28884c2 | 8 | 28 | exit 0; SIGNOFF OPEN |
| `make` on a fresh clone, bare environment | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=$(mktemp -d) PDK_ROOT=/opt/pdk make` | 28884c2 | 8 | not timed | exit 0 |
| sign-off, whole | `signoff run signoff/gemel.toml` (after `make`) | 28884c2 | 8 | 10.8 | SIGNOFF OPEN gemel: 9 passed (lock among them); open: routed, liberty, arcs, spec |
| pytest | `make pytest` | 28884c2 | 8 | 0.6 | 96 passed |
| CI on a clean clone, empty HOME | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME= CI=true bash .ci/run` | 194268c | 8 | 156 | exit 0; SIGNOFF OPEN (lock N/A: no ../shared beside the clone): 10 passed, open: routed, spec |
| pytest | `make pytest` | 194268c | 8 | 3.2 | 170 passed |
| CI on a clean clone, empty HOME | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME= CI=true bash .ci/run` | b553295 | 8 | 145 | exit 0; SIGNOFF OPEN (lock N/A: no ../shared beside the clone): 10 passed, open: routed, spec |
| sign-off, whole | `signoff run signoff/gemel.toml -v` (after `make`) | b553295 | 8 | 16 | SIGNOFF OPEN gemel: 11 passed; open: routed, spec (the open spec rows are cells not drawn yet and gemel_th22_1_qcrit) |
| pytest | `make pytest` | b553295 | 8 | 3.1 | 230 passed |
| CI on a clean clone, empty HOME | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME= CI=true bash .ci/run` | 503e568 | 8 | 428 (characterisation 97, the flow and routecheck about 200) | exit 0; routecheck PASS; SIGNOFF OPEN (lock N/A: no ../shared beside the clone): 11 passed, open: spec |
| pytest | `make pytest` | 503e568 | 8 | 18.6 | 286 passed |
| CI on a clean clone, empty HOME | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME= CI=true bash .ci/run` | ab797fa | 8 | 430 (characterisation 104) | exit 0; routecheck PASS; SIGNOFF OPEN (lock N/A: no ../shared beside the clone): 11 passed, open: spec |
| pytest | `make pytest` | ab797fa | 8 | 20.4 | 362 passed |
| CI on a clean clone, empty HOME | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME= CI=true bash .ci/run` | a10abb8 | 8 | 458 (characterisation 106) | exit 0; routecheck PASS; SIGNOFF OPEN (lock N/A: no ../shared beside the clone): 11 passed, open: spec (the open rows are cells not drawn yet and the seu rows) |
| pytest | `make pytest` (within the CI run above) | a10abb8 | 8 | 16.7 | 366 passed |
| CI on a clean clone, empty HOME | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME= CI=true bash .ci/run` | 19993e5 | 8 | 417 | exit 0; routecheck PASS; SIGNOFF OPEN (lock N/A: no ../shared beside the clone): 11 passed, open: spec |
| CI on a clean clone, empty HOME | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME= CI=true bash .ci/run` | 4d1167c | 8 | 396 (characterisation 97) | exit 0; routecheck PASS; SIGNOFF OPEN (lock N/A: no ../shared beside the clone): 11 passed, open: spec |
| sign-off, whole | `signoff run signoff/gemel.toml -v` (after `make`, `make block`) | a0042d6 | 8 | 20 | SIGNOFF OPEN gemel: 12 passed (lock and routed among them); open: spec |
| CI on a clean clone beside ../shared, empty HOME | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME= CI=true bash .ci/run` | bc9dddf | 8 | 417 | exit 0; routecheck PASS; SIGNOFF OPEN: 12 passed (lock among them, 3 of 3), open: spec |
| pytest | `make pytest` (within the CI run above) | bc9dddf | 8 | 17.1 | 409 passed |
| CI on a clean clone beside ../shared, empty HOME | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME= CI=true bash .ci/run` | 0cdb0d8 | 8 | 369 | exit 0; 409 passed; routecheck PASS; SIGNOFF OPEN: 12 passed (lock among them), open: spec |
| CI on a clean clone beside ../shared, empty HOME | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME= CI=true bash .ci/run` | 2b4b330 | 8 | 419 | exit 0; 414 passed; routecheck PASS; SIGNOFF OPEN: 12 passed (lock among them), open: spec |
| sign-off, whole | `signoff run signoff/gemel.toml -v` (after `make`, `make block`) | e5cf1e9, before commit | 8 | 23 | SIGNOFF OPEN gemel: 12 passed (lef 9 of 9 with the antenna lines, rebuilt 8 of 8); open: spec |
| CI on a clean clone beside ../shared, empty HOME | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME= CI=true bash .ci/run` | acb0463 | 8 | 524 | exit 0; 454 passed; routecheck PASS; SIGNOFF OPEN: 12 passed (lock among them, arcs 112 of 112), open: spec |
| CI on a clean clone beside ../shared, empty HOME | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME= CI=true bash .ci/run` | 28eb77c | 8 | 469 | exit 0; 454 passed; routecheck PASS; SIGNOFF OPEN: 12 passed (lock among them), open: spec |
| CI on a clean clone beside ../shared, empty HOME | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME= CI=true bash .ci/run` | b598e21 | 8 | 562 | exit 0; 476 passed; routecheck PASS; SIGNOFF OPEN: 12 passed (lock among them), open: spec; the delay table below |
| CI on a clean clone beside ../shared, empty HOME | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME= CI=true bash .ci/run` | 26e04b8 | 8 | 529 | exit 0; 476 passed; routecheck PASS; SIGNOFF OPEN: 12 passed (lock among them), open: spec |
| CI on a clean clone beside ../shared, empty HOME | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME= CI=true bash .ci/run` | 67aed5b | 8 | 515 | exit 0; 477 passed; routecheck PASS; SIGNOFF OPEN: 12 passed (lock among them), open: spec |
| CI on a clean clone beside ../shared, empty HOME | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME= CI=true bash .ci/run` | 248c660 | 8 | 529 | exit 0; 480 passed; routecheck PASS (tmr4 with its acknowledge); SIGNOFF OPEN: 12 passed (lock among them, arcs 151 of 151), open: spec (hysteresis, seu and later cells) |
| CI on a clean clone beside ../shared, empty HOME | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME= CI=true bash .ci/run` | 4800a6e | 8 | 610 | exit 0; 480 passed; routecheck PASS; SIGNOFF OPEN: 12 passed (lock among them), open: spec |
| CI on a clean clone beside ../shared, empty HOME | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME= CI=true bash .ci/run` | 09a042b | 8 | 569 | exit 0; 503 passed; routecheck PASS; SIGNOFF OPEN: 13 passed (lock among them, faults 1 of 1), open: spec |
| CI on a clean clone beside ../shared, empty HOME | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME= CI=true bash .ci/run` | 492115f | 8 | 564 | exit 0; 503 passed; routecheck PASS; SIGNOFF OPEN: 13 passed (lock among them, faults 1 of 1), open: spec |
| CI on a clean clone beside ../shared, empty HOME | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME= CI=true bash .ci/run` | ef14bd4 | 8 | 934 (sign-off's spec 209 and faults 159 with the seu benches) | exit 0; 582 passed; routecheck PASS; SIGNOFF OPEN: 13 passed (lock 3 of 3, faults 2 of 2), open: spec (later cells only) |
| CI on a clean clone beside ../shared, empty HOME | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME= CI=true bash .ci/run` | caab90c | 8 | 1350 (eight cells; characterisation with `JOBS=nproc`) | exit 0; 725 passed; drive check 8 of 8; ladder pass; routecheck PASS; SIGNOFF OPEN: 12 passed (lock 3 of 3, arcs 300 of 300, faults 2 of 2), open: routed (the four `uses` rows of the second drives), spec (later cells only) |
| CI on a clean clone beside ../shared, empty HOME | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME= CI=true bash .ci/run` | 96a0b2c | 8 | 1265 | exit 0; 732 passed; drive check 8 of 8; ladder pass; routecheck PASS; SIGNOFF OPEN: 12 passed (lock 3 of 3, arcs 300 of 300, faults 2 of 2), open: routed (the four `uses` rows), spec (later cells only) |
| CI on a clean clone beside ../shared, empty HOME | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME= CI=true bash .ci/run` | e06d17e | 8 | 1200 | exit 0; 732 passed; routecheck PASS; SIGNOFF OPEN: 12 passed (lock 3 of 3, arcs 300 of 300, faults 2 of 2), open: routed (the four `uses` rows), spec (later cells only) |

## Delay beside the kit's cells

`make test` prints this table after sign-off (`python -m gemel.delaytable`, from the kitcmp
benches' logs of `signoff run signoff/gemel.toml`). The copy is from `signoff run
signoff/gemel.toml -v` on c87f65a's tree followed by `python -m gemel.delaytable`.
Delays are in ps at 10 fF; a tpd is the mean of rise and fall from the slowest input, for the
latch the slower of D to Q and GATE to Q, and each ratio is ours over the kit's cell in the same
bench. The drives above 1 are compared at their own loads in the drive set's section below.

| cell | slowest input tt | tpd tt | slowest input ss | tpd ss | maj3_1 tt | maj3_1 ss | dlxtp_1 tt | dlxtp_1 ss | over maj3_1 tt | over maj3_1 ss | over dlxtp_1 tt | over dlxtp_1 ss |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gemel_maj3_1 | B | 327.1 | B | 539.0 | 333.7 | 547.2 | 361.0 | 582.0 | 0.980 | 0.985 | 0.906 | 0.926 |
| gemel_th22_1 | B | 346.8 | B | 570.5 | 333.7 | 547.2 | 361.0 | 582.0 | 1.039 | 1.042 | 0.961 | 0.980 |
| gemel_th23_1 | C | 438.3 | C | 733.7 | 333.7 | 547.2 | 361.0 | 582.0 | 1.313 | 1.341 | 1.214 | 1.261 |
| gemel_dicelat_1 | D | 442.2 | D | 714.9 | 333.7 | 547.2 | 361.0 | 582.0 | 1.325 | 1.306 | 1.225 | 1.228 |
| gemel_maj3_2 | B | 292.6 | B | 460.2 | 333.7 | 547.2 | 361.0 | 582.0 | 0.877 | 0.841 | 0.810 | 0.791 |
| gemel_maj3_4 | B | 282.5 | B | 429.4 | 333.7 | 547.2 | 361.0 | 582.0 | 0.846 | 0.785 | 0.782 | 0.738 |
| gemel_th22_2 | B | 305.4 | B | 480.6 | 333.7 | 547.2 | 361.0 | 582.0 | 0.915 | 0.878 | 0.846 | 0.826 |
| gemel_th23_2 | C | 395.1 | B | 625.8 | 333.7 | 547.2 | 361.0 | 582.0 | 1.184 | 1.144 | 1.094 | 1.075 |

The latch's ratio over dlxtp_1 here is tpd over tpd, and dlxtp_1's tpd is its GATE to Q; the
specification's d_q_ratio sets D to Q beside D to Q (1.254 and 1.289).

## Cells

| cell | sites | area in sites (um2) | width, bounding box (um) | kit cell | kit area (um2) |
|---|---|---|---|---|---|
| gemel_maj3_1 | 9 | 11.261 | 4.52 (row gemel_maj3_1_width: at most 4.52) | sky130_fd_sc_hd__maj3_1, 8 sites | 10.01 |
| gemel_th22_1 | 9 | 11.261 | 4.52 (row gemel_th22_1_width: at most 4.52; stretch 3.60, 7 sites, missed) | none (the kit has no C-element) | |
| gemel_th23_1 | 13 | 16.266 | 6.36 (row gemel_th23_1_width: at most 6.36; stretch 5.44, 11 sites, missed) | sky130_fd_sc_hd__maj3_1 (delay only) | 10.01 |
| gemel_dicelat_1 | 20 | 25.024 | 9.58 (row gemel_dicelat_1_width: at most 9.58; stretch 6.82, 14 sites, missed) | sky130_fd_sc_hd__dlxtp_1, 12 sites | 15.01 |
| gemel_maj3_2 | 10 | 12.512 | 4.98 (row: at most 5.44; stretch 4.52, the kit's 9 sites, missed) | sky130_fd_sc_hd__maj3_2, 9 sites | 11.26 |
| gemel_maj3_4 | 12 | 15.014 | 5.90 (row: at most 6.82; stretch 5.44, the kit's 11 sites, missed) | sky130_fd_sc_hd__maj3_4, 11 sites | 13.76 |
| gemel_th22_2 | 10 | 12.512 | 4.98 (row: at most 4.98) | none | |
| gemel_th23_2 | 14 | 17.517 | 6.82 (row: at most 6.82) | sky130_fd_sc_hd__maj3_2 (delay only) | 11.26 |

The area is lvs's figure gemel_maj3_1.area_um2 and the width is the spec row's figure, both from
`signoff run signoff/gemel.toml -v` at 28884c2 (gemel_dicelat_1's at acb0463, after the latch
repair; it was 18 sites before; the four second drives' on c87f65a's tree). The stretch row gemel_maj3_1_width_kit (at most
4.06 um, the kit's 8 sites) is missed by one site.

## gemel_maj3_1

Figures from `signoff run signoff/gemel.toml -v` and `python -m gemel.access
build/gds/gemel_maj3_1.gds gemel_maj3_1`, commit 28884c2.

| figure | value | source |
|---|---|---|
| drc | no violation | signoff drc |
| abutment | no violation on 15 side-by-side junctions in 6 rows | signoff abutment |
| lvs | 12 devices and 8 ports match; port order as the LEF's pins | signoff lvs |
| pex | 5.848 fF of wiring (parasitics "c") | signoff pex |
| lef | 0 pieces of metal under no PIN or OBS; 8 pins; 4.14 by 2.72 um | signoff lef |
| original | differs from all 1170 kit cells | signoff original |
| logic | 96 steps agree at tt and at ss (the functional Verilog model) | signoff logic |
| width | 4.52 um, 9 sites plus the n-well's 0.19 um past each side (hand: 9 x 0.46 + 0.38) | signoff spec, row gemel_maj3_1_width |
| pin access, geometric count | A 3, B 5, C 3, X 6 li1/met1 track crossings (least A 3; min_access_points 3) | gemel.access |

The geometric count is not yet compared with OpenROAD's pin access (routing:pin_access, the
routing check's step).

## Characterisation of gemel_maj3_1 (commit 194268c)

One libngspice session per cell and corner, each in its own run folder, with one thread.
Each session holds 8 leakage states, 6 side-state probes (3 arcs x 2 side states, at slew
0.1225 ns and load 8.8 fF) and 3 x 49 transients of the chosen states, each transient a rise
and a fall of the input. The step check is one more session that runs the probe point of
arc A at 5 ps and at 1 ps.

| run | command | cores used | wall time |
|---|---|---|---|
| tt and ss and the step check | `make characterize JOBS=2` | 2 of 8 | 88 s |
| session gemel_maj3_1 at tt | (within the run above) | 1 | 82 s |
| session gemel_maj3_1 at ss | (within the run above) | 1 | 75 s |
| step check (arc A at tt, 5 ps and 1 ps) | (within the run above) | 1 | 12 s |

About 10 s of each session is the loading of the models. Ten cells of this size at tt and ss
make 20 sessions of about 80 s, which is about 800 s on 2 cores, or 13.5 minutes with the step
check, against the budget of 15 minutes. The margin is thin, and the latch and the state-holding
cells carry more arcs and the setup and hold bisections, so the budget is to be measured again
as each of them lands. The sessions' time goes mostly into the transients at the largest loads,
whose windows are set to let the output settle at ss (60 ns/pF beyond the ramp and 1 ns).

The step check (build/characterize/step_check.json) found the largest difference between the
5 ps and 1 ps steps in the fall transition, 0.11 ps, against the limit of 0.5 ps. The rise
delay differed by 0.04 ps, the fall delay by 0.05 ps and the rise transition by 0.05 ps.

Sign-off's checks of the views, from `signoff run signoff/gemel.toml -v` at 194268c:

| check | result |
|---|---|
| liberty | 19 of 19: OpenSTA and Yosys read both libraries without complaint; pins, area (11.261 um2), senses and arcs agree |
| arcs | 40 of 40: delays and slews at one grid point within 5 % or 2 ps of ngspice, at tt and ss; capacitance, three leakage states and energy within a factor of 1.35 |
| logic | 29 steps agree at tt and ss, for Liberty and Verilog |
| rebuilt | the committed LEF, both libraries and the Verilog model equal the ones just built |

## kitcmp_maj3_1 (commit 194268c, `signoff run signoff/gemel.toml`)

Input ramp 100 ps (20-80 %), 10 fF on each output, the kit's cells extracted by `signoff
extract`. tpd is the mean of the rise and fall delays of the slowest input, each the slowest over
its side states. Energy is the supply energy per output transition, the load's included.

| figure | tt | ss |
|---|---|---|
| gemel_maj3_1 tpd (ps) | 327.1 | 539.0 |
| sky130_fd_sc_hd__maj3_1 tpd (ps) | 333.7 | 547.2 |
| delay_ratio (spec row at most 1.25; stretch 1.0) | 0.980 | 0.985 |
| gemel_maj3_1 energy per transition (fJ) | 30.6 | 24.4 |
| sky130_fd_sc_hd__maj3_1 energy per transition (fJ) | 31.0 | 24.0 |
| sky130_fd_sc_hd__dlxtp_1 D to Q, GATE to Q (ps) | 352.7, 361.0 | 554.6, 582.0 |
| sky130_fd_sc_hd__dlxtp_1 energy per transition, D to Q (fJ) | 41.4 | 34.2 |

## Second source for kitcmp (commit 194268c, `make kitref`)

`python -m gemel.kitref gemel_maj3_1 --corners tt ss` runs kitcmp's deck outside sign-off and
compares each pin's rise and fall delays and its energy (rise plus fall, less the load's CV2)
with the Liberty tables interpolated at 0.1 ns and 10 fF. A difference over 15 % fails, so a
factor of 2 or a swapped edge (rise about 220 ps, fall about 420 ps) is caught.

| comparison | largest difference | gated |
|---|---|---|
| kit maj3_1 against sky130_fd_sc_hd__tt_025C_1v80.lib | +7.3 % (C fall), energy +8.2 % (B) | yes |
| gemel_maj3_1 against views/lib/gemel_tt.lib | +0.3 % (A fall), energy -0.6 % (A) | yes |
| kit maj3_1 against sky130_fd_sc_hd__ss_100C_1v60.lib | -21.5 % (B fall), energy +7.5 % (B) | no |
| gemel_maj3_1 against views/lib/gemel_ss.lib | +0.3 % (A fall), energy +2.0 % (A) | yes |

At ss the kit's cell simulates 6 to 22 % faster than the kit's ss_100C_1v60 Liberty (B fall 665
against 847 ps), so that comparison is recorded and gates nothing; the tolerance is not widened
to take it in.

## The fast corner (commit 194268c)

`make characterize CORNERS="tt ss ff"` wrote build/lib/gemel_ff.lib (gemel_ff_n40C_1v95, ff,
1.95 V, -40 C) in 105 s on 8 cores. A configuration made for the run, with the three corners and
their libraries and not committed, passed sign-off's liberty (28 of 28), logic (7 of 7) and arcs
(60 of 60) checks at all three corners (`signoff run CONFIG --only liberty,arcs,logic`). No
committed configuration judges ff yet, so corner:ff stays on signoff/pending.

## gemel_th22_1 (commit b553295)

The C-element is the maj3 mirror stage with its third input taken from X, drawn on the shared
strip routine in the same two strips as gemel_maj3_1. X reaches the third column's gate through
an li1 lane above the gate-contact row, and strip 2's first y p-contact joins y on the met1
jumper, which the lane passes under. Figures from `signoff run signoff/gemel.toml -v` and
`python -m gemel.access build/gds/gemel_th22_1.gds gemel_th22_1`.

| figure | value | source |
|---|---|---|
| drc, abutment | no violation; abutment judged with gemel_maj3_1 and the kit's cells | signoff drc, abutment |
| lvs | 12 devices and 7 ports match | signoff lvs |
| pex | 6.067 fF of wiring | signoff pex |
| width | 4.52 um, 9 sites (the stretch of 7 sites is missed) | signoff spec, row gemel_th22_1_width |
| pin access, geometric count | A 3, B 5, X 8 track crossings (least A 3; min_access_points 3) | gemel.access |
| liberty, logic, arcs | pass at tt and ss with gemel_maj3_1 (30, 9 and 69 items for both cells) | signoff |

gemel_maj3_1 moved onto the strip routine with its layout unchanged: the GDS written at b553295
and the one written at 194268c have no difference on any layer (a layer-by-layer XOR in
KLayout), so its LVS, width and delay are those of the earlier runs.

kitcmp_th22_1 (100 ps ramp, 10 fF; tpd is the mean of the set and reset delays of the slowest
input), from `signoff run signoff/gemel.toml -v` at b553295:

| figure | tt | ss |
|---|---|---|
| gemel_th22_1 tpd (ps) | 346.8 | 570.5 |
| sky130_fd_sc_hd__maj3_1 tpd (ps) | 333.7 | 547.2 |
| delay_ratio (stretch row at most 1.0, missed) | 1.039 | 1.042 |
| gemel_th22_1 energy per transition (fJ) | 34.1 | 27.3 |
| sky130_fd_sc_hd__maj3_1 energy per transition (fJ) | 31.0 | 24.0 |

Second source, `make kitref` at b553295 (build/reports/kitref_th22.md): th22's measured delays
lie within 0.3 % of its own Liberty tables interpolated at 0.1 ns and 10 fF at tt and ss, and its
energy within 0.7 %.

### Characterisation time, both cells (commit b553295, `make characterize JOBS=2`)

| session | wall time |
|---|---|
| gemel_maj3_1 at tt | 101 s |
| gemel_maj3_1 at ss | 85 s |
| gemel_th22_1 at tt | 55 s |
| gemel_th22_1 at ss | 55 s |
| step check (maj3_1, arc A, tt) | 12 s |
| the whole run, 2 workers on a machine of 8 cores | 158 s |

A th22 session holds 101 transients and 6 operating points. The maj3 sessions ran the same
decks in 82 and 75 s at 194268c; we have not found the cause of the difference. Ten cells averaging these sessions (about 75 s) make about 750 s on 2 cores,
12.7 minutes with the step check, within the 15-minute budget; the latch and the setup and hold
bisections are still to be measured.

## Full drive set, first part: gemel_maj3_2, gemel_maj3_4, gemel_th22_2, gemel_th23_2 (commits ffcd2fb to c87f65a)

Each new cell is another parameter set of its family's PCell and a second subcircuit in the
family's CDL: the output inverter's fingers (each nfet 0.65, pfet_01v8_hvt 1.0 um, separate
devices MNX1..MNXn and MPX1..MPXn) and the first stage's W, one W a row for every first-stage
device. The first stages were chosen from a schematic study (benches/drive_sizing.py at bccd4f1,
`.venv/bin/python benches/drive_sizing.py --corner tt ss`, outside sign-off), which measured 25
candidates against the kit's maj3_2 at 20 fF and maj3_4 at 40 fF; the drawings then set how wide
each row can go.

| cell | sites (limit; kit) | width um | first stage n/p um | output fingers | pins: track crossings |
|---|---|---|---|---|---|
| gemel_maj3_2 | 10 (11; maj3_2 9) | 4.98 | 0.42 / 0.63 | 2 | A 3, B 5, C 3, X 6 |
| gemel_maj3_4 | 12 (14; maj3_4 11) | 5.90 | 0.65 / 0.99 | 4 | A 3, B 3, C 3, X 6 |
| gemel_th22_2 | 10 (10) | 4.98 | 0.42 / 0.63 | 2 | A 3, B 5, X 8 |
| gemel_th23_2 | 14 (14) | 6.82 | 0.42 / 0.615 | 2 | A 9, B 4, C 4, X 8 |

Widths are sign-off's bounding boxes; crossings are from `python -m gemel.access` on each GDS
(routecheck's probe of each cell alone finds the same least counts, doc/routing.md). In the
mirror drawing (maj3, th22) the first-stage p-row sits between the gate-contact row and the poly
strap that joins the B gates above it, which stops it at 0.63 um; th23's p-row stops at 0.615
um, licon.9 + psdm.5a from its gate contacts and under its B strap. gemel_maj3_4 joins its B
gates on met1 (a gate contact on strip 1's B column and a wire on the 2.21 um track to the B
pin), so its p-row rises to the row's top at 0.99 um; the drawing takes that join only for two
or more output fingers and without th22's feedback lane. drc, lvs, pex, lef (antenna areas
included), abutment and original pass for all eight cells.

Sign-off, `signoff run signoff/gemel.toml -v` on c87f65a's tree (SIGNOFF OPEN: 12 passed, open
only the later cells' spec rows and the four `routed:uses` rows; logic 33 of 33, liberty 96 of
96, arcs 300 of 300, rebuilt 18 of 18). kitcmp at the drive's own load (ps, fJ):

| cell | corner | ours | kit's | delay ratio | our energy | kit's energy |
|---|---|---|---|---|---|---|
| gemel_maj3_2 at 20 fF, beside maj3_2 | tt | 330.0 | 339.2 | **0.973** | 53.0 | 53.3 |
| | ss | 515.5 | 527.6 | **0.977** | 42.7 | 42.6 |
| gemel_maj3_4 at 40 fF, beside maj3_4 | tt | 344.5 | 351.9 | **0.979** | 102.1 | 102.3 |
| | ss | 520.1 | 528.9 | **0.983** | 80.8 | 81.8 |
| gemel_th22_2 at 20 fF, beside maj3_2 | tt | 342.3 | 339.2 | 1.009 | 56.9 | 53.3 |
| | ss | 535.0 | 527.6 | 1.014 | 45.6 | 42.6 |
| gemel_th23_2 at 20 fF, beside maj3_2 | tt | 435.4 | 339.2 | 1.284 | 58.3 | 53.3 |
| | ss | 685.4 | 527.6 | 1.299 | 46.4 | 42.6 |

The maj3 rows (at most 1.25) pass and meet their 1.0 stretch. th22_2 and th23_2 have no row of
their own; their goals beside maj3_2 (gemel_th22_2_delay_ratio_stretch and
gemel_th23_2_delay_ratio_stretch, 1.0) are printed as missed. At 10 fF beside the kit's maj3_1
they are 0.915 / 0.878 (th22_2) and 1.184 / 1.144 (th23_2), tt / ss, in the delay table above.

Drive ladder (`make ladder` on the Liberty of `make characterize JOBS=2` at a51ff74): at 40 fF
and 100 ps input slew, the slowest input's mean of rise and fall, and the largest input
capacitance.

| family | drive | tpd tt ps | tpd ss ps | input fF, tt | tpd over the drive below, tt / ss | capacitance over the drive below |
|---|---|---|---|---|---|---|
| maj3 | 1 | 504.0 | 794.3 | 3.59 | | |
| | 2 | 393.1 | 606.5 | 3.96 | 0.780 / 0.764 | 1.10 |
| | 4 | 342.6 | 516.9 | 5.65 | 0.871 / 0.852 | 1.43 |
| th22 | 1 | 523.8 | 825.5 | 3.53 | | |
| | 2 | 405.5 | 625.9 | 3.90 | 0.774 / 0.758 | 1.11 |
| th23 | 1 | 624.3 | 1003.4 | 4.68 | | |
| | 2 | 502.7 | 782.7 | 5.20 | 0.805 / 0.780 | 1.11 |

Every delay falls as the drive rises and no input capacitance grows faster than the drive. The
check failed on maj3_4 as first drawn (first stage 0.65 / 0.63 under the B strap, f05d46c): 407.7
ps against maj3_2's 393.1 at tt, 627.7 against 606.5 at ss, with y rising through two 0.63 um
pfets into four output fingers; it stood as miss:ladder_maj3 until the met1 join took the p-row
to 0.99 um. As a second source for the 40 fF figures, kitcmp's maj3_4 at 40 fF (344.5 and 520.1
ps, a separate transient with its own load) lies 0.6 % from the Liberty's 342.6 and 516.9; `make
kitref` compares every edge at 40 fF (build/reports/kitref_maj3_4.md).

Characterisation time, `make characterize JOBS=2` (all eight cells at tt and ss and the step
check), on a machine of 8 cores; a routecheck run (one OpenROAD process) shared the machine for
the first two minutes at d594cd3, and nothing else heavy ran beside the others:

| commit | wall time | against 15 minutes |
|---|---|---|
| d594cd3 (maj3_4 at 0.65 / 0.63) | 999 s | over |
| f05d46c (maj3_4 at 0.65 / 0.99) | 1078 s | over |
| a51ff74 (windows shrink with the drive) | **786 s** | within |

The drive-4 sessions ran longest, about 4 minutes each, because each transient's window allowed
60 ns a pF for the output to settle, 32 ns at maj3_4's largest load of 0.535 pF. From a51ff74 an
output of d fingers is allowed 60/d ns a pF; the bench's settled check (within 1 % of vdd at the
window's end) is unchanged, and the ladder's delays at 40 fF moved by 0.2 ps at most.


## The switch-level drive check (commit caab90c, `make drivecheck`)

gemel/drivecheck.py reads the committed CDL with every device an ideal switch (nfet on at 1,
pfet_01v8_hvt on at 0) and the storage nodes the topology table names (STORAGE: th22 and th23
their inner node y, the latch x0..x3, maj3 none). For every input combination it finds the
stored states, the assignments of the storage nodes that every network driving them agrees
with, and fails a node that no network drives, a node that both drive in a stored state, a gate
or output node that is not driven by exactly one network, and an input combination with no
stored state. A write that fights the store counts only in the state it leaves. It runs in
`make test`, never in the GDS build.

| cell | input combinations | stored states | result |
|---|---|---|---|
| gemel_maj3_1, _2, _4 | 8 | (no storage node) | pass |
| gemel_th22_1, _2 | 4 | 6 | pass |
| gemel_th23_1, _2 | 8 | 11 | pass |
| gemel_dicelat_1 | 4 | 6 | pass |

The test netlists in tests/cases/drivecheck/ (tests/test_drivecheck.py): th23's hold networks
reused in an enabled TH23 (CR14) fail with Zb floating at EN = 0 at DATA (for example A = 1 B =
1 C = 0, state Zb = 1) and at NULL (state Zb = 0), while the 26-device gate with EN' in its hold
networks passes; the C-element with write stacks on all four DICE nodes (CR7) has no stored
state at A = B = 1 or at A = B = 0, while the 26-device dicec22 passes with 6 stored states; a
th22 and a maj3 with a node pulled both ways, a floating node, an unknown device and an
unconnected gate fail. On the latch patched by dicelat_cut_interlock it reports x2 floating at D
= 0 and at D = 1 with GATE low; the test builds that latch's GDS from a patched copy all the
same (CR16). The check shows that every node is driven, not that a write wins: sizing stays with
write_dicelat_1 and the seu benches.

## Hardening margin: seu_dicelat_1, seu_th22_1 and the fault dicelat_cut_interlock (commit 845a305)

The seu benches (gemel/seu.py) run in `signoff run signoff/gemel.toml` on the extracted cells,
one ngspice session a cell and corner, one transient a strike. The cell is brought into a
holding state from the kit's own cells and struck 4 ns into the run with ngspice's EXP current
source (time constants 50 ps rise, 200 ps fall; the charge is the peak parameter times 150 ps),
from the node when it stands high and into it when it stands low. A flip is any storage node or
the output more than 10 % of vdd off its pre-strike level 5 ns after the strike; an output
excursion past that which recovers is a glitch, counted apart. Every strike's current is read
through a 0 V source in series and integrated; a strike whose charge is more than 1 % off the
charge asked, or of the wrong sign for the node's pre-strike level, stops the bench.

- seu_dicelat_1: D from the kit's inv_1, GATE from its clkbuf_1 (open for the first 1 ns), Q on
  a kit inv_1. Each of x0..x3 at each stored value at 12 charges (1, 2, 3, 5, 7, 10, 15, 20, 30,
  50, 70, 100 fC); then every pair of storage nodes struck at once with the same charge, the
  same 12 charges as a sweep and 8 halvings between the last that held and the first that
  flipped.
- seu_th22_1: A and B each from the kit's buf_1, X on a kit inv_1. The four holding states (A=1
  B=0 and A=0 B=1, X at 1 and at 0: both inputs start at X's value and one moves away) and both
  storage nodes (y, the inverter's input, and X). Each case is struck at the 100 fC cap first;
  a case that holds there has no figure of its own, and a cell with no case that flips at the
  cap is an error with no qcrit_fc (DR5). Then 1 fC, then 8 halvings between the last charge
  that held and the least that flipped; qcrit_fc is the least charge seen to flip over every
  case.

Run: `signoff run signoff/gemel.toml -v` at 845a305 (whole, 8 cores, 297 s; SIGNOFF FAIL only
because the two pending rows of these benches had nothing left under them, removed in the
next commit). Figures from its runs in build/signoff/gemel/spec/seu_*/.

Single strikes on gemel_dicelat_1 (12 a node and value; glitches of Q with the least charge
that gave one; residual is the furthest any judged node stood from its pre-strike level 5 ns
after any of the 12 strikes):

| node | stored | flips tt | Q glitches tt | residual tt (mV) | flips ss | Q glitches ss | residual ss (mV) |
|---|---|---|---|---|---|---|---|
| x0 | 0 | 0 | 0 | 0.00 | 0 | 0 | 0.00 |
| x1 | 0 | 0 | 4 (from 30 fC) | 0.10 | 0 | 5 (from 20 fC) | 0.18 |
| x2 | 0 | 0 | 0 | 0.00 | 0 | 1 (at 100 fC) | 0.00 |
| x3 | 0 | 0 | 0 | 0.10 | 0 | 0 | 0.18 |
| x0 | 1 | 0 | 0 | 0.08 | 0 | 0 | 0.15 |
| x1 | 1 | 0 | 1 (at 100 fC) | 0.00 | 0 | 2 (from 70 fC) | 0.00 |
| x2 | 1 | 0 | 0 | 0.07 | 0 | 0 | 0.14 |
| x3 | 1 | 0 | 0 | 0.00 | 0 | 0 | 0.00 |
| all | | 96 strikes, 0 flips | 5 | | 96 strikes, 0 flips | 8 | |

Two nodes struck at once (the least charge seen to flip, fC; "none" is no flip up to 100 fC):

| pair | stored 0, tt | stored 0, ss | stored 1, tt | stored 1, ss |
|---|---|---|---|---|
| x0 x1 | 17.87 | 11.48 | none | none |
| x0 x2 | 93.44 | 60.62 | 22.46 | 16.17 |
| x0 x3 | none | none | 15.96 | 9.93 |
| x1 x2 | none | none | 16.17 | 10.35 |
| x1 x3 | 23.98 | 17.25 | 94.38 | 61.80 |
| x2 x3 | **15.23** | **9.37** | none | none |

double_qcrit_fc is 15.23 fC (tt) and 9.37 fC (ss), x2 and x3 struck together holding 0: the
stretch row gemel_dicelat_1_double_qcrit_stretch (at least 20 fC) is printed as missed at both
corners (LR3, no fix now). The weakest pairs are adjacent nodes holding opposite values; the
same-value pairs x0 x2 and x1 x3 take 60 to 94 fC.

gemel_th22_1, the least charge seen to flip (fC) and the last seen to hold below it:

| state | node | tt | ss |
|---|---|---|---|
| A=1 B=0 X=1 | y | 38.12 (held 37.74) | 23.43 (held 23.04) |
| A=1 B=0 X=1 | X | 52.05 (held 51.66) | 42.38 (held 41.99) |
| A=1 B=0 X=0 | y | 16.47 (held 16.08) | 12.21 (held 11.83) |
| A=1 B=0 X=0 | X | no flip at 100 fC | 66.74 (held 66.36) |
| A=0 B=1 X=1 | y | 39.67 (held 39.29) | 24.59 (held 24.20) |
| A=0 B=1 X=1 | X | 53.21 (held 52.82) | 42.77 (held 42.38) |
| A=0 B=1 X=0 | y | **15.70** (held 15.31) | **11.44** (held 11.05) |
| A=0 B=1 X=0 | X | no flip at 100 fC | 67.13 (held 66.74) |

qcrit_fc is 15.70 fC (tt) and 11.44 fC (ss), y struck at A=0 B=1 X=0, within the row's
`max = 100`; 62 strikes at tt and 80 at ss. At tt, X struck while it stands at 0 holds at the
cap in both input states: X rises to 0.91 V (A=1 B=0) and 0.87 V (A=0 B=1) and returns
(the bench's strikes.csv), so those two cases print no figure and are counted as
cases_held_at_cap = 2.

### The fault dicelat_cut_interlock

tests/faults/dicelat_cut_interlock.patch ties MN2's gate (the nfet from x2 to VGND, gated by x3)
to VGND in the CDL and the topology table; the cell grows to 21 sites, as MN2 takes a column of
its own. Its [[fault]] rebuilds the GDS and extraction in a copy of the project and runs
gemel_dicelat_1_single_flips. In the run above:

| corner | single_flips | where |
|---|---|---|
| tt | 16 | x2 holding 0: 12 of 12 (from 1 fC); x1 holding 0: 4 (from 30 fC) |
| ss | 17 | x2 holding 0: 12 of 12 (from 1 fC); x1 holding 0: 5 (from 20 fC) |

With D = 0 latched nothing holds x2 low, so any charge put into it stays, and x2 at 1 pulls x1
down. The intact latch gives 0 flips at the same strikes. Before the entry was added, the patch
was applied to a clone of main, its GDS built and extracted (21 devices, the only difference
MN2's gate on VGND), and drc, lvs, pex, lef and abutment passed on it with its 21-site LEF.

### Second sources

Charge: in every strike of the runs above the charge integrated from the source's current
agreed with the charge asked within 1 % and had the sign the node's level calls for (the bench
stops otherwise); negative is charge put into a node that stands at 0.

Critical charge: `python -m gemel.seucheck CELL --netlist build/extracted/CELL.spice --corner C`
runs the bench outside sign-off, finds the case that gave the reported figure in its record,
and re-runs that case at the last charge that held below the figure and at the figure as two
direct ngspice transients (ngspice -b, a deck of their own): the strike there is a PWL current
computed from the double exponential's formula (2 ps points over 2 ns), turned by the node's
level (a source from the node to ground, or from ground into it) rather than by the sign of an
EXP parameter, and the nodes are read by .meas and judged apart from the bench's code. A bench
that injected twice the charge would disagree on the charge; one that struck with the wrong
sign would stop on its own charge check and disagree with the direct run's flip.

Run at 61e059b (whose seu bench is 845a305's; it resolves the run folder, so that the default
relative --out works), on the extraction of 845a305, `python -m gemel.seucheck CELL --netlist
build/extracted/CELL.spice --corner C`:

| cell, corner | figure | struck | charge fC | bench | direct | direct charge fC | agree |
|---|---|---|---|---|---|---|---|
| gemel_th22_1, tt | qcrit_fc = 15.70 | y, A=0 B=1 X=0 | 15.3086 | holds | holds | 15.3072 | yes |
| | | | 15.6953 | flip | flip (X 1.8 V off) | 15.6938 | yes |
| gemel_th22_1, ss | qcrit_fc = 11.44 | y, A=0 B=1 X=0 | 11.0547 | holds | holds | 11.0537 | yes |
| | | | 11.4414 | flip | flip (X 1.6 V off) | 11.4403 | yes |
| gemel_dicelat_1, tt | double_qcrit_fc = 15.23 | x2 and x3, holding 0 | 15.2148 | holds | holds | 15.2134 each | yes |
| | | | 15.2344 | flip | flip (Q 1.8 V off) | 15.2329 each | yes |
| gemel_dicelat_1, ss | double_qcrit_fc = 9.37 | x2 and x3, holding 0 | 9.3555 | holds | holds | 9.3546 each | yes |
| | | | 9.3672 | flip | flip (x3 1.05 V off) | 9.3663 each | yes |

The bench's own integrated charges in those runs are 0.01 % over the charge asked (for example
-15.2164 and +15.2164 fC for 15.2148 fC on x2 and x3), the direct runs' 0.01 % under.
tests/test_seucheck.py checks the PWL strike's integral against the charge asked (within 0.1 %)
and its peak at 92.4 ps after the strike's start, where the formula puts it.

## Threshold behaviour: hyst_th23_1 and the fault th23_no_hysteresis (commit 09a042b)

hyst_th23_1 (gemel/hysteresis.py) drives gemel_th23_1's inputs through the kit's buf_1 and loads
X with a kit inv_1. One transient a corner holds every order of raising the three inputs from
NULL to DATA and of lowering them again, 6 x 6 = 36 sequences of 6 steps, 4 ns a step. X is
sampled 3.5 ns after each input edge and judged against TH23 (set on a majority, reset only at
all three low, else hold); an error is X more than 10 % of vdd off the expected rail.

| run | command | tt | ss |
|---|---|---|---|
| the drawn cell | `signoff run signoff/gemel.toml` at 09a042b | 216 steps, 0 errors | 216 steps, 0 errors |
| fault th23_no_hysteresis (MNF deleted, MPF shorted) | the same run's faults check | 36 errors, caught by gemel_th23_1_hysteresis_errors | 36 errors |

The 36 errors are one a sequence, at its fifth step, where one input is still high on the way
down: the full gate holds X = 1 there and the patched one falls. The slowest reset takes X
within 10 % of its rail 1.22 ns after the source's edge at ss, the slowest set 0.56 ns, so the
sample at 3.5 ns leaves 2.3 ns (a copy of the ss deck with a .meas on each of the 72 edges,
outside the repository). The bench steps at 20 ps; on sequence 1 at tt a 5 ps run gave the
same samples within 0.1 uV.

Second source: `python -m gemel.hysteresis gemel_th23_1 --check-sequence K --netlist
build/extracted/gemel_th23_1.spice --corner C` runs sequence K again as its own deck with a
.meas at each sample time, times computed apart from the bench's, and compares the two within
1 % of vdd. At 09a042b's code on the extraction of 248c660's layout, sequence 17 at ss (up B A C,
down C A B) and sequence 1 at tt (up and down A B C) agree at all six steps (0, vdd, vdd, vdd,
vdd, 0). tests/test_hysteresis.py checks the expected values against hand tables of those two
sequences and against the cell's Liberty statetable in all 16 states.

Before the fault entry was added, a direct transient of the patched schematic beside the full
one (a deck outside the repository) showed that the patched X followed AB + AC + BC at all 26 steps tried,
the full one held at the 7 steps where they differ, and the extraction of the patched GDS gave
the same. The patched cell builds and passes drc and lvs (18 devices).

## gemel_th23_1 and tmr4 complete (commits 09308dd to 248c660)

The TH23 gate (cells/th23.cdl, 20 devices) sets on a majority, resets only with all three
inputs low, and holds otherwise. It is drawn by gemel/topologies/th23.py on the strip routine
(doc/th23_floorplan.md). The hysteresis devices MNF and MPF share one column, which the table
leaves out when both are deleted; tests/test_pcell.py builds that variant. The figures are from
`signoff run signoff/gemel.toml` at 248c660 (after `make`, `make block`), `make routecheck`,
`make kitref` and `python -m gemel.access build/gds/gemel_th23_1.gds gemel_th23_1`.

| figure | tt | ss |
|---|---|---|
| width | 6.36 um, 13 sites (row at most 6.36; the 11-site stretch is missed) | |
| drc, lvs (20 devices, 8 ports), abutment, pex, lef, original | pass | |
| logic, liberty, arcs, rebuilt | pass, with the other three cells (17, 52, 151 and 10 items) | |
| pin access, geometric count | A 9, B 4, C 4, X 6 | |
| antenna areas (`make antennaref`) | A and B gate 0.378 um2, C 0.252, X gate 0.126 and diffusion 0.437 | |
| kitcmp_th23_1 tpd, slowest input C (ps) | 438.3 | 733.7 |
| set (X rising) and reset (X falling) from C (ps) | 245.8, 630.8 | 381.4, 1086.0 |
| sky130_fd_sc_hd__maj3_1 tpd (ps) | 333.7 | 547.2 |
| delay_ratio over maj3_1 (stretch row of gemel.toml at most 1.0, missed) | 1.313 | 1.341 |
| energy per transition, ours and maj3_1's (fJ) | 34.0, 31.0 | 26.8, 24.0 |
| pin capacitance, A / B / C rise (fF) | 4.47 / 4.72 / 3.04 | 4.33 / 4.57 / 2.95 |
| leakage over the 11 rest states (nW) | 0.016 to 0.023 | 0.017 to 0.026 |

The reset is the slow edge: y rises through A', B' and C' in series (three pfet_01v8_hvt of
0.42 um), 2.6 times the set at tt. It also set the characteriser's settling window, which grew
from 1.0 to 1.5 ns because X was still 17 mV off its rail 1 ns after that edge at ss. `make
kitref` at 248c660 puts kitcmp_th23_1's delays within 0.2 % and its energy within 0.9 % of the
Liberty at tt and ss. sign-off runs kitcmp_th23_1 because of a stretch row in
signoff/gemel.toml (gemel_th23_1_delay_ratio_stretch), as the locked rows name no figure of it.

tmr4 now has its acknowledge: ACK is gemel_th23_1 of EN[2:0]. On seven rows of 56 sites
routecheck passes at 248c660 with utilisation 81.6 % (stretch 80 % met), 0 route, pin-access,
swapped-cell and antenna violations (all 45 gemel input pins carry antenna areas), and least
access count 3 (complete01/A); the acknowledge's pins reach A 10, B 4, C 4, X 6 on track.
OpenROAD counts one more point on A than the geometric count, where its via's own li1 would
extend the pin (doc/routing.md lists it). routing:tmr4 has left signoff/pending.

## The latch repair (commits 0afe0ad and acb0463)

gemel_dicelat_1 as first drawn fed D into its access devices' sources (design review LR1). The
repair puts D through two inverters inside the cell (db = !D, dd = !db) and writes the store by
pulling one parity low: GATE and db stacks on x0 and x2, one each, and GATE and dd stacks on x1
and x3, which share their dd device (cells/dicelat.cdl, 21 devices). The layout keeps the first
drawing's store strip and wiring and changes its ends and the input strip
(doc/dicelat_floorplan.md). No pin touches a diffusion.

### The failing case

write_dicelat_1 (gemel/writetest.py at 0afe0ad) drives D of three latches from the kit's inv_1
and GATE from its clkbuf_1, each Q loading a kit inv_1, and writes both values from each previous
value, once with D moving while GATE is open and once with D set before GATE opens. We ran it on
the extraction of the cell as first drawn (566b445), with `signoff sim signoff/gemel.toml
write_dicelat_1 --corner tt` and `--corner ss`, while build/extracted still held that cell:

| corner | writes | errors | what fails |
|---|---|---|---|
| tt | 8 | 4 | every write of a 1 in all three latches; D reaches 0.12 V as GATE falls and no 1 is ever stored |
| ss | 8 | 4 | the same; D reaches 0.18 V |

kitcmp_dicelat_1 at 0afe0ad on the same extraction (`signoff sim signoff/gemel.toml
kitcmp_dicelat_1 --corner tt`, `--corner ss`) gave D 21.88 fF (tt) and 19.35 fF (ss) against
dlxtp_1's 2.04 and 2.00 fF, d_cap_ratio 10.70 and 9.67 against the row's 2.0. The kit's own
Liberty gives dlxtp_1's D as 1.77 fF at tt, so the 1.77 fF of LR1 is the Liberty figure and
2.04 fF the extraction's by charge over swing.

### Sizing

benches/dicelat_sizing.py measures a sizing on the schematic, each node loaded by the wiring of
the first drawing's extraction and each drain and source by a diffusion of 0.26 um: the least
setup of D to GATE's fall that writes each value into three latches on a D net from the kit's
inv_1 (GATE from its buf_1), D to Q and GATE to Q beside dlxtp_1's extraction, D's
capacitance, and the weakest two-node charge (every pair of storage nodes struck at once, both
stored values, 1 to 100 fC then eight halvings). Every candidate also takes 100 fC on each
single node without a flip. The twelve sizings below come from `.venv/bin/python
benches/dicelat_sizing.py --corner tt ss --kit-netlist build/extracted/sky130_fd_sc_hd__dlxtp_1.spice`
run before the drawn candidate was added (the same code for them; 28 minutes with three
workers); drawn and narrow come from the same command with `--candidates drawn narrow` at
fb34721. Widths are in um; store is pfet/nfet, db and dd nfet/pfet. Stacks are one per node
except in drawn, where x1 and x3 share their dd device.

| candidate | widths | setup of 1, tt / ss (ps) | d_q ratio, tt / ss | D cap ratio, tt | weakest pair, tt / ss (fC) |
|---|---|---|---|---|---|
| narrow | all 0.42 | 367 / 653 | 1.30 / 1.43 | 0.78 | 13.1 / 7.6 |
| stack_0.64 | stacks 0.64 | 328 / 557 | 1.22 / 1.25 | 0.78 | 13.3 / 7.8 |
| stack_1.0 | stacks 1.0 | 322 / 541 | 1.22 / 1.23 | 0.78 | 13.5 / 8.0 |
| inverters_stack_0.42 | db 0.42/0.64, dd 0.65/1.0 | 329 / 598 | 1.23 / 1.32 | 0.90 | 13.1 / 7.6 |
| inverters_stack_0.64 | the same, stacks 0.64 | 289 / 485 | 1.13 / 1.13 | 0.90 | 13.3 / 7.8 |
| special | stacks 0.64, store nfets 0.36 | 328 / 540 | 1.20 / 1.23 | 0.78 | 13.5 / 7.1 |
| store_0.55 | stacks 0.64, store pfets 0.55 | 328 / 575 | 1.19 / 1.22 | 0.78 | 15.4 / 9.2 |
| store_0.64_stack_0.42 | store pfets 0.64, inverters as above | 393 / 911 | 1.33 / 1.77 | 0.90 | 16.8 / 10.0 |
| store_0.64_stack_0.64 | the same, stacks 0.64 | 308 / 521 | 1.10 / 1.10 | 0.90 | 16.9 / 10.1 |
| store_0.64_stack_1.0 | the same, stacks 1.0 | 288 / 476 | 1.04 / 1.00 | 0.90 | 17.1 / 10.3 |
| store_1.0_stack_1.0 | store pfets 1.0, stacks 1.0 | 308 / 533 | 1.02 / 1.00 | 0.90 | 21.8 / 13.0 |
| pull_up | pfet stacks of !GATE and data on every node, all 0.42 (32 devices) | 343 / 570 | 1.28 / 1.34 | 0.78 | 13.4 / 7.8 |
| pull_up_0.64 | the same at 0.64 | 318 / 516 | 1.24 / 1.25 | 0.78 | 13.6 / 8.0 |
| drawn | stacks and store nfets 0.65, db 0.65/1.0, one dd device | 372 / 643 | 1.16 / 1.18 | 1.25 | 15.2 / 9.4 |

The weakest pair is x2 and x3 holding D = 0 in every candidate, and only store pfets of 1.0 um
reach the 20 fC stretch at tt; none reaches it at ss. The pfet pull-up costs ten devices for at
most 83 ps of setup and no charge. Wider store pfets raise the charge but need wide stacks to
write against them.

The drawing decides what is possible. The store pfets stand in the lowered p-row under the
GATE strap and cannot be wider than 0.42 um there, and the store strip's n-row can reach 0.65 um
under the gate-contact row (licon.14, npc.4). So the drawn cell takes the n-row at 0.65 for the
store nfets and both devices of every stack, which also lifts the weakest pair from 13.1 to
15.2 fC (tt), and a db inverter of 0.65/1.0, which drives three stacks and the dd inverter
across the cell. x1 and x3 share one dd device because the first drawing's middle gap already
joins their stacks. The drawn cell's setup of a 1 (372 ps at tt) is the longest among the
candidates with stacks of 0.64 um or more; the study does not part the shared device's share
of it from the wider store nfets'. We first
tried these widths by editing a copy of the extraction, outside the repository; the figures
here are the study's and sign-off's. The weakest pair on the extracted cell is the hardening
step's (seu_dicelat_1).

### The repaired cell (commit acb0463)

`signoff run signoff/gemel.toml` at acb0463 (after `make`, `make block`) ends SIGNOFF OPEN with
drc, lvs (21 devices), abutment, pex, lef, original, routed, logic, liberty, arcs (112 of 112)
and rebuilt passing; the open rows are the specification's cells and benches not built yet.

| figure | tt | ss | row |
|---|---|---|---|
| width (um, 20 sites) | 9.58 | | at most 9.58 (met); stretch 6.82 (missed) |
| pin access, least over D, GATE and Q (`python -m gemel.access`, doc/routing.md) | 4 | | at least 3; stretch 4 (met) |
| write_dicelat_1 writes, errors | 8, 0 | 8, 0 | at least 4, at most 0 |
| D to Q (ps) | 442.2 | 714.9 | |
| GATE to Q (ps) | 310.8 | 507.8 | |
| dlxtp_1 D to Q, GATE to Q (ps) | 352.7, 361.0 | 554.6, 582.0 | |
| d_q_ratio | 1.254 | 1.289 | at most 2.0; stretch 1.3 (met) |
| gate_q_ratio | 0.861 | 0.873 | at most 2.0 |
| energy per transition, D to Q (fJ) | 105.2 | 86.7 | |
| dlxtp_1's (fJ) | 41.4 | 34.2 | |
| energy_ratio | 2.54 | 2.53 | |
| D capacitance, ours and dlxtp_1's (fF) | 2.64, 2.04 | 2.59, 2.00 | |
| d_cap_ratio | 1.291 | 1.294 | at most 2.0 |

The energy doubles against the first drawing (57.5 fJ at tt), because D now switches two
inverters and the 0.65 um stacks on every edge.

Setup and hold against GATE falling, from build/characterize/gemel_dicelat_1/{tt,ss}.json at
acb0463 (`make`), both slews 0.01 ns:

| figure | tt | ss |
|---|---|---|
| setup, D rise (ps) | 331.8 | 580.6 |
| setup, D fall (ps) | 219.2 | 361.4 |
| hold, D rise (ps) | -231.1 | -391.0 |
| hold, D fall (ps) | -213.3 | -349.5 |
| min_pulse_width, GATE high (ps) | 181.0 | 332.6 |
| D capacitance (fF) | 2.64 | 2.59 |
| GATE capacitance, rise (fF) | 4.68 | 4.60 |

The setup grows from 125 ps (tt) because a 1 is stored only once the interlock has raised x0
and x2 through the store's pfets (design review CR13); the largest entry of the tables is
1.14 ns (tt) and 1.58 ns (ss), at the slowest slews. The characteriser's setup bracket was
widened from 0.5 to 1.5 ns past both half ramps for it. `make setupref` at acb0463 (a direct
transient either side of the characterised setup, D rising) stores D 10 ps past it and does
not store it 10 ps short of it at tt and ss.

The second source for d_cap_ratio is the Liberty: `make kitref` at acb0463 gives D's Liberty
capacitance 2.64 fF (tt) and 2.59 fF (ss), within 0.1 % of kitcmp's charge over swing (the
row's tolerance is 15 %).

The enable's Liberty energy is taken from a second GATE pulse with D steady. A D pulse while
GATE is low discharges s13 through the dd device, and the next GATE rise charges it again from
x1 and x3, about 3.9 fJ at tt. Sign-off's arcs check, which toggles GATE with D steady, found
that 3.9 fJ in the table and -0.8 to 0.8 fJ in ngspice, and failed the GATE energy at tt and ss
until the characteriser took the steady pulse.

The LEF's antenna areas (`make antennaref`, the same figures as Magic's extraction): D gate
0.2475 um2 and no diffusion (it was gate 0.126 and diffusion 0.3087), GATE gate 0.39, Q
diffusion 0.6435. dlxtp_1's D and GATE carry 0.159 each.

tmr4 holds twelve latches of 20 sites, which seven rows of 50 sites no longer place (DPL-0036,
`make block` at acb0463 before the core grew). On seven rows of 54 sites routecheck passes:
utilisation 81.2 %, 0 route, pin-access, swapped-cell and antenna violations, least access
count 3 (doc/routing.md).

## gemel_dicelat_1 as first drawn (commit 1c37d2e)

The D latch on a dual-interlocked store (cells/dicelat.cdl: 16 devices, nfet access on all four
nodes, Q an inverter of x1), drawn by gemel/topologies/dicelat.py on the strip routine in three
strips: the output inverter, the store with its access devices, and the D inverter. In the store
strip each column's n and p devices share a gate, so each contact gap holds a node in the n-row
and the node of the same parity in the p-row, and the two nodes of each parity cross between the
strip's halves (doc/dicelat_floorplan.md). x3 is wired on li1 only; x0, x1, x2, D and db each
take one met1 lane (obstructions in the LEF). The four GATE columns carry no p device, so their
poly rises to a strap above the lowered p-row, and the GATE pin sits on the first of them. The
pins lie on li1 tracks at the cell's ends and on the first GATE column: Q at x = 0.23, GATE at
2.07, D at 7.59.

The figures below are from `signoff run signoff/gemel.toml -v` at a0042d6 (the layout and
views of 1c37d2e), `python -m gemel.access build/gds/gemel_dicelat_1.gds gemel_dicelat_1`, and
the commands named in the rows.

| figure | value | source |
|---|---|---|
| drc, abutment | no violation in KLayout's deck or Magic's; abutment judged with the other cells and the kit's, 57 junctions in 11 rows | signoff drc, abutment |
| lvs | 16 devices and 7 ports match (ports in the kit's dlxtp order, stated in the [[cell]]) | signoff lvs |
| pex | 12.30 fF of wiring | signoff pex |
| width | 8.66 um, 18 sites (the specification's 20 met; the stretch of 14 is missed) | signoff spec, row gemel_dicelat_1_width |
| pin access, geometric count | D 5, GATE 4, Q 4 (least 4; the stretch of 4 is met) | gemel.access; OpenROAD's on-track count is the same at every pin (doc/routing.md) |
| liberty, logic, arcs, rebuilt | pass at tt and ss, with gemel_maj3_1 and gemel_th22_1 (41, 13 and 112 items for the three cells) | signoff |
| write test | writes 1 and 0 from each previous value at tt and ss from an ideal D source; every node and Q within 0.1 mV of its rail 5 ns after GATE falls. From the kit's inv_1 it fails (the latch repair, above) | `make writetest` of 1c37d2e |

Width: the store strip's gaps are widened where a vertical li1 or met1 of one node passes a
contact of another (1.65 to 6.45 um), and the pins need tracks clear of the met1 lanes. We did
not reach 14 sites; the width row of 20 is met with two sites to spare.

kitcmp_dicelat_1 (100 ps ramp, 10 fF; D to Q while transparent, GATE to Q opening on a changed
D, each the mean of rise and fall), from `signoff run signoff/gemel.toml -v` at a0042d6:

| figure | tt | ss |
|---|---|---|
| gemel_dicelat_1 D to Q (ps) | 281.7 | 457.1 |
| gemel_dicelat_1 GATE to Q (ps) | 253.2 | 406.5 |
| sky130_fd_sc_hd__dlxtp_1 D to Q (ps) | 352.7 | 554.6 |
| sky130_fd_sc_hd__dlxtp_1 GATE to Q (ps) | 361.0 | 582.0 |
| d_q_ratio (row at most 2.0; stretch 1.3, met) | 0.799 | 0.824 |
| gate_q_ratio (row at most 2.0) | 0.701 | 0.699 |
| gemel_dicelat_1 energy per transition, D to Q (fJ) | 57.5 | 45.1 |
| sky130_fd_sc_hd__dlxtp_1 energy per transition, D to Q (fJ) | 41.4 | 34.2 |
| energy_ratio | 1.39 | 1.32 |

Sign-off takes the worse corner of each ratio: d_q_ratio 0.824, gate_q_ratio 0.701.

Second source, `make kitref` at a0042d6 (build/reports/kitref_dicelat.md): the latch's measured
D and GATE delays lie within 0.5 % of its own Liberty tables at 0.1 ns and 10 fF at tt and ss,
its energy within 0.8 %. The kit's dlxtp_1 lies within 7.2 % of its tt Liberty (gated) and 8 to
16 % faster than its ss Liberty (recorded, as for maj3_1).

Setup and hold against GATE falling (3 x 3 tables over slews 0.01, 0.5 and 1.5 ns of each pin;
counted bisection inside the session), from build/characterize/gemel_dicelat_1/{tt,ss}.json at
1c37d2e (`make characterize`):

| figure, both slews 0.01 ns | tt | ss |
|---|---|---|
| setup, D rise (ps) | 125.1 | 238.2 |
| setup, D fall (ps) | 72.7 | 125.1 |
| hold, D rise (ps) | -121.1 | -213.9 |
| hold, D fall (ps) | -68.6 | -113.0 |
| min_pulse_width, GATE high (ps) | 99.4 | 196.6 |
| D capacitance, rise / fall (fF) | 21.6 / 16.9 | 18.8 / 16.9 |
| GATE capacitance (fF) | 3.87 | 3.82 |

The kit's dlxtp_1 has a setup of -26 ps (D rise, both slews 0.01 ns) and a D capacitance of
1.77 fF at tt. Our D pin drives the access devices' sources directly, so while GATE is high it
carries x0 and x2 and their wiring: ten times the kit's input load, and a setup about 150 ps
longer. A D buffer inside the cell would take both back at the cost of two devices and some
D to Q delay; it is not drawn.

Second source for the setup time, `make setupref` at 1c37d2e (D rising, both slews 0.01 ns,
0.5 fF on Q; a direct transient of the extracted netlist, outside the characterisation
session):

| corner | setup (ps) | D 10 ps past it | D 10 ps short of it | D 1 ns before GATE falls |
|---|---|---|---|---|
| tt | 125.1 | stored, D to Q 245.7 ps | not stored | stored, D to Q 175.5 ps |
| ss | 238.2 | stored, D to Q 391.7 ps | stored late, D to Q 1305.1 ps | stored, D to Q 316.1 ps |

The setup is the capture boundary, as for the schematic: just past it, D to Q is 40 % (tt) and
24 % (ss) longer than with D far ahead.

### Characterisation time, three cells (commit 1c37d2e)

`python -m gemel.characterize gemel_maj3_1 gemel_th22_1 gemel_dicelat_1 --corners tt ss
--jobs 2 --step-check gemel_maj3_1` with its output in /tmp, on a machine of 8 cores with
nothing else running:

| session | wall time (from the run folders' times) |
|---|---|
| gemel_maj3_1 at tt, at ss | 80 s, about 70 s |
| gemel_th22_1 at tt, at ss | about 40 s each |
| gemel_dicelat_1 at tt, at ss | 76 s, 79 s |
| step check | 9 s |
| the whole run | 202 s |

The latch session holds its arcs, the 3 x 3 setup and hold bisections of 8 steps and the pulse
width. Ten cells at an average of 65 s a session make 20 sessions, about 650 s on 2 cores, or
11 minutes with the step check, against the budget of 15 minutes. With 8 jobs (`make`), the three
cells take 100 s.

## Antenna areas and the antenna count (commits e5cf1e9 to bc9dddf)

Every signal pin of our LEFs carries the antenna areas of its net, read off the GDS by
gemel.antenna: ANTENNAGATEAREA is the poly over diff of the gates on the net, and
ANTENNADIFFAREA the diff outside poly on it, the net traced through licon1, li1, mcon and met1.
An output that also drives gates inside the cell (th22's X) carries both, as the kit does on
dlymetal6s2s_1's X. gemel_dicelat_1's D carries a diffusion area as well, because D still
touched the access devices' sources then (design review LR1, repaired since: the latch repair,
above).

`make antennaref` at bc9dddf (in the CI run above) sets each figure beside Magic's extraction,
the summed W x L of the devices gated by the net and, for an output, the source and drain areas on
it. The kit's figures are read off its LEF (sky130_fd_sc_hd.lef).

| cell | pin | ours, LEF | ours, extraction | kit cell | kit, LEF |
|---|---|---|---|---|---|
| gemel_maj3_1 | A | gate 0.252000 | 0.252000 | sky130_fd_sc_hd__maj3_1 | gate 0.252000 |
| gemel_maj3_1 | B | gate 0.252000 | 0.252000 | sky130_fd_sc_hd__maj3_1 | gate 0.252000 |
| gemel_maj3_1 | C | gate 0.126000 | 0.126000 | sky130_fd_sc_hd__maj3_1 | gate 0.252000 |
| gemel_maj3_1 | X | diffusion 0.437250 | 0.437250 | sky130_fd_sc_hd__maj3_1 | diffusion 0.602250 |
| gemel_th22_1 | A, B | gate 0.252000 | 0.252000 | none | |
| gemel_th22_1 | X | gate 0.126000, diffusion 0.437250 | 0.126000, 0.437250 | none | |
| gemel_dicelat_1 | D | gate 0.126000, diffusion 0.308700 | 0.126000, not compared (two n devices share the net) | sky130_fd_sc_hd__dlxtp_1 | gate 0.159000 |
| gemel_dicelat_1 | GATE | gate 0.252000 | 0.252000 | sky130_fd_sc_hd__dlxtp_1 | gate 0.159000 |
| gemel_dicelat_1 | Q | diffusion 0.643500 | 0.643500 | sky130_fd_sc_hd__dlxtp_1 | diffusion 0.470250 |

Our C gates one n/p pair where the kit's maj3 gates two. The hand sums from cells/maj3.cdl (A
and B four devices of 0.42 by 0.15 um, C two) equal the LEF's in tests/test_lef.py.

routecheck reads the route step's check_antennas report (drt_antennas.log) and the last
ANT-0002 count of its log, which must agree, and fails the count when a gemel input pin has no
ANTENNAGATEAREA in the routed database.

| run | command | commit | result |
|---|---|---|---|
| tmr4 routed with the LEFs of 04784e5 (no antenna areas) | `make block`, then `openroad -python -no_splash -exit gemel/routedb.py block ...` of bc9dddf on its 6_final.odb | 04784e5 (flow), bc9dddf (probe) | the route step's check_antennas: 0 nets; every one of the 42 gemel input pins has no gate area in the database, so the count is blind (the failing case of LR2) |
| tmr4 routed with the LEFs of e5cf1e9 | `make block`, `make routecheck` (in the CI run above) | bc9dddf | antenna_violations 0; all 42 gemel input pins carry ANTENNAGATEAREA; routecheck PASS |
| the mini block with the LEFs of e5cf1e9 | `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/tests/cases/routecheck/mini/config.mk` | e5cf1e9, before commit | check_antennas: 0 nets; the same route as the mini of f76c265 |
| the mini with vote0/A given 0.0005 um2 of gate | `openroad -exit tests/cases/routecheck/antenna_tiny_gate.tcl` | bc9dddf, before commit | check_antennas flags 1 net, A[0] (mcon 57.8 against 3.0, via 45.0 against 6.0, met1 and met2 side area over 400); the fixtures of tests/test_routecheck.py |

The tmr4 figures at 1adec12 are in doc/routing.md (`python -m gemel.routecheck --doc
doc/routing.md`): utilisation 80.857 %, 0 route, pin-access, swapped-cell and antenna violations,
least access count 3.

## tmr4 with gemel_dicelat_1 (commit a0042d6)

The twelve replica latches are gemel_dicelat_1; the voters and the completion tree are as in the
first form, and the acknowledge (gemel_th23_1) is still left out. The block reads the committed
views and the fresh GDS.

| run | command | commit | cores | wall time | result |
|---|---|---|---|---|---|
| the flow | `make block` | a0042d6 | 8 | 27 (ORFS's total) | routed, 0 violations after detailed route |
| routecheck | `make routecheck` | a0042d6 | 8 | not timed | PASS |

Trials of the core (DONT_BUFFER_PORTS = 1, PLACE_DENSITY 0.90, OR_SEED = 1; each flow in a work
folder of its own under /tmp with NUM_CORES = 2):

| core | placed utilisation | result |
|---|---|---|
| 7 rows x 54 sites | 74.87 % | routed, 0 violations (f67c975) |
| 7 x 51 | 79 % (OpenROAD rounds to whole per cent) | routed, 0 violations |
| 7 x 50 (kept) | 80.86 % | routed, 0 violations |
| 8 x 44 | | DPL-0036 in detailed placement |

routecheck at a0042d6: utilisation 80.857 % (the same from the routed database,
report_design_area and ORFS's metric), so the stretch of 80 % is met; 0 route violations, 0
pin-access violations, 0 swapped cells, dont_touch on every gemel instance, and the least access
count 3 (pin A of the maj3 and th22 instances). OpenROAD's on-track count equals gemel.access's
at every pin, the latch's included. Sign-off's routed check: every row cell used as now drawn,
LVS 276 devices match, DRC in Magic and KLayout with no violation.

## tmr4, first form (commit 92c32d2; its latches replaced at f67c975)

Twelve of the kit's dlxtp_1 as replica latches, four gemel_maj3_1 voters and a completion tree
of three gemel_th22_1, routed by ORFS (sky130hd) from the committed LEF and tt Liberty and the
GDS just built, with DONT_BUFFER_PORTS = 1, OR_SEED = 1 and dont_touch on every gemel instance.

| run | command | commit | cores | wall time | result |
|---|---|---|---|---|---|
| the flow | `make block` | 92c32d2 | 8 | 124 to 129 | routed, 0 violations after detailed route |
| the flow on 2 cores (`taskset -c 0,1`, so nproc = 2) | `make block` in a clone | 92c32d2, before commit | 2 | 118 | routed, the same 6_final.odb byte for byte |
| `make test` whole | `make test` | 92c32d2 | 8 | 327 | exit 0; routecheck PASS; SIGNOFF OPEN gemel: 12 passed (routed among them); open: spec |
| routecheck | `python -m gemel.routecheck --doc doc/routing.md` | a4ce673 | 8 | 70 | PASS (doc/routing.md) |

The placed utilisation is OpenROAD's after detailed placement (cells and taps over the core, no
fill; 3_5_place_dp), 76.45 %, against the limit of 70 %. The stretch of 80 % was not reached.
The core is set by DIE_AREA and CORE_AREA (6 rows of 46 sites), because CORE_UTILIZATION snaps
the core to whole rows and the placed figure then jumps from 68.5 % (60 and below) to 81.8 % or
more (61 and above), where detailed placement fails. Trials of the floorplan, all with
DONT_BUFFER_PORTS = 1 and OR_SEED = 1 (the figures of runs that did not place are cells and taps
over the core):

| floorplan | PLACE_DENSITY | placed utilisation | result |
|---|---|---|---|
| CORE_UTILIZATION 70, the platform's PDN | 0.80 | | PDN-0185: its 27 um straps need a core of about 29 um |
| CORE_UTILIZATION 70, 65, 61 | 0.70 to 0.90 | 87.9, 83.7, 81.8 % | DPL-0036 |
| CORE_UTILIZATION 60 | 0.80 | 68.5 % | placed, below the limit |
| 8 x 33, 7 x 37, 6 x 44, 7 x 38, 6 x 45 sites | 0.80 to 0.98 | 80.3 to 78.1 % | DPL-0036 |
| 8 x 34, 7 x 39, 8 x 35, 5 x 51 to 53, 4 x 65 | 0.85 | 77.9 to 75.7 %, 82.4 to 79.2 % | DPL-0036 |
| 7 x 40 | 0.80 | 75.4 % | placed, not routed |
| 6 x 46 | 0.78 | 76.4 % | DPL-0036 |
| 6 x 46 | 0.82 to 1.0 (0.90 kept) | 76.4 % | placed; 0.85 and 0.90 routed |

The taps sit 13.8 um into the rows that have them and split those rows, so the 12-site latches
and 9-site voters do not pack above about 77 %. Cores 30 sites wide or narrower get no taps from
the platform's tapcell. The block's power grid (blocks/tmr4/pdn.tcl) has met1 rails and met4
straps at a pitch of 13.8 um and no met5.

Sign-off's routed check at 92c32d2: every row cell used as now drawn, LVS 300 devices match,
DRC in Magic and KLayout with no violation (51 instances).

routecheck (doc/routing.md): utilisation 76.449 % (the same from the routed database,
report_design_area and ORFS's metric), 0 route violations, 0 pin-access violations, 0 swapped
cells, every gemel instance with dont_touch in the routed database, and the least access-point
count 3 (pin A of every cell), alone in each row orientation and in the block. OpenROAD's
on-track count equals gemel.access's geometric count at every pin; its count of every valid
point (half-track and pin-centre points too) is higher (A 8, B 26).
