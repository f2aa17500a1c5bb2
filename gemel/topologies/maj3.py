from gemel.topologies import mirror

FAMILY = "maj3"
PORTS = ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X"]
DIRECTIONS = {"A": "INPUT", "B": "INPUT", "C": "INPUT", "X": "OUTPUT",
              "VGND": "INOUT", "VNB": "INOUT", "VPB": "INOUT", "VPWR": "INOUT"}
USES = {"A": "SIGNAL", "B": "SIGNAL", "C": "SIGNAL", "X": "SIGNAL",
        "VGND": "GROUND", "VNB": "GROUND", "VPB": "POWER", "VPWR": "POWER"}
STORAGE = ()  # combinational

# Each drive is a set of the PCell's parameters: first-stage widths, the width of each output
# finger, the output stage's fingers and the join of the B gates. Drive 4 joins them on met1,
# so that its first-stage p-row can reach the row's top.
DRIVES = {
    1: mirror.parameters(),
    2: mirror.parameters(w_p=0.63, fingers=2),
    4: mirror.parameters(w_n=0.65, w_p=0.99, fingers=4, b_join="met1"),
}


def devices(drive):
    return mirror.devices("C", ("MNC", "MPC"), mirror.resolve(FAMILY, DRIVES, drive))


def layout(drive):
    return mirror.layout("C", mirror.resolve(FAMILY, DRIVES, drive))
