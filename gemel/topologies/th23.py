from gemel import strip, tech, topologies
from gemel.strip import Column, Gap

# TH23 with hysteresis on the inner node y (cells/th23.cdl), and an output inverter. Two strips,
# left to right, each column an n and a p device of one gate:
#
#     inverter:  X | y | VGND/VPWR
#     logic:     y/q | X | n3/y | A | VGND/p4 | B | n3/p5 | C | VGND/VPWR | A | n1/p1 | B | y/q
#                | C | n2/p2 | A | VGND/VPWR | B | n2/p2
#
# The X column holds the hysteresis devices MNF and MPF. The B gates are joined by a poly strap
# above the lowered p-row. A and C run on li1 lanes in the channel, and the lanes' track
# crossings are their pins' access points:
#     low lane    0.765 .. 0.935   n3 between its two gaps, and C (met1 track 0.85)
#     gate row    1.105 .. 1.275   gate contacts, and y from the inverter's gate to its met1
#     high lane   1.445 .. 1.615   X back to its column, and A (met1 track 1.53)
# y runs on met1 track 0.51 over its n contacts and rises to its p contact, and n2 takes the same
# track further right. q and p2 run on li1 above the p-row, so the VPWR contacts under them reach
# the rail on met1. Every met1 shape is an obstruction in the LEF.
#
# A drive is a parameter set: the first stage's W and the output inverter's fingers. Each
# further finger adds | y | X or | y | VGND/VPWR to the inverter, whose gates are then joined by
# a poly bridge with y's licon under the first VGND/VPWR contact, and moves the logic strip one
# site right, so that every lane keeps its tracks. The X contacts between fingers join the high
# lane. The first stage widens its n-row upwards and its p-row downwards, so that the contacts,
# the B strap and every lane stay where they are.
#
# Without MNF and MPF (a static majority gate) the X column is not drawn: its n-row is cut and
# its p-row is plain diffusion, which joins y and q.

FAMILY = "th23"
PORTS = ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X"]
DIRECTIONS = {"A": "INPUT", "B": "INPUT", "C": "INPUT", "X": "OUTPUT",
              "VGND": "INOUT", "VNB": "INOUT", "VPB": "INOUT", "VPWR": "INOUT"}
USES = {"A": "SIGNAL", "B": "SIGNAL", "C": "SIGNAL", "X": "SIGNAL",
        "VGND": "GROUND", "VNB": "GROUND", "VPB": "POWER", "VPWR": "POWER"}
STORAGE = ("y",)  # X follows y through the output inverter

SITES = 13                     # one output finger
L = strip.L
C = tech.rule("licon.1")
W = 0.42                       # first stage of drives 1 and 2, and the least W of either device
W_OUT_N, W_OUT_P = 0.65, 1.0   # one output finger
P_TOP = 2.125                  # logic p-row's top, low enough for the B strap above it
HYSTERESIS = ("MNF", "MPF")

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"


def parameters(w_n=W, w_p=W, fingers=1):
    return dict(w_n=w_n, w_p=w_p, w_out_n=W_OUT_N, w_out_p=W_OUT_P, fingers=fingers)


DRIVES = {1: parameters(), 2: parameters(w_p=0.615, fingers=2)}


def widest():
    """The widest first-stage devices the drawing takes: the n-row stops npc.4 below the
    gate-contact band, and the p-row licon.9 + psdm.5a above the gate licons.

    Sign-off's decks do not check npc.4 (they pass an n-row up to licon.14, 0.68 um), but the
    kit's sky130A.lydrc does with its FEOL rules on, so the n-row keeps to it."""
    n_top = min(NPC[0] - tech.rule("npc.4"), GATE_ROW[0] - tech.rule("licon.14"))
    p_bottom = max(NPC[1] + tech.rule("npc.4"), GATE_ROW[1] + tech.rule("licon.9+psdm.5a"))
    return round(n_top - strip.N_BOTTOM, 4), round(P_TOP - p_bottom, 4)


def resolve(drive):
    """The parameter set of a drive number, or a parameter set this layout can draw."""
    params = topologies.parameter_set(FAMILY, DRIVES, drive)
    topologies.check_parameters(FAMILY, params)
    if params.get("first_fingers", 1) != 1:
        raise ValueError(f"{FAMILY}: first_fingers {params['first_fingers']!r}; the first stage "
                         f"is drawn in one finger")
    widest_n, widest_p = widest()
    limits = {"w_n": widest_n, "w_p": widest_p, "w_out_n": W_OUT_N, "w_out_p": W_OUT_P}
    for name, most in limits.items():
        value = params[name]
        if value > most + 1e-9:
            raise ValueError(f"{FAMILY}: {name} {value} um is wider than the drawing takes "
                             f"({most} um)")
    if (params["w_out_n"], params["w_out_p"]) != (W_OUT_N, W_OUT_P):
        raise ValueError(f"{FAMILY}: w_out_n/w_out_p {params['w_out_n']}/{params['w_out_p']}; "
                         f"an output finger is drawn at W {W_OUT_N}/{W_OUT_P} only")
    return params


def devices(drive):
    params = resolve(drive)
    n, p = params["w_n"], params["w_p"]

    def dev(name, model, d, g, s, b, w):
        return dict(name=name, model=model, d=d, g=g, s=s, b=b, w=w, l=L)
    first = [
        dev("MNA1", NFET, "n1", "A", "VGND", "VNB", n),
        dev("MNB1", NFET, "y", "B", "n1", "VNB", n),
        dev("MNA2", NFET, "n2", "A", "VGND", "VNB", n),
        dev("MNB2", NFET, "n2", "B", "VGND", "VNB", n),
        dev("MNC", NFET, "y", "C", "n2", "VNB", n),
        dev("MNF", NFET, "y", "X", "n3", "VNB", n),
        dev("MNA3", NFET, "n3", "A", "VGND", "VNB", n),
        dev("MNB3", NFET, "n3", "B", "VGND", "VNB", n),
        dev("MNC3", NFET, "n3", "C", "VGND", "VNB", n),
        dev("MPA1", PFET, "p1", "A", "VPWR", "VPB", p),
        dev("MPB1", PFET, "q", "B", "p1", "VPB", p),
        dev("MPA2", PFET, "p2", "A", "VPWR", "VPB", p),
        dev("MPB2", PFET, "p2", "B", "VPWR", "VPB", p),
        dev("MPC", PFET, "q", "C", "p2", "VPB", p),
        dev("MPF", PFET, "y", "X", "q", "VPB", p),
        dev("MPC3", PFET, "p5", "C", "VPWR", "VPB", p),
        dev("MPB3", PFET, "p4", "B", "p5", "VPB", p),
        dev("MPA3", PFET, "y", "A", "p4", "VPB", p),
    ]
    # one n and one p device a finger: MNX and MPX, then MNX2 and MPX2 and so on
    output = []
    for finger in range(1, params["fingers"] + 1):
        suffix = str(finger) if finger > 1 else ""
        output += [dev("MNX" + suffix, NFET, "X", "y", "VGND", "VNB", params["w_out_n"]),
                   dev("MPX" + suffix, PFET, "X", "y", "VPWR", "VPB", params["w_out_p"])]
    return first + output


def hysteresis(drive):
    """True when the table holds MNF and MPF, False when it holds neither."""
    names = {device["name"] for device in devices(drive)}
    present = [name in names for name in HYSTERESIS]
    if any(present) != all(present):
        raise ValueError(f"{FAMILY}: MNF and MPF are drawn together or not at all")
    return all(present)


# HEIGHTS (um)
N_LICON = (0.335, 0.505)       # logic n contacts; li1 takes li.5 along, up to 0.585
M1_LOW = (0.41, 0.58)          # mcons on the n contacts, one m1.2 above the VGND rail
T1_LANE = (0.425, 0.565)
P_LICON = (1.865, 2.035)       # logic p contacts; li1 takes li.5 along, down to 1.785
LOW_LANE = (0.765, 0.935)
GATE_ROW = (1.105, 1.275)      # 15 nm above the kit's band, so that the npc is widened to match
HIGH_LANE = (1.445, 1.615)
TOP_LANE = (2.295, 2.465)      # q and p2, one li.3 below the li1 rail
INVERTER_ROW = (1.075, 1.245)  # licon.9 + psdm.5a below the 1.0 um p-row
STRIP1_RAIL_N = 0.38           # strip 1's VGND contact, licon.5c inside its row's end
STRIP1_RAIL_P = 2.0            # strip 1's VPWR contact, clear of the high lane
NPC = (0.975, 1.375)

# POSITIONS ALONG THE ROW (um)
INVERTER_LICON = 0.57          # one finger: left edge of the gate licon, li.3 clear of the X pin
Y_DROP = 0.95                  # one finger: y leaves the gate row for met1 here
B_PIN = (5.205, 5.835)         # B's li1 over tracks 5.29 and 5.75
LOGIC_X0 = 1.085               # strip 2's diffusion, difftap.3 from strip 1's

# Gap widths of the logic strip after each column, chosen so that neighbouring gate pads keep
# poly.2 and li.3 and that n3's and C's low-lane risers keep li.3.
LOGIC_GAPS = [0.35, 0.28, 0.405, 0.35, 0.27, 0.28, 0.35, 0.35]
# The last A and B gate licons sit 30 nm right of their columns, so that C's second pad can
# reach over the crossing at x 4.37.
PAD_SHIFT = {7: 0.03, 8: 0.03}
PAD_REACH = {6: 0.03}


def strips(params, with_x):
    fingers = params["fingers"]
    rail, output = Gap("VGND", "VPWR"), Gap("X", "X")
    inverter = strip.place([output, output if fingers % 2 == 0 else rail],
                           [Column("y", params["w_out_n"], params["w_out_p"], fingers,
                                   inner=rail)],
                           x0=tech.rule("difftap.3") / 2)
    strip.move_contact(inverter, 1, tech.LI_TRACK_X0 + tech.LI_TRACK_PITCH)
    w_n, w_p = params["w_n"], params["w_p"]
    low = dict(p_bottom=round(P_TOP - w_p, 4))
    nets = [("y", "q"), ("n3", "y"), ("VGND", "p4"), ("n3", "p5"), ("VGND", "VPWR"),
            ("n1", "p1"), ("y", "q"), ("n2", "p2"), ("VGND", "VPWR"), ("n2", "p2")]
    contacts = {2: ("n",), 3: ("n",), 5: ()}
    gaps = []
    for k, (n, p) in enumerate(nets):
        width = LOGIC_GAPS[k - 1] if 0 < k < len(nets) - 1 else None
        gaps.append(Gap(n if (k or with_x) else None, p,
                        contacts=contacts.get(k, strip.ROWS), width=width))
    columns = [Column("X", w_n if with_x else None, w_p, **low)]
    columns += [Column(g, w_n, w_p, **low) for g in "ABCABCAB"]
    logic = strip.place(gaps, columns, x0=LOGIC_X0 + shift(params))
    # n3's second contact against its left gate, li.3 from C's riser
    strip.move_contact(logic, 3, logic.gate_x[2] + L + tech.rule("licon.11") + C / 2)
    return inverter, logic


def shift(params):
    """The logic strip's move to the right, one site a further output finger."""
    return round(tech.SITE_W * (params["fingers"] - 1), 4)


def layout(drive):
    """Shapes beyond the template: {layer: [(net, box)]}, labels, sites, signal pins."""
    params = resolve(drive)
    with_x = hysteresis(drive)
    s = {k: [] for k in ("diff", "poly", "licon1", "npc", "li1", "mcon", "met1")}

    def add(layer, box, net=None):
        s[layer].append((net, tuple(round(v, 4) for v in box)))

    inverter, logic = strips(params, with_x)
    fingers, offset = params["fingers"], shift(params)
    h = C / 2
    li5 = tech.rule("li.5")
    enc, enc_a = tech.rule("licon.8"), tech.rule("licon.8a")
    m14, m15 = tech.rule("m1.4"), tech.rule("m1.5")
    endcap = tech.rule("poly.8")

    def mcon(net, x, y_lo, across=True):
        """An mcon and its met1 pad, m1.5 across (in x) or along (in y)."""
        add("mcon", (x - h, y_lo, x + h, y_lo + C), net)
        wide_x, wide_y = (m15, m14) if across else (m14, m15)
        add("met1", (x - h - wide_x, y_lo - wide_y, x + h + wide_x, y_lo + C + wide_y), net)

    # DIFFUSION
    for placement in (inverter, logic):
        for _, box in strip.diffusion(placement):
            add("diff", box)

    # GATES
    x_inv = inverter.gate_x[0]
    x_x, x_rail1 = inverter.contact_x[:2]
    gap_x = logic.contact_x
    centre = [logic.gate_centre(k) for k in range(len(logic.columns))]
    strap_lo = P_TOP + endcap + tech.rule("poly.2")
    strap = (strap_lo, strap_lo + L)
    b_columns = [k for k, column in enumerate(logic.columns) if column.gate == "B"]
    extend = {k: (strip.N_BOTTOM - endcap, strap[1]) for k in b_columns}
    for k, (net, box) in enumerate(strip.gates(logic, extend)):
        if k == 0 and not with_x:
            continue                     # no gate: the p diffusion joins y and q
        add("poly", box, net)
    add("poly", (logic.gate_x[b_columns[0]], strap[0], logic.gate_x[b_columns[-1]] + L, strap[1]),
        "B")
    for net, box in strip.gates(inverter):
        add("poly", box, net)
    if fingers == 1:
        i_licon = (INVERTER_LICON, INVERTER_ROW[0], INVERTER_LICON + C, INVERTER_ROW[1])
        add("poly", (x_inv, INVERTER_ROW[0] - enc_a, i_licon[2] + enc, INVERTER_ROW[1] + enc_a),
            "y")
        y_drop = Y_DROP
    else:
        # a poly bridge over the fingers, y's licon and mcon in the first rail contact's column
        i_licon = (x_rail1 - h, INVERTER_ROW[0], x_rail1 + h, INVERTER_ROW[1])
        add("poly", (x_inv, INVERTER_ROW[0] - enc_a, inverter.gate_x[-1] + L,
                     INVERTER_ROW[1] + enc_a), "y")
        y_drop = x_rail1
    add("licon1", i_licon, "y")

    # GATE CONTACTS
    # Every logic gate contact but B's first two, each with li1 along the row (li.5) so that the
    # lanes above and below keep li.3.
    pads = {}
    for k, column in enumerate(logic.columns):
        if (k == 0 and not with_x) or k in b_columns[:2]:
            continue
        x = centre[k] + PAD_SHIFT.get(k, 0.0)
        add("licon1", (x - h, GATE_ROW[0], x + h, GATE_ROW[1]), column.gate)
        add("poly", (x - h - enc, GATE_ROW[0] - enc_a, x + h + enc, GATE_ROW[1] + enc_a),
            column.gate)
        add("li1", (x - h - li5, GATE_ROW[0], x + h + li5 + PAD_REACH.get(k, 0.0), GATE_ROW[1]),
            column.gate)
        pads[k] = x
    add("npc", (min(pads.values()) - h - tech.rule("licon.15"), NPC[0],
                max(pads.values()) + h + tech.rule("licon.15"), NPC[1]))

    # DIFFUSION CONTACTS
    n_centre = [(N_LICON[0] + N_LICON[1]) / 2]
    p_centre = [(P_LICON[0] + P_LICON[1]) / 2]
    x_n = strip.contact_stack(inverter, 0, "n", anchor="low")
    x_p = strip.contact_stack(inverter, 0, "p", anchor="low")
    contacts = []
    for k in range(fingers + 1):
        if k % 2:
            contacts += [(inverter, k, "n", strip.contact_at(inverter, k, "n", [STRIP1_RAIL_N])),
                         (inverter, k, "p", strip.contact_at(inverter, k, "p", [STRIP1_RAIL_P]))]
        else:
            contacts += [(inverter, k, "n", strip.contact_stack(inverter, k, "n", anchor="low")),
                         (inverter, k, "p", strip.contact_stack(inverter, k, "p", anchor="low"))]
    for k, gap in enumerate(logic.gaps):
        for row, net, centres in (("n", gap.n, n_centre), ("p", gap.p, p_centre)):
            if net is not None and row in gap.contacts:
                contacts.append((logic, k, row, strip.contact_at(logic, k, row, centres)))
    for placement, k, row, centres in contacts:
        for net, box in strip.licons(placement, k, row, centres):
            add("licon1", box, net)

    def n_contact(k, net, top=None):
        add("li1", (gap_x[k] - h, N_LICON[0] - li5, gap_x[k] + h, top or N_LICON[1] + li5), net)

    def p_contact(k, net, top=None):
        add("li1", (gap_x[k] - h, P_LICON[0] - li5, gap_x[k] + h, top or P_LICON[1] + li5), net)

    # INVERTER: X on the first li1 track, its rail contacts, y from its gate
    add("li1", (x_x - 0.115, x_n[0] - h, x_x + 0.055, x_p[-1] + h), "X")
    for k, x in enumerate(inverter.contact_x):
        if k % 2:
            add("li1", (x - h, -0.085, x + h, STRIP1_RAIL_N + h + li5), "VGND")
            add("li1", (x - h, STRIP1_RAIL_P - h - li5, x + h, 2.805), "VPWR")
            continue
        if k:
            add("li1", (x - h, x_n[0] - h, x + h, x_p[-1] + h), "X")
        for cy in x_n + x_p:
            add("li1", (x - h - li5, cy - h, x + h + li5, cy + h), "X")
    add("li1", (i_licon[0] - li5, INVERTER_ROW[0], max(i_licon[2] + li5, y_drop + h),
                GATE_ROW[1]), "y")

    # RAILS OF THE LOGIC STRIP
    # VGND contacts reach the li1 rail; the VPWR contacts under the top lane reach the met1 rail.
    for k in (2, 4, 8):
        n_contact(k, "VGND")
        add("li1", (gap_x[k] - h, -0.085, gap_x[k] + h, N_LICON[1]), "VGND")
    for k in (4, 8):
        p_contact(k, "VPWR")
        mcon("VPWR", gap_x[k], P_LICON[0], across=False)
        add("met1", (gap_x[k] - h - m14, P_LICON[0], gap_x[k] + h + m14, 2.48), "VPWR")

    # Y: the gate row to met1, met1 along track 0.51 over its n contacts, up to its p contact
    mcon("y", y_drop, GATE_ROW[0])
    add("met1", (y_drop - h - m15, T1_LANE[0], y_drop + h + m15, GATE_ROW[1]), "y")
    y_end = gap_x[6]
    for k in ((0, 6) if with_x else (6,)):
        n_contact(k, "y")
        mcon("y", gap_x[k], M1_LOW[0])
    add("met1", (y_drop - h - m15, T1_LANE[0], y_end + h + m15, T1_LANE[1]), "y")
    p_contact(1, "y")
    mcon("y", gap_x[1], P_LICON[0], across=False)
    add("met1", (gap_x[1] - h - m14, T1_LANE[0], gap_x[1] + h + m14, P_LICON[1]), "y")

    # N2: met1 on track 0.51
    for k in (7, 9):
        n_contact(k, "n2")
        mcon("n2", gap_x[k], M1_LOW[0])
    add("met1", (gap_x[7] - h - m15, T1_LANE[0], gap_x[9] + h + m15, T1_LANE[1]), "n2")

    # N3: the low lane between its two contacts
    for k in (1, 3):
        n_contact(k, "n3", top=LOW_LANE[1])
    add("li1", (gap_x[1] - h, LOW_LANE[0], gap_x[3] + h, LOW_LANE[1]), "n3")

    # Q AND P2: the top lane
    for k, net in ((0, "q"), (6, "q"), (7, "p2"), (9, "p2")):
        p_contact(k, net, top=TOP_LANE[1])
    add("li1", (gap_x[0] - h, TOP_LANE[0], gap_x[6] + h, TOP_LANE[1]), "q")
    add("li1", (gap_x[7] - h, TOP_LANE[0], gap_x[9] + h, TOP_LANE[1]), "p2")

    # X BACK TO ITS COLUMN, over the inverter's other X contacts
    if with_x:
        add("li1", (x_x - 0.115, HIGH_LANE[0], centre[0] + h, HIGH_LANE[1]), "X")
        add("li1", (centre[0] - h, GATE_ROW[0], centre[0] + h, HIGH_LANE[1]), "X")
    elif fingers > 1:
        add("li1", (x_x - 0.115, HIGH_LANE[0], inverter.contact_x[-1] + h, HIGH_LANE[1]), "X")

    # A: the high lane from its first column to past its last
    a_columns = [k for k, column in enumerate(logic.columns) if column.gate == "A"]
    for k in a_columns:
        add("li1", (pads[k] - h, GATE_ROW[0], pads[k] + h, HIGH_LANE[1]), "A")
    a_end = tech.LI_TRACK_X0 + tech.LI_TRACK_PITCH * 10 + offset + h
    add("li1", (centre[a_columns[0]] - h, HIGH_LANE[0], a_end, HIGH_LANE[1]), "A")

    # C: the low lane between its columns
    c_columns = [k for k, column in enumerate(logic.columns) if column.gate == "C"]
    for k in c_columns:
        add("li1", (centre[k] - h, LOW_LANE[0], centre[k] + h, GATE_ROW[1]), "C")
    add("li1", (centre[c_columns[0]] - h, LOW_LANE[0], centre[c_columns[-1]] + h, LOW_LANE[1]),
        "C")

    # B: the last column's contact and li1 over two tracks
    add("li1", (B_PIN[0] + offset, GATE_ROW[0], B_PIN[1] + offset, HIGH_LANE[1]), "B")

    labels = [("li1.label", "X", (x_x - 0.03, 1.53)),
              ("li1.label", "A", (tech.LI_TRACK_X0 + tech.LI_TRACK_PITCH * 5 + offset, 1.53)),
              ("li1.label", "B", (tech.LI_TRACK_X0 + tech.LI_TRACK_PITCH * 11 + offset, 1.53)),
              ("li1.label", "C", (tech.LI_TRACK_X0 + tech.LI_TRACK_PITCH * 6 + offset, 0.85))]
    return dict(sites=SITES + fingers - 1, shapes=s, labels=labels, pins=("A", "B", "C", "X"))
