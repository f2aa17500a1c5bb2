import klayout.db as db
import pytest

from gemel import access
from gemel.access import count_from_gds, least, pin_access_points, track_crossings
from cases.synthcell import SynthCell, box

W = 1.38  # three unithd sites: li1 tracks at x 0.23, 0.69, 1.15
NONE = db.Region()


def test_track_crossings():
    points = track_crossings(W)
    assert len(points) == 3 * 6
    assert points[0] == (0.23, 0.51) and points[-1] == (1.15, 2.21)


# A strip the width of one mcon on track x 0.23, from the bottom of the mcon at y 0.85 to the top
# of the one at y 1.53: three crossings by hand calculation. 5 nm off its top and the y 1.53 mcon sticks out.
@pytest.mark.parametrize("top, expected", [(1.615, [(0.23, 0.85), (0.23, 1.19), (0.23, 1.53)]),
                                           (1.610, [(0.23, 0.85), (0.23, 1.19)])])
def test_mcon_wholly_inside_pin(top, expected):
    strip = db.Region(box(0.145, 0.765, 0.315, top))
    assert pin_access_points(strip, NONE, NONE, W) == expected


def one_crossing_pin():
    """li1 exactly the mcon square at (0.69, 1.19); its pads reach x 0.545..0.835 (wide in x)
    or y 1.045..1.335 (wide in y)."""
    return db.Region(box(0.605, 1.105, 0.775, 1.275))


@pytest.mark.parametrize("gap, expected", [(0.135, []), (0.140, [(0.69, 1.19)])])
def test_met1_spacing_of_both_pads(gap, expected):
    right = box(0.835 + gap, 0.9, 1.2, 1.5)      # beside the pad wide in x
    above = box(0.45, 1.335 + gap, 0.835, 1.8)   # over the pad wide in y
    met1 = db.Region(right) + db.Region(above)
    assert pin_access_points(one_crossing_pin(), met1, NONE, W) == expected


def test_either_pad_orientation_serves():
    met1 = db.Region(box(0.835 + 0.135, 0.9, 1.2, 1.5))  # blocks only the pad wide in x
    assert pin_access_points(one_crossing_pin(), met1, NONE, W) == [(0.69, 1.19)]


@pytest.mark.parametrize("gap, expected", [(0.185, []), (0.190, [(0.69, 1.19)])])
def test_mcon_spacing(gap, expected):
    mcon = db.Region(box(0.775 + gap, 1.105, 0.775 + gap + 0.17, 1.275))
    assert pin_access_points(one_crossing_pin(), NONE, mcon, W) == expected


def test_least_in_both_orders_and_ties():
    three, two = [(0.23, 0.85)] * 3, [(0.23, 0.85)] * 2
    assert least({"A": three, "B": two}) == ("B", 2)
    assert least({"A": two, "B": three}) == ("A", 2)
    assert least({"B": two, "A": two}) == ("A", 2)
    with pytest.raises(access.AccessError):
        least({})


def strip_cell(tmp_path, top=1.615):
    c = SynthCell().template()
    c.pin("A", 0.145, 0.765, 0.315, top)
    return c.write(tmp_path / "nokit_cell.gds")


def spec(tmp_path, text="[pin_access]\nmin_access_points = 3\n"):
    path = tmp_path / "routing.toml"
    path.write_text(text)
    return str(path)


def test_count_from_gds_with_rails(tmp_path):
    counts = count_from_gds(strip_cell(tmp_path), "nokit_cell")
    assert counts == {"A": [(0.23, 0.85), (0.23, 1.19), (0.23, 1.53)]}


def test_main_passes_at_the_minimum_and_fails_below(tmp_path, capsys):
    assert access.main([str(strip_cell(tmp_path)), "nokit_cell", "--spec", spec(tmp_path)]) == 0
    assert "least: A 3 (min_access_points 3)" in capsys.readouterr().out
    short = strip_cell(tmp_path, top=1.610)
    assert access.main([str(short), "nokit_cell", "--spec", spec(tmp_path)]) == 1


def test_project_spec_is_read():
    assert access.min_access_points(access.DEFAULT_SPEC) == 3


@pytest.mark.parametrize("case", ["missing_gds", "no_labels", "garbled_gds", "garbled_spec",
                                  "no_key", "no_spec", "no_cell"])
def test_main_errors_exit_2(tmp_path, case):
    gds, cell, spec_path = str(strip_cell(tmp_path)), "nokit_cell", spec(tmp_path)
    if case == "missing_gds":
        gds = str(tmp_path / "absent.gds")
    elif case == "no_labels":
        c = SynthCell(name="nokit_bare")
        c.rect("prBoundary", 0, 0, W, 2.72)
        c.rect("li1", 0.145, 0.765, 0.315, 1.615)
        gds, cell = str(c.write(tmp_path / "bare.gds")), "nokit_bare"
    elif case == "garbled_gds":
        (tmp_path / "junk.gds").write_bytes(b"\x00\x06\x00\x02garbage" * 8)
        gds = str(tmp_path / "junk.gds")
    elif case == "garbled_spec":
        spec_path = spec(tmp_path, "[pin_access\nmin_access_points = = 3\n")
    elif case == "no_key":
        spec_path = spec(tmp_path, "[pin_access]\nmin_access_points_stretch = 4\n")
    elif case == "no_spec":
        spec_path = str(tmp_path / "absent.toml")
    elif case == "no_cell":
        cell = "nokit_other"
    assert access.main([gds, cell, "--spec", spec_path]) == 2
