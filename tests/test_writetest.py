import itertools
from pathlib import Path

import numpy as np
import pytest

from gemel import logic, writetest
from gemel.characterize import deck, grid, measure
from gemel.characterize.ngspice import SessionError

CASES = Path(__file__).parent / "cases" / "writetest"
VDD = 1.8
STORE = logic.family_logic("dicelat")["store"]
RAILS_1 = writetest.targets(1, STORE, VDD)


def all_latches(rails=RAILS_1):
    return {latch: dict(rails) for latch in writetest.LATCHES}


# JUDGE
@pytest.mark.parametrize("first, second", [("xl1", "xl3"), ("xl3", "xl1")])
def test_the_worst_node_of_the_worst_latch_in_both_orders(first, second):
    values = all_latches()
    values[first]["x1"] += 0.25
    values[second]["x2"] -= 0.40
    ok, latch, node, off = writetest.judge(values, RAILS_1, VDD)
    assert (ok, latch, node, off) == (False, second, "x2", pytest.approx(0.40))


def test_just_past_a_tenth_of_vdd_fails_and_just_within_passes():
    limit = grid.RAIL_FRACTION * VDD
    values = all_latches()
    values["xl2"]["Q"] -= 0.999 * limit
    assert writetest.judge(values, RAILS_1, VDD)[0]
    values["xl2"]["Q"] = VDD - 1.001 * limit
    assert not writetest.judge(values, RAILS_1, VDD)[0]


def test_a_latch_without_values_fails():
    values = all_latches()
    del values["xl3"]
    with pytest.raises(measure.MeasureError):
        writetest.judge(values, RAILS_1, VDD)


def test_a_count_below_the_minimum_is_printed_as_it_is():
    write = writetest.Write(1, 0, True)
    found = [writetest.Judged(write, "xl1", "xl1.x0", 1.8, 0.0, 1.8, True),
             writetest.Judged(write, "xl2", "q_xl2", 0.4, 1.4, 0.35, False),
             writetest.Judged(write, "xl3", "xl3.x3", 1.7, 0.1, 1.8, True)]
    lines = writetest.report(found, VDD)
    assert lines[-2:] == ["writes = 3", "errors = 1"]
    for line in lines[:-2]:
        assert line.startswith("* write ") and "=" not in line
    assert "worst q_xl2 at 0.400 V, 1.400 V off its rail" in lines[1]


# SEQUENCE
def level(points, time):
    times, levels = zip(*points)
    return float(np.interp(time, times, levels))


def test_both_values_are_written_from_each_previous_value_in_both_timings():
    writes = writetest.sequence()
    timing = writetest.schedule(writes)
    assert len(writes) >= 8
    stored, seen = writetest.START_VALUE, set()
    for write, close in zip(writes, timing.closes):
        opens = close - writetest.OPEN_S
        assert level(timing.gate, opens - 1e-12) == 0 and level(timing.gate, close) == 1
        assert level(timing.gate, close + writetest.RAMP_S + writetest.HOLD_S + 1e-10) == 0
        at_open = level(timing.data, opens + writetest.RAMP_S)
        at_close = level(timing.data, close)
        assert at_close == write.value and write.before == stored
        assert (at_open != at_close) == write.moving
        assert level(timing.data, close + writetest.RAMP_S + writetest.HOLD_S) == write.value
        seen.add((write.before, write.value, write.moving))
        stored = write.value
    assert seen == set(itertools.product((0, 1), (0, 1), (True, False)))


def test_the_kit_cell_is_taken_whole_and_an_unclosed_one_fails():
    library = CASES / "nokit_library.spice"
    text = deck.kit_subckt(library, "nokit_inv_1")
    assert text.startswith(".subckt nokit_inv_1 A VGND") and text.endswith(".ends")
    assert text.count("\nX") == 2
    with pytest.raises(deck.DeckError):
        deck.kit_subckt(library, "nokit_buf_1")
    with pytest.raises(deck.DeckError):
        deck.kit_subckt(library, "nokit_inv_2")


# BENCH
def ideal_waves(timing, stuck=None):
    """The three latches as ideal ones, each node at its rail; `stuck` (latch, node) stays at
    its power-up level."""
    time = np.linspace(0.0, timing.stop, 40001)
    gate = np.interp(time, *zip(*timing.gate)) * VDD
    data = np.interp(time, *zip(*timing.data)) * VDD
    stored = np.full(time.size, float(writetest.START_VALUE))
    for close in [writetest.START_S, *timing.closes]:
        stored[time >= close + writetest.RAMP_S] = level(timing.data, close)
    waves = {"time": time, "v(gate)": gate, "v(d)": data}
    for latch in writetest.LATCHES:
        nets = writetest.probes(latch, STORE)
        waves[f"v({nets['Q']})"] = stored * VDD
        for node, polarity in STORE.items():
            values = stored if polarity else 1 - stored
            if stuck == (latch, node):
                values = np.full(time.size, values[0])
            waves[f"v({nets[node]})"] = values * VDD
    return waves


@pytest.fixture
def bench(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "gemel_dicelat_1.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))

    def run(change=None, stuck=None):
        def simulate(cell, header, netlist, folder, vdd, timing, store):
            waves = ideal_waves(timing, stuck)
            if change:
                change(waves)
            return waves
        monkeypatch.setattr(writetest, "simulate", simulate)
        return writetest.main(["gemel_dicelat_1"])
    return run


def test_ideal_latches_pass_every_write(bench, capsys):
    assert bench() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == ["writes = 8", "errors = 0"]
    assert len(lines) == 10


def test_a_stuck_node_fails_the_writes_of_the_other_value(bench, capsys):
    assert bench(stuck=("xl2", "x3")) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "errors = 4"
    failed = [line for line in lines if line.endswith("fails")]
    assert len(failed) == 4 and all("worst xl2.x3 " in line for line in failed)
    assert all(" 1 over " in line for line in failed)


def test_a_missing_measure_fails_with_no_figure(bench, capsys):
    assert bench(change=lambda waves: waves.pop("v(xl3.x2)")) == 1
    out, err = capsys.readouterr()
    assert out == "" and "no value of x2" in err


def test_a_garbled_measure_fails_with_no_figure(bench, capsys):
    def garble(waves):
        waves["v(q_xl1)"][1000] = np.nan
    assert bench(change=garble) == 1
    out, err = capsys.readouterr()
    assert out == "" and "not a number" in err


def test_gate_that_never_falls_fails_with_no_figure(bench, capsys):
    def hold(waves):
        waves["v(gate)"][:] = VDD
    assert bench(change=hold) == 1
    assert capsys.readouterr().out == ""


def test_a_failed_simulation_fails_with_no_figure(bench, capsys):
    def fail(waves):
        raise SessionError("write.cir: 'tran 5e-12 1.05e-07' failed: timestep too small")
    assert bench(change=fail) == 1
    out, err = capsys.readouterr()
    assert out == "" and "timestep too small" in err


def test_outside_sign_off_it_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert writetest.main(["gemel_dicelat_1"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err
