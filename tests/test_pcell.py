"""The generator refuses a topology table that differs from the CDL, and draws pins with access."""
import pytest

from gemel import access, lef, pcell, topologies, topology


def test_table_differing_from_the_cdl_is_refused(monkeypatch):
    table = topologies.load("maj3")
    good = table.devices

    def wider(params):
        devs = good(params)
        devs[0] = dict(devs[0], w=0.43)
        return devs
    monkeypatch.setattr(table, "devices", wider)
    with pytest.raises(topology.TopologyError, match="MNA1"):
        pcell.build_cell("gemel_maj3_1")


def test_undrawn_drive_and_family_are_refused():
    with pytest.raises(ValueError, match="drive 3"):
        pcell.build_cell("gemel_maj3_3")
    with pytest.raises(KeyError, match="nokit"):
        topologies.load("nokit")
    with pytest.raises(ValueError):
        topologies.split_cell_name("maj3_1")


@pytest.mark.parametrize("cell, pins", [("gemel_maj3_1", {"A", "B", "C", "X"}),
                                        ("gemel_maj3_2", {"A", "B", "C", "X"}),
                                        ("gemel_maj3_4", {"A", "B", "C", "X"}),
                                        ("gemel_th22_1", {"A", "B", "X"}),
                                        ("gemel_th22_2", {"A", "B", "X"}),
                                        ("gemel_th23_1", {"A", "B", "C", "X"}),
                                        ("gemel_dicelat_1", {"D", "GATE", "Q"})])
def test_every_signal_pin_reaches_the_minimum_of_track_crossings(tmp_path, cell, pins):
    gds = pcell.write_gds(cell, str(tmp_path / f"{cell}.gds"))
    counts = access.count_from_gds(gds, cell)
    assert set(counts) == pins
    minimum = access.min_access_points(access.DEFAULT_SPEC)
    assert all(len(points) >= minimum for points in counts.values()), counts


def test_parameters_the_layout_cannot_draw_are_refused():
    table = topologies.load("th22")
    params = dict(table.DRIVES[1])
    with pytest.raises(ValueError, match="fingers 3: an output stage of 1 or an even number"):
        table.layout(dict(params, fingers=3))
    with pytest.raises(ValueError, match="w_p 0.64 um: the first stage's pfets are at most 0.63"):
        table.layout(dict(params, w_p=0.64))


TH23_DEVICES = topologies.load("th23").devices(1)


def _without(names, rename=None):
    rename = rename or {}
    return [dict(d, d=rename.get(d["d"], d["d"]), s=rename.get(d["s"], d["s"]))
            for d in TH23_DEVICES if d["name"] not in names]


def test_th23_draws_both_hysteresis_devices_or_neither(monkeypatch):
    table = topologies.load("th23")
    monkeypatch.setattr(table, "devices", lambda drive: _without({"MNF"}))
    with pytest.raises(ValueError, match="MNF and MPF are drawn together"):
        table.layout(1)
    monkeypatch.setattr(table, "devices", lambda drive: _without({"MPF"}, {"q": "y"}))
    with pytest.raises(ValueError, match="MNF and MPF are drawn together"):
        table.layout(1)


def test_th23_without_hysteresis_leaves_out_the_x_column(monkeypatch):
    table = topologies.load("th23")
    drawn = table.layout(1)["shapes"]
    assert any(net == "X" for net, _ in drawn["poly"])
    monkeypatch.setattr(table, "devices", lambda drive: _without({"MNF", "MPF"}, {"q": "y"}))
    static = table.layout(1)["shapes"]
    assert not any(net == "X" for net, _ in static["poly"])
    assert len(static["poly"]) == len(drawn["poly"]) - 2     # the X gate and its pad
    assert len(static["licon1"]) == len(drawn["licon1"]) - 2     # its gate and y's n contact


def test_the_latch_refuses_what_its_layout_cannot_draw():
    table = topologies.load("dicelat")
    params = dict(table.DRIVES[1])
    with pytest.raises(ValueError, match="2 fingers is not drawn"):
        table.layout(dict(params, fingers=2))
    with pytest.raises(ValueError, match="drawn at W 0.65/0.42 only"):
        table.devices(dict(params, w_p=0.5))
    with pytest.raises(ValueError, match="output stage is drawn at W 0.65/1.0 only"):
        table.layout(dict(params, w_out_p=1.2))
    with pytest.raises(ValueError, match="no drive 2"):
        pcell.build_cell("gemel_dicelat_2")


def test_the_latch_store_is_the_cdl_interlock():
    """Node xi is pulled down by a device gated by x(i+1) and up by one gated by x(i-1)."""
    devices = {d["name"]: d for d in topologies.load("dicelat").devices(1)}
    for i in range(4):
        assert (devices[f"MN{i}"]["d"], devices[f"MN{i}"]["g"]) == (f"x{i}", f"x{(i + 1) % 4}")
        assert (devices[f"MP{i}"]["d"], devices[f"MP{i}"]["g"]) == (f"x{i}", f"x{(i + 3) % 4}")



def test_the_latch_is_written_by_pull_down_stacks_from_inverters_of_d():
    """GATE at each storage node over a data device to VGND: db on x0 and x2, dd on x1 and x3;
    D drives the db inverter's gates and nothing else."""
    devices = {d["name"]: d for d in topologies.load("dicelat").devices(1)}
    below = {}
    for i in range(4):
        access = devices[f"MA{i}"]
        assert (access["d"], access["g"]) == (f"x{i}", "GATE")
        below[i] = access["s"]
    data = {d["d"]: d for d in devices.values() if d["name"].startswith("MW")}
    for i, middle in below.items():
        assert (data[middle]["g"], data[middle]["s"]) == ("db" if i % 2 == 0 else "dd", "VGND")
    assert below[1] == below[3] and below[0] != below[2]
    assert {(d["d"], d["g"]) for d in devices.values() if "D" in (d["d"], d["g"], d["s"])} == {
        ("db", "D")}
    assert {d["g"] for d in devices.values() if d["d"] == "dd"} == {"db"}


def test_output_stage_width_reaches_the_devices_and_the_drawing():
    table = topologies.load("maj3")
    narrower = dict(table.DRIVES[1], w_out_n=0.55)
    assert [d["w"] for d in table.devices(narrower) if d["name"] == "MNX"] == [0.55]
    boxes = [box for net, box in table.layout(narrower)["shapes"]["diff"]]
    assert max(box[3] for box in boxes) == 2.485
    assert any(abs(box[3] - (0.235 + 0.55)) < 1e-9 for box in boxes)
    with pytest.raises(ValueError, match="at most 0.65/1.0"):
        table.layout(dict(table.DRIVES[1], w_out_n=0.651))


def test_pins_are_the_labelled_li1(tmp_path):
    gds = pcell.write_gds("gemel_maj3_1", str(tmp_path / "gemel_maj3_1.gds"))
    layout, cell = lef.read_cell(gds, "gemel_maj3_1")
    assert set(lef.signal_pins(layout, cell)) == {"A", "B", "C", "X"}


def test_a_drawing_that_raises_fails_the_build(monkeypatch, tmp_path):
    # klayout's PCell wrapper swallows the error; the build must not write an empty cell
    from gemel.topologies import th22

    def broken(drive):
        raise ValueError("planted: no layout")
    monkeypatch.setattr(th22, "layout", broken)
    with pytest.raises(RuntimeError, match="planted: no layout"):
        pcell.write_gds("gemel_th22_1", str(tmp_path / "gemel_th22_1.gds"))
    assert not (tmp_path / "gemel_th22_1.gds").exists()
