import numpy as np
import pytest

from gemel.characterize import measure

VDD = 1.8


def ramp(start, stop, rising, points=201, span=(0.0, 10.0)):
    time = np.linspace(*span, points)
    fraction = np.clip((time - start) / (stop - start), 0.0, 1.0)
    return time, VDD * (fraction if rising else 1.0 - fraction)


def test_rising_and_falling_crossings_of_a_ramp():
    time, rising = ramp(2.0, 4.0, True)
    assert measure.crossing(time, rising, 0.9, True) == pytest.approx(3.0)
    time, falling = ramp(2.0, 4.0, False)
    assert measure.crossing(time, falling, 0.9, False) == pytest.approx(3.0)


def test_a_crossing_in_the_wrong_sense_is_not_taken():
    time, rising = ramp(2.0, 4.0, True)
    with pytest.raises(measure.MeasureError, match="no fall"):
        measure.crossing(time, rising, 0.9, False)


def test_level_just_past_the_waveform_is_never_crossed():
    time, rising = ramp(2.0, 4.0, True)
    assert measure.crossing(time, rising, VDD - 1e-9, True) == pytest.approx(4.0, abs=1e-6)
    with pytest.raises(measure.MeasureError, match="no rise"):
        measure.crossing(time, rising, VDD + 1e-9, True)


def test_crossing_before_the_start_is_skipped():
    time = np.linspace(0.0, 10.0, 1001)
    values = VDD * (np.sin(time) > 0)
    first = measure.crossing(time, values, 0.9, True, after=0.5)
    assert first == pytest.approx(2 * np.pi, abs=0.01)


def test_slew_is_twenty_to_eighty_percent_in_both_senses():
    time, rising = ramp(2.0, 4.0, True)
    assert measure.slew(time, rising, VDD, True) == pytest.approx(1.2)
    time, falling = ramp(2.0, 4.0, False)
    assert measure.slew(time, falling, VDD, False) == pytest.approx(1.2)


def test_delay_from_input_to_output_and_its_sense():
    time, v_in = ramp(1.0, 2.0, True)
    _, v_out = ramp(3.0, 5.0, False)
    assert measure.delay(time, v_in, v_out, VDD, True, False) == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError):
        measure.delay(time, v_in, v_out, VDD, True, True)


def test_settled_within_tolerance_only():
    time, rising = ramp(2.0, 4.0, True)
    assert measure.settled(time, rising, VDD, 5.0, 0.018) == pytest.approx(VDD)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.settled(time, rising, VDD, 3.98, 0.018)


def test_integral_of_a_constant_and_of_a_ramp():
    time = np.linspace(0.0, 10.0, 11)
    assert measure.integral(time, np.full(11, 2.0), 0.5, 3.25) == pytest.approx(5.5)
    assert measure.integral(time, time, 0.0, 4.0) == pytest.approx(8.0)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.integral(time, time, 0.0, 10.5)


def test_garbled_waveforms_fail():
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.crossing([0.0, 1.0, 2.0], [0.0, np.nan, 1.8], 0.9, True)
    with pytest.raises(measure.MeasureError, match="time points"):
        measure.crossing([0.0, 1.0], [0.0, 0.9, 1.8], 0.9, True)
    with pytest.raises(measure.MeasureError, match="backwards"):
        measure.crossing([0.0, 2.0, 1.0], [0.0, 0.9, 1.8], 0.9, True)
    with pytest.raises(measure.MeasureError, match="time points"):
        measure.crossing([], [], 0.9, True)


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_worst_of_two_values_off_in_both_orders(first, second):
    targets = {"a": 0.0, "b": VDD, "c": 0.0}
    values = {"a": 0.0, "b": VDD, "c": 0.0, first: abs(targets[first] - 0.1),
              second: abs(targets[second] - 0.2)}
    assert measure.worst(values, targets) == (second, pytest.approx(0.2))


def test_worst_of_equals_is_the_first():
    assert measure.worst({"a": 0.1, "b": 0.1}, {"a": 0.0, "b": 0.0})[0] == "a"


def test_worst_of_missing_or_garbled_values_fails():
    with pytest.raises(measure.MeasureError, match="no value of b"):
        measure.worst({"a": 0.0}, {"a": 0.0, "b": 0.0})
    with pytest.raises(measure.MeasureError, match="a holds a value that is not a number"):
        measure.worst({"a": float("nan")}, {"a": 0.0})
    with pytest.raises(measure.MeasureError, match="no node to judge"):
        measure.worst({}, {})
