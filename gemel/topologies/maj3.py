"""Topology table of the maj3 family: mirror majority stage and output inverter.

Devices (checked against cells/maj3.cdl by gemel.topology.validate), then their placement
and wiring.  Placement, left to right, with the shared poly columns over both rows:

    strip 1:  X | I | VGND/VPWR | B | n2/p2                      (inverter, then branch-2 B)
    strip 2:  y | C | n2/p2 | A | VGND/VPWR | A | n1/p1 | B | y  (branch 2 C and A, branch 1)

The two A gates of strip 2 are joined by a poly bridge in the gate-contact row; the two B gates
(strip 1 and strip 2's last) by a poly strap above the p-diffusion.  n2 and p2 are joined by li1
lanes above the n-row and above the p-row; y runs in the gate-contact row from strip 2's first
contact to the inverter's gate, and reaches strip 2's last contact through one met1 jumper
(an LEF obstruction), because the n2 lane closes the li1 way.
"""
from gemel import tech

FAMILY = "maj3"
PORTS = ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X"]
DIRECTIONS = {"A": "INPUT", "B": "INPUT", "C": "INPUT", "X": "OUTPUT",
              "VGND": "INOUT", "VNB": "INOUT", "VPB": "INOUT", "VPWR": "INOUT"}
USES = {"A": "SIGNAL", "B": "SIGNAL", "C": "SIGNAL", "X": "SIGNAL",
        "VGND": "GROUND", "VNB": "GROUND", "VPB": "POWER", "VPWR": "POWER"}
DRIVES = (1,)

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
L = 0.15


def devices(drive):
    if drive not in DRIVES:
        raise ValueError(f"maj3 has no drive {drive} (drawn: {DRIVES})")
    w_n, w_p = 0.42, 0.42          # first stage: narrow, so contacts leave tracks free
    w_nx, w_px = 0.65, 1.0         # output inverter

    def dev(name, model, d, g, s, b, w):
        return dict(name=name, model=model, d=d, g=g, s=s, b=b, w=w, l=L)
    return [
        dev("MNA1", NFET, "n1", "A", "VGND", "VNB", w_n),
        dev("MNB1", NFET, "y", "B", "n1", "VNB", w_n),
        dev("MNA2", NFET, "n2", "A", "VGND", "VNB", w_n),
        dev("MNB2", NFET, "n2", "B", "VGND", "VNB", w_n),
        dev("MNC", NFET, "y", "C", "n2", "VNB", w_n),
        dev("MPA1", PFET, "p1", "A", "VPWR", "VPB", w_p),
        dev("MPB1", PFET, "y", "B", "p1", "VPB", w_p),
        dev("MPA2", PFET, "p2", "A", "VPWR", "VPB", w_p),
        dev("MPB2", PFET, "p2", "B", "VPWR", "VPB", w_p),
        dev("MPC", PFET, "y", "C", "p2", "VPB", w_p),
        dev("MNX", NFET, "X", "y", "VGND", "VNB", w_nx),
        dev("MPX", PFET, "X", "y", "VPWR", "VPB", w_px),
    ]


# ---------------------------------------------------------------- placement (um)
SITES = 9

# rows: diffusion heights of the first stage and of the inverter
N_LO = 0.235
N_HI = N_LO + 0.42             # first stage n, W 0.42
NX_HI = N_LO + 0.65            # inverter n, W 0.65
P_LO = 1.705
P_HI = P_LO + 0.42             # first stage p, W 0.42 (leaves room for the B strap above)
PX_LO, PX_HI = 1.485, 2.485    # inverter p, W 1.0

# gate-contact row: poly licons at 1.09..1.26 (template.NPC_Y keeps licon.15)
GC_Y = (1.09, 1.26)
I_GC_Y = (1.075, 1.245)     # the inverter's: keeps licon.9+psdm.5a from its p-diffusion

C = tech.rule("licon.1")       # 0.17
# diffusion-contact columns (licon centres)
X_B0, X_B1, X_B2 = 0.26, 0.69, 1.165               # strip 1: X, VGND/VPWR, n2/p2
X_B3, X_B4, X_B5, X_B7 = 1.685, 2.41, 2.84, 3.815  # strip 2: y, n2/p2, VGND/VPWR, y
# gate columns (poly left edges)
X_I, X_B_S1 = 0.40, 0.875                          # strip 1: inverter, B
X_C, X_A1, X_A2, X_B = 2.03, 2.55, 2.98, 3.40      # strip 2
S1 = (0.135, X_B2 + C / 2 + tech.rule("licon.5"))  # strip 1 diffusion x span
S2 = (X_B3 - C / 2 - tech.rule("licon.5"), X_B7 + C / 2 + tech.rule("licon.5"))
X_INV_END = X_I + L + tech.rule("poly.7")          # inverter's taller diffusion ends here

# li1 lanes: n2 above the n-row, p2 above the p-row
NL_Y = (0.75, 0.92)
TL_Y = (2.295, 2.465)
# licon heights: n-row contacts to the rail, n-row signal contacts (0.06 higher, so that their
# li1 keeps li.3 from the VGND rail with li.5's enclosure below), p-row contacts
YN_RAIL, YN_SIG, YP, YP_Y = 0.36, 0.42, 1.95, 1.87


# diffusion contacts beyond X's: (licon centre x, y, net), n-row then p-row of each column
DIFF_CONTACTS = [
    (X_B1, YN_RAIL, "VGND"), (X_B1, YP, "VPWR"),
    (X_B2, YN_SIG, "n2"), (X_B2, YP, "p2"),
    (X_B3, YN_SIG, "y"), (X_B3, YP_Y, "y"),
    (X_B4, YN_SIG, "n2"), (X_B4, YP, "p2"),
    (X_B5, YN_RAIL, "VGND"), (X_B5, YP, "VPWR"),
    (X_B7, YN_SIG, "y"), (X_B7, YP_Y, "y"),
]


def _box(cx, cy, size=C):
    h = size / 2
    return (cx - h, cy - h, cx + h, cy + h)


def layout(drive):
    """Shapes beyond the template: {layer: [(net, box)]}, labels, sites, signal pins."""
    devices(drive)   # refuses an undrawn drive
    s = {k: [] for k in ("diff", "poly", "licon1", "li1", "mcon", "met1")}

    def add(layer, box, net=None):
        s[layer].append((net, tuple(round(v, 4) for v in box)))

    h = C / 2
    li5 = tech.rule("li.5")
    enc = tech.rule("licon.8")

    # diffusion: strip 1 with the inverter's taller devices, strip 2 at the first-stage width
    add("diff", (S1[0], N_LO, X_INV_END, NX_HI))
    add("diff", (S1[0], N_LO, S1[1], N_HI))
    add("diff", (S1[0], PX_LO, X_INV_END, PX_HI))
    add("diff", (S1[0], P_LO, S1[1], P_HI))
    add("diff", (S2[0], N_LO, S2[1], N_HI))
    add("diff", (S2[0], P_LO, S2[1], P_HI))

    endcap = tech.rule("poly.8")
    y_bot = N_LO - endcap                    # 0.105
    y_top1 = P_HI + endcap                   # 2.255: first-stage gates end below the B strap
    strap_lo = y_top1 + tech.rule("poly.2")  # 2.465
    strap_y = (strap_lo, strap_lo + L)
    gpad_y = (GC_Y[0] - tech.rule("licon.8a"), GC_Y[1] + tech.rule("licon.8a"))  # 1.01 .. 1.34

    # inverter gate (net y) with its contact pad jogged right, clear of the X pin's li1
    # (its licon 15 nm lower than the others': Magic's licon.9 + psdm.5a keeps a poly licon
    # 0.235 from the inverter's p-diffusion)
    i_licon = (0.485, I_GC_Y[0], 0.485 + C, I_GC_Y[1])
    ipad_y = (I_GC_Y[0] - tech.rule("licon.8a"), I_GC_Y[1] + tech.rule("licon.8a"))
    add("poly", (X_I, y_bot, X_I + L, PX_HI + endcap), "y")
    add("poly", (X_I, ipad_y[0], i_licon[2] + enc, ipad_y[1]), "y")
    # strip-1 B gate: jogs right between the rows to clear the inverter's pad (poly.2; the
    # straight parts stop 0.125 short of the pad's height, so corners keep 0.21 too)
    jog_x = i_licon[2] + enc + tech.rule("poly.2")          # 0.915
    jog_lo, jog_hi = N_HI + tech.rule("poly.4"), P_LO - tech.rule("poly.4")
    clear = 0.125
    add("poly", (X_B_S1, y_bot, X_B_S1 + L, ipad_y[0] - clear), "B")
    add("poly", (jog_x, jog_lo, jog_x + L, jog_hi), "B")
    add("poly", (X_B_S1, ipad_y[1] + clear, X_B_S1 + L, strap_y[1]), "B")
    # strip 2 gates
    add("poly", (X_C, y_bot, X_C + L, y_top1), "C")
    add("poly", (X_A1, y_bot, X_A1 + L, y_top1), "A")
    add("poly", (X_A2, y_bot, X_A2 + L, y_top1), "A")
    add("poly", (X_B, y_bot, X_B + L, strap_y[1]), "B")
    # B strap above the p-row, A bridge in the gate-contact row
    add("poly", (X_B_S1, strap_y[0], X_B + L, strap_y[1]), "B")
    add("poly", (X_A1, gpad_y[0], X_A2 + L, gpad_y[1]), "A")
    # gate contacts: C and B under their pins, A on the bridge
    c_licon = (2.02, GC_Y[0], 2.02 + C, GC_Y[1])
    a_licon = (2.905, GC_Y[0], 2.905 + C, GC_Y[1])
    b_licon = (3.39, GC_Y[0], 3.39 + C, GC_Y[1])
    for net, lc in (("y", i_licon), ("C", c_licon), ("A", a_licon), ("B", b_licon)):
        add("licon1", lc, net)
    add("poly", (c_licon[0] - enc, gpad_y[0], c_licon[2] + enc, gpad_y[1]), "C")
    add("poly", (b_licon[0] - enc, gpad_y[0], b_licon[2] + enc, gpad_y[1]), "B")

    # diffusion contacts
    # X: the end contacts keep licon.5c (0.06 in one direction) at the strip's corners
    x_n = (0.38, 0.72)
    x_p = (1.63, 1.97, 2.31)
    for cy in x_n + x_p:
        add("licon1", _box(X_B0, cy), "X")
    for x, y, net in DIFF_CONTACTS:
        add("licon1", _box(x, y), net)

    # X: a strip on the first li1 track (wide enough for an mcon there), widened round each
    # licon (li.5 left and right)
    add("li1", (0.145, x_n[0] - h, 0.315, x_p[-1] + h), "X")
    for cy in x_n + x_p:
        add("li1", (X_B0 - h - li5, cy - h, X_B0 + h + li5, cy + h), "X")
    # rail contacts run straight into the li1 rails
    for x in (X_B1, X_B5):
        add("li1", (x - h, -0.085, x + h, YN_RAIL + h + li5), "VGND")
        add("li1", (x - h, YP - h - li5, x + h, 2.805), "VPWR")
    # n2 and p2: verticals to their lanes
    for x in (X_B2, X_B4):
        add("li1", (x - h, YN_SIG - h - li5, x + h, NL_Y[1]), "n2")
        add("li1", (x - h, YP - h - li5, x + h, TL_Y[1]), "p2")
    add("li1", (X_B2 - h, NL_Y[0], X_B4 + h, NL_Y[1]), "n2")
    add("li1", (X_B2 - h, TL_Y[0], X_B4 + h, TL_Y[1]), "p2")
    # y: inverter gate pad, gate-row wire to strip 2's first contact, up to its p-contact
    add("li1", (i_licon[0], ipad_y[0], i_licon[2], ipad_y[1]), "y")
    add("li1", (i_licon[0], GC_Y[0], X_B3 + h, GC_Y[1]), "y")
    add("li1", (X_B3 - h, GC_Y[0], X_B3 + h, YP_Y + h + li5), "y")
    add("li1", (X_B3 - h - li5, YN_SIG - h, X_B3 + h + li5, 0.58), "y")    # n-contact, mcon on it
    add("li1", (X_B7 - h, YN_SIG - h - li5, X_B7 + h, YP_Y + h + li5), "y")
    # y jumper on met1: gate-row wire, strip 2's first n-contact, strip 2's last contact
    mc_gate = (1.20, GC_Y[0], 1.20 + C, GC_Y[1])
    mc_b3 = (X_B3 - h, 0.41, X_B3 + h, 0.58)
    mc_b7 = (X_B7 - h, 0.41, X_B7 + h, 0.58)
    m15, m14 = tech.rule("m1.5"), tech.rule("m1.4")
    for m in (mc_gate, mc_b3, mc_b7):
        add("mcon", m, "y")
        add("met1", (m[0] - m15, m[1] - m14, m[2] + m15, m[3] + m14), "y")
    add("met1", (mc_gate[0] - m15, 0.44, mc_gate[2] + m15, mc_gate[3]), "y")
    add("met1", (mc_gate[0] - m15, mc_b3[1] - m14, mc_b3[2] + m15, mc_b3[3] + m14), "y")
    add("met1", (mc_gate[0] - m15, 0.44, mc_b7[2] + m15, 0.58), "y")
    # input pins: C on the fifth li1 track, A on the seventh, B on the eighth
    add("li1", (1.985, GC_Y[0], 2.155, 1.955), "C")
    add("li1", (c_licon[0] - li5, GC_Y[0], c_licon[2] + li5, GC_Y[1]), "C")
    add("li1", (2.905, 0.765, 3.075, 1.615), "A")
    add("li1", (a_licon[0] - li5, GC_Y[0], a_licon[2] + li5, GC_Y[1]), "A")
    add("li1", (3.365, 0.765, 3.56, 2.295), "B")

    labels = [("li1.label", "A", (2.99, 1.53)), ("li1.label", "B", (3.45, 1.53)),
              ("li1.label", "C", (2.07, 1.53)), ("li1.label", "X", (0.23, 1.53))]
    return dict(sites=SITES, shapes=s, labels=labels, pins=("A", "B", "C", "X"))
