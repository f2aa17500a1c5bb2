"""SKY130 layers and the design-rule values the generator draws to.

Layer numbers are the kit's GDS layer/datatype pairs (libs.tech/klayout/tech/sky130A.map and
libs.tech/magic/sky130A.tech).  Rule values are named by the kit's rule names as the KLayout
decks spell them (libs.tech/klayout/drc/sky130A.lydrc and sky130A_mr.drc), or Magic's deck
(libs.tech/magic/sky130A.tech) where only it has the rule; all in um.
"""

DBU = 0.001  # um per database unit, as the kit's GDS

# name: (layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "nwell.pin": (64, 16),
    "nwell.label": (64, 5),
    "pwell.pin": (122, 16),
    "pwell.label": (64, 59),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "li1": (67, 20),
    "li1.pin": (67, 16),
    "li1.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.pin": (68, 16),
    "met1.label": (68, 5),
    "areaid.standardc": (81, 4),
    "prBoundary": (235, 4),
}

RULES = {
    # diffusion and tap
    "difftap.1": 0.15,      # min diff width
    "difftap.2": 0.42,      # min gate width outside areaid.sc (0.36 inside)
    "difftap.3": 0.27,      # min diff/tap spacing
    "difftap.8": 0.18,      # nwell enclosure of p+ diff
    "difftap.9": 0.34,      # n+ diff spacing to nwell
    # poly
    "poly.1a": 0.15,        # min poly width (gate length)
    "poly.2": 0.21,         # min poly spacing
    "poly.4": 0.075,        # poly on field spacing to diff
    "poly.7": 0.25,         # min source/drain length beyond gate
    "poly.8": 0.13,         # poly endcap beyond diff
    # licon1
    "licon.1": 0.17,        # licon size
    "licon.2": 0.17,        # licon spacing
    "licon.5": 0.04,        # diff enclosure of licon
    "licon.5c": 0.06,       # diff enclosure of licon in one direction (Magic's sky130A.tech)
    "licon.8": 0.05,        # poly enclosure of licon
    "licon.8a": 0.08,       # poly enclosure of licon on one of two opposite sides
    "licon.11": 0.055,      # diff licon spacing to gate
    "licon.13": 0.09,       # diff licon spacing to npc
    "licon.14": 0.19,       # poly licon spacing to diff
    "licon.15": 0.10,       # npc enclosure of poly licon
    "licon.9+psdm.5a": 0.235,  # poly licon spacing to p-diffusion (Magic's sky130A.tech)
    # npc, implants, hvtp
    "npc.1": 0.27,
    "npc.2": 0.27,          # npc spacing
    "npc.4": 0.09,          # npc spacing to gate
    "hvtp.3": 0.18,         # hvtp enclosure of pfet gate
    # li1
    "li.1": 0.17,           # min width
    "li.3": 0.17,           # min spacing
    "li.5": 0.08,           # li1 enclosure of licon on two opposite edges
    "li.6": 0.0561,         # min area (um2)
    # mcon
    "ct.1": 0.17,           # mcon size
    "ct.2": 0.19,           # mcon spacing
    # met1
    "m1.1": 0.14,           # min width
    "m1.2": 0.14,           # min spacing
    "m1.4": 0.03,           # met1 enclosure of mcon
    "m1.5": 0.06,           # met1 enclosure of mcon on two opposite edges
    "m1.6": 0.083,          # min area (um2)
}

# Row template of sky130_fd_sc_hd (architecture section 3), read off the kit's inv_1 and maj3_1.
SITE_W = 0.46
ROW_H = 2.72
LI_TRACK_X0, LI_TRACK_PITCH = 0.23, 0.46     # vertical li1 tracks
M1_TRACK_Y0, M1_TRACK_PITCH = 0.17, 0.34     # horizontal met1 tracks
M1_SIGNAL_TRACKS = [round(M1_TRACK_Y0 + M1_TRACK_PITCH * j, 3) for j in range(1, 7)]  # 0.51 .. 2.21


def rule(name):
    """A rule value by its kit name; an unknown name is an error, never a default."""
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"no rule '{name}' in gemel.tech.RULES") from None
