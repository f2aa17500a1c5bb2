import math

import numpy as np
import pytest

from gemel import seu, seucheck
from gemel.characterize import grid

VDD = 1.8
LIMIT = grid.RAIL_FRACTION * VDD
LATCH_STORE = {"x0": 1, "x1": 0, "x2": 1, "x3": 0}


def latch_bench(store=LATCH_STORE):
    nets = seu.node_nets(store, "Q", ("D", "GATE", "Q"))
    holds = []
    for value in (0, 1):
        levels = {node: value if polarity else 1 - value for node, polarity in store.items()}
        levels["Q"] = value
        holds.append(seu.Hold(f"holding {value}", f"holding_{value}", {}, levels))
    return seu.Bench("gemel_dicelat_1", store, "Q", nets, {}, [], holds, True)


# STRIKE
def integral(charge_fc):
    times, currents = zip(*seucheck.strike_points(charge_fc))
    return float(np.trapezoid(currents, times))


@pytest.mark.parametrize("charge_fc", [1.0, 100.0])
def test_the_points_carry_the_charge_asked(charge_fc):
    assert integral(charge_fc) == pytest.approx(charge_fc * 1e-15, rel=1e-3)


def test_twice_the_charge_gives_twice_the_integral():
    assert integral(2 * 7.5) == pytest.approx(2 * integral(7.5), rel=1e-9)


def test_the_current_flows_only_during_the_strike():
    times, currents = map(np.array, zip(*seucheck.strike_points(10.0)))
    assert np.all(np.diff(times) > 0)
    assert np.all(currents[times <= seu.STRIKE_S] == 0.0)
    assert currents[-1] == 0.0
    assert np.all(currents[(times > seu.STRIKE_S) & (times < times[-1])] > 0.0)


def test_the_peak_lies_where_the_formula_puts_it():
    rise, fall = seu.RISE_TAU_S, seu.FALL_TAU_S
    expected = math.log(fall / rise) * rise * fall / (fall - rise)
    assert expected == pytest.approx(92.42e-12, abs=0.01e-12)
    times, currents = zip(*seucheck.strike_points(10.0))
    found = times[int(np.argmax(currents))] - seu.STRIKE_S
    assert abs(found - expected) <= seucheck.SAMPLE_S


# STRIKE SOURCES
NETS = {"x0": "xdut.x0", "Q": "q"}


def pwl_pairs(line):
    values = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
    return list(zip(values[::2], values[1::2]))


def test_a_node_at_1_gives_its_charge_to_ground():
    lines = seucheck.strike_lines(("x0",), NETS, {"x0": 1, "Q": 0}, 20.0)
    assert len(lines) == 2
    assert lines[0].split()[:3] == ["IHIT_x0", "xdut.x0", "hit_x0"]
    assert lines[1].split() == ["VHIT_x0", "hit_x0", "0", "0"]
    found, expected = np.array(pwl_pairs(lines[0])), np.array(seucheck.strike_points(20.0))
    assert found.shape == expected.shape
    assert np.allclose(found, expected, rtol=1e-8, atol=0.0)


def test_a_node_at_0_takes_its_charge_from_ground():
    lines = seucheck.strike_lines(("Q",), NETS, {"x0": 1, "Q": 0}, 20.0)
    assert len(lines) == 2
    assert lines[0].split() == ["VHIT_q", "0", "hit_q", "0"]
    assert lines[1].split()[:3] == ["IHIT_q", "hit_q", "q"]


def test_both_struck_nodes_get_a_source_each():
    lines = seucheck.strike_lines(("x0", "Q"), NETS, {"x0": 1, "Q": 0}, 20.0)
    assert [line.split()[0] for line in lines] == ["IHIT_x0", "VHIT_x0", "VHIT_q", "IHIT_q"]


def test_a_node_at_level_2_is_refused():
    with pytest.raises(seucheck.SeuCheckError, match="level 2"):
        seucheck.strike_lines(("x0",), NETS, {"x0": 2, "Q": 0}, 20.0)


# MEASURES
STRUCK = ("x0", "x2")


def measure_text():
    """The measure lines of a held strike on x0 and x2 in holding 1, as ngspice prints them."""
    bench = latch_bench()
    levels = bench.holds[1].levels
    lines = ["", "  Measurements for Transient Analysis", ""]
    for k, node in enumerate(bench.nets):
        volts = 1.79999 if levels[node] else 1e-5
        lines.append(f"{f'before_{k}':<20}=  {volts:e}")
        lines.append(f"{f'after_{k}':<20}=  {volts:e}")
    for node in STRUCK:
        lines.append(f"{f'charge_{node}':<20}=  2.000300e-14 from=  3.990000e-09 "
                     f"to=  9.200000e-09")
    return "\n".join(lines) + "\n"


def test_the_measures_are_read_by_node():
    bench = latch_bench()
    text = measure_text()
    assert "before_0            =  1.799990e+00" in text
    before, after, charges = seucheck.read_measures(text, bench, STRUCK)
    assert before == {"x0": 1.79999, "x1": 1e-5, "x2": 1.79999, "x3": 1e-5, "Q": 1.79999}
    assert after == before
    assert charges == {"x0": pytest.approx(20.003), "x2": pytest.approx(20.003)}


@pytest.mark.parametrize("old, new", [
    ("after_4             =  1.799990e+00\n", ""),
    ("charge_x2           =", "charge_x1           ="),
    ("after_1             =  1.000000e-05", "after_1             =  failed"),
    ("before_3            =  1.000000e-05", "before_3            =  -nan(ind)"),
    ("before_3            =  1.000000e-05", "before_3            =  nan"),
    ("after_2             =  1.799990e+00", "after_2             =  inf"),
])
def test_a_missing_or_garbled_measure_stops(old, new):
    text = measure_text()
    assert old in text
    with pytest.raises(seucheck.SeuCheckError, match="direct transient"):
        seucheck.read_measures(text.replace(old, new), latch_bench(), STRUCK)


# DIRECT VERDICT
@pytest.mark.parametrize("first, second", [("x0", "x1"), ("x1", "x0")])
def test_the_node_furthest_off_decides_in_both_orders(first, second):
    levels = {first: 1, second: 0}
    before = {first: VDD, second: 0.0}
    after = {first: VDD - 0.10, second: 0.30}
    assert seucheck.direct_verdict(before, after, levels, VDD) == (True, second,
                                                                   pytest.approx(0.30))
    after = {first: VDD - 0.30, second: 0.10}
    assert seucheck.direct_verdict(before, after, levels, VDD) == (True, first,
                                                                   pytest.approx(0.30))


def test_just_past_a_tenth_of_vdd_flips_and_just_short_does_not():
    levels = {"x0": 1, "x1": 0}
    before = {"x0": VDD, "x1": 0.0}
    for share, flip in ((0.999, False), (1.001, True)):
        assert seucheck.direct_verdict(before, {"x0": VDD, "x1": share * LIMIT},
                                       levels, VDD)[0] == flip
        assert seucheck.direct_verdict(before, {"x0": VDD - share * LIMIT, "x1": 0.0},
                                       levels, VDD)[0] == flip


def test_a_node_off_its_rail_before_the_strike_stops():
    levels = {"x0": 1, "x1": 0}
    after = {"x0": VDD, "x1": 0.0}
    seucheck.direct_verdict({"x0": VDD, "x1": 0.999 * LIMIT}, after, levels, VDD)
    with pytest.raises(seucheck.SeuCheckError, match="before the strike"):
        seucheck.direct_verdict({"x0": VDD, "x1": 1.001 * LIMIT}, after, levels, VDD)
    with pytest.raises(seucheck.SeuCheckError, match="before the strike"):
        seucheck.direct_verdict({"x0": VDD - 1.001 * LIMIT, "x1": 0.0}, after, levels, VDD)


# FIGURES
def test_the_figures_are_read():
    assert seucheck.read_figures(["qcrit_fc = 15.70", "strikes = 40"]) == {
        "qcrit_fc": 15.70, "strikes": 40.0}


@pytest.mark.parametrize("line", ["qcrit_fc = 15.70 fC", "qcrit_fc 15.70", "qcrit_fc = "])
def test_a_garbled_figure_line_stops(line):
    with pytest.raises(seucheck.SeuCheckError, match="unparsed figure line"):
        seucheck.read_figures(["strikes = 40", line])


# REPORTED CASE
def strike(hold, nodes, charge, search, flip):
    return {"hold": hold, "nodes": tuple(nodes), "charge_fc": charge, "search": search,
            "flip": flip, "injected_fc": [charge] * len(nodes)}


def pair_records():
    """Two pairs searched in the latch; x1 and x3 in holding 1 flip first, at 23.1875 fC."""
    weak = [strike("holding_1", ("x1", "x3"), charge, "pair", flip)
            for charge, flip in ((20, False), (30, True), (21.0, False), (22.5, False),
                                 (23.75, True), (23.1875, True), (24.0, False))]
    strong = [strike("holding_0", ("x0", "x2"), charge, "pair", flip)
              for charge, flip in ((30, False), (50, True), (40.0625, True), (39.5, False))]
    single = [strike("holding_1", ("x0",), 5.0, "single", True),
              strike("holding_1", ("x1", "x3"), 23.0, "single", False)]
    return single + weak + strong


@pytest.mark.parametrize("reverse", [False, True])
def test_the_case_with_the_least_flipping_charge_in_both_orders(reverse):
    records = pair_records()
    if reverse:
        records.reverse()
    hold, nodes, search, below, least = seucheck.reported_case(records, 23.19)
    assert (hold, nodes, search) == ("holding_1", ("x1", "x3"), "pair")
    assert least["charge_fc"] == 23.1875 and least["flip"]
    assert below["charge_fc"] == 22.5 and not below["flip"]
    assert below["search"] == "pair"


@pytest.mark.parametrize("reverse", [False, True])
def test_the_c_element_case_with_the_least_flipping_charge(reverse):
    records = [strike("a1_b0_x1", ("X",), charge, "critical", flip)
               for charge, flip in ((100, True), (1, False), (50.5, True), (25.75, False))]
    records += [strike("a0_b1_x0", ("y",), charge, "critical", flip)
                for charge, flip in ((100, True), (1, False), (50.5, False), (75.25, True))]
    if reverse:
        records.reverse()
    hold, nodes, search, below, least = seucheck.reported_case(records, 50.50)
    assert (hold, nodes, search) == ("a1_b0_x1", ("X",), "critical")
    assert (below["charge_fc"], least["charge_fc"]) == (25.75, 50.5)


@pytest.mark.parametrize("offset, refused", [(0.0049, False), (-0.0049, False),
                                             (0.0051, True), (-0.0051, True)])
def test_a_figure_off_the_record_by_more_than_its_digits_is_refused(offset, refused):
    figure = 23.1875 + offset
    if refused:
        with pytest.raises(seucheck.SeuCheckError, match="not the reported"):
            seucheck.reported_case(pair_records(), figure)
    else:
        assert seucheck.reported_case(pair_records(), figure)[4]["charge_fc"] == 23.1875


def test_a_record_with_no_flipping_search_strike_is_refused():
    records = [strike("holding_1", ("x0",), 5.0, "single", True),
               strike("holding_1", ("x1", "x3"), 100, "pair", False)]
    with pytest.raises(seucheck.SeuCheckError, match="no search strike that flipped"):
        seucheck.reported_case(records, 5.0)


def test_a_case_with_no_held_strike_below_its_least_flip_is_refused():
    records = [strike("a1_b0_x1", ("X",), charge, "critical", True) for charge in (100, 1)]
    records += [strike("a0_b1_x0", ("y",), charge, "critical", flip)
                for charge, flip in ((100, True), (0.5, False), (50.5, True))]
    records.append(strike("a1_b0_x1", ("X",), 0.5, "single", False))
    with pytest.raises(seucheck.SeuCheckError, match="held below"):
        seucheck.reported_case(records, 1.0)
