"""th23 drives are parameter sets of one drawing: output fingers and the first stage's W."""
import json
from pathlib import Path

import pytest

from gemel import access, lef, pcell, tech, topologies

CASES = Path(__file__).parent / "cases" / "th23"
TH23 = topologies.load("th23")


def drawn(params):
    """The table's layout as plain lists, boxes rounded as the drawing rounds them."""
    spec = TH23.layout(params)
    return {"sites": spec["sites"], "pins": list(spec["pins"]),
            "labels": [[layer, text, [round(v, 4) for v in xy]]
                       for layer, text, xy in spec["labels"]],
            "shapes": {layer: sorted(([net, list(box)] for net, box in shapes),
                                     key=lambda entry: (entry[1], entry[0] or ""))
                       for layer, shapes in spec["shapes"].items()}}


# DRIVE 1
def test_drive_1_is_drawn_as_before():
    assert drawn(1) == json.loads((CASES / "gemel_th23_1_layout.json").read_text())


def test_drive_1_keeps_one_output_finger_and_its_device_names():
    names = [device["name"] for device in TH23.devices(1)]
    assert names[-2:] == ["MNX", "MPX"] and len(names) == 20


# DRIVE 2
def test_drive_2_widens_the_first_stage_p_row_and_adds_a_second_output_finger():
    one, two = TH23.devices(1), TH23.devices(2)
    widened = [dict(d, w=0.615) if d["model"] == TH23.PFET and d["name"] != "MPX" else d
               for d in one]
    assert two[:len(one)] == widened
    assert [(d["name"], d["model"], d["d"], d["g"], d["s"], d["w"]) for d in two[len(one):]] == [
        ("MNX2", TH23.NFET, "X", "y", "VGND", 0.65), ("MPX2", TH23.PFET, "X", "y", "VPWR", 1.0)]


def test_drive_2_builds_in_14_sites_with_every_pin_on_three_crossings(tmp_path):
    gds = pcell.write_gds("gemel_th23_2", str(tmp_path / "gemel_th23_2.gds"))
    layout, cell = lef.read_cell(gds, "gemel_th23_2")
    width, _ = lef.cell_size(layout, cell)
    assert width * tech.DBU == pytest.approx(14 * tech.SITE_W)
    counts = access.count_from_gds(gds, "gemel_th23_2")
    assert set(counts) == {"A", "B", "C", "X"}
    assert all(len(points) >= 3 for points in counts.values()), counts


def test_each_further_finger_moves_the_logic_one_site():
    one, two = drawn(TH23.parameters()), drawn(TH23.parameters(fingers=2))
    assert two["sites"] == one["sites"] + 1
    b_pin = [box for net, box in one["shapes"]["li1"] if net == "B"]
    moved = [[round(box[0] + tech.SITE_W, 4), box[1], round(box[2] + tech.SITE_W, 4), box[3]]
             for box in b_pin]
    assert moved == [box for net, box in two["shapes"]["li1"] if net == "B"]


# FIRST STAGE
def test_first_stage_width_reaches_the_devices_and_the_rows():
    params = TH23.parameters(w_n=0.5, w_p=0.55, fingers=2)
    widths = {d["name"]: d["w"] for d in TH23.devices(params)}
    assert widths["MNA1"] == 0.5 and widths["MPF"] == 0.55 and widths["MNX2"] == 0.65
    boxes = [box for _, box in TH23.layout(params)["shapes"]["diff"]]
    assert any(box[3] == 0.735 for box in boxes)                 # n-row: 0.235 + 0.5
    assert any(box[1] == 1.575 and box[3] == 2.125 for box in boxes)     # p-row: its top kept


@pytest.mark.parametrize("name, widest", [("w_n", 0.65), ("w_p", 0.615)])
def test_widest_first_stage_is_drawn_and_one_step_past_it_refused(name, widest):
    assert TH23.widest() == (0.65, 0.615)
    TH23.layout(TH23.parameters(**{name: widest}))
    with pytest.raises(ValueError, match=f"{name} {round(widest + 0.005, 4)} um is wider"):
        TH23.layout(TH23.parameters(**{name: round(widest + 0.005, 4)}))


# REFUSED PARAMETER SETS
@pytest.mark.parametrize("fingers", [0, -1])
def test_fingers_below_one_are_refused_by_name(fingers):
    with pytest.raises(ValueError, match=f"fingers {fingers}"):
        TH23.devices(TH23.parameters(fingers=fingers))
    with pytest.raises(ValueError, match=f"fingers {fingers}"):
        TH23.layout(TH23.parameters(fingers=fingers))


@pytest.mark.parametrize("name", ["w_n", "w_p", "w_out_n", "w_out_p"])
@pytest.mark.parametrize("width", [0.36, 0.419])
def test_a_width_below_the_least_is_refused_by_name(name, width):
    params = dict(TH23.parameters(), **{name: width})
    with pytest.raises(ValueError, match=f"{name} {width} um is below the device's least W"):
        TH23.devices(params)


def test_the_least_width_itself_is_drawn():
    TH23.layout(TH23.parameters(w_n=0.42, w_p=0.42))


@pytest.mark.parametrize("change, message", [
    ({"fingers": "2"}, "fingers '2'"),
    ({"fingers": 1.0}, "fingers 1.0"),
    ({"w_n": "0.5"}, "w_n '0.5' is not a width"),
    ({"w_out_n": 0.55}, "output finger is drawn at W 0.65/1.0 only"),
    ({"first_fingers": 2}, "first_fingers 2; the first stage is drawn in one finger")])
def test_garbled_parameters_are_refused(change, message):
    with pytest.raises(ValueError, match=message):
        TH23.devices(dict(TH23.parameters(), **change))


def test_a_parameter_set_without_fingers_is_refused():
    params = TH23.parameters()
    del params["fingers"]
    with pytest.raises(ValueError, match="no fingers"):
        TH23.layout(params)
