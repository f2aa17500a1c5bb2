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


def devices(drive):
    return mirror.devices("C", ("MNC", "MPC"), mirror.resolve(FAMILY, DRIVES, drive))


def layout(drive):
    return mirror.layout("C", mirror.resolve(FAMILY, DRIVES, drive))
