"""The area stand-in: prBoundary and LEF SIZE against the specification's area row."""
import pytest

from gemel import area, lef, pcell, topologies
from cases.synthcell import SynthCell

LIMITS_9_SITES = """
[[spec]]
name = "nokit_cell_area"
figure = "nokit_cell.area_um2"
max = 11.27
unit = "um2"
[[spec]]
name = "nokit_cell_area_stretch"
figure = "nokit_cell.area_um2"
max = 10.01
stretch = true
"""


def _cell(tmp_path, sites):
    c = SynthCell("nokit_cell", sites=sites)
    c.template()
    gds = tmp_path / "nokit_cell.gds"
    c.layout.write(str(gds))
    return gds


def _lef(tmp_path, width, height=2.72):
    p = tmp_path / "nokit_cell.lef"
    p.write_text(f"MACRO nokit_cell\n  SIZE {width:.3f} BY {height:.3f} ;\nEND nokit_cell\n")
    return p


def _limits(tmp_path, text=LIMITS_9_SITES):
    p = tmp_path / "limits.toml"
    p.write_text(text)
    return p


def test_nine_sites_meet_the_row(tmp_path):
    row, a, limit = area.check(_cell(tmp_path, 9), _lef(tmp_path, 4.14), "nokit_cell", _limits(tmp_path))
    assert (row, a, limit) == ("nokit_cell_area", 11.2608, 11.27)


def test_ten_sites_fail_the_row(tmp_path):
    # the case just past the limit: one site more than the row allows
    with pytest.raises(area.AreaError, match="at most 11.27"):
        area.check(_cell(tmp_path, 10), _lef(tmp_path, 4.6), "nokit_cell", _limits(tmp_path))


def test_lef_size_differing_from_the_layout_fails(tmp_path):
    with pytest.raises(area.AreaError, match="LEF SIZE"):
        area.check(_cell(tmp_path, 9), _lef(tmp_path, 3.68), "nokit_cell", _limits(tmp_path))


def test_stretch_row_alone_is_no_limit(tmp_path):
    stretch_only = LIMITS_9_SITES.split("[[spec]]")[2]
    with pytest.raises(area.AreaError, match="0 binding area rows"):
        area.check(_cell(tmp_path, 9), _lef(tmp_path, 4.14), "nokit_cell", _limits(tmp_path, "[[spec]]" + stretch_only))


def test_garbled_limits_and_lef_fail(tmp_path):
    with pytest.raises(area.AreaError, match="cannot read"):
        area.check(_cell(tmp_path, 9), _lef(tmp_path, 4.14), "nokit_cell", _limits(tmp_path, "[[spec]\nmax = "))
    bad = tmp_path / "bad.lef"
    bad.write_text("MACRO nokit_cell\nEND nokit_cell\n")
    with pytest.raises(area.AreaError, match="no SIZE"):
        area.check(_cell(tmp_path, 9), bad, "nokit_cell", _limits(tmp_path))


def test_missing_boundary_fails(tmp_path):
    c = SynthCell("nokit_cell", sites=9)
    gds = tmp_path / "empty.gds"
    c.layout.write(str(gds))
    with pytest.raises(lef.LefError, match="no prBoundary"):
        area.check(gds, _lef(tmp_path, 4.14), "nokit_cell", _limits(tmp_path))


def test_gemel_maj3_1_meets_its_row(tmp_path):
    gds = pcell.write_gds("gemel_maj3_1", str(tmp_path / "gemel_maj3_1.gds"))
    lef_path = tmp_path / "gemel_maj3_1.lef"
    lef.write_lef(gds, "gemel_maj3_1", lef_path, topologies.pin_table("maj3"))
    row, a, limit = area.check(gds, lef_path, "gemel_maj3_1")
    assert row == "gemel_maj3_1_area" and a == pytest.approx(9 * 0.46 * 2.72) and a <= limit
