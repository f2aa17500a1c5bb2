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
| DR11 | The LEF covers every li1, mcon and met1 shape | the LEF writer puts every non-pin shape, li1 rails included, under OBS; tests/test_lef.py; signoff's lef check on gemel_maj3_1: "0 pieces of metal under no PIN or OBS" (runs table) | covered |
| DR12 | Issues were days long | one issue a part or a cell, about three hours each ("gemel-voter: architecture", section 12); step 1 held the template, generator, gemel_maj3_1 and CI | covered |
| DR13 | th23e is a latch: setup and hold of A, B, C against EN falling | th23e_1 Liberty constraints; signoff's liberty and arcs checks (step 9) | later step: 9 |
| DR14 | Pins counted at li1/met1 track crossings only | geometric count in gemel/access.py with tests/test_access.py and tests/test_pcell.py: gemel_maj3_1 A 3, B 5, C 3, X 6 (runs table); OpenROAD's count with the routing check (step 4), pending as routing:pin_access | geometric count covered; OpenROAD count later step: 4 |

## Second review of the plan (cases 1..4)

Cases found by reading the plan and the specification, nothing simulated. Each held for the plan
as written; none of the parts is built yet, so each rule is written into the part's pending row
(signoff/pending) and is built with that part.

| case | finding | rule for the part | state |
|---|---|---|---|
| 1 | hyst_th23e_1's EN-low set starts after the EN-high set ends at NULL (X = 0), so it only checks a held 0: a th23e whose reset ignores EN passes | run the EN-low set twice: closed on X = 0, and closed on X = 1 with the inputs at DATA; errors counted from both | not built (gemel:spec:gemel_th23e_1*) |
| 2 | th23e feeds back X itself, so its setup, hold and EN pulse width depend on the output load, which the 3 x 3 table does not carry | measure them at the cell's max_capacitance as well as at light load and write the worst (or feed back from an inner inverter) | not built (gemel:spec:gemel_th23e_1*) |
| 3 | OpenROAD's repair may swap gemel_dicelat_1 for dlxtp_1 (or gemel_maj3 for the kit's maj3), which have equal pins and function; no check sees it | dont_touch on gemel instances in the block flows (and in the users' note); routecheck fails when a gemel instance's cell differs from the source netlist | not built (routing:tmr4, routing:ncle) |
| 4 | seu benches of dicec22 and th22 loop over nodes, values and charges but not over the two holding input states (A=1 B=0, A=0 B=1), whose hold paths differ | strike both holding input states; seu_dicec22_1 fails below 160 strikes (4 nodes x 2 values x 2 states x 10 charges) | not built (gemel:spec:gemel_dicec22_1*, gemel:spec:gemel_th22_1*) |
