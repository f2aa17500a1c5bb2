import numpy as np
import pytest

from gemel import logic
from gemel.characterize import grid, latch, measure
from gemel.characterize.corners import CORNERS

VDD = CORNERS["tt"].vdd
STORE = {"xdut.x0": 1, "xdut.x1": 0, "xdut.x2": 1, "xdut.x3": 0}
SETUP_S = 70e-12  # the fake latch stores the data it saw this long before the enable fell
PULSE_S = 50e-12  # and writes only while the enable stays open this long


# BISECTION
class Threshold:
    """A test that passes at and above `level`, counting its calls."""

    def __init__(self, level):
        self.level = level
        self.calls = []

    def __call__(self, value):
        self.calls.append(value)
        return value >= self.level


@pytest.mark.parametrize("level", [-0.999e-9, 0.999e-9, 0.123e-9])
def test_threshold_inside_the_bracket_is_found_from_above(level):
    passes = Threshold(level)
    found = latch.least_passing(passes, -1e-9, 1e-9, 8)
    assert level <= found <= level + 2e-9 / 2 ** 8
    assert len(passes.calls) == 8 + 2


def test_threshold_just_past_the_top_fails_with_no_figure():
    with pytest.raises(latch.BisectError, match=r"fails at the top of its bracket, 1 ns"):
        latch.least_passing(Threshold(1.001e-9), -1e-9, 1e-9, 8)


def test_threshold_just_past_the_bottom_fails_with_no_figure():
    with pytest.raises(latch.BisectError, match=r"passes at the bottom of its bracket, -1 ns"):
        latch.least_passing(Threshold(-1.001e-9), -1e-9, 1e-9, 8)


def test_a_test_that_never_passes_fails_with_no_figure():
    passes = Threshold(float("inf"))
    with pytest.raises(latch.BisectError, match=r"fails at the top"):
        latch.least_passing(passes, -1e-9, 1e-9, 8)
    assert passes.calls == [1e-9]


def test_a_pass_at_the_bottom_is_the_answer_where_allowed():
    assert latch.least_passing(Threshold(-2e-9), 0.5e-9, 1e-9, 8, low_may_pass=True) == 0.5e-9
    found = latch.least_passing(Threshold(0.7e-9), 0.5e-9, 1e-9, 8, low_may_pass=True)
    assert 0.7e-9 <= found <= 0.7e-9 + 0.5e-9 / 2 ** 8


@pytest.mark.parametrize("steps", [8.0, 0, -1, True, "8", None])
def test_steps_are_a_count(steps):
    with pytest.raises(ValueError, match=r"steps must be a count of halvings"):
        latch.least_passing(Threshold(0.0), -1e-9, 1e-9, steps)


# A FAKE LATCH
def crossings(points):
    """50 % crossing times of a PWL source of vdd swings, each with the level after it."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1:
            found.append((0.5 * (t0 + t1), int(v1 > v0)))
    return found


class FakeLatch:
    """A latch that stores the data it saw SETUP_S before the enable fell, if the enable had
    been open for PULSE_S; `broken` leaves the node x2 wherever power-up put it."""

    deck = "nokit.cir"

    def __init__(self, broken=False):
        self.broken = broken
        self.sources = {}
        self.runs = 0

    def pwl(self, source, points):
        self.sources[source] = [(time, volts / VDD) for time, volts in points]

    def alter_device(self, name, value):
        assert name == "cload0"

    def transient(self, step, stop, vectors):
        self.runs += 1
        data_edges = crossings(self.sources["vd"])
        start = self.sources["vd"][0][1]

        def data_at(time):
            level = start
            for crossing, after in data_edges:
                if crossing <= time:
                    level = after
            return level

        stored, opened = start, -1.0
        for crossing, after in crossings(self.sources["vgate"]):
            if after:
                opened = crossing
            elif crossing - opened >= PULSE_S:
                stored = data_at(crossing - SETUP_S)
        time = np.linspace(0.0, stop, 200)
        data = {"time": time, "v(q)": np.full(time.size, stored * VDD)}
        for node, polarity in STORE.items():
            level = start if self.broken and node == "xdut.x2" else stored
            data[f"v({node})"] = np.full(time.size, (level if polarity else 1 - level) * VDD)
        return data


def fake_bench(session):
    facts = logic.family_logic("dicelat")
    return latch.Bench(session, VDD, logic.state_table(facts), facts["latch"], "Q", STORE)


def test_setup_and_hold_against_a_known_latch():
    session = FakeLatch()
    tables = latch.constraint_tables(fake_bench(session), grid.LOADS_PF[0])
    for edge in ("rise", "fall"):
        for i, enable_slew in enumerate(latch.CONSTRAINT_SLEWS_NS):
            for j, data_slew in enumerate(latch.CONSTRAINT_SLEWS_NS):
                resolution = 2 * latch.reach(enable_slew, data_slew) / 2 ** latch.STEPS * 1e9
                setup, hold = tables["setup"][edge][i][j], tables["hold"][edge][i][j]
                assert 0.070 <= setup <= 0.070 + resolution
                assert -0.070 <= hold <= -0.070 + resolution
    # a setup of s and a hold of -s are one race: each point takes its two ends and 8 halvings
    assert session.runs == 9 * 2 * (2 + latch.STEPS)


def test_pulse_width_against_a_known_latch():
    widths, by_level = latch.pulse_widths(fake_bench(FakeLatch()), grid.LOADS_PF[0])
    assert 0.050 <= widths[0] <= 0.050 + latch.PULSE_REACH_S / 2 ** latch.STEPS * 1e9
    # a pulse as short as its own edges allow already stores at the slower slews
    for k, slew in enumerate(latch.CONSTRAINT_SLEWS_NS[1:], 1):
        assert widths[k] == pytest.approx((grid.ramp_s(slew) + grid.STEP_S) * 1e9)
    assert by_level["1"] == by_level["0"] == widths


def test_a_store_written_in_part_fails_naming_the_deck():
    with pytest.raises(measure.MeasureError, match=r"nokit.cir: setup of D rise at slews "
                                                   r"GATE 0.01 ns, D 0.01 ns: fails at the top"):
        latch.constraint_tables(fake_bench(FakeLatch(broken=True)), grid.LOADS_PF[0])


def test_overlapping_edges_are_refused():
    bench = fake_bench(FakeLatch())
    with pytest.raises(ValueError, match=r"an edge of GATE starts before time zero or before "
                                         r"its last one ends"):
        bench.race({"D": 0, "GATE": 1}, [("GATE", 1e-9, 0.5), ("GATE", 1.5e-9, 0.5)],
                   grid.LOADS_PF[0], "nokit race")


# JUDGING THE STORE
def waveform(levels):
    time = np.linspace(0.0, 1e-9, 11)
    return {"time": time, **{name: np.asarray(values, dtype=float) * np.ones(time.size)
                             for name, values in levels.items()}}


def test_worst_node_in_both_orders():
    bench = fake_bench(FakeLatch())
    held = {"v(q)": VDD, "v(xdut.x0)": VDD, "v(xdut.x1)": 0.0, "v(xdut.x2)": VDD,
            "v(xdut.x3)": 0.0}
    for first, second in (("v(xdut.x0)", "v(xdut.x3)"), ("v(xdut.x3)", "v(xdut.x0)")):
        levels = dict(held)
        levels[first] = abs(held[first] - 0.20)
        levels[second] = abs(held[second] - 0.30)
        ok, name, off = bench.holds(waveform(levels), 1, 0.5e-9)
        assert (ok, name, off) == (False, second, pytest.approx(0.30))


def test_store_within_a_tenth_of_vdd_and_just_past():
    bench = fake_bench(FakeLatch())
    limit = grid.RAIL_FRACTION * VDD
    held = {"v(q)": 0.0, "v(xdut.x0)": 0.0, "v(xdut.x1)": VDD, "v(xdut.x2)": 0.0,
            "v(xdut.x3)": VDD}
    assert bench.holds(waveform({**held, "v(xdut.x2)": 0.99 * limit}), 0, 0.5e-9)[0]
    assert not bench.holds(waveform({**held, "v(xdut.x2)": 1.01 * limit}), 0, 0.5e-9)[0]


def test_a_held_output_that_glitched_is_not_steady():
    bench = fake_bench(FakeLatch())
    data = waveform({"v(q)": 0.0, "v(xdut.x0)": 0.0, "v(xdut.x1)": VDD, "v(xdut.x2)": 0.0,
                     "v(xdut.x3)": VDD})
    data["v(q)"][3] = 0.5 * VDD
    assert bench.holds(data, 0, 0.9e-9)[0]
    assert bench.holds(data, 0, 0.9e-9, steady=True) == (False, "v(q)", pytest.approx(0.9))


# QUIET EDGES
class QuietWaves:
    def quiet_edge(self, k, pin, supply):
        return {"edge": k, "pin": pin}


class QuietBench(latch.Bench):
    """A latch bench whose runs return the index of each edge in place of its energy."""

    def __init__(self):
        facts = logic.family_logic("dicelat")
        self.inputs = tuple(facts["inputs"])
        self.data, self.enable = facts["latch"]["data_in"], facts["latch"]["enable"]
        self.table = logic.state_table(facts)
        self.output = facts["output"]
        self.step = grid.STEP_S
        self.levels = None

    def run(self, levels, outputs, slew_ns, load_pf, vectors, windows, step=None):
        self.levels = levels
        assert len(windows) == len(levels[self.enable]) - 1 == len(outputs) - 1
        return QuietWaves()

    def rests(self, waves, node, outputs):
        pass


def test_the_enables_energy_is_its_second_pulse_with_the_data_steady():
    """A data pulse while the enable is low leaves a write stack's inner node to be charged at
    the enable's next rise, so the edges measured follow a whole pulse with the data still."""
    bench = QuietBench()
    found = bench.quiet_edges(grid.SLEWS_NS[0])
    enable, data = bench.levels[bench.enable], bench.levels[bench.data]
    last_data_edge = max(k for k in range(len(data) - 1) if data[k] != data[k + 1])
    measured = {edge: found[bench.enable][edge]["edge"] for edge in ("rise", "fall")}
    assert (enable[measured["rise"]], enable[measured["rise"] + 1]) == (0, 1)
    assert (enable[measured["fall"]], enable[measured["fall"] + 1]) == (1, 0)
    first_rise = min(k for k in range(last_data_edge, len(enable) - 1)
                     if (enable[k], enable[k + 1]) == (0, 1))
    assert last_data_edge < first_rise < min(measured.values())
    assert {found[bench.data][edge]["edge"] for edge in ("rise", "fall")} <= set(
        range(last_data_edge + 1))
