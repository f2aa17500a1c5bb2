from gemel import strip, tech, topologies
from gemel.strip import Column, Gap

# The mirror stage y = !(A.B + T.(A+B)) and an output inverter, T the third input: C in maj3,
# X itself in th22. Two strips, left to right, with shared poly columns over both rows:
#
#     strip 1:  X | inverter | VGND/VPWR | B | n2/p2
#     strip 2:  y | T | n2/p2 | A | VGND/VPWR | A | n1/p1 | B | y
#
# The A gates of strip 2 are joined by a poly bridge in the gate-contact row, the B gates of
# both strips by a poly strap above the p-row. n2 and p2 run in li1 lanes above the n-row and
# above the p-row; y runs in the gate-contact row from strip 2's first contact to the
# inverter's gate, and reaches strip 2's last contact through a met1 jumper (an obstruction in
# the LEF), because the n2 lane closes the li1 way.

SITES = 9
L = strip.L
W_N, W_P = 0.42, 0.42          # first stage: narrow, so contacts leave tracks free
P_LOW = 1.705                  # first-stage p-row, low enough for the B strap above it


def parameters(w_out_n=0.65, w_out_p=1.0, fingers=1):
    return dict(w_n=W_N, w_p=W_P, w_out_n=w_out_n, w_out_p=w_out_p, fingers=fingers)


def resolve(family, drives, drive):
    """The parameter set of a drive number, or a parameter set this layout can draw."""
    params = topologies.parameter_set(family, drives, drive)
    if (params["w_n"], params["w_p"]) != (W_N, W_P):
        raise ValueError(f"{family}: the first stage is drawn at W {W_N}/{W_P} only, the pins' "
                         f"tracks depend on it")
    if params["fingers"] != 1:
        raise ValueError(f"{family}: an output stage of {params['fingers']} fingers is not drawn")
    if params["w_out_n"] < W_N or params["w_out_p"] < W_P:
        raise ValueError(f"{family}: an output stage narrower than the first stage")
    # one finger reaches from the row's edge to licon.14 (n) or licon.9 + psdm.5a (p) short of
    # the inverter's gate licon
    widest_n = round(INVERTER_ROW[0] - tech.rule("licon.14") - strip.N_BOTTOM, 4)
    widest_p = round(strip.P_TOP - INVERTER_ROW[1] - tech.rule("licon.9+psdm.5a"), 4)
    if params["w_out_n"] > widest_n or params["w_out_p"] > widest_p:
        raise ValueError(f"{family}: one output finger is at most {widest_n}/{widest_p} um")
    return params

# LI1 TRACKS UNDER THE PINS
TRACK_T, TRACK_A, TRACK_B = 2.07, 2.99, 3.45

# heights (um)
GATE_ROW = (1.09, 1.26)        # gate licons; template.NPC_Y keeps licon.15 round them
INVERTER_ROW = (1.075, 1.245)  # the inverter's, 15 nm lower: licon.9 + psdm.5a to its p-row
N_LANE = (0.75, 0.92)          # n2
P_LANE = (2.295, 2.465)        # p2
Y_RAIL_N, Y_SIGNAL_N, Y_P, Y_P_Y = 0.36, 0.42, 1.95, 1.87
JUMPER_Y = (0.41, 0.58)        # mcons of the y jumper, on track 0.51
FEEDBACK_LANE = (1.495, 1.665)  # X back to the third column, one li.3 above the gate row's pads
Y_P_FEEDBACK = 1.92            # strip 2's first y p-contact, one li.3 above the feedback lane
Y_P_RAIL_FEEDBACK = 2.0        # strip 1's VPWR contact, whose li1 starts one li.3 above it

C = tech.rule("licon.1")


NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"


def devices(third, names, params):
    """The mirror stage with its third input on net `third` (devices named `names`), then the
    output inverter, as the family's CDL lists them."""
    w_n, w_p = params["w_n"], params["w_p"]

    def dev(name, model, d, g, s, b, w):
        return dict(name=name, model=model, d=d, g=g, s=s, b=b, w=w, l=L)
    return [
        dev("MNA1", NFET, "n1", "A", "VGND", "VNB", w_n),
        dev("MNB1", NFET, "y", "B", "n1", "VNB", w_n),
        dev("MNA2", NFET, "n2", "A", "VGND", "VNB", w_n),
        dev("MNB2", NFET, "n2", "B", "VGND", "VNB", w_n),
        dev(names[0], NFET, "y", third, "n2", "VNB", w_n),
        dev("MPA1", PFET, "p1", "A", "VPWR", "VPB", w_p),
        dev("MPB1", PFET, "y", "B", "p1", "VPB", w_p),
        dev("MPA2", PFET, "p2", "A", "VPWR", "VPB", w_p),
        dev("MPB2", PFET, "p2", "B", "VPWR", "VPB", w_p),
        dev(names[1], PFET, "y", third, "p2", "VPB", w_p),
        dev("MNX", NFET, "X", "y", "VGND", "VNB", params["w_out_n"]),
        dev("MPX", PFET, "X", "y", "VPWR", "VPB", params["w_out_p"]),
    ]


def strips(params):
    """The two placements: x of every gate and contact from the rules and the pin tracks."""
    first = strip.place(
        [Gap("X", "X"), Gap("VGND", "VPWR"), Gap("n2", "p2")],
        [Column("y", params["w_out_n"], params["w_out_p"]), Column("B", W_N, W_P, p_bottom=P_LOW)],
        x0=tech.rule("difftap.3") / 2)
    # VGND/VPWR on the second li1 track, so that its rail contacts keep clear of X's pads
    strip.move_contact(first, 1, tech.LI_TRACK_X0 + tech.LI_TRACK_PITCH)
    x0 = first.right + tech.rule("difftap.3")
    # n2/p2 one li.3 from the T pin's li1, and the first A gate one licon.11 beyond
    x_n2 = TRACK_T + 0.085 + tech.rule("li.3") + C / 2
    second = strip.place(
        [Gap("y", "y"), Gap("n2", "p2"), Gap("VGND", "VPWR"), Gap("n1", "p1", contacts=()),
         Gap("y", "y")],
        [Column("T", W_N, W_P, p_bottom=P_LOW), Column("A", W_N, W_P, p_bottom=P_LOW),
         Column("A", W_N, W_P, p_bottom=P_LOW), Column("B", W_N, W_P, p_bottom=P_LOW)],
        x0=x0, at={0: TRACK_T - L / 2 + 0.035, 1: x_n2 + C / 2 + tech.rule("licon.11"),
                   3: TRACK_B - L / 2 + 0.025})
    strip.move_contact(second, 1, x_n2)
    # strip 2's last y contact one li.3 beyond the B pin's li1
    strip.move_contact(second, 4, TRACK_B + 0.11 + tech.rule("li.3") + C / 2)
    return first, second


def _box(cx, cy, size=C):
    h = size / 2
    return (round(cx - h, 4), round(cy - h, 4), round(cx + h, 4), round(cy + h, 4))


def layout(third, params, feedback=False):
    """Shapes beyond the template: {layer: [(net, box)]}, labels, sites, signal pins.

    third names the third input's net (C or X); with feedback the third input is the cell's
    own output X, reached by an li1 lane above the gate-contact row.
    """
    s = {k: [] for k in ("diff", "poly", "licon1", "li1", "mcon", "met1")}

    def add(layer, box, net=None):
        s[layer].append((net, tuple(round(v, 4) for v in box)))

    first, second = strips(params)
    h = C / 2
    li5 = tech.rule("li.5")
    enc = tech.rule("licon.8")
    endcap = tech.rule("poly.8")

    # DIFFUSION
    for placement in (first, second):
        for _, box in strip.diffusion(placement):
            add("diff", box)

    # GATES
    x_inv, x_b1 = first.gate_x
    x_t, x_a1, x_a2, x_b2 = second.gate_x
    x_x, x_rail1, x_n2a = first.contact_x
    x_y1, x_n2b, x_rail2, _, x_y2 = second.contact_x
    y_bot = strip.N_BOTTOM - endcap
    y_top1 = P_LOW + W_P + endcap
    strap_lo = y_top1 + tech.rule("poly.2")
    strap_y = (strap_lo, strap_lo + L)
    gpad_y = (GATE_ROW[0] - tech.rule("licon.8a"), GATE_ROW[1] + tech.rule("licon.8a"))

    # The inverter's gate contact is jogged right, clear of the X pin's li1.
    i_licon = (x_inv + 0.085, INVERTER_ROW[0], x_inv + 0.085 + C, INVERTER_ROW[1])
    ipad_y = (INVERTER_ROW[0] - tech.rule("licon.8a"), INVERTER_ROW[1] + tech.rule("licon.8a"))
    for net, box in strip.gates(first)[:1]:
        add("poly", box, net)
    add("poly", (x_inv, ipad_y[0], i_licon[2] + enc, ipad_y[1]), "y")
    # Strip 1's B gate jogs right between the rows to keep poly.2 from the inverter's pad; its
    # straight parts stop 0.125 short of the pad's height, so the corners keep poly.2 too.
    jog_x = i_licon[2] + enc + tech.rule("poly.2")
    jog_lo = strip.N_BOTTOM + W_N + tech.rule("poly.4")
    jog_hi = P_LOW - tech.rule("poly.4")
    clear = 0.125
    add("poly", (x_b1, y_bot, x_b1 + L, ipad_y[0] - clear), "B")
    add("poly", (jog_x, jog_lo, jog_x + L, jog_hi), "B")
    add("poly", (x_b1, ipad_y[1] + clear, x_b1 + L, strap_y[1]), "B")
    for net, box in strip.gates(second, extend={3: (y_bot, strap_y[1])}):
        add("poly", box, net)
    add("poly", (x_b1, strap_y[0], x_b2 + L, strap_y[1]), "B")
    add("poly", (x_a1, gpad_y[0], x_a2 + L, gpad_y[1]), "A")

    # GATE CONTACTS
    t_licon = (x_t - 0.01, GATE_ROW[0], x_t - 0.01 + C, GATE_ROW[1])
    a_licon = (x_a2 - 0.075, GATE_ROW[0], x_a2 - 0.075 + C, GATE_ROW[1])
    b_licon = (x_b2 - 0.01, GATE_ROW[0], x_b2 - 0.01 + C, GATE_ROW[1])
    for net, box in (("y", i_licon), (third, t_licon), ("A", a_licon), ("B", b_licon)):
        add("licon1", box, net)
    add("poly", (t_licon[0] - enc, gpad_y[0], t_licon[2] + enc, gpad_y[1]), third)
    add("poly", (b_licon[0] - enc, gpad_y[0], b_licon[2] + enc, gpad_y[1]), "B")

    # DIFFUSION CONTACTS
    y_p_first = Y_P_FEEDBACK if feedback else Y_P_Y
    y_p_rail1 = Y_P_RAIL_FEEDBACK if feedback else Y_P
    x_n = strip.contact_stack(first, 0, "n", anchor="low")
    x_p = strip.contact_stack(first, 0, "p", anchor="low")
    contacts = [
        (first, 0, "n", x_n),
        (first, 0, "p", x_p),
        (first, 1, "n", strip.contact_at(first, 1, "n", [Y_RAIL_N])),
        (first, 1, "p", strip.contact_at(first, 1, "p", [y_p_rail1])),
        (first, 2, "n", strip.contact_at(first, 2, "n", [Y_SIGNAL_N])),
        (first, 2, "p", strip.contact_at(first, 2, "p", [Y_P])),
        (second, 0, "n", strip.contact_at(second, 0, "n", [Y_SIGNAL_N])),
        (second, 0, "p", strip.contact_at(second, 0, "p", [y_p_first])),
        (second, 1, "n", strip.contact_at(second, 1, "n", [Y_SIGNAL_N])),
        (second, 1, "p", strip.contact_at(second, 1, "p", [Y_P])),
        (second, 2, "n", strip.contact_at(second, 2, "n", [Y_RAIL_N])),
        (second, 2, "p", strip.contact_at(second, 2, "p", [Y_P])),
        (second, 4, "n", strip.contact_at(second, 4, "n", [Y_SIGNAL_N])),
        (second, 4, "p", strip.contact_at(second, 4, "p", [Y_P_Y])),
    ]
    for placement, k, row, centres in contacts:
        for net, box in strip.licons(placement, k, row, centres):
            add("licon1", box, net)

    # X: a strip on the first li1 track, widened round each licon
    add("li1", (x_x - 0.115, x_n[0] - h, x_x + 0.055, x_p[-1] + h), "X")
    for cy in x_n + x_p:
        add("li1", (x_x - h - li5, cy - h, x_x + h + li5, cy + h), "X")

    # SUPPLY CONTACTS INTO THE RAILS
    # With the feedback lane under them, strip 1's VPWR contact sits higher and its p2 contact
    # takes li.5 across instead of along (X's pads leave no room across the VPWR one), so that
    # both keep li.3 from the lane.
    def p_contact_bottom(x):
        if feedback and x == x_rail1:
            return y_p_rail1 - h - li5
        if feedback and x == x_n2a:
            add("li1", (x - h - li5, Y_P - h, x + h + li5, Y_P + h), "p2")
            return Y_P - h
        return Y_P - h - li5

    for x in (x_rail1, x_rail2):
        add("li1", (x - h, -0.085, x + h, Y_RAIL_N + h + li5), "VGND")
        add("li1", (x - h, p_contact_bottom(x), x + h, 2.805), "VPWR")

    # N2 AND P2 LANES
    for x in (x_n2a, x_n2b):
        add("li1", (x - h, Y_SIGNAL_N - h - li5, x + h, N_LANE[1]), "n2")
        add("li1", (x - h, p_contact_bottom(x), x + h, P_LANE[1]), "p2")
    add("li1", (x_n2a - h, N_LANE[0], x_n2b + h, N_LANE[1]), "n2")
    add("li1", (x_n2a - h, P_LANE[0], x_n2b + h, P_LANE[1]), "p2")

    # Y
    add("li1", (i_licon[0], ipad_y[0], i_licon[2], ipad_y[1]), "y")
    add("li1", (i_licon[0], GATE_ROW[0], x_y1 + h, GATE_ROW[1]), "y")
    if feedback:
        # the feedback lane passes between the gate row and this p-contact, which joins y
        # on met1
        add("li1", (x_y1 - h - li5, y_p_first - h, x_y1 + h + li5, y_p_first + h), "y")
    else:
        add("li1", (x_y1 - h, GATE_ROW[0], x_y1 + h, Y_P_Y + h + li5), "y")
    add("li1", (x_y1 - h - li5, Y_SIGNAL_N - h, x_y1 + h + li5, JUMPER_Y[1]), "y")
    add("li1", (x_y2 - h, Y_SIGNAL_N - h - li5, x_y2 + h, Y_P_Y + h + li5), "y")
    # met1 jumper: gate-row wire, strip 2's first n-contact, strip 2's last contact
    m15, m14 = tech.rule("m1.5"), tech.rule("m1.4")
    jumper_x = x_rail1 + 0.51
    mc_gate = (jumper_x, GATE_ROW[0], jumper_x + C, GATE_ROW[1])
    mc_first = (x_y1 - h, JUMPER_Y[0], x_y1 + h, JUMPER_Y[1])
    mc_last = (x_y2 - h, JUMPER_Y[0], x_y2 + h, JUMPER_Y[1])
    for m in (mc_gate, mc_first, mc_last):
        add("mcon", m, "y")
        add("met1", (m[0] - m15, m[1] - m14, m[2] + m15, m[3] + m14), "y")
    low = JUMPER_Y[0] + 0.03
    add("met1", (mc_gate[0] - m15, low, mc_gate[2] + m15, mc_gate[3]), "y")
    add("met1", (mc_gate[0] - m15, mc_first[1] - m14, mc_first[2] + m15, mc_first[3] + m14), "y")
    add("met1", (mc_gate[0] - m15, low, mc_last[2] + m15, JUMPER_Y[1]), "y")
    if feedback:
        mc_up = (x_y1 - h, y_p_first - h, x_y1 + h, y_p_first + h)
        add("mcon", mc_up, "y")
        add("met1", (mc_up[0] - m14, mc_first[1] - m14, mc_up[2] + m14, mc_up[3] + m15), "y")

    # X BACK TO THE THIRD COLUMN
    if feedback:
        add("li1", (x_x + 0.055, FEEDBACK_LANE[0], TRACK_T + 0.085, FEEDBACK_LANE[1]), "X")

    # INPUT PINS
    t_top = FEEDBACK_LANE[1] if feedback else 1.955
    add("li1", (TRACK_T - 0.085, GATE_ROW[0], TRACK_T + 0.085, t_top), third)
    add("li1", (t_licon[0] - li5, GATE_ROW[0], t_licon[2] + li5, GATE_ROW[1]), third)
    add("li1", (TRACK_A - 0.085, 0.765, TRACK_A + 0.085, 1.615), "A")
    add("li1", (a_licon[0] - li5, GATE_ROW[0], a_licon[2] + li5, GATE_ROW[1]), "A")
    add("li1", (TRACK_B - 0.085, 0.765, TRACK_B + 0.11, 2.295), "B")

    pins = ["A", "B", third, "X"] if third != "X" else ["A", "B", "X"]
    labels = [("li1.label", pin, (x, 1.53)) for pin, x in
              (("A", TRACK_A), ("B", TRACK_B), (third, TRACK_T), ("X", x_x)) if pin in pins]
    return dict(sites=SITES, shapes=s, labels=labels, pins=tuple(pins))
