import numpy as np
import pytest

from gemel import seu
from gemel.characterize import grid, measure

VDD = 1.8
LIMIT = grid.RAIL_FRACTION * VDD
LATCH_STORE = {"x0": 1, "x1": 0, "x2": 1, "x3": 0}
TH22_STORE = {"y": 0, "X": 1}


def threshold(charge, seen):
    """A stub strike that flips from `charge` fC up and keeps every charge it was given."""
    def flips(asked):
        seen.append(asked)
        return asked >= charge
    return flips


def holding(value, store, output):
    levels = {node: value if polarity else 1 - value for node, polarity in store.items()}
    levels[output] = value
    return seu.Hold(f"holding {value}", f"holding_{value}", {}, levels)


def latch_bench(store=LATCH_STORE):
    nets = seu.node_nets(store, "Q", ("D", "GATE", "Q"))
    holds = [holding(value, store, "Q") for value in (0, 1)]
    return seu.Bench("gemel_dicelat_1", store, "Q", nets, {}, [], holds, True)


def outcome(hold, nodes, charge, search="single", flip=False, glitch=False, off=0.01):
    strike = seu.Strike(hold, tuple(nodes), charge, search)
    return seu.Outcome(strike, flip, nodes[0], off, 0.0, glitch,
                       {node: charge for node in nodes})


def figures(lines):
    return [line for line in lines if not line.startswith("* ")]


# SEARCH
def test_a_cell_that_never_flips_at_the_cap_has_no_critical_charge():
    seen = []
    with pytest.raises(seu.NoFlip):
        seu.critical_charge(threshold(float("inf"), seen))
    assert seen == [seu.CAP_FC]


def test_the_cap_then_the_floor_then_a_fixed_count_of_halvings():
    seen = []
    held, flipped = seu.critical_charge(threshold(37.3, seen))
    assert seen[:2] == [seu.CAP_FC, seu.CHARGES_FC[0]]
    assert len(seen) == 2 + seu.BISECT_STEPS
    assert flipped == min(charge for charge in seen if charge >= 37.3)
    assert held == [charge for charge in seen if charge < 37.3][-1]
    assert held < 37.3 <= flipped


def test_a_floor_that_flips_is_returned_with_no_halving():
    seen = []
    assert seu.critical_charge(threshold(0.5, seen)) == (None, seu.CHARGES_FC[0])
    assert seen == [seu.CAP_FC, seu.CHARGES_FC[0]]


def test_the_sweep_stops_at_the_first_flip():
    assert seu.sweep(threshold(6, []), seu.CHARGES_FC) == (5, 7)
    assert seu.sweep(threshold(0.5, []), seu.CHARGES_FC) == (None, 1)
    assert seu.sweep(threshold(float("inf"), []), seu.CHARGES_FC) == (100, None)


@pytest.mark.parametrize("held, flipped", [(10, 10), (20, 10)])
def test_bisect_needs_a_held_charge_below_a_flipped_one(held, flipped):
    with pytest.raises(seu.SeuError):
        seu.bisect(threshold(15, []), held, flipped)


@pytest.mark.parametrize("charge", [1.001, 13.7, 64.0, 99.99])
def test_bisect_brackets_the_threshold_to_its_last_step(charge):
    floor, cap = seu.CHARGES_FC[0], seu.CAP_FC
    held, flipped = seu.bisect(threshold(charge, []), floor, cap)
    assert held < charge <= flipped
    assert flipped - held == pytest.approx((cap - floor) / 2 ** seu.BISECT_STEPS)


# C-ELEMENT REPORT
def th22_cases():
    holds = seu.c_element_holds(("A", "B"), "X", TH22_STORE)
    return [(hold, node) for hold in holds for node in TH22_STORE]


def test_a_c_element_held_at_the_cap_everywhere_fails_with_no_figure():
    found = {case: None for case in th22_cases()}
    lines, ok = seu.c_element_report(found, 8)
    assert not ok
    assert not [line for line in lines if line.startswith("qcrit_fc")]
    assert "cases_held_at_cap = 8" in lines
    assert any(line.startswith("* error: ") for line in lines)


def test_one_flipping_case_gives_the_critical_charge():
    cases = th22_cases()
    found = {case: None for case in cases}
    found[cases[5]] = (41.2, 41.3)
    lines, ok = seu.c_element_report(found, 20)
    hold, node = cases[5]
    assert ok
    assert figures(lines)[-1] == "qcrit_fc = 41.30"
    assert f"* qcrit_fc: {node} struck {hold.name}" in lines
    assert "cases_held_at_cap = 7" in lines


@pytest.mark.parametrize("order", [(2, 6), (6, 2)])
def test_the_least_of_two_flipping_cases_in_both_orders(order):
    cases = th22_cases()
    charges = {2: (27.4, 27.5), 6: (64.9, 65.0)}
    found = {cases[k]: charges[k] for k in order}
    found.update({case: None for case in cases if case not in found})
    lines, ok = seu.c_element_report(found, 30)
    hold, node = cases[2]
    assert ok
    assert figures(lines)[-1] == "qcrit_fc = 27.50"
    assert f"* qcrit_fc: {node} struck {hold.name}" in lines


# FLIP
@pytest.mark.parametrize("first, second", [("x0", "Q"), ("Q", "x0")])
def test_the_worst_node_decides_in_both_orders(first, second):
    before = {first: VDD, second: VDD}
    after = {first: VDD - 0.10, second: VDD - 0.30}
    assert seu.judge_flip(after, before, VDD) == (True, second, pytest.approx(0.30))


def test_just_past_a_tenth_of_vdd_flips_and_just_short_does_not():
    before = {"x0": VDD, "x1": 0.0}
    assert not seu.judge_flip({"x0": VDD, "x1": 0.999 * LIMIT}, before, VDD)[0]
    assert seu.judge_flip({"x0": VDD, "x1": 1.001 * LIMIT}, before, VDD)[0]
    assert not seu.judge_flip({"x0": VDD - 0.999 * LIMIT, "x1": 0.0}, before, VDD)[0]
    assert seu.judge_flip({"x0": VDD - 1.001 * LIMIT, "x1": 0.0}, before, VDD)[0]


# JUDGE
STRUCK = "x0"  # at 1 in holding 1
CHARGE_FC = 20.0
TIME = np.linspace(0.0, seu.STOP_S, round(seu.STOP_S / 1e-12) + 1)


def strike_current(peak):
    since = np.clip(TIME - seu.STRIKE_S, 0.0, None)
    return peak * (np.exp(-since / seu.FALL_TAU_S) - np.exp(-since / seu.RISE_TAU_S))


def move(wave, start, volts):
    """The wave ramps to `volts` over 50 ps from `start`."""
    target = np.interp(TIME, [start, start + 50e-12], [0.0, 1.0])
    return wave + target * (volts - wave)


def struck_latch(node=STRUCK, charge=CHARGE_FC):
    bench = latch_bench()
    hold = bench.holds[1]
    data = {"time": TIME.copy()}
    for name, net in bench.nets.items():
        data[f"v({net})"] = np.full(TIME.size, hold.levels[name] * VDD)
    peak = seu.amplitude(charge, hold.levels[node])
    data[f"{seu.sense_source(node)}#branch"] = strike_current(peak)
    return data, bench, seu.Strike(hold, (node,), charge, "single")


def test_the_amplitude_takes_the_charge_from_a_node_at_1_and_gives_it_to_one_at_0():
    current = CHARGE_FC * 1e-15 / (seu.FALL_TAU_S - seu.RISE_TAU_S)
    assert seu.amplitude(CHARGE_FC, 1) == pytest.approx(current)
    assert seu.amplitude(CHARGE_FC, 0) == pytest.approx(-current)
    with pytest.raises(seu.SeuError):
        seu.amplitude(CHARGE_FC, 2)


def test_a_strike_that_changes_nothing_holds():
    data, bench, strike = struck_latch()
    found = seu.judge(data, bench, strike, VDD)
    assert not found.flip and not found.glitch
    assert found.injected_fc == {STRUCK: pytest.approx(CHARGE_FC, rel=1e-4)}


def test_a_node_off_its_rail_5_ns_after_the_strike_is_a_flip():
    data, bench, strike = struck_latch()
    data["v(xdut.x1)"] = move(data["v(xdut.x1)"], seu.STRIKE_S + 4.9e-9, VDD)
    found = seu.judge(data, bench, strike, VDD)
    assert found.flip and found.worst == "x1" and not found.glitch
    assert found.off == pytest.approx(VDD)


def test_a_node_that_returns_within_5_ns_is_no_flip():
    data, bench, strike = struck_latch()
    wave = move(data["v(xdut.x1)"], seu.STRIKE_S + 0.2e-9, VDD)
    data["v(xdut.x1)"] = move(wave, seu.STRIKE_S + 4.8e-9, 0.0)
    found = seu.judge(data, bench, strike, VDD)
    assert not found.flip and not found.glitch


def test_a_move_after_the_judging_time_is_neither_flip_nor_glitch():
    data, bench, strike = struck_latch()
    data["v(q)"] = move(data["v(q)"], seu.STRIKE_S + 5.05e-9, 0.0)
    found = seu.judge(data, bench, strike, VDD)
    assert not found.flip and not found.glitch


def test_an_output_that_leaves_and_returns_is_a_glitch_and_no_flip():
    data, bench, strike = struck_latch()
    wave = move(data["v(q)"], seu.STRIKE_S + 0.2e-9, 0.0)
    data["v(q)"] = move(wave, seu.STRIKE_S + 1e-9, VDD)
    found = seu.judge(data, bench, strike, VDD)
    assert found.glitch and not found.flip
    assert found.excursion == pytest.approx(VDD)


def test_an_output_that_stays_off_is_a_flip_and_no_glitch():
    data, bench, strike = struck_latch()
    data["v(q)"] = move(data["v(q)"], seu.STRIKE_S + 0.2e-9, 0.0)
    found = seu.judge(data, bench, strike, VDD)
    assert found.flip and found.worst == "Q" and not found.glitch


def test_an_output_excursion_just_short_of_a_tenth_of_vdd_is_no_glitch():
    for share, glitch in ((0.999, False), (1.001, True)):
        data, bench, strike = struck_latch()
        wave = move(data["v(q)"], seu.STRIKE_S + 0.2e-9, VDD - share * LIMIT)
        data["v(q)"] = move(wave, seu.STRIKE_S + 1e-9, VDD)
        assert seu.judge(data, bench, strike, VDD).glitch == glitch


@pytest.mark.parametrize("change", [
    lambda data: data.pop("v(xdut.x2)"),
    lambda data: data.pop("time"),
    lambda data: data.pop("vsense_x0#branch"),
    lambda data: data["v(q)"].__setitem__(7000, np.nan),
    lambda data: data["vsense_x0#branch"].__setitem__(4100, np.nan),
])
def test_a_missing_or_garbled_vector_fails(change):
    data, bench, strike = struck_latch()
    change(data)
    with pytest.raises(measure.MeasureError):
        seu.judge(data, bench, strike, VDD)


def test_a_node_off_its_rail_before_the_strike_fails():
    for share, fails in ((0.999, False), (1.001, True)):
        data, bench, strike = struck_latch()
        data["v(xdut.x2)"] = data["v(xdut.x2)"] - share * LIMIT
        if fails:
            with pytest.raises(seu.SeuError, match="before the strike"):
                seu.judge(data, bench, strike, VDD)
        else:
            seu.judge(data, bench, strike, VDD)


@pytest.mark.parametrize("scale", [2.0, 1.011, 0.989, -1.0])
def test_a_strike_of_the_wrong_charge_or_sign_fails(scale):
    data, bench, strike = struck_latch()
    data["vsense_x0#branch"] = scale * data["vsense_x0#branch"]
    with pytest.raises(seu.SeuError, match="the strike on x0"):
        seu.judge(data, bench, strike, VDD)


@pytest.mark.parametrize("scale", [1.009, 0.991])
def test_a_strike_within_one_percent_passes(scale):
    data, bench, strike = struck_latch()
    data["vsense_x0#branch"] = scale * data["vsense_x0#branch"]
    found = seu.judge(data, bench, strike, VDD)
    assert found.injected_fc[STRUCK] == pytest.approx(scale * CHARGE_FC, rel=1e-4)


def test_a_node_at_0_takes_charge_in():
    data, bench, strike = struck_latch("x1")
    assert data["vsense_x1#branch"].min() < 0
    found = seu.judge(data, bench, strike, VDD)
    assert found.injected_fc == {"x1": pytest.approx(-CHARGE_FC, rel=1e-4)}
    data["vsense_x1#branch"] = -data["vsense_x1#branch"]
    with pytest.raises(seu.SeuError, match="the strike on x1"):
        seu.judge(data, bench, strike, VDD)


# LATCH REPORT
def latch_outcomes(bench):
    found = []
    for hold in bench.holds:
        for node in ("x0", "x1"):
            for charge in (10, 30, 100):
                flip = hold is bench.holds[1] and node == "x0" and charge == 100
                glitch = node == "x1" and charge >= 30
                found.append(outcome(hold, (node,), charge, flip=flip, glitch=glitch,
                                     off=0.001 * charge))
    found.append(outcome(bench.holds[0], ("x0", "x2"), 50, "pair", flip=True))
    found.append(outcome(bench.holds[0], ("x0", "x2"), 25, "pair", glitch=True))
    return found


def test_the_latch_counts_are_printed_as_they_are():
    bench = latch_bench()
    lines = seu.latch_report(bench, latch_outcomes(bench), [], VDD)
    assert "single_strikes = 12" in lines
    assert "single_flips = 1" in lines
    assert "q_glitches = 4" in lines
    assert "x0_holding_1_flips = 1" in lines and "x0_holding_0_flips = 0" in lines
    assert "x1_holding_0_glitches = 2" in lines
    assert "x0_holding_1_residual_mv = 100.00" in lines
    for line in figures(lines):
        assert " = " in line


@pytest.mark.parametrize("reverse", [False, True])
def test_the_least_pair_charge_is_double_qcrit_in_both_orders(reverse):
    bench = latch_bench()
    pairs = [(bench.holds[0], ("x0", "x2"), 40.0, 40.06),
             (bench.holds[1], ("x1", "x3"), 22.0, 22.03),
             (bench.holds[1], ("x0", "x1"), 100, None)]
    if reverse:
        pairs.reverse()
    lines = seu.latch_report(bench, [], pairs, VDD)
    assert "double_qcrit_fc = 22.03" in lines
    assert "* double_qcrit_fc: x1 and x3 struck together, holding 1" in lines
    assert "pair_x0_x2_holding_0_qcrit_fc = 40.06" in lines
    assert not [line for line in lines if line.startswith("pair_x0_x1")]
    assert "* pair x0 and x1 holding 1: no flip up to 100 fC" in lines


def test_no_pair_that_flips_gives_no_double_qcrit():
    bench = latch_bench()
    pairs = [(hold, ("x0", "x2"), 100, None) for hold in bench.holds]
    lines = seu.latch_report(bench, [], pairs, VDD)
    assert not [line for line in lines if line.startswith("double_qcrit_fc")]
    assert not [line for line in lines if line.startswith("pair_")]


# RECORD
def test_strikes_are_written_and_read_back(tmp_path):
    bench = latch_bench()
    written = latch_outcomes(bench)
    path = tmp_path / seu.STRIKES
    seu.write_strikes(path, written)
    found = seu.read_strikes(path)
    assert len(found) == len(written)
    for row, item in zip(found, written):
        assert row == {"hold": item.strike.hold.label, "nodes": item.strike.nodes,
                       "charge_fc": item.strike.charge_fc, "search": item.strike.search,
                       "flip": item.flip,
                       "injected_fc": [item.injected_fc[node] for node in item.strike.nodes]}


def test_a_missing_empty_or_garbled_record_fails(tmp_path):
    with pytest.raises(seu.SeuError):
        seu.read_strikes(tmp_path / "absent.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(seu.SeuError):
        seu.read_strikes(empty)
    bench = latch_bench()
    garbled = tmp_path / "garbled.csv"
    seu.write_strikes(garbled, latch_outcomes(bench)[:2])
    text = garbled.read_text()
    assert "holding_0,x0,10,single," in text
    garbled.write_text(text.replace("holding_0,x0,10,", "holding_0,x0,ten,"))
    with pytest.raises(seu.SeuError, match="unparsed row"):
        seu.read_strikes(garbled)


# C-ELEMENT HOLDS
def level(points, time):
    times, levels = zip(*points)
    return float(np.interp(time, times, levels))


def test_both_holding_input_states_with_the_output_at_each_value():
    holds = seu.c_element_holds(("A", "B"), "X", TH22_STORE)
    assert [hold.name for hold in holds] == ["A=1 B=0 X=1", "A=1 B=0 X=0",
                                             "A=0 B=1 X=1", "A=0 B=1 X=0"]
    assert len({hold.label for hold in holds}) == 4
    for hold in holds:
        inputs = {"va": int(hold.name[2]), "vb": int(hold.name[6])}
        value = int(hold.name[10])
        assert hold.levels == {"y": 1 - value, "X": value}
        assert set(hold.sources) == {"va", "vb"}
        moved = []
        for source, points in hold.sources.items():
            assert level(points, 0.0) == value
            assert level(points, seu.MOVE_S) == value
            assert level(points, seu.MOVE_S + seu.RAMP_S) == inputs[source]
            assert level(points, seu.STRIKE_S) == inputs[source]
            if inputs[source] != value:
                moved.append(source)
        assert len(moved) == 1
