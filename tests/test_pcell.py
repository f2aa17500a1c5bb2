"""The generator refuses a topology table that differs from the CDL, and draws pins with access."""
import pytest

from gemel import access, lef, pcell, topologies, topology


def test_table_differing_from_the_cdl_is_refused(monkeypatch):
    table = topologies.load("maj3")
    good = table.devices

    def wider(drive):
        devs = good(drive)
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


def test_every_signal_pin_reaches_the_minimum_of_track_crossings(tmp_path):
    gds = pcell.write_gds("gemel_maj3_1", str(tmp_path / "gemel_maj3_1.gds"))
    counts = access.count_from_gds(gds, "gemel_maj3_1")
    assert set(counts) == {"A", "B", "C", "X"}
    minimum = access.min_access_points(access.DEFAULT_SPEC)
    assert all(len(points) >= minimum for points in counts.values()), counts


def test_pins_are_the_labelled_li1(tmp_path):
    gds = pcell.write_gds("gemel_maj3_1", str(tmp_path / "gemel_maj3_1.gds"))
    layout, cell = lef.read_cell(gds, "gemel_maj3_1")
    assert set(lef.signal_pins(layout, cell)) == {"A", "B", "C", "X"}
