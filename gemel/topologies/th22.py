from gemel.topologies import mirror

FAMILY = "th22"
PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]
DIRECTIONS = {"A": "INPUT", "B": "INPUT", "X": "OUTPUT",
              "VGND": "INOUT", "VNB": "INOUT", "VPB": "INOUT", "VPWR": "INOUT"}
USES = {"A": "SIGNAL", "B": "SIGNAL", "X": "SIGNAL",
        "VGND": "GROUND", "VNB": "GROUND", "VPB": "POWER", "VPWR": "POWER"}
STORAGE = ("y",)  # X follows y through the output inverter

# Each drive is a set of the PCell's parameters, as for maj3.
DRIVES = {1: mirror.parameters(), 2: mirror.parameters(w_p=0.63, fingers=2)}


def devices(drive):
    return mirror.devices("X", ("MNF", "MPF"), mirror.resolve(FAMILY, DRIVES, drive))


def layout(drive):
    return mirror.layout("X", mirror.resolve(FAMILY, DRIVES, drive), feedback=True)
