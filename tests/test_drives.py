import json
import tomllib
from pathlib import Path

import pytest

import klayout.db as db

from gemel import pcell, strip, tech, template, topologies, topology
from gemel.characterize import run
from gemel.topologies import mirror

ROOT = Path(__file__).resolve().parents[1]
KEPT = ROOT / "tests" / "cases" / "drives"
LIMITS = ROOT / "signoff" / "gemel.limits.toml"


def width_limit(cell):
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"]
            if row["name"] == f"{cell}_width"]
    assert len(rows) == 1, f"{LIMITS} has {len(rows)} width rows for {cell}"
    return rows[0]["max"]


def as_kept(spec):
    return dict(sites=spec["sites"], pins=list(spec["pins"]),
                labels=[[layer, text, list(xy)] for layer, text, xy in spec["labels"]],
                shapes={layer: [[net, list(box)] for net, box in shapes]
                        for layer, shapes in spec["shapes"].items()})


# DRIVES AS PARAMETER SETS

@pytest.mark.parametrize("cell, sites", [("gemel_maj3_2", 10), ("gemel_maj3_4", 12),
                                         ("gemel_th22_2", 10)])
def test_each_new_drive_builds_within_its_width_limit(tmp_path, cell, sites):
    family, drive = topologies.split_cell_name(cell)
    pcell.write_gds(cell, str(tmp_path / f"{cell}.gds"))
    drawn = topologies.load(family).layout(drive)["sites"]
    assert drawn == sites
    assert template.width_um(drawn) + 2 * template.NWELL_SIDE <= width_limit(cell) + 1e-9


@pytest.mark.parametrize("family", ["maj3", "th22"])
def test_drive_1_is_drawn_as_before(family):
    kept = json.loads((KEPT / f"gemel_{family}_1.json").read_text())
    assert as_kept(topologies.load(family).layout(1)) == kept


def test_output_fingers_are_devices_of_their_own():
    table = topologies.load("maj3")
    one = {d["name"] for d in table.devices(1)}
    assert {"MNX", "MPX"} <= one and not any(name.startswith("MNX1") for name in one)
    four = [d for d in table.devices(4) if d["g"] == "y"]
    assert sorted(d["name"] for d in four) == ["MNX1", "MNX2", "MNX3", "MNX4",
                                               "MPX1", "MPX2", "MPX3", "MPX4"]
    assert {d["w"] for d in four if d["model"] == mirror.NFET} == {0.65}
    assert {d["w"] for d in four if d["model"] == mirror.PFET} == {1.0}


def test_a_drive_differing_from_its_cdl_subcircuit_is_refused(monkeypatch):
    table = topologies.load("maj3")
    monkeypatch.setitem(table.DRIVES, 2, dict(table.DRIVES[2], w_p=0.42))
    with pytest.raises(topology.TopologyError, match="gemel_maj3_2: device MPA1: W 0.42 um"):
        pcell.build_cell("gemel_maj3_2")


def test_a_wider_first_stage_moves_only_its_p_row_down():
    narrow = mirror.plan(mirror.parameters(fingers=2))
    wide = mirror.plan(mirror.parameters(w_p=0.63, fingers=2))
    assert (narrow.p_low, wide.p_low) == (mirror.P_LOW, 1.495)
    assert wide.second.gate_x == narrow.second.gate_x
    assert wide.second.rows(0, "p") == (1.495, mirror.P_TOP_FIRST)


def test_drive_4_joins_b_on_met1_and_its_p_row_reaches_the_rows_top():
    table = topologies.load("maj3")
    assert table.DRIVES[4]["b_join"] == "met1"
    placed = mirror.plan(table.DRIVES[4])
    assert all(placed.second.rows(k, "p") == (1.495, strip.P_TOP) for k in range(4))
    assert placed.first.rows(4, "p") == (1.495, strip.P_TOP)
    shapes = table.layout(4)["shapes"]
    poly_b = [box for net, box in shapes["poly"] if net == "B"]
    assert max(box[2] - box[0] for box in poly_b) < 0.3
    assert {net for net, _ in shapes["met1"]} == {"y", "B"}


def test_the_pcell_draws_the_b_join_of_the_parameter_set():
    ly, top = pcell.build_cell("gemel_maj3_4")
    poly = db.Region(top.begin_shapes_rec(ly.layer(*tech.LAYERS["poly"]))).merged()
    drawn = db.Region()
    for _, box in topologies.load("maj3").layout(4)["shapes"]["poly"]:
        drawn.insert(db.DBox(*box).to_itype(ly.dbu))
    assert (poly ^ drawn.merged()).is_empty()


def test_strip_1_b_gate_jogs_only_where_the_jog_fits():
    assert mirror.plan(mirror.parameters()).jog
    assert mirror.plan(mirror.parameters(w_n=0.45, w_p=0.49)).jog
    straight = mirror.plan(mirror.parameters(w_n=0.46))
    assert not straight.jog and straight.shift == 1
    assert not mirror.plan(mirror.parameters(w_p=0.5)).jog


# PARAMETER CHECKS

@pytest.mark.parametrize("family", ["maj3", "th22"])
@pytest.mark.parametrize("fingers", [0, -1, 1.0, True, None])
def test_fingers_that_are_no_whole_count_are_refused_by_name(family, fingers):
    table = topologies.load(family)
    with pytest.raises(ValueError, match=rf"{family}: fingers {fingers!r}; the output stage "
                                         rf"needs one finger or more"):
        table.layout(dict(table.DRIVES[1], fingers=fingers))


@pytest.mark.parametrize("family", ["maj3", "th22"])
@pytest.mark.parametrize("name, device", [("w_n", "nfet_01v8"), ("w_p", "pfet_01v8_hvt"),
                                          ("w_out_n", "nfet_01v8"),
                                          ("w_out_p", "pfet_01v8_hvt")])
@pytest.mark.parametrize("w", [0.36, 0.419])
def test_a_width_below_the_devices_least_is_refused_by_name(family, name, device, w):
    table = topologies.load(family)
    with pytest.raises(ValueError, match=rf"{family}: {name} {w} um is below the device's "
                                         rf"least W \({device}, 0.42 um\)"):
        table.devices(dict(table.DRIVES[1], **{name: w}))


@pytest.mark.parametrize("name", ["w_n", "w_p", "w_out_n", "w_out_p"])
def test_the_least_width_itself_is_drawn(name):
    params = mirror.parameters(**{name: 0.42})
    assert mirror.resolve("maj3", {}, params)[name] == 0.42


@pytest.mark.parametrize("value", ["0.42", None, float("nan")])
def test_a_garbled_width_is_refused_by_name(value):
    with pytest.raises(ValueError, match=r"maj3: w_p .* is not a width in um"):
        mirror.resolve("maj3", {}, mirror.parameters(w_p=value))


def test_a_parameter_set_missing_a_parameter_is_refused_by_name():
    params = mirror.parameters()
    del params["w_out_p"]
    with pytest.raises(ValueError, match="maj3: no w_out_p in the parameter set"):
        mirror.resolve("maj3", {}, params)


def test_odd_finger_counts_past_one_are_refused():
    assert mirror.resolve("maj3", {}, mirror.parameters(fingers=2))["fingers"] == 2
    with pytest.raises(ValueError, match="fingers 3: an output stage of 1 or an even number"):
        mirror.resolve("maj3", {}, mirror.parameters(fingers=3))


def test_the_widest_first_stage_is_drawn_and_a_wider_one_refused():
    widest = mirror.parameters(w_n=0.65, w_p=0.63, fingers=4)
    assert mirror.resolve("maj3", {}, widest) == widest
    with pytest.raises(ValueError, match="w_p 0.631 um: the first stage's pfets are at most 0.63"):
        mirror.resolve("maj3", {}, dict(widest, w_p=0.631))
    with pytest.raises(ValueError, match="w_out_n 0.65 um is narrower than the first stage's "
                                         "w_n 0.651 um"):
        mirror.resolve("maj3", {}, dict(widest, w_n=0.651))


def test_the_widest_first_stage_joined_on_met1_is_drawn_and_a_wider_one_refused():
    widest = mirror.parameters(w_n=0.65, w_p=0.99, fingers=4, b_join="met1")
    assert mirror.resolve("maj3", {}, widest) == widest
    with pytest.raises(ValueError, match="w_p 0.991 um: the first stage's pfets are at most 0.99 "
                                         "um, between the gate row and the row's top"):
        mirror.resolve("maj3", {}, dict(widest, w_p=0.991))
    with pytest.raises(ValueError, match="w_p 0.64 um: the first stage's pfets are at most 0.63 "
                                         "um, between the gate row and the B strap"):
        mirror.resolve("maj3", {}, dict(widest, w_p=0.64, b_join="strap"))


@pytest.mark.parametrize("b_join", ["poly", "", None, True])
def test_a_garbled_b_join_is_refused_by_name(b_join):
    with pytest.raises(ValueError, match=rf"maj3: b_join {b_join!r}; the B gates are joined by "
                                         rf"'strap' or 'met1'"):
        mirror.resolve("maj3", {}, mirror.parameters(fingers=2, b_join=b_join))


def test_a_b_join_on_met1_is_refused_with_one_finger_or_the_feedback_lane():
    with pytest.raises(ValueError, match="maj3: b_join 'met1' is drawn with an even number of "
                                         "output fingers only"):
        topologies.load("maj3").layout(mirror.parameters(b_join="met1"))
    with pytest.raises(ValueError, match="b_join 'met1' is not drawn with the feedback lane"):
        topologies.load("th22").layout(mirror.parameters(fingers=2, b_join="met1"))


def test_an_output_finger_past_its_row_is_refused_by_name():
    with pytest.raises(ValueError, match="w_out_n/w_out_p 0.65/1.006 um: one output finger is "
                                         "at most 0.65/1.005 um"):
        mirror.resolve("th22", {}, mirror.parameters(w_out_p=1.006, fingers=2))


@pytest.mark.parametrize("first_fingers", [0, 2])
def test_a_fingered_first_stage_is_refused_by_name(first_fingers):
    params = dict(mirror.parameters(fingers=2), first_fingers=first_fingers)
    with pytest.raises(ValueError, match=f"maj3: first_fingers {first_fingers}; the first stage "
                                         f"is drawn in one finger"):
        mirror.resolve("maj3", {}, params)
    assert mirror.resolve("maj3", {}, dict(params, first_fingers=1))["fingers"] == 2


# FOOTPRINT
@pytest.mark.parametrize("family, drives", [("maj3", (1, 2, 4)), ("th22", (1, 2)),
                                            ("th23", (1, 2))])
def test_drives_of_a_family_share_its_footprint_and_differ_in_name(family, drives):
    facts = {drive: run.cell_facts(f"gemel_{family}_{drive}") for drive in drives}
    assert {found["footprint"] for found in facts.values()} == {f"gemel_{family}"}
    assert len({found["area_um2"] for found in facts.values()}) == len(drives)
    assert len({f"gemel_{family}_{drive}" for drive in drives}) == len(drives)
