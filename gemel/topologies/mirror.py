import math
from dataclasses import dataclass

from gemel import strip, tech, template, topologies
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
#
# The strap holds the first-stage p-row below it. A drive joined on met1 (b_join "met1", an even
# finger count) drops the strap and lets the p-row reach the template's highest p diffusion:
# strip 1's B gate takes a contact of its own in the gate row, and a met1 wire on the top
# signal track takes it to the B pin. y then leaves the inverter's gate on met1 down to the
# jumper, which meets strip 2's first contact there and in the gate row.
#
# An even number of output fingers starts strip 1 on a rail gap, with X between finger pairs:
#
#     strip 1:  VGND/VPWR | y | X | y | VGND/VPWR | ... | y | VGND/VPWR | B | n2/p2
#
# The finger gates are bridged in poly between the rows, and their gate contact sits in the
# last X gap, so that y leaves to the right as with one finger. X's li1 in that gap stops
# short of the contact above and below, and two lanes take it to the first X gap, or with
# two fingers to an li1 spur on the first track. A longer strip 1 moves strip 2 and the input
# pins right by whole sites.

SITES = 9                      # with drive 1's strip 1
L = strip.L
W_N, W_P = 0.42, 0.42          # drive 1's first stage
P_LOW = 1.705                  # drive 1's first-stage p-row, low enough for the B strap above it
P_TOP_FIRST = round(P_LOW + W_P, 4)   # first-stage p-row top, under the B strap


B_JOINS = ("strap", "met1")
B_LANE = (2.14, 2.28)          # B's met1 on the top signal track, m1.2 from C's highest pad


def parameters(w_n=W_N, w_p=W_P, w_out_n=0.65, w_out_p=1.0, fingers=1, b_join="strap"):
    """A drive: first-stage W (n, p), W of each output finger (n, p), the output fingers and
    the way the B gates of both strips are joined."""
    return dict(w_n=w_n, w_p=w_p, w_out_n=w_out_n, w_out_p=w_out_p, fingers=fingers,
                b_join=b_join)


def resolve(family, drives, drive):
    """The parameter set of a drive number, or a parameter set this layout can draw."""
    params = topologies.parameter_set(family, drives, drive)
    topologies.check_parameters(family, params)
    if params.get("first_fingers", 1) != 1:
        raise ValueError(f"{family}: first_fingers {params['first_fingers']!r}; the first stage "
                         f"is drawn in one finger")
    fingers = params["fingers"]
    if fingers > 1 and fingers % 2:
        raise ValueError(f"{family}: fingers {fingers}: an output stage of 1 or an even number "
                         f"of fingers is drawn")
    b_join = params.setdefault("b_join", "strap")
    if b_join not in B_JOINS:
        raise ValueError(f"{family}: b_join {b_join!r}; the B gates are joined by "
                         f"{' or '.join(repr(j) for j in B_JOINS)}")
    if b_join == "met1" and fingers == 1:
        raise ValueError(f"{family}: b_join 'met1' is drawn with an even number of output "
                         f"fingers only")
    # one finger reaches from the row's edge to licon.14 (n) or licon.9 + psdm.5a (p) short of
    # the inverter's gate licon
    widest_n = round(INVERTER_ROW[0] - tech.rule("licon.14") - strip.N_BOTTOM, 4)
    widest_p = round(strip.P_TOP - INVERTER_ROW[1] - tech.rule("licon.9+psdm.5a"), 4)
    if params["w_out_n"] > widest_n + 1e-9 or params["w_out_p"] > widest_p + 1e-9:
        raise ValueError(f"{family}: w_out_n/w_out_p {params['w_out_n']}/{params['w_out_p']} "
                         f"um: one output finger is at most {widest_n}/{widest_p} um")
    # The first-stage p-row grows down from under the B strap (or from the row's top without
    # it) to licon.9 + psdm.5a above the gate row (and the n-well's edge by difftap.8). The gate
    # row cannot move down: the n2 lane under it keeps li.3 from the y contact's li1, whose
    # mcon keeps m1.2 from the VGND rail. The n-row, no wider than an output finger, ends
    # licon.14 below the gate row.
    lowest = round(max(GATE_ROW[1] + tech.rule("licon.9+psdm.5a"),
                       template.NWELL_Y[0] + tech.rule("difftap.8")), 4)
    if first_p_bottom(params) < lowest - 1e-9:
        top, above = ((P_TOP_FIRST, "the B strap") if b_join == "strap"
                      else (strip.P_TOP, "the row's top"))
        raise ValueError(f"{family}: w_p {params['w_p']} um: the first stage's pfets are at "
                         f"most {round(top - lowest, 4)} um, between the gate row and {above}")
    for first, output in (("w_n", "w_out_n"), ("w_p", "w_out_p")):
        if params[output] < params[first] - 1e-9:
            raise ValueError(f"{family}: {output} {params[output]} um is narrower than the first "
                             f"stage's {first} {params[first]} um")
    return params


def first_p_bottom(params):
    """A wider first-stage pfet keeps its top under the B strap, or without the strap under
    the row's top, and grows down."""
    top = P_TOP_FIRST if params.get("b_join", "strap") == "strap" else strip.P_TOP
    return min(P_LOW, round(top - params["w_p"], 4))


# LI1 TRACKS UNDER THE PINS (drive 1)
TRACK_T, TRACK_A, TRACK_B = 2.07, 2.99, 3.45

# heights (um)
GATE_ROW = (1.09, 1.26)        # gate licons; template.NPC_Y keeps licon.15 round them
INVERTER_ROW = (1.075, 1.245)  # the inverter's, 15 nm lower: licon.9 + psdm.5a to its p-row
N_LANE = (0.75, 0.92)          # n2
P_LANE = (2.295, 2.465)        # p2
Y_RAIL_N, Y_SIGNAL_N, Y_P, Y_P_Y = 0.36, 0.42, 1.95, 1.87
Y_RAIL_END_N = 0.38            # a VGND contact at strip 1's left end, licon.5c inside the row
GRID = 0.005
JUMPER_Y = (0.41, 0.58)        # mcons of the y jumper, on track 0.51
FEEDBACK_LANE = (1.495, 1.665)  # X back to the third column, one li.3 above the gate row's pads
Y_P_FEEDBACK = 1.92            # strip 2's first y p-contact, one li.3 above the feedback lane
Y_P_RAIL_FEEDBACK = 2.0        # a rail's VPWR contact under a lane, its li1 one li.3 above it
X_LOW_LANE = (0.715, 0.885)    # X between fingers, one li.3 above the rails' VGND li1
X_HIGH_LANE = FEEDBACK_LANE    # X between fingers, above the gate licon's li1
JOG_CLEAR = 0.125              # strip 1's B gate stops this far short of the inverter's pad

C = tech.rule("licon.1")


NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"


def output_names(fingers):
    """MNX and MPX with one finger, MNX1 .. and MPX1 .. with more."""
    if fingers == 1:
        return [("MNX", "MPX")]
    return [(f"MNX{k}", f"MPX{k}") for k in range(1, fingers + 1)]


def devices(third, names, params):
    """The mirror stage with its third input on net `third` (devices named `names`), then the
    output inverter, a pair of devices a finger, as the family's CDL lists them."""
    w_n, w_p = params["w_n"], params["w_p"]

    def dev(name, model, d, g, s, b, w):
        return dict(name=name, model=model, d=d, g=g, s=s, b=b, w=w, l=L)
    table = [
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
    ]
    for n_name, p_name in output_names(params["fingers"]):
        table.append(dev(n_name, NFET, "X", "y", "VGND", "VNB", params["w_out_n"]))
        table.append(dev(p_name, PFET, "X", "y", "VPWR", "VPB", params["w_out_p"]))
    return table


@dataclass
class Plan:
    first: strip.Placement
    second: strip.Placement
    shift: int                 # sites added to drive 1's
    p_low: float               # first-stage p-row bottom
    jog: bool                  # strip 1's B gate jogs round the inverter's gate pad

    @property
    def tracks(self):
        step = self.shift * tech.SITE_W
        return tuple(round(t + step, 4) for t in (TRACK_T, TRACK_A, TRACK_B))


def _inverter_pad_right(first):
    return first.gate_x[0] + 0.085 + C + tech.rule("licon.8")


def _jog_fits(params, p_low, first):
    """True when strip 1's B gate can leave its rows JOG_CLEAR short of the inverter's pad,
    its endcaps kept, and each bend is poly.1a wide across its inner corners."""
    endcap, space = tech.rule("poly.8"), tech.rule("poly.4")
    pad = (INVERTER_ROW[0] - tech.rule("licon.8a"), INVERTER_ROW[1] + tech.rule("licon.8a"))
    n_top = strip.N_BOTTOM + params["w_n"]
    across = first.gate_x[1] + L - (_inverter_pad_right(first) + tech.rule("poly.2"))
    below = pad[0] - JOG_CLEAR - (n_top + space)
    above = p_low - space - (pad[1] + JOG_CLEAR)
    return (n_top + endcap <= pad[0] - JOG_CLEAR + 1e-9
            and p_low - endcap >= pad[1] + JOG_CLEAR - 1e-9
            and min(below, above) > 0
            and math.hypot(across, min(below, above)) >= tech.rule("poly.1a") - 1e-9)


def _first_strip(params, p_low, b_at=None):
    fingers = params["fingers"]
    rail, output = Gap("VGND", "VPWR"), Gap("X", "X")
    left, inner = (output, rail) if fingers % 2 else (rail, output)
    inverter = Column("y", params["w_out_n"], params["w_out_p"], fingers=fingers, inner=inner)
    first = strip.place(
        [left, rail, Gap("n2", "p2")],
        [inverter, Column("B", params["w_n"], params["w_p"], p_bottom=p_low)],
        x0=tech.rule("difftap.3") / 2, at=None if b_at is None else {fingers: b_at})
    if fingers == 1:
        # VGND/VPWR on the second li1 track, so that its rail contacts keep clear of X's pads
        strip.move_contact(first, 1, tech.LI_TRACK_X0 + tech.LI_TRACK_PITCH)
    else:
        # the rail contact beside the B gate on the 5 nm grid, which its gap's middle misses
        x = first.contact_x[fingers]
        strip.move_contact(first, fingers, round(math.floor(x / GRID + 1e-6) * GRID, 4))
    return first


def _shift(first):
    """Whole sites that keep strip 2's first y contact li.3 from the third input's gate pad."""
    y_edge = first.right + tech.rule("difftap.3") + tech.rule("licon.5") + C
    pad_edge = (TRACK_T - L / 2 + 0.035) - 0.01 - tech.rule("li.5")
    need = round(y_edge + tech.rule("li.3") - pad_edge, 4)
    return max(0, math.ceil(need / tech.SITE_W - 1e-9))


def plan(params):
    """Both placements: x of every gate and contact from the rules and the pin tracks."""
    p_low = first_p_bottom(params)
    first = _first_strip(params, p_low)
    jog = params["fingers"] == 1 and _jog_fits(params, p_low, first)
    if params["fingers"] == 1 and not jog:
        # strip 1's B gate straight, poly.2 beyond the inverter's gate pad
        b_at = round(_inverter_pad_right(first) + tech.rule("poly.2"), 4)
        first = _first_strip(params, p_low, b_at)
    shift = _shift(first)
    step = shift * tech.SITE_W
    track_t, track_b = TRACK_T + step, TRACK_B + step
    x0 = first.right + tech.rule("difftap.3")
    # n2/p2 one li.3 from the T pin's li1, and the first A gate one licon.11 beyond
    x_n2 = track_t + 0.085 + tech.rule("li.3") + C / 2
    low = dict(p_bottom=p_low)
    second = strip.place(
        [Gap("y", "y"), Gap("n2", "p2"), Gap("VGND", "VPWR"), Gap("n1", "p1", contacts=()),
         Gap("y", "y")],
        [Column("T", params["w_n"], params["w_p"], **low),
         Column("A", params["w_n"], params["w_p"], **low),
         Column("A", params["w_n"], params["w_p"], **low),
         Column("B", params["w_n"], params["w_p"], **low)],
        x0=x0, at={0: track_t - L / 2 + 0.035, 1: x_n2 + C / 2 + tech.rule("licon.11"),
                   3: track_b - L / 2 + 0.025})
    strip.move_contact(second, 1, x_n2)
    # strip 2's last y contact one li.3 beyond the B pin's li1
    strip.move_contact(second, 4, track_b + 0.11 + tech.rule("li.3") + C / 2)
    return Plan(first, second, shift, p_low, jog)


def _box(cx, cy, size=C):
    h = size / 2
    return (round(cx - h, 4), round(cy - h, 4), round(cx + h, 4), round(cy + h, 4))


def _track_near(x, within=0.03):
    """The li1 track within `within` of x, or None."""
    k = round((x - tech.LI_TRACK_X0) / tech.LI_TRACK_PITCH)
    track = round(tech.LI_TRACK_X0 + k * tech.LI_TRACK_PITCH, 4)
    return track if abs(track - x) <= within + 1e-9 else None


def layout(third, params, feedback=False):
    """Shapes beyond the template: {layer: [(net, box)]}, labels, sites, signal pins.

    third names the third input's net (C or X); with feedback the third input is the cell's
    own output X, reached by an li1 lane above the gate-contact row.
    """
    s = {k: [] for k in ("diff", "poly", "licon1", "li1", "mcon", "met1")}

    def add(layer, box, net=None):
        s[layer].append((net, tuple(round(v, 4) for v in box)))

    placed = plan(params)
    first, second = placed.first, placed.second
    fingers = params["fingers"]
    strap = params.get("b_join", "strap") == "strap"
    if feedback and not strap:
        raise ValueError("b_join 'met1' is not drawn with the feedback lane")
    track_t, track_a, track_b = placed.tracks
    h = C / 2
    li5 = tech.rule("li.5")
    enc = tech.rule("licon.8")
    endcap = tech.rule("poly.8")

    # DIFFUSION
    for placement in (first, second):
        for _, box in strip.diffusion(placement):
            add("diff", box)

    # GATES
    finger_x = first.gate_x[:fingers]
    x_b1 = first.gate_x[fingers]
    x_t, x_a1, x_a2, x_b2 = second.gate_x
    output_gaps = [k for k in range(fingers + 1) if first.gaps[k].n == "X"]
    rail_gaps = [k for k in range(fingers + 1) if first.gaps[k].n == "VGND"]
    x_x = first.contact_x[output_gaps[0]]
    x_n2a = first.contact_x[fingers + 1]
    x_y1, x_n2b, x_rail2, _, x_y2 = second.contact_x
    y_bot = strip.N_BOTTOM - endcap
    y_top1 = P_TOP_FIRST + endcap
    strap_lo = y_top1 + tech.rule("poly.2")
    strap_y = (strap_lo, strap_lo + L)
    gpad_y = (GATE_ROW[0] - tech.rule("licon.8a"), GATE_ROW[1] + tech.rule("licon.8a"))
    ipad_y = (INVERTER_ROW[0] - tech.rule("licon.8a"), INVERTER_ROW[1] + tech.rule("licon.8a"))

    if fingers == 1:
        # The inverter's gate contact is jogged right, clear of the X pin's li1.
        i_licon = (finger_x[0] + 0.085, INVERTER_ROW[0], finger_x[0] + 0.085 + C,
                   INVERTER_ROW[1])
        i_pad = (finger_x[0], ipad_y[0], i_licon[2] + enc, ipad_y[1])
    else:
        x_gate_contact = first.contact_x[output_gaps[-1]]
        i_licon = (x_gate_contact - h, INVERTER_ROW[0], x_gate_contact + h, INVERTER_ROW[1])
        i_pad = (finger_x[0], ipad_y[0], finger_x[-1] + L, ipad_y[1])
    for net, box in strip.gates(first)[:fingers]:
        add("poly", box, net)
    add("poly", i_pad, "y")
    if placed.jog:
        # Strip 1's B gate jogs right between the rows to keep poly.2 from the inverter's pad;
        # its straight parts stop JOG_CLEAR short of the pad's height, so the corners keep
        # poly.2 too.
        jog_x = i_licon[2] + enc + tech.rule("poly.2")
        jog_lo = strip.N_BOTTOM + params["w_n"] + tech.rule("poly.4")
        jog_hi = placed.p_low - tech.rule("poly.4")
        add("poly", (x_b1, y_bot, x_b1 + L, ipad_y[0] - JOG_CLEAR), "B")
        add("poly", (jog_x, jog_lo, jog_x + L, jog_hi), "B")
        add("poly", (x_b1, ipad_y[1] + JOG_CLEAR, x_b1 + L, strap_y[1]), "B")
    elif strap:
        add("poly", (x_b1, y_bot, x_b1 + L, strap_y[1]), "B")
    else:
        add("poly", strip.gates(first)[fingers][1], "B")
    if strap:
        for net, box in strip.gates(second, extend={3: (y_bot, strap_y[1])}):
            add("poly", box, net)
        add("poly", (x_b1, strap_y[0], x_b2 + L, strap_y[1]), "B")
    else:
        for net, box in strip.gates(second):
            add("poly", box, net)
    add("poly", (x_a1, gpad_y[0], x_a2 + L, gpad_y[1]), "A")

    # GATE CONTACTS
    t_licon = (x_t - 0.01, GATE_ROW[0], x_t - 0.01 + C, GATE_ROW[1])
    a_licon = (x_a2 - 0.075, GATE_ROW[0], x_a2 - 0.075 + C, GATE_ROW[1])
    b_licon = (x_b2 - 0.01, GATE_ROW[0], x_b2 - 0.01 + C, GATE_ROW[1])
    for net, box in (("y", i_licon), (third, t_licon), ("A", a_licon), ("B", b_licon)):
        add("licon1", box, net)
    add("poly", (t_licon[0] - enc, gpad_y[0], t_licon[2] + enc, gpad_y[1]), third)
    add("poly", (b_licon[0] - enc, gpad_y[0], b_licon[2] + enc, gpad_y[1]), "B")
    if not strap:
        # strip 1's B contact flush with its gate's left edge: centred, its corner would come
        # within licon.9 + psdm.5a of the last finger's wider p-row
        b1_licon = (x_b1, GATE_ROW[0], x_b1 + C, GATE_ROW[1])
        add("licon1", b1_licon, "B")
        add("poly", (b1_licon[0] - enc, gpad_y[0], b1_licon[2] + enc, gpad_y[1]), "B")

    # DIFFUSION CONTACTS
    # A rail left of the last X gap has a lane or X's spur over it, so its VPWR contact sits
    # higher, as does the rail beside strip 1's B gate under the feedback lane.
    def rail_p(k):
        if k < output_gaps[-1] or (feedback and k == fingers):
            return Y_P_RAIL_FEEDBACK
        return Y_P

    # The rail at strip 1's left end holds its VGND contact licon.5c inside the row's end.
    def rail_n(k):
        return Y_RAIL_END_N if k == 0 else Y_RAIL_N

    y_p_first = Y_P_FEEDBACK if feedback else Y_P_Y
    stacks = {}
    contacts = []
    for k in range(fingers + 1):
        if k in output_gaps:
            stacks[k] = (strip.contact_stack(first, k, "n", anchor="low"),
                         strip.contact_stack(first, k, "p", anchor="low"))
            contacts += [(first, k, "n", stacks[k][0]), (first, k, "p", stacks[k][1])]
        else:
            contacts += [(first, k, "n", strip.contact_at(first, k, "n", [rail_n(k)])),
                         (first, k, "p", strip.contact_at(first, k, "p", [rail_p(k)]))]
    contacts += [
        (first, fingers + 1, "n", strip.contact_at(first, fingers + 1, "n", [Y_SIGNAL_N])),
        (first, fingers + 1, "p", strip.contact_at(first, fingers + 1, "p", [Y_P])),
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

    # X: in each X gap a strip on the li1 track within 30 nm of its contacts (else over them),
    # widened round each licon. In the last X gap of an even finger count it stops short of the
    # gate contact.
    x_edges = {}
    for k in output_gaps:
        x = first.contact_x[k]
        centre = _track_near(x) or x
        x_edges[k] = (round(centre - 0.085, 4), round(centre + 0.085, 4))
        x_n, x_p = stacks[k]
        if fingers > 1 and k == output_gaps[-1]:
            add("li1", (x_edges[k][0], x_n[0] - h, x_edges[k][1], X_LOW_LANE[1]), "X")
            add("li1", (x_edges[k][0], X_HIGH_LANE[0], x_edges[k][1], x_p[-1] + h), "X")
        else:
            add("li1", (x_edges[k][0], x_n[0] - h, x_edges[k][1], x_p[-1] + h), "X")
        for cy in x_n + x_p:
            add("li1", (x - h - li5, cy - h, x + h + li5, cy + h), "X")
    if fingers > 1:
        # lanes from the last X gap to the first, or to a spur on the first track
        if len(output_gaps) > 1:
            lane_left = x_edges[output_gaps[0]][0]
        else:
            spur = tech.LI_TRACK_X0
            lane_left = round(spur - 0.085, 4)
            add("li1", (lane_left, X_LOW_LANE[0], spur + 0.085, X_HIGH_LANE[1]), "X")
        lane_right = x_edges[output_gaps[-1]][1]
        add("li1", (lane_left, X_LOW_LANE[0], lane_right, X_LOW_LANE[1]), "X")
        add("li1", (lane_left, X_HIGH_LANE[0], lane_right, X_HIGH_LANE[1]), "X")

    # SUPPLY CONTACTS INTO THE RAILS
    # With the feedback lane under them, strip 1's VPWR contact sits higher and its p2 contact
    # takes li.5 across instead of along (X's pads leave no room across the VPWR one), so that
    # both keep li.3 from the lane.
    def p_contact_bottom(x, y_p=Y_P):
        if feedback and x == x_n2a:
            add("li1", (x - h - li5, Y_P - h, x + h + li5, Y_P + h), "p2")
            return Y_P - h
        return y_p - h - li5

    rails = [(first.contact_x[k], rail_n(k), rail_p(k)) for k in rail_gaps]
    for x, y_n, y_p in rails + [(x_rail2, Y_RAIL_N, Y_P)]:
        add("li1", (x - h, -0.085, x + h, y_n + h + li5), "VGND")
        add("li1", (x - h, p_contact_bottom(x, y_p), x + h, 2.805), "VPWR")

    # N2 AND P2 LANES
    for x in (x_n2a, x_n2b):
        add("li1", (x - h, Y_SIGNAL_N - h - li5, x + h, N_LANE[1]), "n2")
        add("li1", (x - h, p_contact_bottom(x), x + h, P_LANE[1]), "p2")
    add("li1", (x_n2a - h, N_LANE[0], x_n2b + h, N_LANE[1]), "n2")
    add("li1", (x_n2a - h, P_LANE[0], x_n2b + h, P_LANE[1]), "p2")

    # Y
    if fingers == 1:
        add("li1", (i_licon[0], ipad_y[0], i_licon[2], ipad_y[1]), "y")
        y_row_left = i_licon[0]
    else:
        y_row_left = i_licon[0] - li5
        add("li1", (y_row_left, INVERTER_ROW[0], i_licon[2] + li5, INVERTER_ROW[1]), "y")
    if strap:
        add("li1", (y_row_left, GATE_ROW[0], x_y1 + h, GATE_ROW[1]), "y")
    if feedback:
        # the feedback lane passes between the gate row and this p-contact, which joins y
        # on met1
        add("li1", (x_y1 - h - li5, y_p_first - h, x_y1 + h + li5, y_p_first + h), "y")
    else:
        add("li1", (x_y1 - h, GATE_ROW[0], x_y1 + h, Y_P_Y + h + li5), "y")
    add("li1", (x_y1 - h - li5, Y_SIGNAL_N - h, x_y1 + h + li5, JUMPER_Y[1]), "y")
    add("li1", (x_y2 - h, Y_SIGNAL_N - h - li5, x_y2 + h, Y_P_Y + h + li5), "y")
    m15, m14 = tech.rule("m1.5"), tech.rule("m1.4")
    if not strap:
        _join_on_met1(add, i_licon, b1_licon, (x_y1, x_y2, track_b))
    else:
        # met1 jumper: gate-row wire, strip 2's first n-contact, strip 2's last contact;
        # its gate-row mcon one m1.2 left of the met1 that strip 2's first y contact takes
        jumper_x = x_y1 - h - m14 - tech.rule("m1.2") - m15 - C
        mc_gate = (jumper_x, GATE_ROW[0], jumper_x + C, GATE_ROW[1])
        mc_first = (x_y1 - h, JUMPER_Y[0], x_y1 + h, JUMPER_Y[1])
        mc_last = (x_y2 - h, JUMPER_Y[0], x_y2 + h, JUMPER_Y[1])
        for m in (mc_gate, mc_first, mc_last):
            add("mcon", m, "y")
            add("met1", (m[0] - m15, m[1] - m14, m[2] + m15, m[3] + m14), "y")
        low = JUMPER_Y[0] + 0.03
        add("met1", (mc_gate[0] - m15, low, mc_gate[2] + m15, mc_gate[3]), "y")
        add("met1", (mc_gate[0] - m15, mc_first[1] - m14, mc_first[2] + m15,
                     mc_first[3] + m14), "y")
        add("met1", (mc_gate[0] - m15, low, mc_last[2] + m15, JUMPER_Y[1]), "y")
        if feedback:
            mc_up = (x_y1 - h, y_p_first - h, x_y1 + h, y_p_first + h)
            add("mcon", mc_up, "y")
            add("met1", (mc_up[0] - m14, mc_first[1] - m14, mc_up[2] + m14, mc_up[3] + m15), "y")

    # X BACK TO THE THIRD COLUMN
    if feedback:
        add("li1", (x_edges[output_gaps[-1]][1], FEEDBACK_LANE[0], track_t + 0.085,
                    FEEDBACK_LANE[1]), "X")

    # INPUT PINS
    t_top = FEEDBACK_LANE[1] if feedback else 1.955
    add("li1", (track_t - 0.085, GATE_ROW[0], track_t + 0.085, t_top), third)
    add("li1", (t_licon[0] - li5, GATE_ROW[0], t_licon[2] + li5, GATE_ROW[1]), third)
    add("li1", (track_a - 0.085, 0.765, track_a + 0.085, 1.615), "A")
    add("li1", (a_licon[0] - li5, GATE_ROW[0], a_licon[2] + li5, GATE_ROW[1]), "A")
    add("li1", (track_b - 0.085, 0.765, track_b + 0.11, 2.295), "B")

    return dict(sites=SITES + placed.shift, shapes=s, labels=_labels(placed, third, x_x),
                pins=_pins(third))


def _pins(third):
    return ("A", "B", third, "X") if third != "X" else ("A", "B", "X")


def _labels(placed, third, x_x):
    track_t, track_a, track_b = placed.tracks
    return [("li1.label", pin, (x, 1.53)) for pin, x in
            (("A", track_a), ("B", track_b), (third, track_t), ("X", x_x)) if pin in _pins(third)]


def _join_on_met1(add, i_licon, b1_licon, columns):
    """y from the inverter's gate down to the jumper, which meets strip 2's first contact in
    the gate row and at its n-contact; strip 1's B contact up to B_LANE and over to the B pin."""
    x_y1, x_y2, track_b = columns
    h = C / 2
    m15, m14 = tech.rule("m1.5"), tech.rule("m1.4")

    # Y
    mc_gate = i_licon
    mc_up = (x_y1 - h, GATE_ROW[0], x_y1 + h, GATE_ROW[1])
    mc_first = (x_y1 - h, JUMPER_Y[0], x_y1 + h, JUMPER_Y[1])
    mc_last = (x_y2 - h, JUMPER_Y[0], x_y2 + h, JUMPER_Y[1])
    for m in (mc_gate, mc_up, mc_first, mc_last):
        add("mcon", m, "y")
    low = JUMPER_Y[0] + 0.03
    add("met1", (mc_gate[0] - m15, low, mc_gate[2] + m15, mc_gate[3] + m14), "y")
    add("met1", (mc_up[0] - m15, mc_first[1] - m14, mc_up[2] + m15, mc_up[3] + m14), "y")
    add("met1", (mc_last[0] - m15, mc_last[1] - m14, mc_last[2] + m15, mc_last[3] + m14), "y")
    add("met1", (mc_gate[0] - m15, low, mc_last[2] + m15, JUMPER_Y[1]), "y")

    # B
    li5 = tech.rule("li.5")
    add("li1", (b1_licon[0] - li5, GATE_ROW[0], b1_licon[2] + li5, GATE_ROW[1]), "B")
    mc_pin = (track_b - h, B_LANE[0] - 0.015, track_b + h, B_LANE[1] + 0.015)
    for m in (b1_licon, mc_pin):
        add("mcon", m, "B")
    add("met1", (b1_licon[0] - m14, b1_licon[1] - m15, b1_licon[2] + m14, B_LANE[1]), "B")
    add("met1", (mc_pin[0] - m15, mc_pin[1] - m14, mc_pin[2] + m15, mc_pin[3] + m14), "B")
    add("met1", (b1_licon[0] - m14, B_LANE[0], mc_pin[2] + m15, B_LANE[1]), "B")
