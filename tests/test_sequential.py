import itertools

import numpy as np
import pytest

from gemel import logic, topologies
from gemel.characterize import deck, grid, measure, run, sequential
from gemel.characterize.corners import CORNERS

VDD = CORNERS["tt"].vdd
LEAK_A = 10e-9
PULSE_S = 50e-12
INTERNAL_J = {"rise": 5e-15, "fall": 12e-15}
PIN_C_F = 2e-15
DELAYS = {"A": {"rise": 150e-12, "fall": 280e-12}, "B": {"rise": 170e-12, "fall": 300e-12}}
SLEWS = {"rise": 60e-12, "fall": 90e-12}
TH23 = ("H H - : - : H", "H - H : - : H", "- H H : - : H", "L L L : - : L",
        "H L L : - : N", "L H L : - : N", "L L H : - : N")


def th22():
    return logic.state_table(logic.family_logic("th22"))


def pwl(time, points):
    xs, ys = zip(*points)
    return np.interp(time, xs, ys)


class FakeCElement:
    """A C-element with known delays, slews, supply charge, pin charge and leakage.

    `fault` makes it misbehave: "follows_b" is a buffer of B, "garbled" puts a NaN in X,
    "loses_state" sends every operating point to X = 0; `offset_v` moves X off its rail there.
    """

    deck = "nokit.cir"

    def __init__(self, fault=None, offset_v=0.0):
        self.fault = fault
        self.offset_v = offset_v
        self.params = {}
        self.stops = []

    def alter(self, **params):
        self.params.update(params)

    def levels(self, pin):
        count = sum(1 for key in self.params if key.startswith(f"lvl_{pin}_"))
        return [self.params[f"lvl_{pin}_{k}"] for k in range(count)]

    def transient(self, step, stop, names):
        p = self.params
        self.stops.append(stop)
        time = np.linspace(0.0, stop, 40001)
        ramp = p["ramp"]
        levels = {pin: self.levels(pin) for pin in ("a", "b")}
        starts = [p[f"t{k + 1}"] for k in range(len(levels["a"]) - 1)]
        data = {"time": time}
        for pin, values in levels.items():
            points = [(0.0, values[0])]
            for k, start in enumerate(starts):
                points += [(start, values[k]), (start + ramp, values[k + 1])]
            data[f"v({pin})"] = pwl(time, points + [(max(stop, points[-1][0]) + 1e-9,
                                                     values[-1])])
            current = np.zeros(time.size)
            for k, start in enumerate(starts):
                if values[k] != values[k + 1]:
                    charge = PIN_C_F * VDD * (1 if values[k + 1] > values[k] else -1)
                    current[(time >= start) & (time < start + ramp)] -= charge / ramp
            data[f"v{pin}#branch"] = current

        state = 0
        points = [(0.0, 0.0)]
        supply = np.full(time.size, -LEAK_A)
        for k, start in enumerate(starts):
            if start >= stop:
                break
            a, b = (levels[pin][k + 1] > VDD / 2 for pin in ("a", "b"))
            following = b if self.fault == "follows_b" else (a if a == b else state)
            if following != state:
                moved = "A" if levels["a"][k] != levels["a"][k + 1] else "B"
                edge = "rise" if following else "fall"
                middle = start + ramp / 2 + DELAYS[moved][edge]
                full = SLEWS[edge] / 0.6
                points += [(middle - full / 2, state * VDD), (middle + full / 2, following * VDD)]
                energy = INTERNAL_J[edge] + (p["cload"] * VDD ** 2 if following else 0.0)
                pulse = (time >= start + ramp / 2) & (time < start + ramp / 2 + PULSE_S)
                supply[pulse] -= energy / VDD / PULSE_S
            state = following
        points.append((stop, state * VDD))
        data["v(x)"] = pwl(time, points)
        if self.fault == "garbled":
            data["v(x)"][len(time) // 2] = np.nan
        data["vvpwr#branch"] = supply
        return data

    def operating_point(self, names):
        a, b = (self.params[f"lvl_{pin}_0"] > VDD / 2 for pin in ("a", "b"))
        held = self.params["rest_x"] > VDD / 2
        state = 0 if self.fault == "loses_state" else (a if a == b else held)
        watts = (1 + a + 2 * b + 4 * state) * 1e-11
        return {"vvpwr#branch": -watts / VDD,
                "v(x)": state * VDD + self.offset_v * (1 - 2 * state)}


def bench(session):
    table = th22()
    return sequential.Bench(session, VDD, table, edges=sequential.edge_slots(table))


# RUNS FROM POWER-UP
def test_c_element_run_holds_sets_holds_resets():
    levels, measured, outputs = sequential.plan(
        th22(), "A", {"rise": {"B": 1, "IQ": 0}, "fall": {"B": 0, "IQ": 1}})
    assert levels == {"A": (0, 0, 1, 1, 0), "B": (0, 1, 1, 0, 0)}
    assert measured == {"rise": 1, "fall": 3}
    assert outputs == [0, 0, 1, 1, 0]


def test_side_state_out_of_reach_fails():
    with pytest.raises(logic.LogicError, match=r"does not make the output rise"):
        sequential.plan(th22(), "A", {"rise": {"B": 0, "IQ": 0}, "fall": {"B": 0, "IQ": 1}})


def test_leakage_run_rests_in_every_state():
    table = th22()
    run, positions = sequential.leakage_run(table)
    assert sorted(positions) == sorted((table.vector(v), s) for v, s in table.reachable())
    assert 0 not in positions.values()
    for before, after in zip(run, run[1:]):
        assert sum(before[0][pin] != after[0][pin] for pin in table.inputs) == 1
    assert sequential.edge_slots(table) == len(run) - 1 == 7


# MEASURES
def test_arc_pair_against_hand_figures():
    session = FakeCElement()
    edges = bench(session).arc_pair("A", {"rise": {"B": 1, "IQ": 0}, "fall": {"B": 0, "IQ": 1}},
                                    0.1225, 0.0088)
    assert edges["rise"]["delay_ns"] == pytest.approx(0.150, abs=1e-3)
    assert edges["fall"]["delay_ns"] == pytest.approx(0.280, abs=1e-3)
    assert edges["rise"]["transition_ns"] == pytest.approx(0.060, abs=1e-3)
    assert edges["fall"]["transition_ns"] == pytest.approx(0.090, abs=1e-3)
    assert edges["rise"]["energy_pj"] == pytest.approx(0.005, rel=0.02)
    assert edges["fall"]["energy_pj"] == pytest.approx(0.012, rel=0.02)
    assert edges["rise"]["capacitance_pf"] == pytest.approx(0.002, rel=0.01)
    assert edges["fall"]["capacitance_pf"] == pytest.approx(0.002, rel=0.01)
    # the hold edges of B get the unloaded window, the set and reset the loaded one
    p = session.params
    hold, full = sequential.hold_window_s(0.1225), grid.window_s(0.1225, 0.0088)
    assert p["t2"] - p["t1"] == pytest.approx(hold)
    assert p["t3"] - p["t2"] == pytest.approx(full)
    assert session.stops[-1] == pytest.approx(p["t4"] + full)


def test_output_that_does_not_hold_names_the_deck_and_edge():
    with pytest.raises(measure.MeasureError,
                       match=r"nokit.cir: A=00110 B=01100, slew 0.1225 ns, load 0.0088 pF, "
                             r"x after edge 1: .*not settled"):
        bench(FakeCElement("follows_b")).arc_pair(
            "A", {"rise": {"B": 1, "IQ": 0}, "fall": {"B": 0, "IQ": 1}},
            0.1225, 0.0088)


def test_garbled_waveform_fails():
    with pytest.raises(measure.MeasureError, match=r"nokit.cir: .*not a number"):
        bench(FakeCElement("garbled")).arc_pair(
            "A", {"rise": {"B": 1, "IQ": 0}, "fall": {"B": 0, "IQ": 1}},
            0.1225, 0.0088)


def test_leakage_in_every_rest_state_against_hand_figures():
    states = bench(FakeCElement()).leakage_states()
    expected = {"!A&!B&!X": 1, "!A&B&!X": 3, "!A&B&X": 7, "A&!B&!X": 2, "A&!B&X": 6, "A&B&X": 8}
    assert [state["when"] for state in states] == list(expected)
    for state in states:
        assert state["value_nw"] == pytest.approx(expected[state["when"]] * 0.01)


def test_operating_point_within_a_percent_of_the_rail_and_just_past():
    tolerance = grid.SETTLED_FRACTION * VDD
    assert len(bench(FakeCElement(offset_v=0.99 * tolerance)).leakage_states()) == 6
    with pytest.raises(measure.MeasureError, match=r"leakage at !A&!B&!X: the operating point "
                                                   r"left x at 0.01818 V"):
        bench(FakeCElement(offset_v=1.01 * tolerance)).leakage_states()


def test_operating_point_that_loses_the_state_fails():
    with pytest.raises(measure.MeasureError,
                       match=r"nokit.cir: leakage at !A&B&X: the operating point left x at 0 V"):
        bench(FakeCElement("loses_state")).leakage_states()


# SIDE STATES
class ScriptedBench(sequential.Bench):
    """TH23 with a delay for each pin, output edge and side state."""

    def __init__(self, delays):
        self.table = logic.StateTable(("A", "B", "C"), "IQ", TH23, "IQ")
        self.delays = delays
        self.calls = []

    def leakage_states(self, output="X", supply="vvpwr"):
        return [{"when": "!A&!B&!C&!X", "value_nw": 0.01}]

    def arc_pair(self, pin, sides, slew_ns, load_pf, output="X", supply="vvpwr"):
        whens = {edge: logic.when(sides[edge]) for edge in sequential.EDGES}
        self.calls.append((pin, whens["rise"], whens["fall"]))
        return {edge: {"delay_ns": self.delays.get((pin, edge, whens[edge]), 0.2),
                       "transition_ns": 0.1, "energy_pj": 0.01, "capacitance_pf": 0.002,
                       "pin_edge": edge}
                for edge in sequential.EDGES}


@pytest.mark.parametrize("first, second, chosen", [(0.21, 0.23, "B&!C&!IQ"),
                                                   (0.23, 0.21, "!B&C&!IQ")])
def test_slowest_side_state_in_both_orders(first, second, chosen):
    scripted = ScriptedBench({("A", "rise", "!B&C&!IQ"): first, ("A", "rise", "B&!C&!IQ"): second})
    result = sequential.characterize(scripted, "X")
    arc = result["arcs"][0]
    assert arc["pin"] == "A"
    assert arc["probe"]["rise"] == [first, second]
    assert arc["probe"]["fall"] == [0.2]
    assert arc["side"] == {"rise": chosen, "fall": "!B&!C&IQ"}
    assert {value for row in arc["tables"]["rise"]["delay_ns"] for value in row} == {
        max(first, second)}
    swept = [call for call in scripted.calls if call[0] == "A"][2:]
    assert len(swept) == 49 and set(swept) == {("A", chosen, "!B&!C&IQ")}


def test_one_way_arc_is_refused():
    class OneWay(ScriptedBench):
        def __init__(self):
            super().__init__({})
            # set on A&B, reset only on !A&!B&!C: C can reset but never set
            rows = ("H H - : - : H", "L L L : - : L", "H L - : - : N", "L H - : - : N",
                    "L L H : - : N")
            self.table = logic.StateTable(("A", "B", "C"), "IQ", rows, "IQ")

    with pytest.raises(ValueError, match=r"C: moves X one way only"):
        sequential.characterize(OneWay(), "X")


# TH23
def th23():
    return logic.state_table(logic.family_logic("th23"))


def test_th23_arcs_from_each_side_state_that_moves_x():
    arcs = {arc["pin"]: arc for arc in logic.state_arcs(th23())}
    assert sorted(arcs) == ["A", "B", "C"]
    for pin, arc in arcs.items():
        first, second = (other for other in "ABC" if other != pin)
        assert arc["sense"] == "positive_unate"
        # rising sets X only beside exactly one high input, falling resets it only beside none
        assert arc["sides"] == {
            "rise": [{first: 0, second: 1, "IQ": 0}, {first: 1, second: 0, "IQ": 0}],
            "fall": [{first: 0, second: 0, "IQ": 1}]}


def test_th23_runs_meet_each_side_state_at_the_measured_edge():
    table = th23()
    slots = sequential.edge_slots(table)
    for arc in logic.state_arcs(table):
        pin = arc["pin"]
        for rise, fall in itertools.product(arc["sides"]["rise"], arc["sides"]["fall"]):
            levels, measured, outputs = sequential.plan(table, pin, {"rise": rise, "fall": fall})
            vectors = list(zip(*(levels[other] for other in table.inputs)))
            assert len(vectors) - 1 <= slots
            for before, after in zip(vectors, vectors[1:]):
                assert sum(a != b for a, b in zip(before, after)) == 1
            for edge, side in (("rise", rise), ("fall", fall)):
                k, moved = measured[edge], ((0, 1) if edge == "rise" else (1, 0))
                assert (levels[pin][k], levels[pin][k + 1]) == moved
                assert (outputs[k], outputs[k + 1]) == moved
                assert {other: levels[other][k] for other in side if other != "IQ"} == {
                    other: level for other, level in side.items() if other != "IQ"}
                assert outputs[k] == side["IQ"]


def test_th23_leakage_run_rests_in_all_eleven_states():
    table = th23()
    run, positions = sequential.leakage_run(table)
    assert len(positions) == 11
    assert sorted(positions) == sorted((table.vector(v), s) for v, s in table.reachable())


# CELL FACTS AND DECK
class Drawn:
    @staticmethod
    def layout(drive):
        return {"sites": 9}


def test_th22_facts_carry_the_statetable_and_the_drawn_area(monkeypatch):
    monkeypatch.setattr(topologies, "load", lambda family: Drawn)
    facts = run.cell_facts("gemel_th22_1")
    assert facts["area_um2"] == 11.2608
    assert facts["statetable"] == {"node": "IQ", "table": ["L L : - : L", "H H : - : H",
                                                           "L H : - : N", "H L : - : N"]}
    assert "statetable" not in run.cell_facts("gemel_maj3_1")


def test_area_without_a_drawn_layout_fails(monkeypatch):
    monkeypatch.setattr(topologies, "FAMILIES", ("maj3",))
    with pytest.raises(run.CharacterizeError, match=r"gemel_th22_1: no drawn layout to take the "
                                                    r"area from \(no topology table for family "
                                                    r"'th22'\)"):
        run.cell_facts("gemel_th22_1")


def test_held_output_gets_a_nodeset_and_others_none(monkeypatch, tmp_path):
    monkeypatch.setattr(deck, "models_path", lambda: tmp_path / "nokit.lib.spice")
    netlist = tmp_path / "th22.spice"
    netlist.write_text(".subckt gemel_th22_1 A B VGND VNB VPB VPWR X\n.ends\n")
    held = deck.circuit("gemel_th22_1", CORNERS["tt"], netlist, ["A", "B"], ["X"], 7, ["X"])
    plain = deck.circuit("gemel_th22_1", CORNERS["tt"], netlist, ["A", "B"], ["X"], 7)
    assert held.splitlines()[-3:] == [".param rest_x=0", ".nodeset v(X)={rest_x}", ".end"]
    assert held.replace(".param rest_x=0\n.nodeset v(X)={rest_x}\n", "") == plain
    assert "lvl_a_7" in plain and "lvl_a_8" not in plain


# LATCHES
def dicelat():
    return logic.state_table(logic.family_logic("dicelat"))


def test_latch_enable_rises_into_both_output_edges():
    levels, measured, outputs = sequential.plan(
        dicelat(), "GATE", {"rise": {"D": 1, "IQ": 0}, "fall": {"D": 0, "IQ": 1}})
    for edge, k in measured.items():
        assert (levels["GATE"][k], levels["GATE"][k + 1]) == (0, 1)
        assert (outputs[k], outputs[k + 1]) == ((0, 1) if edge == "rise" else (1, 0))
    assert levels == {"D": (0, 0, 1, 1, 1, 0, 0), "GATE": (1, 0, 0, 1, 0, 0, 1)}


class FakeLatchLeakage:
    """A latch at rest: its store follows D while GATE is high; `loses` is a node that the
    operating point leaves at mid-rail."""

    deck = "nokit.cir"
    store = {"xdut.x0": 1, "xdut.x1": 0, "xdut.x2": 1, "xdut.x3": 0}

    def __init__(self, loses=None):
        self.loses = loses
        self.params = {}

    def alter(self, **params):
        self.params.update(params)

    def levels(self, pin):
        count = sum(1 for key in self.params if key.startswith(f"lvl_{pin}_"))
        return [self.params[f"lvl_{pin}_{k}"] > VDD / 2 for k in range(count)]

    def transient(self, step, stop, names):
        time = np.linspace(0.0, stop, 4001)
        starts = [self.params[f"t{k + 1}"] for k in range(len(self.levels("d")) - 1)]
        stored = np.zeros(time.size)
        state = 0
        for k, (d, gate) in enumerate(zip(self.levels("d"), self.levels("gate"))):
            state = d if gate else state
            begin = 0.0 if k == 0 else starts[k - 1] + self.params["ramp"]
            stored[time >= begin] = state
        data = {"time": time, "v(q)": stored * VDD, "vvpwr#branch": np.full(time.size, -1e-11)}
        for node, polarity in self.store.items():
            data[f"v({node})"] = (stored if polarity else 1 - stored) * VDD
        return data

    def operating_point(self, names):
        held = self.params["rest_q"] > VDD / 2
        found = {"vvpwr#branch": -(1 + held) * 1e-11 / VDD, "v(q)": held * VDD}
        for node, polarity in self.store.items():
            level = held if polarity else 1 - held
            found[f"v({node})"] = VDD / 2 if node == self.loses else level * VDD
        return found


def latch_bench(session):
    table = dicelat()
    return sequential.Bench(session, VDD, table, edges=sequential.edge_slots(table))


def test_latch_leakage_pins_the_whole_store():
    session = FakeLatchLeakage()
    states = latch_bench(session).leakage_states("Q", store=session.store)
    assert {state["when"] for state in states} == {
        "!D&GATE&!Q", "D&GATE&Q", "!D&!GATE&!Q", "!D&!GATE&Q", "D&!GATE&!Q", "D&!GATE&Q"}
    for state in states:
        assert state["value_nw"] == pytest.approx(0.02 if state["when"].endswith("&Q") else 0.01)
    # every rest of the store had its nodeset, and power-up's is set again at the end
    assert session.params["rest_xdut_x1"] == VDD and session.params["rest_xdut_x0"] == 0


def test_latch_leakage_that_loses_a_store_node_fails_naming_it():
    session = FakeLatchLeakage(loses="xdut.x2")
    with pytest.raises(measure.MeasureError, match=r"nokit.cir: leakage at .*: the operating "
                                                   r"point left xdut.x2 at 0.9 V"):
        latch_bench(session).leakage_states("Q", store=session.store)
