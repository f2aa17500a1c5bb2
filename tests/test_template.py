"""Row template geometry of a generated cell: rails, edges, site multiple (architecture section 3)."""
import klayout.db as db
import pytest

from gemel import pcell, tech, template

CELL = "gemel_maj3_1"


@pytest.fixture(scope="module")
def drawn():
    ly, top = pcell.build_cell(CELL)
    return ly, top


def region(drawn, name):
    ly, top = drawn
    return db.Region(top.begin_shapes_rec(ly.layer(*tech.LAYERS[name]))).merged()


def um(v):
    return round(v * tech.DBU, 4)


def box_um(b):
    return (um(b.left), um(b.bottom), um(b.right), um(b.top))


def test_width_is_a_whole_number_of_sites(drawn):
    b = region(drawn, "prBoundary").bbox()
    assert box_um(b)[:2] == (0, 0) and um(b.height()) == tech.ROW_H
    sites = um(b.width()) / tech.SITE_W
    assert abs(sites - round(sites)) < 1e-9 and round(sites) == 9


def test_width_refuses_a_part_site():
    with pytest.raises(ValueError):
        template.width_um(8.5)
    with pytest.raises(ValueError):
        template.width_um(0)


def test_met1_rails_span_the_cell_at_the_kit_heights(drawn):
    w = um(region(drawn, "prBoundary").bbox().width())
    rails = [box_um(p.bbox()) for p in region(drawn, "met1").each() if p.bbox().width() == round(w / tech.DBU)]
    assert sorted(rails) == [(0, -0.24, w, 0.24), (0, 2.48, w, 2.96)]


def test_li1_rails_and_their_mcon_rows(drawn):
    ly, top = drawn
    w = um(region(drawn, "prBoundary").bbox().width())
    li1 = region(drawn, "li1")
    for y1, y2 in (template.LI1_VGND_Y, template.LI1_VPWR_Y):
        rail = db.Region(db.DBox(0, y1, w, y2).to_itype(tech.DBU))
        assert (rail - li1).is_empty(), f"li1 rail {y1}..{y2} not drawn over the full width"
        mcons = region(drawn, "mcon") & rail
        assert mcons.count() == round(w / tech.SITE_W)


def test_nothing_but_abutment_material_near_the_sides(drawn):
    """Half of each spacing rule stays free at the left and right edges (rails excepted)."""
    w = um(region(drawn, "prBoundary").bbox().width())
    half = {"diff": tech.rule("difftap.3") / 2, "poly": tech.rule("poly.2") / 2,
            "li1": tech.rule("li.3") / 2, "met1": tech.rule("m1.2") / 2}
    for layer, margin in half.items():
        rails = db.Region()
        if layer in ("li1", "met1"):
            ys = (template.LI1_VGND_Y, template.LI1_VPWR_Y) if layer == "li1" else (template.MET1_VGND_Y, template.MET1_VPWR_Y)
            for y1, y2 in ys:
                rails.insert(db.DBox(0, y1, w, y2).to_itype(tech.DBU))
        inner = region(drawn, layer) - rails
        for x1, x2 in ((0, margin), (w - margin, w)):
            band = db.Region(db.DBox(x1, -1, x2, 4).to_itype(tech.DBU))
            assert (inner & band).is_empty(), f"{layer} within {margin} um of a side"


def test_wells_implants_and_marker_heights(drawn):
    w = um(region(drawn, "prBoundary").bbox().width())
    assert box_um(region(drawn, "nwell").bbox()) == (-0.19, 1.305, w + 0.19, 2.91)
    assert box_um(region(drawn, "nsdm").bbox()) == (0, -0.19, w, 1.015)
    assert box_um(region(drawn, "psdm").bbox()) == (0, 1.355, w, 2.91)
    assert box_um(region(drawn, "hvtp").bbox()) == (0, 1.25, w, 2.72)
    assert box_um(region(drawn, "areaid.standardc").bbox()) == (0, 0, w, 2.72)


def test_diffusion_within_the_kit_heights(drawn):
    b = box_um(region(drawn, "diff").bbox())
    assert b[1] >= template.DIFF_Y[0] and b[3] <= template.DIFF_Y[1]
