import pytest

from gemel import strip, tech
from gemel.strip import Column, Gap, StripError

CONTACTED = Gap("n1", "p1")
BARE = Gap("n1", "p1", contacts=())
ENDS = (Gap("VGND", "VPWR"), Gap("X", "X"))


def two(middle, first=Column("A", 0.42, 0.42), second=Column("B", 0.42, 0.42), at=None):
    return strip.place([ENDS[0], middle, ENDS[1]], [first, second], x0=0.135, at=at)


def test_columns_at_the_rule_pitch_with_and_without_a_contact():
    contacted = two(CONTACTED)
    bare = two(BARE)
    pitch = tech.rule("poly.1a") + 2 * tech.rule("licon.11") + tech.rule("licon.1")
    assert contacted.gate_x[1] - contacted.gate_x[0] == pytest.approx(pitch)
    assert bare.gate_x[1] - bare.gate_x[0] == pytest.approx(strip.L + tech.rule("poly.2"))
    # the first gate one end contact from the diffusion's edge
    assert contacted.gate_x[0] == pytest.approx(0.135 + 0.04 + 0.17 + 0.055)
    assert contacted.contact_x[1] == pytest.approx(contacted.gate_x[0] + 0.15 + 0.14)


def test_a_wider_device_moves_its_rows_and_contacts_only():
    narrow = two(CONTACTED, second=Column("B", 0.42, 0.42))
    wide = two(CONTACTED, second=Column("B", 0.65, 0.42))
    assert narrow.rows(1, "n") == (0.235, 0.655) and wide.rows(1, "n") == (0.235, 0.885)
    assert wide.rows(1, "p") == narrow.rows(1, "p")
    assert len(strip.contact_stack(narrow, 2, "n")) == 1
    assert len(strip.contact_stack(wide, 2, "n")) == 2
    # the step in the middle gap needs poly.7 of wide diffusion and poly.4 to the narrow gate
    step = tech.rule("poly.7") + tech.rule("poly.4")
    assert wide.gate_x[1] - wide.gate_x[0] == pytest.approx(strip.L + step)
    assert wide.gate_x[0] == narrow.gate_x[0]
    boxes = [box for row, box in strip.diffusion(wide) if row == "n"]
    assert (boxes[1][0], boxes[1][2]) == (pytest.approx(wide.gate_x[1] - tech.rule("poly.7")),
                                          pytest.approx(wide.right))


def test_a_second_finger_adds_one_gate_and_one_gap():
    inverter = Column("y", 0.65, 1.0, fingers=2, inner=Gap("VGND", "VPWR"))
    single = strip.place([Gap("X", "X"), Gap("VGND", "VPWR")],
                         [Column("y", 0.65, 1.0)], x0=0.135)
    double = strip.place([Gap("X", "X"), Gap("X", "X")], [inverter], x0=0.135)
    assert len(single.gate_x) == 1 and len(double.gate_x) == 2
    assert [(g.n, g.p) for g in double.gaps] == [("X", "X"), ("VGND", "VPWR"), ("X", "X")]
    assert double.gate_x[0] == single.gate_x[0]
    assert double.gate_x[1] - double.gate_x[0] == pytest.approx(0.43)
    assert double.right - single.right == pytest.approx(0.43)


def test_fingers_ending_on_the_wrong_nets_are_refused():
    inverter = Column("y", 0.65, 1.0, fingers=2, inner=Gap("VGND", "VPWR"))
    with pytest.raises(StripError, match="end on X/X"):
        strip.place([Gap("X", "X"), Gap("VGND", "VPWR")], [inverter], x0=0.135)
    with pytest.raises(StripError, match="inner gap"):
        strip.place([Gap("X", "X"), Gap("X", "X")], [Column("y", 0.65, 1.0, fingers=2)], x0=0.1)


@pytest.mark.parametrize("gap, rule, least", [
    (BARE, "poly.2", 0.21),
    (CONTACTED, "licon.11", 0.28),
])
def test_a_gap_just_below_its_rule_is_refused(gap, rule, least):
    at_least = Gap(gap.n, gap.p, gap.contacts, width=least)
    placed = two(at_least)
    assert placed.gate_x[1] - placed.gate_x[0] == pytest.approx(strip.L + least)
    too_narrow = Gap(gap.n, gap.p, gap.contacts, width=round(least - 0.001, 3))
    with pytest.raises(StripError, match=rf"below {rule}"):
        two(too_narrow)


def test_a_gate_pushed_too_near_is_refused():
    least = two(CONTACTED).gate_x[1]
    assert two(CONTACTED, at={1: least + 0.1}).gate_x[1] == pytest.approx(least + 0.1)
    with pytest.raises(StripError, match="nearer than the rules"):
        two(CONTACTED, at={1: least - 0.001})


def test_contacts_keep_their_rules():
    placed = two(CONTACTED)
    low = placed.gate_x[0] + strip.L + 0.055 + 0.085
    strip.move_contact(placed, 1, low)
    with pytest.raises(StripError, match="licon.11"):
        strip.move_contact(placed, 1, low - 0.001)
    assert strip.contact_at(placed, 1, "n", [0.235 + 0.04 + 0.085]) == [0.36]
    with pytest.raises(StripError, match="licon.5 inside"):
        strip.contact_at(placed, 1, "n", [0.235 + 0.039 + 0.085])
    with pytest.raises(StripError, match="licon.5c inside"):
        strip.contact_at(placed, 0, "n", [0.235 + 0.05 + 0.085])


def test_contact_stacks_fill_the_row_from_either_end():
    placed = two(CONTACTED, first=Column("A", 1.0, 1.0), second=Column("B", 1.0, 1.0))
    assert strip.contact_stack(placed, 1, "p", anchor="low") == [1.63, 1.97, 2.31]
    assert strip.contact_stack(placed, 1, "p", count=1, anchor="high") == [2.34]
    with pytest.raises(StripError, match="do not fit"):
        strip.contact_stack(placed, 1, "p", count=4)


def test_column_and_gap_counts_must_agree():
    with pytest.raises(StripError, match="need 3 gaps"):
        strip.place([ENDS[0], ENDS[1]], [Column("A", 0.42, 0.42)] * 2, x0=0.135)


def test_a_row_that_stops_at_an_empty_column_covers_its_contact():
    """A p-row that ends beside an n-only column reaches past its licon by licon.5, not only
    poly.7 past its gate, and keeps poly.4 from the empty column's gate."""
    placement = strip.place([Gap("a", None), Gap("b", "c"), Gap("VGND", "VPWR")],
                            [Column("g", 0.42, None), Column("h", 0.42, 0.42)],
                            x0=0.0, at={1: 0.9})
    strip.move_contact(placement, 1, 0.64)
    p_row = [box for row, box in strip.diffusion(placement) if row == "p"]
    half, enclosure = tech.rule("licon.1") / 2, tech.rule("licon.5")
    assert p_row[0][0] == pytest.approx(0.64 - half - enclosure)
    assert p_row[0][0] - (placement.gate_x[0] + strip.L) >= tech.rule("poly.4") - 1e-9
    # with no p contact in the gap, poly.7 past the gate sets the edge
    bare = strip.place([Gap("a", None), Gap("b", "c", contacts=("n",)), Gap("VGND", "VPWR")],
                       [Column("g", 0.42, None), Column("h", 0.42, 0.42)], x0=0.0, at={1: 0.9})
    p_row = [box for row, box in strip.diffusion(bare) if row == "p"]
    assert p_row[0][0] == pytest.approx(bare.gate_x[1] - tech.rule("poly.7"))
