# Review table

One row per finding of "gemel-voter: design review of the architecture" (DR1..DR14): what covers
it and its state. Steps are those of "gemel-voter: architecture", section 12 (one issue each).
States: "later step" (not built yet, with the step that covers it), "in progress" (this step),
"covered" (the named test or run passes).

| id | finding | covered by | state |
|---|---|---|---|
| DR1 | Sign-off command benches name one `cell` and read $SIGNOFF_NETLIST; pin access and routed blocks go to the project's own check | kitcmp_maj3_1 in `signoff run` (step 2); routecheck against spec/routing.toml (step 4) | later step: 2, 4 |
| DR2 | Deleting TH23's Z and Z' feedback devices must leave a static majority gate | hyst_th23_1 catches fault th23_no_hysteresis in `signoff run` (steps 6, 7) | later step: 7 |
| DR3 | Two adjacent DICE nodes cannot write the store | dicelat test: writes both values, closes GATE, checks x0..x3 (step 5) | later step: 5 |
| DR4 | A flip is any storage node or Q off its pre-strike rail by 10 % of vdd 5 ns after the strike | seu_dicelat_1 and fault dicelat_cut_interlock in `signoff run` (step 8) | later step: 8 |
| DR5 | Critical-charge bisection must strike at the cap first; no flip is an error | seu_th22_1; test with a never-flipping stub that must fail (step 8) | later step: 8 |
| DR6 | The NCL-E pipeline needs a power-up state | ncle with RST; Icarus handshakes of all eight codes, RST first (step 9) | later step: 9 |
| DR7 | Characterisation must fit CI: one ngspice session per cell and corner | characteriser tests (5 ps step against 1 ps within 0.5 ps); tt and ss within 15 minutes on 2 cores, recorded in the runs table (step 2) | later step: 2 |
| DR8 | Benches run only inside `signoff run`; hysteresis in one transient | `make all` builds GDS and LEF only; kitcmp benches (step 2); hyst_th23_1's 216 steps in one session (step 7) | later step: 2, 7 |
| DR9 | ORFS defaults overfill a small core | DONT_BUFFER_PORTS = 1; placed utilisation from routecheck against spec/routing.toml (step 4) | later step: 4 |
| DR10 | Blocks read committed views and fresh GDS; one `[routed]` block uses every row cell | [[rebuilt]] (step 2); tmr4 first form routed (step 4); ncle as `[routed]`, signoff/tmr4.toml (step 9) | later step: 2, 4, 9 |
| DR11 | The LEF covers every li1, mcon and met1 shape | the LEF writer puts every non-pin shape, li1 rails included, under OBS; tests/test_lef.py; signoff's lef check (step 1) | in progress |
| DR12 | Issues were days long | one issue a part or a cell, about three hours each ("gemel-voter: architecture", section 12) | in progress |
| DR13 | th23e is a latch: setup and hold of A, B, C against EN falling | th23e_1 Liberty constraints; signoff's liberty and arcs checks (step 9) | later step: 9 |
| DR14 | Pins counted at li1/met1 track crossings only | geometric count in gemel/access.py with tests/test_access.py (step 1); OpenROAD's count with the routing check (step 4) | in progress |
