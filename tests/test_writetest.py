import numpy as np
import pytest

from gemel import logic, writetest
from gemel.characterize import grid

VDD = 1.8
STORE = {"xdut.x0": 1, "xdut.x1": 0, "xdut.x2": 1, "xdut.x3": 0}
LATCH = logic.family_logic("dicelat")["latch"]


def test_every_value_written_over_each_with_d_moving_only_while_closed():
    levels, checks = writetest.sequence(LATCH)
    data, enable = levels["D"], levels["GATE"]
    assert len(data) == len(enable)
    for k in range(len(data) - 1):
        if data[k] != data[k + 1]:
            assert enable[k] == enable[k + 1] == 0
    assert [(value, before) for _, value, before in checks] == [
        (0, None), (1, 0), (1, 1), (0, 1), (0, 0)]
    for k, value, _ in checks:
        assert (enable[k], enable[k + 1]) == (1, 0)
        assert data[k + 1] == value


@pytest.mark.parametrize("first, second", [("x1", "x2"), ("x2", "x1")])
def test_the_worst_of_two_nodes_off_is_named_in_both_orders(first, second):
    targets = {"q": VDD, "x0": VDD, "x1": 0.0, "x2": VDD, "x3": 0.0}
    values = dict(targets)
    values[first] = abs(targets[first] - 0.25)
    values[second] = abs(targets[second] - 0.40)
    assert writetest.judge(values, targets, VDD) == (False, second, pytest.approx(0.40))


def test_a_tenth_of_vdd_off_passes_and_just_past_fails():
    targets = {"q": 0.0, "x0": 0.0}
    limit = grid.RAIL_FRACTION * VDD
    assert writetest.judge({"q": 0.0, "x0": 0.999 * limit}, targets, VDD)[0]
    assert not writetest.judge({"q": 0.0, "x0": 1.001 * limit}, targets, VDD)[0]


class Waves:
    """The write sequence on a store of which `stuck` nodes never move from power-up."""

    def __init__(self, stuck=()):
        levels, self.checks = writetest.sequence(LATCH)
        edges = len(levels["GATE"]) - 1
        self.times = [k * 10e-9 for k in range(edges)] + [edges * 10e-9]
        self.time = np.linspace(0.0, self.times[-1], 4001)
        stored = np.zeros(self.time.size)
        for k in range(edges):
            if levels["GATE"][k + 1]:
                stored[self.time >= self.times[k] + 1e-9] = levels["D"][k + 1]
        self.data = {"v(q)": stored * VDD}
        for node, polarity in STORE.items():
            level = stored if polarity else 1 - stored
            if node.removeprefix("xdut.") in stuck:
                level = np.full(self.time.size, 0.0 if polarity else 1.0)
            self.data[f"v({node})"] = level * VDD


def test_a_whole_store_passes_every_write():
    waves = Waves()
    found = writetest.check_writes(waves, waves.checks, "v(q)", STORE, VDD,
                                   grid.ramp_s(writetest.SLEW_NS))
    assert [ok for _, ok, _, _, _ in found] == [True] * 5


def test_a_store_written_in_part_fails_naming_the_node():
    waves = Waves(stuck=("x2",))
    found = writetest.check_writes(waves, waves.checks, "v(q)", STORE, VDD,
                                   grid.ramp_s(writetest.SLEW_NS))
    failed = [(what, node) for what, ok, node, _, _ in found if not ok]
    assert failed == [("1 over 0", "x2"), ("1 over 1", "x2")]


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert writetest.main(["gemel_dicelat_1", "--netlists", str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().err
