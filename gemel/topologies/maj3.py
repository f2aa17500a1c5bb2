from gemel.topologies import mirror

FAMILY = "maj3"
PORTS = ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X"]
DIRECTIONS = {"A": "INPUT", "B": "INPUT", "C": "INPUT", "X": "OUTPUT",
              "VGND": "INOUT", "VNB": "INOUT", "VPB": "INOUT", "VPWR": "INOUT"}
USES = {"A": "SIGNAL", "B": "SIGNAL", "C": "SIGNAL", "X": "SIGNAL",
        "VGND": "GROUND", "VNB": "GROUND", "VPB": "POWER", "VPWR": "POWER"}
# Each drive is a set of the PCell's parameters: first-stage and output-stage widths, and the
# output stage's fingers.
DRIVES = {1: mirror.parameters()}

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"


def devices(drive):
    p = mirror.resolve(FAMILY, DRIVES, drive)

    def dev(name, model, d, g, s, b, w):
        return dict(name=name, model=model, d=d, g=g, s=s, b=b, w=w, l=mirror.L)
    return [
        dev("MNA1", NFET, "n1", "A", "VGND", "VNB", p["w_n"]),
        dev("MNB1", NFET, "y", "B", "n1", "VNB", p["w_n"]),
        dev("MNA2", NFET, "n2", "A", "VGND", "VNB", p["w_n"]),
        dev("MNB2", NFET, "n2", "B", "VGND", "VNB", p["w_n"]),
        dev("MNC", NFET, "y", "C", "n2", "VNB", p["w_n"]),
        dev("MPA1", PFET, "p1", "A", "VPWR", "VPB", p["w_p"]),
        dev("MPB1", PFET, "y", "B", "p1", "VPB", p["w_p"]),
        dev("MPA2", PFET, "p2", "A", "VPWR", "VPB", p["w_p"]),
        dev("MPB2", PFET, "p2", "B", "VPWR", "VPB", p["w_p"]),
        dev("MPC", PFET, "y", "C", "p2", "VPB", p["w_p"]),
        dev("MNX", NFET, "X", "y", "VGND", "VNB", p["w_out_n"]),
        dev("MPX", PFET, "X", "y", "VPWR", "VPB", p["w_out_p"]),
    ]


def layout(drive):
    return mirror.layout("C", mirror.resolve(FAMILY, DRIVES, drive))
