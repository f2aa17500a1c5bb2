import itertools
from pathlib import Path

import numpy as np
import pytest

from gemel import hysteresis, logic
from gemel.characterize import grid, measure
from gemel.characterize.ngspice import SessionError

CASES = Path(__file__).parent / "cases" / "hysteresis"
VDD = 1.8
LIMIT = grid.RAIL_FRACTION * VDD


# SEQUENCES
def test_every_order_up_and_down_once_in_216_single_input_steps():
    chosen = hysteresis.sequences()
    steps = hysteresis.steps_of(chosen)
    assert len(chosen) == 36 and len(steps) == 216
    assert len({(sequence.up, sequence.down) for sequence in chosen}) == 36
    assert {sequence.up for sequence in chosen} == set(itertools.permutations("ABC"))
    previous = (0, 0, 0)
    for k, step in enumerate(steps):
        assert step.sequence is chosen[k // 6] and step.index == k % 6 + 1
        assert sum(a != b for a, b in zip(previous, step.levels)) == 1
        previous = step.levels
        if step.index == 3:
            assert step.levels == (1, 1, 1)
        if step.index == 6:
            assert step.levels == (0, 0, 0)


# The expected table of sequences 1 and 17, set out step by step: the inputs (A B C) and X
# after each step.
STEP_TABLE = {
    1: [((1, 0, 0), 0), ((1, 1, 0), 1), ((1, 1, 1), 1), ((0, 1, 1), 1), ((0, 0, 1), 1),
        ((0, 0, 0), 0)],
    17: [((0, 1, 0), 0), ((1, 1, 0), 1), ((1, 1, 1), 1), ((1, 1, 0), 1), ((0, 1, 0), 1),
         ((0, 0, 0), 0)],
}


@pytest.mark.parametrize("number", sorted(STEP_TABLE))
def test_expected_values_against_a_hand_table(number):
    sequence = hysteresis.sequences()[number - 1]
    steps = hysteresis.steps_of([sequence])
    found = list(zip([step.levels for step in steps], hysteresis.expected_values(steps)))
    assert found == STEP_TABLE[number]


def test_expected_value_agrees_with_the_th23_statetable():
    table = logic.state_table(logic.family_logic("th23"))
    for levels in itertools.product((0, 1), repeat=3):
        for present in (0, 1):
            values = dict(zip(hysteresis.INPUTS, levels))
            assert hysteresis.expected(levels, present) == table.settle(values, present)


def test_sources_move_at_their_edges_only():
    steps = hysteresis.steps_of(hysteresis.sequences()[:2])
    for pin in hysteresis.INPUTS:
        times, levels = zip(*hysteresis.source_points(steps, pin))
        for step, edge in zip(steps, hysteresis.edges(steps)):
            at = edge + hysteresis.SAMPLE_S
            assert np.interp(at, times, levels) == step.levels[hysteresis.INPUTS.index(pin)]


# JUDGE
def ideal_volts(steps):
    return [value * VDD for value in hysteresis.expected_values(steps)]


@pytest.mark.parametrize("index, value", [(2, 1), (5, 1), (6, 0)])
def test_just_past_a_tenth_of_vdd_is_an_error_and_just_within_is_not(index, value):
    steps = hysteresis.steps_of(hysteresis.sequences()[:1])
    towards = -1 if value else 1
    for share, errors in ((0.999, 0), (1.001, 1)):
        volts = ideal_volts(steps)
        volts[index - 1] += towards * share * LIMIT
        found = hysteresis.judge(steps, volts, VDD)
        assert sum(not item.ok for item in found) == errors


def test_a_reset_with_one_input_at_data_and_a_missed_set_are_errors():
    steps = hysteresis.steps_of(hysteresis.sequences()[:1])
    volts = ideal_volts(steps)
    volts[1] = 0.0  # the second DATA input leaves X at 0
    volts[4] = 0.0  # two inputs at NULL reset X
    found = hysteresis.judge(steps, volts, VDD)
    assert [item.number for item in found if not item.ok] == [2, 5]


@pytest.mark.parametrize("volts", [[0.0] * 5, [0.0, 1.8, 1.8, 1.8, None, 0.0],
                                   [0.0, 1.8, float("nan"), 1.8, 1.8, 0.0]])
def test_a_missing_or_garbled_sample_fails(volts):
    steps = hysteresis.steps_of(hysteresis.sequences()[:1])
    with pytest.raises((hysteresis.HysteresisError, measure.MeasureError)):
        hysteresis.judge(steps, volts, VDD)


# SECOND SOURCE
def test_measures_are_read_and_a_failed_one_stops():
    text = "".join(f"x_step{k}             =  {1.8 * (k in (2, 3, 4, 5)):e}\n" for k in range(1, 7))
    assert hysteresis.read_measures(text) == {k: 1.8 * (k in (2, 3, 4, 5)) for k in range(1, 7)}
    with pytest.raises(hysteresis.HysteresisError):
        hysteresis.read_measures(text.replace("x_step4             =  1.800000e+00",
                                              "x_step4 = failed"))
    with pytest.raises(hysteresis.HysteresisError):
        hysteresis.read_measures(text.replace("x_step6", "x_other"))


def test_samples_a_step_late_disagree():
    direct = {k: 1.8 * (k in (2, 3, 4, 5)) for k in range(1, 7)}
    late = {k: 1.8 * (k in (3, 4, 5, 6)) for k in range(1, 7)}
    assert all(row[3] for row in hysteresis.compare(direct, direct, VDD))
    assert [row[0] for row in hysteresis.compare(late, direct, VDD) if not row[3]] == [2, 6]


# BENCH
def majority(levels, present):
    return int(sum(levels) >= 2)


def ideal_waves(steps, gate=hysteresis.expected):
    """Inputs at their sources' levels, X moving 1 ns after each edge to what `gate` gives."""
    time = np.linspace(0.0, hysteresis.stop_time(steps), 200001)
    waves = {"time": time}
    for pin in hysteresis.INPUTS:
        times, levels = zip(*hysteresis.source_points(steps, pin))
        waves[f"v({pin.lower()})"] = np.interp(time, times, levels) * VDD
    x, present = np.zeros(time.size), 0
    for step, edge in zip(steps, hysteresis.edges(steps)):
        present = gate(step.levels, present)
        x[time >= edge + 1e-9] = present * VDD
    waves["v(x)"] = x
    return waves


@pytest.fixture
def bench(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "gemel_th23_1.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))

    def run(change=None, gate=hysteresis.expected):
        def simulate(cell, header, netlist, folder, vdd, steps):
            waves = ideal_waves(steps, gate)
            if change:
                change(waves)
            return waves
        monkeypatch.setattr(hysteresis, "simulate", simulate)
        return hysteresis.main(["gemel_th23_1"])
    return run


def test_an_ideal_gate_passes_every_step(bench, capsys, tmp_path):
    assert bench() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == ["steps = 216", "errors = 0"]
    assert all(line.startswith("* ") and "=" not in line for line in lines[:-2])
    assert hysteresis.read_samples(tmp_path / hysteresis.SAMPLES, 17) == {
        k: 1.8 * (k in (2, 3, 4, 5)) for k in range(1, 7)}


def test_a_majority_gate_fails_once_a_sequence(bench, capsys):
    assert bench(gate=majority) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "errors = 36"
    failed = [line for line in lines if line.startswith("* fails: ")]
    assert len(failed) == 36 and all(" step 5, " in line for line in failed)


def test_a_count_below_216_is_printed_as_it_is(bench, capsys, monkeypatch):
    every = hysteresis.sequences()
    monkeypatch.setattr(hysteresis, "sequences", lambda: every[:35])
    assert bench() == 0
    assert capsys.readouterr().out.splitlines()[-2:] == ["steps = 210", "errors = 0"]


@pytest.mark.parametrize("change, message", [
    (lambda waves: waves.pop("v(x)"), "no vector v(x)"),
    (lambda waves: waves["v(x)"].__setitem__(5000, np.nan), "not a number"),
    (lambda waves: [waves.__setitem__(key, value[:100000]) for key, value in waves.items()],
     "outside the waveform"),
    (lambda waves: waves["v(b)"].fill(0.0), "input B"),
])
def test_a_missing_or_garbled_waveform_fails_with_no_figure(bench, capsys, change, message):
    assert bench(change=change) == 1
    out, err = capsys.readouterr()
    assert out == "" and message in err


def test_a_failed_simulation_fails_with_no_figure(bench, capsys):
    def fail(waves):
        raise SessionError("hysteresis.cir: 'tran 2e-11 8.68e-07' failed: timestep too small")
    assert bench(change=fail) == 1
    out, err = capsys.readouterr()
    assert out == "" and "timestep too small" in err


def test_outside_sign_off_it_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert hysteresis.main(["gemel_th23_1"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err
