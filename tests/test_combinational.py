import numpy as np
import pytest

from gemel.characterize import combinational, grid, measure
from gemel.characterize.corners import CORNERS
from gemel.characterize.run import compare_steps

CORNER = CORNERS["tt"]
VDD = CORNER.vdd
LEAK_A = 10e-9
PULSE_S = 50e-12
INTERNAL_J = {"rise": 5e-15, "fall": 12e-15}
PIN_C_F = 2e-15


def pwl(time, points):
    xs, ys = zip(*points)
    return np.interp(time, xs, ys)


class FakeSession:
    """A majority cell with known delays, slews, supply charge and pin charge."""

    deck = "nokit.cir"

    def __init__(self, delays, slews, settle=True):
        self.delays, self.slews, self.settle = delays, slews, settle
        self.params = {}

    def alter(self, **params):
        self.params.update(params)

    def transient(self, step, stop, names):
        p = self.params
        time = np.linspace(0.0, stop, 40001)
        t1, t2, ramp, load = p["t1"], p["t2"], p["ramp"], p["cload"]
        levels = [p[f"lvl_a_{k}"] for k in range(3)]
        v_in = pwl(time, [(0, levels[0]), (t1, levels[0]), (t1 + ramp, levels[1]),
                          (t2, levels[1]), (t2 + ramp, levels[2]), (stop, levels[2])])
        points = [(0, 0.0)]
        current = np.full(time.size, -LEAK_A)
        pin_current = np.zeros(time.size)
        for start, edge in ((t1, "rise"), (t2, "fall")):
            middle = start + ramp / 2 + self.delays[edge]
            full = self.slews[edge] / 0.6
            top = VDD if self.settle else 0.9 * VDD
            first, last = (0.0, top) if edge == "rise" else (top, 0.0)
            points += [(middle - full / 2, first), (middle + full / 2, last)]
            energy = INTERNAL_J[edge] + (load * VDD ** 2 if edge == "rise" else 0.0)
            pulse = (time >= start + ramp / 2) & (time < start + ramp / 2 + PULSE_S)
            current[pulse] -= energy / VDD / PULSE_S
            charge = PIN_C_F * VDD * (1 if edge == "rise" else -1)
            on_ramp = (time >= start) & (time < start + ramp)
            pin_current[on_ramp] -= charge / ramp
        points.append((stop, points[-1][1]))
        return {"time": time, "v(a)": v_in, "v(x)": pwl(time, points),
                "vvpwr#branch": current, "va#branch": pin_current}


def bench(session):
    return combinational.Bench(session, VDD, ("A", "B", "C"))


def test_edge_pair_against_hand_figures():
    session = FakeSession({"rise": 200e-12, "fall": 400e-12}, {"rise": 60e-12, "fall": 90e-12})
    edges = bench(session).edge_pair("A", {"B": 1, "C": 0}, True, 0.1225, 0.0088)
    assert edges["rise"]["delay_ns"] == pytest.approx(0.200, abs=1e-3)
    assert edges["fall"]["delay_ns"] == pytest.approx(0.400, abs=1e-3)
    assert edges["rise"]["transition_ns"] == pytest.approx(0.060, abs=1e-3)
    assert edges["fall"]["transition_ns"] == pytest.approx(0.090, abs=1e-3)
    assert edges["rise"]["energy_pj"] == pytest.approx(0.005, rel=0.02)
    assert edges["fall"]["energy_pj"] == pytest.approx(0.012, rel=0.02)
    assert edges["rise"]["capacitance_pf"] == pytest.approx(0.002, rel=0.01)
    assert edges["fall"]["capacitance_pf"] == pytest.approx(0.002, rel=0.01)
    assert session.params["lvl_b_0"] == VDD and session.params["lvl_c_2"] == 0.0
    assert session.params["ramp"] == pytest.approx(0.1225e-9 / 0.6)


def test_output_that_does_not_settle_names_the_deck_and_point():
    session = FakeSession({"rise": 200e-12, "fall": 400e-12}, {"rise": 60e-12, "fall": 90e-12},
                          settle=False)
    with pytest.raises(measure.MeasureError, match=r"nokit.cir: A=010 B=111 C=000, slew 0.1225 ns.*edge 1 of A to x: .*not settled"):
        bench(session).edge_pair("A", {"B": 1, "C": 0}, True, 0.1225, 0.0088)


def test_window_allows_the_slowest_point():
    assert grid.window_s(1.5, 0.1556) > grid.ramp_s(1.5) + 9e-9


def test_slowest_side_state_in_both_orders():
    assert combinational.slowest([0.21, 0.23]) == 1
    assert combinational.slowest([0.23, 0.21]) == 0
    assert combinational.slowest([0.2, 0.2]) == 0
    with pytest.raises(ValueError):
        combinational.slowest([])


def test_step_comparison_names_the_worst_in_both_orders():
    coarse = {"rise": {"delay_ns": 0.2000, "transition_ns": 0.1000},
              "fall": {"delay_ns": 0.4000, "transition_ns": 0.0800}}
    fine = {"rise": {"delay_ns": 0.2003, "transition_ns": 0.1000},
            "fall": {"delay_ns": 0.4000, "transition_ns": 0.0806}}
    report = compare_steps(coarse, fine)
    assert report["worst"] == "fall_transition" and report["worst_ps"] == pytest.approx(0.6)
    report = compare_steps(fine, coarse)
    assert report["worst"] == "fall_transition"
    fine["rise"]["delay_ns"] = 0.2009
    assert compare_steps(coarse, fine)["worst"] == "rise_delay"


def test_each_drive_takes_the_kit_drives_load_indices():
    assert grid.loads_pf(1) == grid.LOADS_PF
    assert grid.loads_pf(2)[-1] == pytest.approx(0.3049)
    assert grid.loads_pf(4)[-1] == pytest.approx(0.5347)
    for drive in (1, 2, 4):
        loads = grid.loads_pf(drive)
        assert len(loads) == len(grid.SLEWS_NS) and list(loads) == sorted(loads)
    with pytest.raises(ValueError, match="drive 3"):
        grid.loads_pf(3)


def test_a_stronger_drive_is_given_a_shorter_window_at_the_same_load():
    base = grid.ramp_s(0.1) + grid.SETTLE_S
    assert grid.window_s(0.1, 0.5) == pytest.approx(base + 30e-9)
    assert grid.window_s(0.1, 0.5, 4) == pytest.approx(base + 7.5e-9)
    assert grid.window_s(0.1, 0.5, 2) > grid.window_s(0.1, 0.5, 4)
