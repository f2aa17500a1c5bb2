import copy
from pathlib import Path

import pytest

from gemel.topology import TopologyError, validate

ROOT = Path(__file__).resolve().parents[1]
MAJ3_CDL = ROOT / "cells" / "maj3.cdl"
CELL = "gemel_maj3_1"
PORTS = ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X"]
INPUTS = ("A", "B", "C")
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"

# gemel_maj3_1 as cells/maj3.cdl gives it, kept apart from the generator's table: name, d, g, s, b, model, W, L
ROWS = [
    ("MNA1", "n1", "A", "VGND", "VNB", NFET, 0.42, 0.15),
    ("MNB1", "y", "B", "n1", "VNB", NFET, 0.42, 0.15),
    ("MNA2", "n2", "A", "VGND", "VNB", NFET, 0.42, 0.15),
    ("MNB2", "n2", "B", "VGND", "VNB", NFET, 0.42, 0.15),
    ("MNC", "y", "C", "n2", "VNB", NFET, 0.42, 0.15),
    ("MPA1", "p1", "A", "VPWR", "VPB", PFET, 0.42, 0.15),
    ("MPB1", "y", "B", "p1", "VPB", PFET, 0.42, 0.15),
    ("MPA2", "p2", "A", "VPWR", "VPB", PFET, 0.42, 0.15),
    ("MPB2", "p2", "B", "VPWR", "VPB", PFET, 0.42, 0.15),
    ("MPC", "y", "C", "p2", "VPB", PFET, 0.42, 0.15),
    ("MNX", "X", "y", "VGND", "VNB", NFET, 0.65, 0.15),
    ("MPX", "X", "y", "VPWR", "VPB", PFET, 1.0, 0.15),
]


@pytest.fixture
def table():
    keys = ("name", "d", "g", "s", "b", "model", "w", "l")
    return [dict(zip(keys, row)) for row in ROWS]


def device(table, name):
    return next(entry for entry in table if entry["name"] == name)


def refused(table, ports=PORTS, cdl=MAJ3_CDL, cell=CELL):
    with pytest.raises(TopologyError) as caught:
        validate(cell, ports, table, cdl, INPUTS)
    return str(caught.value)


def test_exact_table_passes(table):
    validate(CELL, PORTS, table, MAJ3_CDL, INPUTS)


def test_missing_device_fails_naming_it(table):
    table.remove(device(table, "MPX"))
    message = refused(table)
    assert f"{CELL}: device MPX: in {MAJ3_CDL}, missing from the topology table" in message


def test_extra_device_fails_naming_it(table):
    table.append(dict(device(table, "MNX"), name="MNX2"))
    assert f"{CELL}: device MNX2: in the topology table, not in {MAJ3_CDL}" in refused(table)


@pytest.mark.parametrize("w", [0.421, 0.419, 0.4206, 0.4194])
def test_width_past_half_a_nanometre_fails_naming_device(table, w):
    device(table, "MNA1")["w"] = w
    message = refused(table)
    assert f"{CELL}: device MNA1: W {w:g} um in the topology table, 0.42 um in {MAJ3_CDL}" \
        in message
    assert message.count("\n") == 0  # only that device


@pytest.mark.parametrize("w", [0.4204, 0.4196, 0.4205, 0.4195])
def test_width_within_half_a_nanometre_passes(table, w):
    device(table, "MNA1")["w"] = w
    validate(CELL, PORTS, table, MAJ3_CDL, INPUTS)


def test_length_differing_fails(table):
    device(table, "MPX")["l"] = 0.18
    assert "device MPX: L 0.18 um in the topology table, 0.15 um" in refused(table)


def test_renamed_gate_net_fails_naming_device_and_net(table):
    device(table, "MNA1")["g"] = "A_"
    assert f"{CELL}: device MNA1: gate net A_ in the topology table, A in" in refused(table)


def test_renamed_drain_fails(table):
    device(table, "MNB1")["d"] = "x"
    assert "device MNB1: drain/source nets n1/x in the topology table, n1/y in" \
        in refused(table)


def test_drain_source_swapped_passes(table):
    for entry in table:
        entry["d"], entry["s"] = entry["s"], entry["d"]
    validate(CELL, PORTS, table, MAJ3_CDL, INPUTS)


def test_model_differing_fails(table):
    device(table, "MNA1")["model"] = "sky130_fd_pr__special_nfet_01v8"
    assert "device MNA1: model sky130_fd_pr__special_nfet_01v8 in the topology table, " \
        "sky130_fd_pr__nfet_01v8 in" in refused(table)


def test_bulk_net_differing_fails(table):
    device(table, "MPC")["b"] = "VPWR"
    assert "device MPC: bulk net VPWR in the topology table, VPB in" in refused(table)


def test_port_order_differing_fails(table):
    ports = ["B", "A"] + PORTS[2:]
    assert f"{CELL}: ports B A C VGND VNB VPB VPWR X in the topology table, " \
        f"A B C VGND VNB VPB VPWR X in {MAJ3_CDL}" in refused(table, ports=ports)


def test_port_missing_fails(table):
    assert f"{CELL}: ports A B C VGND VNB VPB VPWR in" in refused(table, ports=PORTS[:-1])


def test_every_difference_reported(table):
    device(table, "MNA1")["g"] = "A_"
    device(table, "MPX")["w"] = 0.9
    lines = refused(table).splitlines()
    assert len(lines) == 2 and "MNA1" in lines[0] and "MPX" in lines[1]


def test_cell_not_in_cdl_fails(table):
    assert f"gemel_maj3_9: no .SUBCKT gemel_maj3_9 in {MAJ3_CDL}" \
        in refused(table, cell="gemel_maj3_9")


def test_missing_cdl_fails(table, tmp_path):
    absent = tmp_path / "maj3.cdl"
    assert f"{CELL}: cannot check against the CDL: {absent}: no such file" \
        in refused(table, cdl=absent)


def test_garbled_cdl_fails_naming_line(table, tmp_path):
    garbled = tmp_path / "maj3.cdl"
    lines = MAJ3_CDL.read_text().splitlines()
    number = next(i for i, line in enumerate(lines, 1) if line.startswith("MNC "))
    lines[number - 1] = "MNC y C n2 VNB sky130_fd_pr__nfet_01v8 W=0.42"
    garbled.write_text("\n".join(lines) + "\n")
    assert f"{CELL}: cannot check against the CDL: {garbled}:{number}: device MNC: no L=" \
        in refused(table, cdl=garbled)


@pytest.mark.parametrize("spoil, what", [
    (lambda t: device(t, "MNA1").pop("w"), "device MNA1: missing key(s) w"),
    (lambda t: device(t, "MNA1").update(w="0.42"), "device MNA1: w must be a positive number"),
    (lambda t: device(t, "MNA1").update(l=True), "device MNA1: l must be a positive number"),
    (lambda t: device(t, "MNA1").update(g=None), "device MNA1: g must be a non-empty string"),
    (lambda t: device(t, "MNA1").update(W=0.42), "device MNA1: unknown key(s) W"),
    (lambda t: t.append(dict(device(t, "MNA1"))), "device MNA1: appears twice"),
    (lambda t: t.__setitem__(0, ("MNA1", "n1")), "device #0: a dict expected, got tuple"),
])
def test_malformed_entry_fails(table, spoil, what):
    spoil(table)
    assert f"{CELL}: {what}" in refused(table)


def test_devices_not_a_list_fails(table):
    by_name = {entry["name"]: entry for entry in table}
    assert f"{CELL}: devices must be a list of dicts, got dict" in refused(by_name)


def test_table_not_changed_by_validation(table):
    before = copy.deepcopy(table)
    validate(CELL, PORTS, table, MAJ3_CDL, INPUTS)
    assert table == before


# THE LANDED LATCH
# gemel_dicelat_1 as it landed at 566b445, with D on the access devices' sources (LR1)
LANDED_CDL = ROOT / "tests" / "cases" / "topology" / "dicelat_landed.cdl"
LANDED_PORTS = ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]
LANDED_ROWS = [
    *((f"MN{i}", f"x{i}", f"x{(i + 1) % 4}", "VGND", "VNB", NFET, 0.42, 0.15) for i in range(4)),
    *((f"MP{i}", f"x{i}", f"x{(i - 1) % 4}", "VPWR", "VPB", PFET, 0.42, 0.15) for i in range(4)),
    *((f"MA{i}", f"x{i}", "GATE", "D" if i % 2 == 0 else "db", "VNB", NFET, 0.42, 0.15)
      for i in range(4)),
    ("MNDB", "db", "D", "VGND", "VNB", NFET, 0.42, 0.15),
    ("MPDB", "db", "D", "VPWR", "VPB", PFET, 0.42, 0.15),
    ("MNQ", "Q", "x1", "VGND", "VNB", NFET, 0.65, 0.15),
    ("MPQ", "Q", "x1", "VPWR", "VPB", PFET, 1.0, 0.15),
]


def landed_table():
    keys = ("name", "d", "g", "s", "b", "model", "w", "l")
    return [dict(zip(keys, row)) for row in LANDED_ROWS]


def test_landed_latch_refused_for_d_on_the_access_sources():
    with pytest.raises(TopologyError) as caught:
        validate("gemel_dicelat_1", LANDED_PORTS, landed_table(), LANDED_CDL, ("D", "GATE"))
    lines = str(caught.value).splitlines()
    assert lines == [
        "gemel_dicelat_1: input pin D on the source of device MA0; an input must drive gates only",
        "gemel_dicelat_1: input pin D on the source of device MA2; an input must drive gates only",
    ]


def test_landed_latch_equals_its_cdl_apart_from_the_input_rule():
    validate("gemel_dicelat_1", LANDED_PORTS, landed_table(), LANDED_CDL, ())


def test_input_on_a_drain_fails_naming_pin_and_device(table):
    device(table, "MNX")["d"] = "A"
    assert f"{CELL}: input pin A on the drain of device MNX; an input must drive gates only" \
        in refused(table)


def test_input_pin_not_a_port_fails(table):
    with pytest.raises(TopologyError, match="input pin\\(s\\) EN not among the ports"):
        validate(CELL, PORTS, table, MAJ3_CDL, ("A", "EN"))
