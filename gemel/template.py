"""Row template of every gemel cell (architecture section 3).

Heights are those of sky130_fd_sc_hd (read off the kit's inv_1 and maj3_1, y from the cell's
bottom edge); the width is a whole number of unithd sites.  Nothing here is copied from a kit
cell: each layer is one rectangle across the cell, or the rail contacts on the site pitch.
"""
from gemel import tech

# y spans (um) of the full-width template layers
NWELL_Y = (1.305, 2.910)
NWELL_SIDE = 0.19           # n-well past each side, as the kit's cells
HVTP_Y = (1.250, 2.720)
PSDM_Y = (1.355, 2.910)
NSDM_Y = (-0.190, 1.015)
# Gate-contact band: the kit's 0.975..1.345, with its top raised by 15 nm so that a poly licon
# at 1.09..1.26 keeps licon.15 (npc enclosure 0.10) and an li1 lane below it keeps li.3.
NPC_Y = (0.975, 1.360)
MET1_VGND_Y = (-0.240, 0.240)
MET1_VPWR_Y = (2.480, 2.960)
LI1_VGND_Y = (-0.085, 0.085)
LI1_VPWR_Y = (2.635, 2.805)
DIFF_Y = (0.235, 2.485)     # diffusion kept within these heights
RAIL_MCON_X0 = 0.145        # rail mcons on the 0.46 pitch, as the kit's rails


def width_um(sites):
    if int(sites) != sites or sites < 1:
        raise ValueError(f"a cell is a whole number of unithd sites, not {sites}")
    return round(sites * tech.SITE_W, 3)


def template_shapes(sites):
    """Template rectangles as (layer name, (x1, y1, x2, y2)) in um."""
    w = width_um(sites)
    h = tech.ROW_H
    shapes = [
        ("nwell", (-NWELL_SIDE, NWELL_Y[0], w + NWELL_SIDE, NWELL_Y[1])),
        ("hvtp", (0.0, HVTP_Y[0], w, HVTP_Y[1])),
        ("psdm", (0.0, PSDM_Y[0], w, PSDM_Y[1])),
        ("nsdm", (0.0, NSDM_Y[0], w, NSDM_Y[1])),
        ("npc", (0.0, NPC_Y[0], w, NPC_Y[1])),
        ("met1", (0.0, MET1_VGND_Y[0], w, MET1_VGND_Y[1])),
        ("met1", (0.0, MET1_VPWR_Y[0], w, MET1_VPWR_Y[1])),
        ("li1", (0.0, LI1_VGND_Y[0], w, LI1_VGND_Y[1])),
        ("li1", (0.0, LI1_VPWR_Y[0], w, LI1_VPWR_Y[1])),
        ("areaid.standardc", (0.0, 0.0, w, h)),
        ("prBoundary", (0.0, 0.0, w, h)),
        # rail pins: met1 rails, the wells' pin shapes over the rails as the kit's cells
        ("met1.pin", (0.0, MET1_VGND_Y[0], w, MET1_VGND_Y[1])),
        ("met1.pin", (0.0, MET1_VPWR_Y[0], w, MET1_VPWR_Y[1])),
        ("nwell.pin", (0.145, 2.635, 0.315, 2.805)),
        ("pwell.pin", (0.145, -0.085, 0.315, 0.085)),
    ]
    ct = tech.rule("ct.1")
    for k in range(int(sites)):
        x = RAIL_MCON_X0 + k * tech.SITE_W
        shapes.append(("mcon", (x, LI1_VGND_Y[0], x + ct, LI1_VGND_Y[1])))
        shapes.append(("mcon", (x, LI1_VPWR_Y[0], x + ct, LI1_VPWR_Y[1])))
    return shapes


def template_labels(sites):
    """Rail and well labels as (layer name, text, (x, y))."""
    w = width_um(sites)
    return [
        ("met1.label", "VGND", (w / 2, 0.0)),
        ("met1.label", "VPWR", (w / 2, tech.ROW_H)),
        ("nwell.label", "VPB", (0.23, 2.72)),
        ("pwell.label", "VNB", (0.23, 0.0)),
    ]
