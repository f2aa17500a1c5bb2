Design review
=============

The findings against the plan in "gemel-voter: architecture" are those of "gemel-voter: design
review of the architecture", from before the first landing and from the turns at which cells
landed and the plan changed. Each finding is kept here with the case that fails without its fix, how serious that case is, what was
changed, and the test or run that shows the fix holds. A finding whose part is not built yet is
open under that part's row in signoff/pending, and the row is named.

Steps are those of "gemel-voter: architecture", section 12. States:

- covered: the named test or run passes on main.
- open: the part is not built yet; its pending row is named.
- no fix now: nothing is changed, for the reason given under fix.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - DR1
     - Block and pin-access figures written as sign-off command benches: "bench tmr4 needs cell",
       then "never read $SIGNOFF_NETLIST", so those rows could never pass.
     - high
     - Pin access and routed blocks are judged by the project's routing check against
       spec/routing.toml; kitcmp, hyst and seu are one bench per cell.
     - kitcmp_maj3_1 and kitcmp_th22_1, command benches of one cell each, in ``signoff run``;
       routecheck against spec/routing.toml (runs table, doc/routing.md)
     - covered
   * - DR2
     - A TH23 whose hold-0 branch is Z'.(complement) stays a dynamic gate when its hold branches
       are deleted; 216 steps at tt and ss give 0 errors for both the gate and the fault.
     - high
     - Topology fixed so that deleting the Z device (opens) and the Z' device (shorted) leaves a
       static majority gate.
     - gemel_th23_1 is drawn with MNF and MPF in one column, which the table leaves out when
       both are deleted (MNF's branch open, MPF shorted); tests/test_pcell.py builds that
       variant. hyst_th23_1 gives 216 steps and 0 errors at tt and ss, and sign-off's faults
       check plants th23_no_hysteresis, whose cell then gives 36 errors at tt and ss; the
       patched schematic follows the majority at every step of a direct transient (doc/runs.md)
     - covered
   * - DR3
     - Writing 1010 to 0101 on x0 and x1 only: x1 reaches 0.72 V and the store returns to 1010
       after GATE falls, at tt and ss.
     - high
     - GATE writes all four nodes (x0, x2 from D; x1, x3 from its complement). With nfet
       access a same-parity pair alone does not write a 1 either: the write test, run on a
       copy of the schematic with access on x0 and x2 only (made outside the repository), left
       x2 or Q off its rail at tt and ss, so cells/dicelat.cdl writes all four.
     - write_dicelat_1 in ``signoff run`` (it replaced ``make writetest``): both values from
       each previous one into three extracted gemel_dicelat_1 on a D net from the kit's inv_1,
       GATE closed, x0..x3 and Q of every latch within 10 % of vdd 5 ns later; 8 writes, 0
       errors at tt and ss (doc/runs.md). tests/test_writetest.py fails a store with a stuck
       node
     - covered
   * - DR4
     - 100 fC on x0 of an intact DICE store: Q dips to -0.03 V and recovers, so counting any
       excursion gives flips; with one interlock cut, x1 and x2 stay upset while Q ends
       unchanged, so counting Q alone misses the fault.
     - medium
     - A flip is any storage node or Q more than 10 % of vdd off its pre-strike level 5 ns after
       the strike; a Q excursion that recovers is a glitch, counted apart; the cut gate of the
       fault is tied to a rail (MN2's gate to VGND).
     - seu_dicelat_1 in ``signoff run`` (96 single strikes a corner, 0 flips, Q glitches counted
       apart) and the fault dicelat_cut_interlock, which it catches with 16 flips (tt) and 17
       (ss) (doc/runs.md); tests/test_seu.py (the worst node decides in both orders, a glitch
       is not a flip)
     - covered
   * - DR5
     - A TH22 struck with the wrong polarity never flips, and a bisection capped at 100 fC
       prints about 100 fC, which passes ``max = 100``.
     - medium
     - Each case is struck at the cap first; a case that holds there has no figure, and a cell
       with no case that flips is an error with no qcrit_fc; the figure is a charge seen to
       flip. Every strike's charge, integrated from the source's current, must match the charge
       asked within 1 % with the sign the node's pre-strike level calls for.
     - seu_th22_1 in ``signoff run`` at tt and ss; tests/test_seu.py (a stub that never flips
       gives no figure, a strike of twice the charge or the wrong sign stops the bench);
       gemel.seucheck (direct transients one step below and at the figure, doc/runs.md)
     - covered
   * - DR6
     - In Icarus every statetable cell of the NCL-E pipeline starts at X, each xnor2 enable
       stays X and no handshake completes.
     - high
     - ncle has an RST input that forces every stage enable high and opens the latches while
       the inputs are NULL; the bench asserts RST first.
     - Icarus handshakes of all eight codes on the routed ncle (step 10)
     - open: routing:ncle
   * - DR7
     - One ngspice session a table point is about 7 hours on 2 cores, because loading the
       models takes about 10 s a session.
     - high
     - One session per cell and corner with the loops in ``.control``, 5 ps step checked
       against 1 ps, side state chosen at one point, 3 x 3 setup and hold tables.
     - ``make characterize``: one libngspice session per cell and corner; the step check of
       arc A at 5 ps against 1 ps (0.11 ps apart); gemel_maj3_1 and gemel_th22_1 at tt and ss
       in 158 s on 2 workers, ten cells projected at 12.7 minutes (runs table)
     - covered for gemel_maj3_1 and gemel_th22_1; measured again as the latch lands
   * - DR8
     - Benches run in ``make all``, again in sign-off and again per fault; 216 hysteresis
       sessions a pass take about 18 minutes on 2 cores.
     - medium
     - Benches run only inside ``signoff run``, one session per bench, cell and corner, all 36
       sequences in one transient.
     - ``make all`` runs no bench (Makefile); kitcmp_maj3_1 is one session per corner in
       ``signoff run``; ``make kitref`` repeats its deck once per corner (about 20 s) as the
       second source of its figures; hyst_th23_1 holds all 36 sequences in one transient, one
       session per corner (about 20 s), and runs again only for the fault
     - covered
   * - DR9
     - gcd at CORE_UTILIZATION 70: port buffering adds 53 eight-site buffers and placement
       stops at 115.6 %.
     - medium
     - DONT_BUFFER_PORTS = 1; CORE_UTILIZATION and PLACE_DENSITY set from a measured run.
     - routecheck's placed utilisation against spec/routing.toml: tmr4 with gemel_dicelat_1
       80.86 % with DONT_BUFFER_PORTS = 1 and the core set by DIE_AREA and CORE_AREA (runs
       table); tests/test_routecheck.py at and just below the limit
     - covered for tmr4; ncle open: routing:ncle
   * - DR10
     - tmr4 needs the Liberty of cells characterised later, and from step 10 only ncle uses
       every cell, so tmr4 would lose its DRC and LVS.
     - medium
     - Blocks read the committed views and fresh GDS; [[rebuilt]] proves the views; ncle
       becomes the [routed] block and signoff/tmr4.toml keeps tmr4 signed off.
     - [[rebuilt]] on the LEF, both libraries and the Verilog model; tmr4 with
       every cell of the first release (its acknowledge a gemel_th23_1) routed from the
       committed views and fresh GDS, sign-off's routed check passes (runs table); ncle
       (step 10)
     - covered for tmr4; ncle open: routing:ncle
   * - DR11
     - Internal li1 and the li1 rails under no PIN or OBS, so ``lef`` fails on every cell.
     - high
     - The LEF writer puts every non-pin li1, mcon and met1 shape, the li1 rails included,
       under OBS.
     - tests/test_lef.py; sign-off's lef check on gemel_maj3_1 (runs table)
     - covered
   * - DR12
     - Issue 1 held the template, generator, two cells, LEF writer, CI and tests.
     - low
     - One issue a part or a cell, about three hours each.
     - the order of work in "gemel-voter: architecture", section 12
     - covered
   * - DR13
     - th23e holds with EN low, so data changing as EN falls is unjudged without setup and hold
       arcs.
     - medium
     - th23e carries setup and hold of A, B and C against EN falling.
     - sign-off's liberty and arcs checks on gemel_th23e_1 (step 10)
     - open: gemel:spec:gemel_th23e_1*
   * - DR14
     - The kit's maj3_1 B and C pins cover 2 track crossings and dlxtp_1's D one; a count that
       includes off-grid points measures another thing.
     - medium
     - Access points are counted at li1/met1 track crossings only; narrow first-stage devices
       and staggered gate contacts keep tracks free.
     - gemel/access.py with tests/test_access.py and tests/test_pcell.py (geometric count:
       gemel_maj3_1 A 3, B 5, C 3, X 6; gemel_th22_1 A 3, B 5, X 8; gemel_dicelat_1 D 5,
       GATE 4, Q 4); routecheck counts
       FlexPA's points at track crossings, alone and in tmr4, equal to the geometric count at
       every pin (doc/routing.md); tests/test_routecheck.py compares one pin with the LEF
     - covered

Second review
-------------

Cases found by reading the plan and the specification; nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - SR1
     - The EN-high set of hyst_th23e_1 ends at NULL, so the EN-low set only checks a held 0; a
       th23e whose reset ignores EN passes 216 steps with 0 errors.
     - medium
     - The EN-low set runs twice, closed on X = 0 and closed on X = 1 with the inputs at DATA;
       errors counted per set; steps at least 648 (limits row hyst_th23e_1).
     - hyst_th23e_1 (step 10)
     - open: gemel:spec:gemel_th23e_1*
   * - SR2
     - Setup of th23e bisected at 10 fF; with 150 fF on X, EN falling just after the tabulated
       setup turns the set path off before X rises, and STA reports nothing.
     - medium
     - Superseded by CR1: setup, hold and EN's pulse width tabulated against output load.
     - sign-off's liberty and arcs checks on gemel_th23e_1 (step 10)
     - open: gemel:spec:gemel_th23e_1*
   * - SR3
     - gemel_dicelat_1 and dlxtp_1 share pins and function; repair swaps one on a failing path,
       DRC, LVS and logic still pass, and the block loses its hardening.
     - high
     - dont_touch on every gemel instance in the block flows and in the README; routecheck
       counts swapped gemel instances (swapped_cells_max = 0 in spec/routing.toml); the Liberty
       gives each cell its own family's footprint (gemel_maj3), never the kit's.
     - footprint: tests/test_liberty.py; routecheck on tmr4 with its twelve gemel_dicelat_1:
       0 swapped cells, dont_touch on every gemel instance in the routed database
       (doc/routing.md); tests/test_routecheck.py counts a swapped cell; ncle (step 10)
     - covered for tmr4; ncle open: routing:ncle
   * - SR4
     - A wrong interlock in dicec22's B branch flips only at A=0 B=1; strikes at A=1 B=0 show 0
       flips and the row passes.
     - medium
     - Both holding input states are struck for th22 and dicec22; seu_dicec22_1 single_strikes
       at least 160.
     - seu_th22_1 strikes A=1 B=0 and A=0 B=1, each with X at 0 and at 1 (doc/runs.md);
       tests/test_seu.py (the four holding states); seu_dicec22_1 (step 10)
     - covered for th22; dicec22 open: gemel:spec:gemel_dicec22_1*

Review of the changes at the first landing
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - CR1
     - A th23e setup written as the max-load worst is re-simulated at the smallest load of the
       table; the cell stores 30 % short of it, so ``arcs`` fails.
     - medium
     - Setup, hold and pulse width tabulated against output load
       (related_out_total_output_net_capacitance), max_capacitance among the indices.
     - sign-off's arcs check on gemel_th23e_1 (step 10)
     - open: gemel:spec:gemel_th23e_1*
   * - CR2
     - The width rows turn ``make test`` red on the landing that copies the lock, because the
       area stand-in finds no area row.
     - medium
     - The area stand-in, its test, ``make area`` and its 'tool:' row are gone; sign-off judges
       the width row; the LEF writer's tests keep SIZE equal to the prBoundary (9 x 0.46 by 2.72
       on gemel_maj3_1).
     - ``signoff run signoff/gemel.toml``: gemel_maj3_1_width passes (runs table);
       tests/test_lef.py
     - covered
   * - CR3
     - A th23e whose reset ignores EN holds 0 at every step of the set closed on X = 0; only the
       set closed on X = 1 catches it.
     - low
     - The set closed on X = 1 is named in the plan; errors are counted per set.
     - hyst_th23e_1 (step 10)
     - open: gemel:spec:gemel_th23e_1*
   * - CR4
     - With maj3_1 one site over, ``gemel:spec:gemel_maj3_1*`` keeps the verdict OPEN and CI
       green.
     - low
     - The pending row is narrowed to ``gemel:spec:gemel_maj3_1_delay_ratio*``.
     - ``signoff run signoff/gemel.toml``: gemel_maj3_1_width judged and under no pending row
       (runs table)
     - covered

Review of the landed cells
--------------------------

Cases found with scratch benches on the extracted cells of main and the kit's models, and with
ORFS trials of a 190-cell block.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - LR1
     - D feeds the access devices' sources, so a real driver cannot write a 1. From the kit's
       inv_1, D stops at 0.35 V (tt) and Q stays 0, from buf_1 at 0.27 V, and from buf_4 with
       three latches on its net at 0.51 V. Ideal sources in the benches hid it. D carries
       21.6 fF against dlxtp_1's 1.77 fF.
     - high
     - D enters through two inverters inside the cell (db, dd), which drive the write stacks of
       CR5, so inputs drive gates only. The topology validation refuses a pin on a diffusion
       terminal, and d_cap_ratio is at most 2.0.
     - write_dicelat_1 (the kit's inv_1 driving three latches): 8 writes, 4 errors at tt and ss
       on the cell as first drawn (every write of a 1 fails), 8 writes and 0 errors on the
       repaired cell; d_cap_ratio in kitcmp_dicelat_1, 10.7 (tt) and 9.67 (ss) as first drawn,
       1.29 repaired, with the Liberty D capacitance within 15 % of it (``make kitref``);
       tests/test_topology.py refuses the table as first drawn, naming D on MA0 and MA2
       (runs: doc/runs.md, the latch repair)
     - covered
   * - LR2
     - No LEF of ours carries antenna areas, so OpenROAD sees no gate behind a gemel pin. Its
       antenna repair reports 0 violations on tmr4, and a long met1 run to a gemel input is not
       flagged.
     - medium
     - The LEF writer gives each input pin ANTENNAGATEAREA and each output pin ANTENNADIFFAREA,
       read off the GDS. routecheck counts the nets that OpenROAD's check_antennas flags on the
       routed block (antenna_violations_max = 0) and fails a block whose gemel input pin has no
       ANTENNAGATEAREA.
     - tests/test_lef.py (a drawn device's figures, an input with no gate and an output with
       no diffusion fail, gemel_maj3_1's gate areas equal the hand sums of cells/maj3.cdl);
       ``make antennaref`` against the extraction within 1 %; routecheck on tmr4: 0 antenna
       violations, all 42 gemel inputs with ANTENNAGATEAREA, where the block routed with the
       LEFs of 04784e5 had all 42 blind (runs table, doc/routing.md); tests/test_routecheck.py
       (one violating net fails, a garbled or missing report fails, a blind input fails)
     - covered
   * - LR3
     - On the extracted gemel_dicelat_1, 64 single strikes a corner (1 to 200 fC) flip nothing,
       but two adjacent nodes holding opposite values flip the store at 13.1 fC (tt) and 7.7 fC
       (ss), below the stretch of 20 fC.
     - low
     - None now. Raising the two-node charge is later work on the store's sizing.
     - seu_dicelat_1's double_qcrit_fc against the stretch row
       gemel_dicelat_1_double_qcrit_stretch, printed as missed: x2 and x3 holding 0 at
       15.23 fC (tt) and 9.37 fC (ss) on the repaired latch (doc/runs.md)
     - no fix now
   * - LR4
     - gemel_th22_1's met1 jumper ends 0.075 um below the wire on the met1 track at y 2.21. In
       the first iteration of a 190-cell block the router puts 5 to 10 spacing markers there.
     - low
     - None now, because every marker clears by the end of routing (0 violations at 75, 85 and
       88 % placed).
     - routecheck's route_violations on tmr4, which holds three gemel_th22_1, is 0
       (doc/routing.md)
     - no fix now; the router clears it

Review of the changes at the third turn
---------------------------------------

Cases found with scratch ngspice on the extracted latch and on schematics (CR5, CR6), by running
routecheck's reader on the new key (CR8), and by reading (CR7).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - CR5
     - With LR1's first fix (nfet access from db and dd) and three latches on a D net from the
       kit's inv_1, writing 0 over a stored 1 fails in all three at tt and ss. db stops at
       0.13 V against the pull-downs of x1 and x3, so dd does not fall. An ideal D fails at ss
       too.
     - high
     - Write by pull-down only: stacks of GATE and dd on x1 and x3, and of GATE and db on x0 and
       x2. On a scratch netlist six writes to three latches pass at tt and ss, with d_cap_ratio
       1.77 (tt) and 1.79 (ss).
     - write_dicelat_1 on the repaired cell (pull-down stacks of GATE and db on x0 and x2, of
       GATE and dd on x1 and x3): 8 writes, 0 errors at tt and ss, every write of 0 over 1
       among them; d_cap_ratio 1.29 (doc/runs.md, the latch repair)
     - covered
   * - CR6
     - A schematic maj3 with a 4-finger output and its drive-1 first stage is 1.40 times (tt) and
       1.55 times (ss) the kit's maj3_4 at 40 fF, over the row's 1.25. maj3_2 is 1.08 and 1.13
       before extraction.
     - high
     - A drive sets its first stage too, by a measured run, in fingers where width would cost
       access points. With about the kit's first stage (0.65/1.0 um) maj3_4 is 0.93 times. The
       row stays.
     - kitcmp_maj3_2 and kitcmp_maj3_4 in ``signoff run``: 0.973 / 0.977 and 0.979 / 0.983
       (tt / ss) with first stages 0.42/0.63 and 0.65/0.99, the latter on a met1 join of the B
       gates; ``make ladder``, which failed maj3_4 at 0.65/0.63 (no faster than maj3_2 at 40
       fF) and passes it now; tests/test_ladder.py (doc/runs.md, the drive set)
     - covered
   * - CR7
     - dicec22 write stacks gated by A and B on all four nodes pull them all low at A = B = 1
       (all high at A = B = 0), while x0 and x2 must be opposite to x1 and x3, so the store
       settles at random once A != B.
     - medium
     - Set pulls x1 and x3 low through A.B nfet stacks, and reset pulls x0 and x2 low through
       A'.B' nfet stacks, with A' and B' from inverters inside the cell.
     - the switch-level drive check (``make drivecheck``, in ``make test``):
       tests/test_drivecheck.py fails tests/cases/drivecheck/dicec22_cr7.cdl with no stored
       state at A = B = 1 and at A = B = 0, and passes the 26-device dicec22.cdl; sign-off's
       logic check once gemel_dicec22_1 is drawn
     - open: gemel:spec:gemel_dicec22_1* (the cell)
   * - CR8
     - Copying the lock adds antenna_violations_max to spec/routing.toml, and routecheck's
       reader refuses it as a key it does not know. That is an error, which no pending row can
       excuse, not a miss.
     - low
     - The lock copy with antenna_violations_max, the LEF antenna areas and routecheck's antenna
       count land together, before the latch repair.
     - CI at bc9dddf: pytest and routecheck read the refreshed spec/routing.toml, and
       ``signoff lock`` passes (runs table)
     - covered

Behavioural study of the ncle block
-----------------------------------

Cases found with a scratch Icarus model of the block (UDP cells, delays from fixed seeds), and
CR11 by reading.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - CR9
     - One token at a time completes 8 of 8 handshakes under every delay tried. With sender and
       receiver independent, 10 to 13 of 16 tokens complete with 6 to 20 wrong values, then the
       pipeline deadlocks: ack_in fell with enable_1 and stage 1 took the next code.
     - high
     - The input acknowledge rises only once enable_1 has closed (a C-element of completion and
       the closed enable, or a stated and checked timing rule). The bench runs pipelined, with
       delays from fixed seeds.
     - the ncle pipelined bench: sender and receiver independent, at least 16 tokens (not
       built)
     - open: routing:ncle
   * - CR10
     - A slow control xnor2 (12 to 24 ns against unit gates) lets partial DATA and then NULL
       into the latches before the receiver acknowledges, giving 4 to 6 hold violations. One
       or2 drives twelve GATE pins.
     - high
     - The GATE drive is split or buffered, and the block flow checks the enable against the
       next wavefront.
     - the ncle pipelined bench (not built)
     - open: routing:ncle
   * - CR11
     - Completion taken on the voted outputs sees two of three copies written. A slow third copy
       is left stale when GATE falls, and the voter hides it until a strike on another copy.
     - medium
     - Completion is taken from all twelve latch copies.
     - the ncle pipelined bench, which compares the three copies at each settled phase (not
       built)
     - open: routing:ncle
   * - CR12
     - With D and GATE swapped on one sum copy, 8 of 8 handshakes pass with 0 errors at unit
       delay and three seeds. A check that the three copies agree finds 2 to 16 errors. The
       EN/A swap on a th23e is caught at reset (all X).
     - medium
     - The bench compares the copies at each settled phase and checks for X after RST. RST is
       released only after both completions read 0 (an RST of 2 to 8 gate delays left X).
     - the ncle pipelined bench catching fault dicelat_swap_d_gate (not built)
     - open: routing:ncle, fault:dicelat_swap_d_gate

The pull-down write measured
----------------------------

The case was found with scratch ngspice on a netlist of the landed extraction with the CR5 fix
applied.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - CR13
     - With the pull-down write at W 0.42 and three latches on D from the kit's inv_1, a 1 is
       stored only when D moves 0.4 to 0.6 ns (tt) and 0.8 to 1.2 ns (ss) before GATE falls. D
       to Q is 494 ps (tt) and 864 ps (ss), 1.40 and 1.56 times dlxtp_1. Single strikes flip
       nothing up to 200 fC, and the weakest pair is unchanged (x2 and x3 at D = 0).
     - medium
     - The latch repair sizes the write path by measured runs (inverters, stacks, store pfets,
       or pfet stacks on the other parity) and records width, D to Q, setup and the two-node
       charge.
     - The drawn cell (store strip's n-row at W 0.65, db inverter 0.65/1.0): D to Q 1.25 (tt)
       and 1.29 (ss) times dlxtp_1, setup of a rising D 332 ps (tt) and 581 ps (ss), 20 sites;
       the study benches/dicelat_sizing.py gives the trade of twelve sizings on the schematic,
       the pfet pull-up among them, with each one's weakest two-node charge (doc/runs.md, the
       latch repair)
     - covered

Schematic trials of th23e and dicec22
-------------------------------------

The case was found with scratch ngspice on schematics, with 1 fF stand-ins for the wiring.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - CR14
     - A th23e with th23's hold networks, EN gating only set and reset, leaves Zb driven by
       nothing while EN is low with X = 0 at DATA (or X = 1 at NULL). Coupling lifts Zb to
       1.92 V (tt), a 2 fC strike moves it for good and 10 fC flips X. The 648-step hysteresis
       bench passes this gate at tt and ss.
     - high
     - The hold networks are gated by EN' as well (26 devices). On the schematic this gate has
       0 errors in 648 steps at tt and ss, and a reset that ignores EN fails 214 of the 216
       steps closed on X = 1.
     - the switch-level drive check: tests/test_drivecheck.py fails
       tests/cases/drivecheck/th23e_floating.cdl naming Zb floating with EN = 0 at DATA and at
       NULL, and passes the 26-device th23e.cdl; hyst_th23e_1 (not built)
     - open: gemel:spec:gemel_th23e_1*, which holds the cell and the rows of hyst_th23e_1

Review at the drive set and the NCL-E and C-element plans
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - CR15
     - A cell drawn before its block fails sign-off's routed check (``routed:uses/CELL``: tmr4
       has no instance of it), and the locked rows ``gemel:*:CELL*`` do not match an item that
       begins with ``uses/``, so the run ends SIGNOFF FAIL.
     - high
     - The lock lists ``gemel:routed:uses/CELL`` for the six cells that first route in ncle;
       each stands in signoff/pending while every other check of the cell passes, and
       routecheck's probe of the cell placed alone counts its pin access meanwhile.
     - the rows gemel:routed:uses/gemel_maj3_2, _maj3_4, _th22_2 and _th23_2 in
       signoff/pending; routecheck's alone probe of each (doc/routing.md)
     - covered for the four drives; open until ncle: routing:ncle
   * - CR16
     - A switch-level drive check inside topology validation makes the cut-interlock fault
       unbuildable: every cut of one store device leaves a node floating, so the patched cell
       fails to build, which sign-off counts as a fault not caught.
     - high
     - The drive check is its own step over the committed CDL in ``make test``, never part of
       the GDS build.
     - ``make drivecheck`` reads the committed CDL and is no part of the GDS build; on the cut
       latch it reports x2 floating at D = 0 and D = 1 with GATE low, and
       tests/test_drivecheck.py builds that latch's GDS from a patched copy; the fault
       dicelat_cut_interlock builds and is caught by seu_dicelat_1 (doc/runs.md)
     - covered
   * - CR17
     - One strike on a shared A' (or B') inverter of dicec22 turns on both reset stacks and flips
       the store at 40 to 70 fC, while a bench that strikes only x0..x3 prints no flip.
     - high
     - Each reset stack has its own A' and B' inverter (26 devices); seu_dicec22_1 strikes every
       node that gates a write stack too.
     - seu_dicec22_1 (not built)
     - open: gemel:spec:gemel_dicec22_1*
   * - CR18
     - Sign-off re-simulates th23e's EN pulse width at the lightest load only, and setup and
       hold at one drawn point, so a pulse width understated at the largest load passes.
     - medium
     - ``make setupref`` tries setup, hold and EN's pulse width at the heaviest load index,
       either side of the stated time, at tt and ss.
     - setupref for th23e (not built)
     - open: gemel:spec:gemel_th23e_1*
   * - CR19
     - The dicec22 plan quoted another finding as CR7, so a review table built from it would
       record CR7 against nfet access from the pins (LR1, CR5).
     - low
     - CR7 is the write stacks on all four nodes that leave no valid state; that netlist is a
       test case of the drive check.
     - this table (CR7 above); tests/cases/drivecheck/dicec22_cr7.cdl in the drive check's
       tests
     - covered
