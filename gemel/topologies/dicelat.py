from gemel import strip, tech, template, topologies
from gemel.strip import Column, Gap

# D latch on a four-node dual-interlocked store (cells/dicelat.cdl). Three strips, left to right:
#
#     output:  Q | x1 | VGND/VPWR
#     store:   VGND | db | s0 | GATE | x0/x2 | x1 | VGND/VPWR | x2 | x1/x3 | GATE | s13 | GATE
#              | x3/x1 | x0 | VGND/VPWR | x3 | x2/x0 | GATE | s2 | db | VGND | dd | s13
#     input:   db | D | VGND/VPWR | db | dd
#
# In the store strip each column's n and p devices share a gate, so a contact gap holds one
# node in the n-row and the node of the same parity in the p-row; the two nodes of a parity
# cross between the strip's halves, and x1 also reaches the output strip. The write stacks sit
# in the n-row: x0 and x2 each on its own db device at the strip's ends (s0 and s2 carry no
# contact), x1 and x3 on one dd device through the middle gap s13. x3 is wired on li1 only; x1
# and x2 run on li1 from a contact to a gate one column away. The rest runs on met1 lanes
# (obstructions in the LEF), each lane over the met1 track named:
#     T1 0.51  s13, from the store's middle gap to its right end
#     T2 0.85  x0, from its n contact to its gate and on to its turn past the last GATE column;
#              dd, from the input strip to MW13's gate
#     T3 1.19  x1, from the output strip's gate to the store's second column
#     T4 1.53  x2, across the store
#     T5 1.87  x1 from the second column to its p contact right of the middle gap; x0 at its
#              turn
#     T6 2.21  db, from MW0's gate over the store to the dd inverter's gate
# The GATE columns carry no p device, so their poly rises to a strap above the lowered p-row.
# The data devices carry no p device either, and their gate contacts stand off the npc band
# where the columns beside them leave room.

FAMILY = "dicelat"
PORTS = ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]
DIRECTIONS = {"D": "INPUT", "GATE": "INPUT", "Q": "OUTPUT",
              "VGND": "INOUT", "VNB": "INOUT", "VPB": "INOUT", "VPWR": "INOUT"}
USES = {"D": "SIGNAL", "GATE": "SIGNAL", "Q": "SIGNAL",
        "VGND": "GROUND", "VNB": "GROUND", "VPB": "POWER", "VPWR": "POWER"}

SITES = 20
L = strip.L
C = tech.rule("licon.1")
W = 0.42                      # store pfets and the dd inverter; nfet_01v8's least W
W_N = 0.65                    # the store strip's n-row: store nfets and write stacks
W_IN_N, W_IN_P = 0.65, 1.0    # the db inverter, which drives the x0 and x2 stacks and the dd
                              # inverter over the cell's width
P_LOW = 1.705                 # store p-rows, low enough for the GATE strap above them; the input
                              # strip's p-row shares their contact height
W_OUT_N, W_OUT_P = 0.65, 1.0  # output stage

WRITE_SOURCES = ("s0", "s13", "s2", "s13")
STORAGE = ("x0", "x1", "x2", "x3")

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"


def parameters():
    return dict(w_n=W_N, w_p=W, w_out_n=W_OUT_N, w_out_p=W_OUT_P, fingers=1)


DRIVES = {1: parameters()}


def resolve(drive):
    """The parameter set of a drive number, or a parameter set this layout can draw."""
    # Another output W moves the output gate row's rules (licon.14, licon.9 + psdm.5a) and the
    # Q pin's li1 top; neither is drawn for it.
    return topologies.fixed_parameters(FAMILY, DRIVES, drive, (W_N, W), (W_OUT_N, W_OUT_P),
                                       what="the store and its write stacks are")


def devices(drive):
    params = resolve(drive)

    def dev(name, model, d, g, s, b, w):
        return dict(name=name, model=model, d=d, g=g, s=s, b=b, w=w, l=L)
    store = []
    for i in range(4):
        store.append(dev(f"MN{i}", NFET, f"x{i}", f"x{(i + 1) % 4}", "VGND", "VNB", W_N))
    for i in range(4):
        store.append(dev(f"MP{i}", PFET, f"x{i}", f"x{(i - 1) % 4}", "VPWR", "VPB", W))
    # GATE at the storage node, the data device at VGND; x1 and x3 share theirs
    write = [dev(f"MA{i}", NFET, f"x{i}", "GATE", WRITE_SOURCES[i], "VNB", W_N)
             for i in range(4)]
    write += [
        dev("MW0", NFET, "s0", "db", "VGND", "VNB", W_N),
        dev("MW2", NFET, "s2", "db", "VGND", "VNB", W_N),
        dev("MW13", NFET, "s13", "dd", "VGND", "VNB", W_N),
    ]
    return store + write + [
        dev("MNDB", NFET, "db", "D", "VGND", "VNB", W_IN_N),
        dev("MPDB", PFET, "db", "D", "VPWR", "VPB", W_IN_P),
        dev("MNDD", NFET, "dd", "db", "VGND", "VNB", W),
        dev("MPDD", PFET, "dd", "db", "VPWR", "VPB", W),
        dev("MNQ", NFET, "Q", "x1", "VGND", "VNB", params["w_out_n"]),
        dev("MPQ", PFET, "Q", "x1", "VPWR", "VPB", params["w_out_p"]),
    ]


# PIN TRACKS (x, um)
TRACK_Q, TRACK_GATE, TRACK_D = 0.23, 2.07, 8.05
LABEL_Y = 1.53

# HEIGHTS (um)
N_CONTACT = (0.41, 0.58)      # y of the n licons; T1 mcons sit on them
P_CONTACT = (1.83, 2.0)       # y of the lowered p-rows' licons; T5 mcons sit on them
INPUT_P_CONTACT = (2.125, 2.295)   # the input strip's p-row is at the template's height
GATE_ROW = (1.09, 1.26)       # gate licons, in the template's npc band
OUTPUT_GATE_ROW = (1.075, 1.245)   # 15 nm lower: licon.9 + psdm.5a to the 1.0 um p-row
HIGH_GATE_ROW = (1.62, 1.79)  # MW2's gate licon, outside the npc band, poly.2 above MW13's pad
TOP_GATE_ROW = (2.14, 2.31)   # MW0's gate licon under its T6 mcon
LANE_LOW = (0.75, 0.92)       # li1 below the gate row
LANE_HIGH = (1.43, 1.60)      # li1 above it; T4 mcons sit on it
T1_LANE = (0.425, 0.565)      # met1 lanes, 0.14 wide between pads
T2_LANE = (0.775, 0.915)
T3_LANE = (1.12, 1.26)
T4_LANE = (1.445, 1.585)
T5_LANE = (1.845, 1.985)
T6_LANE = (2.175, 2.315)
T2_MCON_Y = 0.765             # lower edge of an mcon centred on T2
T6_MCON_Y = 2.14              # lower edge of db's mcons on T6
X0_MCON_Y = 0.44              # x0's mcon at the first x0 gap, 30 nm above the licon, so that
                              # its pad keeps m1.2 from the VGND rail
GATE_PIN_Y = (0.425, 1.955)   # from T1's mcon to T5's
D_PIN_Y = (0.425, 1.955)
Q_PIN_TOP = 2.30              # T6's mcon
HALF_M1 = tech.rule("m1.1") / 2

# GATE COLUMNS AND CONTACTS OF THE STORE (left edges of gates, centres of contacts; um)
# The first and last columns and the contact between them are the landed store's; MW0 stands on
# its left and MW2 and MW13 on its right.
STORE_GATES = [TRACK_GATE - L / 2, 2.62, 3.25, 3.865, 4.395, 4.885, 5.415, 6.03]
STORE_CONTACTS = [2.48, 3.01, 3.665, 4.205, 4.745, 5.225, 5.83]
X_TURN = 6.32                 # x0's met1 from T2 up to T5, over the uncontacted s2 gap
OUTPUT_GATE = 0.525
MW0_SPACE = 0.27              # poly.2 from the pad of the GATE column's contact
MW0_CONTACT_X = 1.65          # off its column's centre, poly.2 from the GATE column's poly
MW2_CONTACT_X = 6.525         # the same on the right
INPUT_DB, INPUT_RAIL, INPUT_DD = 7.63, 8.39, 8.94
DD_GATE, DB_CONTACT_X = 8.53, 8.60    # the dd inverter's gate and its licon, li.3 from dd
MW13_MCON_X = 6.745           # west of MW13's licon, m1.2 from the s13 mcon on T1


def strips(params):
    output = strip.place([Gap("Q", "Q"), Gap("VGND", "VPWR")],
                         [Column("x1", params["w_out_n"], params["w_out_p"])],
                         x0=tech.rule("difftap.3") / 2, at={0: OUTPUT_GATE})
    lowered = dict(p_bottom=P_LOW)
    inner = dict(contacts=())
    mw0 = STORE_GATES[0] - MW0_SPACE - L
    store = strip.place(
        [Gap("VGND", None), Gap("s0", None, **inner), Gap("x0", "x2"), Gap("VGND", "VPWR"),
         Gap("x1", "x3"), Gap("s13", None), Gap("x3", "x1"), Gap("VGND", "VPWR"),
         Gap("x2", "x0"), Gap("s2", None, **inner), Gap("VGND", None), Gap("s13", None)],
        [Column("db", W_N, None), Column("GATE", W_N, None), Column("x1", W_N, W, **lowered),
         Column("x2", W_N, W, **lowered), Column("GATE", W_N, None), Column("GATE", W_N, None),
         Column("x0", W_N, W, **lowered), Column("x3", W_N, W, **lowered),
         Column("GATE", W_N, None), Column("db", W_N, None), Column("dd", W_N, None)],
        x0=mw0 - tech.rule("licon.11") - C - tech.rule("licon.5"),
        at=dict(enumerate([mw0] + STORE_GATES)))
    for k, x in enumerate(STORE_CONTACTS, 2):
        strip.move_contact(store, k, x)
    inputs = strip.place([Gap("db", "db"), Gap("VGND", "VPWR"), Gap("dd", "dd")],
                         [Column("D", W_IN_N, W_IN_P), Column("db", W, W)],
                         x0=INPUT_DB - C / 2 - tech.rule("licon.5"),
                         at={0: TRACK_D - L / 2, 1: DD_GATE})
    strip.move_contact(inputs, 1, INPUT_RAIL)
    strip.move_contact(inputs, 2, INPUT_DD)
    return output, store, inputs


def layout(drive):
    """Shapes beyond the template: {layer: [(net, box)]}, labels, sites, signal pins."""
    params = resolve(drive)
    s = {k: [] for k in ("diff", "poly", "licon1", "npc", "li1", "mcon", "met1")}

    def add(layer, box, net=None):
        s[layer].append((net, tuple(round(v, 4) for v in box)))

    output, store, inputs = strips(params)
    h = C / 2
    li5 = tech.rule("li.5")
    enc, enc_a = tech.rule("licon.8"), tech.rule("licon.8a")
    m14, m15 = tech.rule("m1.4"), tech.rule("m1.5")

    def square(x, y_lo):
        return (x - h, y_lo, x + h, y_lo + C)

    def gate_contact(net, x, row=GATE_ROW):
        """A poly licon centred at x with its poly pad; li1 is the caller's."""
        add("licon1", (x - h, row[0], x + h, row[1]), net)
        add("poly", (x - h - enc, row[0] - enc_a, x + h + enc, row[1] + enc_a), net)

    def mcon(net, x, y_lo, across=True):
        """An mcon and its met1 pad, m1.5 across (in x) or along (in y)."""
        add("mcon", square(x, y_lo), net)
        wide_x, wide_y = (m15, m14) if across else (m14, m15)
        add("met1", (x - h - wide_x, y_lo - wide_y, x + h + wide_x, y_lo + C + wide_y), net)

    # DIFFUSION
    for placement in (output, store, inputs):
        for _, box in strip.diffusion(placement):
            add("diff", box)

    def npc_around(x, row):
        """licon.15 around a gate licon off the template's band, merged with the band where
        npc.2 would part them."""
        npc = tech.rule("licon.15")
        bottom = row[0] - npc
        if 0 < bottom - template.NPC_Y[1] < tech.rule("npc.2"):
            bottom = template.NPC_Y[1]
        add("npc", (x - h - npc, bottom, x + h + npc, row[1] + npc))

    # GATES
    # GATE columns rise to the strap; the store and input columns stop one poly.8 above the
    # lowered p-row, poly.2 below the strap. The data devices' columns rise to their contacts.
    y_bottom = strip.N_BOTTOM - tech.rule("poly.8")
    strap_bottom = P_LOW + W + tech.rule("poly.8") + tech.rule("poly.2")
    strap = (strap_bottom, strap_bottom + L)
    gate_x = store.gate_x
    extend = {k: (y_bottom, strap[1]) for k, column in enumerate(store.columns)
              if column.gate == "GATE"}
    last = len(store.columns) - 1
    extend[0] = (y_bottom, TOP_GATE_ROW[1] + enc_a)
    extend[last - 1] = (y_bottom, HIGH_GATE_ROW[1] + enc_a)
    extend[last] = (y_bottom, GATE_ROW[1] + enc_a)
    for placement, extension in ((output, None), (store, extend), (inputs, None)):
        for net, box in strip.gates(placement, extension):
            add("poly", box, net)
    add("poly", (gate_x[1], strap[0], gate_x[last - 2] + L, strap[1]), "GATE")

    # the landed store's gaps and gates by their old numbers
    gap_x = store.contact_x[1:last]
    gate_centre = [store.gate_centre(k) for k in range(1, last - 1)]
    x_left_rail, x_right_rail, x_s13 = store.contact_x[0], store.contact_x[-2], store.contact_x[-1]
    x_mw13 = store.gate_centre(last)
    x_q, x_out_rail = output.contact_x
    x_db, x_in_rail, x_dd = inputs.contact_x
    x_output_gate, x_input_gate = output.gate_centre(0), inputs.gate_centre(0)

    # GATE CONTACTS
    gate_contact("x1", x_output_gate, OUTPUT_GATE_ROW)
    gate_contact("GATE", gate_centre[0])
    gate_contact("x1", gate_centre[1])
    gate_contact("x2", gate_centre[2])
    gate_contact("x0", gate_centre[5])
    gate_contact("x3", gate_centre[6])
    gate_contact("D", x_input_gate, OUTPUT_GATE_ROW)
    gate_contact("dd", x_mw13)
    gate_contact("db", DB_CONTACT_X)
    for x, row in ((MW0_CONTACT_X, TOP_GATE_ROW), (MW2_CONTACT_X, HIGH_GATE_ROW)):
        gate_contact("db", x, row)
        npc_around(x, row)

    # DIFFUSION CONTACTS
    n_heights = [(N_CONTACT[0] + N_CONTACT[1]) / 2]
    p_heights = [(P_CONTACT[0] + P_CONTACT[1]) / 2]
    input_p_heights = [(INPUT_P_CONTACT[0] + INPUT_P_CONTACT[1]) / 2]
    output_p_heights = strip.contact_stack(output, 0, "p", count=2, anchor="low")
    contacts = [(output, 0, "n", n_heights), (output, 0, "p", output_p_heights),
                (output, 1, "n", n_heights), (output, 1, "p", [output_p_heights[-1]])]
    for k, gap in enumerate(store.gaps):
        if "n" in gap.contacts:
            contacts.append((store, k, "n", n_heights))
        if gap.p is not None:
            contacts.append((store, k, "p", p_heights))
    for k in range(3):
        contacts += [(inputs, k, "n", n_heights), (inputs, k, "p", input_p_heights)]
    for placement, k, row, centres in contacts:
        strip.contact_at(placement, k, row, centres)     # refuses a licon outside its row
        for net, box in strip.licons(placement, k, row, centres):
            add("licon1", box, net)

    n_lo, n_hi = N_CONTACT
    p_lo, p_hi = P_CONTACT

    # RAILS
    # The store's n rail contacts take li.5 across, with the low lane just above them; its first
    # p rail contact takes it across, with the high lane just below it.
    for x, across in ((x_out_rail, False), (x_left_rail, True), (gap_x[2], True), (gap_x[6], True),
                      (x_right_rail, True), (x_in_rail, False)):
        top = n_hi if across else n_hi + li5
        add("li1", (x - h, -0.085, x + h, top), "VGND")
        if across:
            add("li1", (x - h - li5, n_lo, x + h + li5, n_hi), "VGND")
    add("li1", (x_out_rail - h, output_p_heights[-1] - h - li5, x_out_rail + h, 2.805), "VPWR")
    for x, across in ((gap_x[2], True), (gap_x[6], False)):
        add("li1", (x - h, p_lo if across else p_lo - li5, x + h, 2.805), "VPWR")
        if across:
            add("li1", (x - h - li5, p_lo, x + h + li5, p_hi), "VPWR")
    add("li1", (x_in_rail - h, INPUT_P_CONTACT[0] - li5, x_in_rail + h, 2.805), "VPWR")

    # Q: the pin joins the output contacts on the first li1 track
    add("li1", (TRACK_Q - h, n_lo - li5, x_q + h, Q_PIN_TOP), "Q")
    add("li1", (x_output_gate - h, OUTPUT_GATE_ROW[0] - enc_a,
                x_output_gate + h, OUTPUT_GATE_ROW[1] + enc_a), "x1")

    # GATE: the pin on its track, over the first GATE column's contact
    add("li1", (TRACK_GATE - h, GATE_PIN_Y[0], TRACK_GATE + h, GATE_PIN_Y[1]), "GATE")

    # D: the pin on its track, over the input gate's contact
    add("li1", (TRACK_D - h, D_PIN_Y[0], TRACK_D + h, D_PIN_Y[1]), "D")

    # DB: the input strip's drains; T6 from MW0's gate to the dd inverter's, the high lane to MW2's
    add("li1", (x_db - h, n_lo - li5, x_db + h, INPUT_P_CONTACT[1] + li5), "db")
    mcon("db", x_db, T6_MCON_Y)
    add("li1", (MW0_CONTACT_X - h, TOP_GATE_ROW[0] - li5, MW0_CONTACT_X + h,
                TOP_GATE_ROW[1] + li5), "db")
    mcon("db", MW0_CONTACT_X, T6_MCON_Y)
    add("li1", (MW2_CONTACT_X - h - li5, HIGH_GATE_ROW[0], x_db + h, HIGH_GATE_ROW[1]), "db")
    add("li1", (DB_CONTACT_X - h, GATE_ROW[0] - li5, DB_CONTACT_X + h, GATE_ROW[1] + li5), "db")
    # the mcon at the top of the li1 pad, m1.2 above the dd mcon on T2
    db_mcon_y = GATE_ROW[1] + li5 - C
    mcon("db", DB_CONTACT_X, db_mcon_y)
    add("met1", (DB_CONTACT_X - HALF_M1, db_mcon_y, DB_CONTACT_X + HALF_M1, T6_LANE[1]), "db")
    add("met1", (MW0_CONTACT_X - h - m15, T6_LANE[0], DB_CONTACT_X + HALF_M1, T6_LANE[1]), "db")

    # DD: the input strip's drains, T2 to MW13's gate, whose mcon stands west of its licon to
    # keep m1.2 from the s13 mcon on T1
    add("li1", (x_dd - h, n_lo - li5, x_dd + h, INPUT_P_CONTACT[1] + li5), "dd")
    mcon("dd", x_dd, T2_MCON_Y)
    add("li1", (MW13_MCON_X - h, T2_MCON_Y, MW13_MCON_X + h, GATE_ROW[1]), "dd")
    add("li1", (x_mw13 - h - li5, GATE_ROW[0], x_mw13 + h + li5, GATE_ROW[1]), "dd")
    mcon("dd", MW13_MCON_X, T2_MCON_Y)
    add("met1", (MW13_MCON_X - h - m15, T2_LANE[0], x_dd + h + m15, T2_LANE[1]), "dd")

    # S13: the store's middle gap, T1 to the end of the store strip
    add("li1", (gap_x[4] - h - li5, n_lo, gap_x[4] + h + li5, n_hi), "s13")
    add("li1", (x_s13 - h, n_lo - li5, x_s13 + h, n_hi + li5), "s13")
    for x in (gap_x[4], x_s13):
        mcon("s13", x, n_lo)
    add("met1", (gap_x[4] - h - m15, T1_LANE[0], x_s13 + h + m15, T1_LANE[1]), "s13")

    # X0: n contact in gap 1 up to T2, gate 5 from T2, p contact in gap 7 from T5
    # The first mcon is enclosed along, to keep m1.2 from the GATE pin's T1 and T2 crossings.
    add("li1", (gap_x[1] - h, n_lo - li5, gap_x[1] + h, n_hi + li5), "x0")
    mcon("x0", gap_x[1], X0_MCON_Y, across=False)
    add("met1", (gap_x[1] - h - m14, X0_MCON_Y - m15, gap_x[1] + h + m14, T2_LANE[1]), "x0")
    add("li1", (gate_centre[5] - h - li5, GATE_ROW[0], gate_centre[5] + h + li5, GATE_ROW[1]), "x0")
    mcon("x0", gate_centre[5], GATE_ROW[0])
    add("met1", (gate_centre[5] - HALF_M1, T2_LANE[0], gate_centre[5] + HALF_M1, GATE_ROW[1]), "x0")
    add("li1", (gap_x[7] - h - li5, p_lo, gap_x[7] + h + li5, p_hi), "x0")
    mcon("x0", gap_x[7], p_lo)
    x_turn = X_TURN
    add("met1", (gap_x[1] - h - m14, T2_LANE[0], x_turn + HALF_M1, T2_LANE[1]), "x0")
    add("met1", (x_turn - HALF_M1, T2_LANE[0], x_turn + HALF_M1, T5_LANE[1]), "x0")
    add("met1", (gap_x[7] - h - m15, T5_LANE[0], x_turn + HALF_M1, T5_LANE[1]), "x0")

    # X1: n contact in gap 3 along the low lane to its gate 1; T3 from the output gate to gate 1,
    # up to T5 and along it to the p contact in gap 5
    # The rise to gate 1 stands right of the gate, li.3 from x0's n contact in gap 1.
    x1_rise = gap_x[1] + h + tech.rule("li.3") + 0.005
    add("li1", (gap_x[3] - h, n_lo - li5, gap_x[3] + h, LANE_LOW[1]), "x1")
    add("li1", (x1_rise, LANE_LOW[0], gap_x[3] + h, LANE_LOW[1]), "x1")
    add("li1", (x1_rise, LANE_LOW[0], x1_rise + C, GATE_ROW[1]), "x1")
    add("li1", (gate_centre[1] - h - li5, GATE_ROW[0], gate_centre[1] + h + li5, GATE_ROW[1]), "x1")
    mcon("x1", x_output_gate, OUTPUT_GATE_ROW[0])
    mcon("x1", gate_centre[1], GATE_ROW[0])
    add("met1", (x_output_gate - h - m15, T3_LANE[0], gate_centre[1] + h + m15, T3_LANE[1]), "x1")
    add("met1", (gate_centre[1] - HALF_M1, GATE_ROW[0], gate_centre[1] + HALF_M1, T5_LANE[1]), "x1")
    add("met1", (gate_centre[1] - HALF_M1, T5_LANE[0], gap_x[5] + h + m15, T5_LANE[1]), "x1")
    add("li1", (gap_x[5] - h, p_lo - li5, gap_x[5] + h, p_hi + li5), "x1")
    mcon("x1", gap_x[5], p_lo)

    # X2: p contact in gap 1 down to the high lane and on to its gate 2; T4 to the n contact in
    # gap 7
    add("li1", (gap_x[1] - h, LANE_HIGH[0], gap_x[1] + h, p_hi + li5), "x2")
    add("li1", (gap_x[1] - h, LANE_HIGH[0], gate_centre[2] + h, LANE_HIGH[1]), "x2")
    add("li1", (gate_centre[2] - h, GATE_ROW[0], gate_centre[2] + h, LANE_HIGH[1]), "x2")
    add("li1", (gate_centre[2] - h - li5, GATE_ROW[0], gate_centre[2] + h + li5, GATE_ROW[1]), "x2")
    mcon("x2", gate_centre[2], LANE_HIGH[0])
    add("li1", (gap_x[7] - h, n_lo - li5, gap_x[7] + h, LANE_HIGH[1]), "x2")
    mcon("x2", gap_x[7], LANE_HIGH[0])
    add("met1", (gate_centre[2] - h - m15, T4_LANE[0], gap_x[7] + h + m15, T4_LANE[1]), "x2")

    # X3 on li1 only: p contact in gap 3 down to the high lane, down in gap 4 to the low lane,
    # the n contact in gap 5 and up to its gate 6
    add("li1", (gap_x[3] - h, LANE_HIGH[0], gap_x[3] + h, p_hi + li5), "x3")
    add("li1", (gap_x[3] - h, LANE_HIGH[0], gap_x[4] + h, LANE_HIGH[1]), "x3")
    add("li1", (gap_x[4] - h, LANE_LOW[0], gap_x[4] + h, LANE_HIGH[1]), "x3")
    add("li1", (gap_x[4] - h, LANE_LOW[0], gate_centre[6] + h, LANE_LOW[1]), "x3")
    add("li1", (gap_x[5] - h, n_lo - li5, gap_x[5] + h, LANE_LOW[1]), "x3")
    add("li1", (gate_centre[6] - h, LANE_LOW[0], gate_centre[6] + h, GATE_ROW[1] + enc_a), "x3")

    pins = ["D", "GATE", "Q"]
    labels = [("li1.label", pin, (x, LABEL_Y))
              for pin, x in (("Q", TRACK_Q), ("GATE", TRACK_GATE), ("D", TRACK_D))]
    return dict(sites=SITES, shapes=s, labels=labels, pins=tuple(pins))
