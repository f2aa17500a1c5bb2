from pathlib import Path

import pytest

from gemel.cdl import CdlError, Device, parse_cdl, parse_extracted

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cdl"
KIT_MAJ3_PORTS = ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X"]


def test_maj3_cdl_parses_to_12_devices_in_kit_port_order():
    subckts = parse_cdl(ROOT / "cells" / "maj3.cdl")
    maj3 = subckts["gemel_maj3_1"]
    assert maj3.ports == KIT_MAJ3_PORTS
    assert len(maj3.devices) == 12
    assert maj3.devices["MNA1"] == Device("MNA1", "sky130_fd_pr__nfet_01v8",
                                          "n1", "A", "VGND", "VNB", 0.42, 0.15)
    assert maj3.devices["MPX"].w == 1.0


def test_good_case_accepts_every_allowed_form():
    subckts = parse_cdl(CASES / "good_inv.cdl")
    assert list(subckts) == ["gemel_inv_1", "gemel_buf_1"]
    inv = subckts["gemel_inv_1"]
    assert inv.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert inv.devices["MN0"] == Device("MN0", "sky130_fd_pr__nfet_01v8",
                                        "Y", "A", "VGND", "VNB", 0.65, 0.15)
    mp0 = inv.devices["mp0"]  # continued on a '+' line
    assert (mp0.model, mp0.w, mp0.l) == ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)
    assert mp0.params == {"AS": "0.26"}
    buf = subckts["gemel_buf_1"]
    assert buf.devices["MN0"].w == 0.36  # 'W = 0.36' with spaces
    assert buf.devices["MP0"].model == "sky130_fd_pr__pfet_01v8_hvt"  # model on the '+' line


@pytest.mark.parametrize("case, line, what", [
    ("bad_unknown_element.cdl", 3, "element R1"),
    ("bad_dot_card.cdl", 1, "dot-card .GLOBAL"),
    ("bad_device_outside.cdl", 4, "device MP0 outside"),
    ("bad_missing_w.cdl", 2, "no W="),
    ("bad_missing_l.cdl", 2, "no L="),
    ("bad_nonnumeric.cdl", 3, "W=1.0n is not a number"),
    ("bad_too_few_nodes.cdl", 2, "too few nodes"),
    ("bad_duplicate_device.cdl", 4, "device mn0 appears twice"),
    ("bad_nested_subckt.cdl", 2, ".SUBCKT inside .SUBCKT gemel_buf_1"),
    ("bad_unterminated.cdl", 2, ".SUBCKT gemel_inv_1 has no .ENDS"),
    ("bad_ends_name.cdl", 3, ".ENDS gemel_inv_2 closes .SUBCKT gemel_inv_1"),
    ("bad_multiplier.cdl", 2, "m=2"),
    ("bad_continuation_first.cdl", 2, "continuation"),
])
def test_garbled_case_names_file_line_and_fault(case, line, what):
    path = CASES / case
    with pytest.raises(CdlError) as caught:
        parse_cdl(path)
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: ")
    assert what in message
    assert caught.value.line == line


@pytest.mark.parametrize("value", ["abc", "0.42um", "1e", "-0.42", "0"])
def test_width_not_a_positive_number_in_um_fails(tmp_path, value):
    path = tmp_path / "w.cdl"
    path.write_text(".SUBCKT c A B\nM0 A B A B sky130_fd_pr__nfet_01v8 W=%s L=0.15\n.ENDS\n" % value)
    with pytest.raises(CdlError, match=rf"w\.cdl:2: device M0: W={value} "):
        parse_cdl(path)


def test_exponent_and_u_suffix_read_in_um(tmp_path):
    path = tmp_path / "e.cdl"
    path.write_text(".SUBCKT c A B\nM0 A B A B sky130_fd_pr__nfet_01v8 W=4.2e-1 L=.15U\n.ENDS c\n")
    device = parse_cdl(path)["c"].devices["M0"]
    assert (device.w, device.l) == (0.42, 0.15)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.cdl"
    with pytest.raises(CdlError, match="absent.cdl: no such file"):
        parse_cdl(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.cdl"
    path.write_text("")
    with pytest.raises(CdlError, match="empty.cdl: no .SUBCKT in the file"):
        parse_cdl(path)


def test_comments_only_file_fails():
    with pytest.raises(CdlError, match="bad_no_subckt.cdl: no .SUBCKT"):
        parse_cdl(CASES / "bad_no_subckt.cdl")


# EXTRACTED NETLISTS
EXTRACTED = """* nokit_inv_1 in the form Magic extracts
.subckt nokit_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.8 as=0.17 ps=1.8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.5 as=0.26 ps=2.5 w=1 l=0.15
Cw0 A Y 1.2e-16
Cw1 Y VGND 3.4e-16
.ends
"""


def test_extracted_netlist_keeps_devices_and_counts_capacitors(tmp_path):
    path = tmp_path / "nokit_inv_1.spice"
    path.write_text(EXTRACTED)
    subckt = parse_extracted(path)["nokit_inv_1"]
    devices = [(device.name, device.g, device.w) for device in subckt.devices.values()]
    assert devices == [("X0", "A", 0.65), ("X1", "A", 1.0)]
    assert subckt.devices["X0"].params["as"] == "0.17" and subckt.capacitors == 2
    with pytest.raises(CdlError, match="element X0 is not accepted"):
        parse_cdl(path)


@pytest.mark.parametrize("damage, match", [("w=0.65 ", "w=0.65u is not a plain number"),
                                           ("1.2e-16", "capacitor Cw0")])
def test_extracted_netlist_is_read_strictly(tmp_path, damage, match):
    path = tmp_path / "nokit_inv_1.spice"
    path.write_text(EXTRACTED.replace(damage, "w=0.65u " if damage.startswith("w") else "farads"))
    with pytest.raises(CdlError, match=match):
        parse_extracted(path)
