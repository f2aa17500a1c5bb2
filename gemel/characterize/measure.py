import numpy as np

DELAY_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8


class MeasureError(Exception):
    pass


def _arrays(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError(f"waveform of {time.size} time points and {values.size} values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, values


def crossing(time, values, level, rising, after=None):
    """First time after `after` at which the waveform crosses `level` in the given sense."""
    time, values = _arrays(time, values)
    start = time[0] if after is None else after
    above = values >= level if rising else values <= level
    entries = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    for k in entries[time[entries] > start]:
        v0, v1 = values[k - 1], values[k]
        t0, t1 = time[k - 1], time[k]
        t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if t >= start:
            return float(t)
    sense = "rise" if rising else "fall"
    raise MeasureError(f"no {sense} through {level:.4g} V after {start:.4g} s")


def delay(time, v_in, v_out, vdd, in_rising, out_rising, after=None):
    t_in = crossing(time, v_in, DELAY_THRESHOLD * vdd, in_rising, after)
    t_out = crossing(time, v_out, DELAY_THRESHOLD * vdd, out_rising, t_in)
    return t_out - t_in


def slew(time, values, vdd, rising, after=None):
    """20-80 % transition time of the first edge after `after`."""
    first, last = (SLEW_LOWER, SLEW_UPPER) if rising else (SLEW_UPPER, SLEW_LOWER)
    t_first = crossing(time, values, first * vdd, rising, after)
    t_last = crossing(time, values, last * vdd, rising, t_first)
    return t_last - t_first


def level_at(time, values, at):
    time, values = _arrays(time, values)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4g} s lies outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(at, time, values))


def settled(time, values, target, at, tolerance):
    """The waveform's value at `at`, which must lie within `tolerance` of `target`."""
    value = level_at(time, values, at)
    if abs(value - target) > tolerance:
        raise MeasureError(f"{value:.4g} V at {at:.4g} s, not settled at {target:.4g} V")
    return value


def integral(time, values, start, stop):
    """Trapezoid integral of a waveform from `start` to `stop`, the ends interpolated."""
    time, values = _arrays(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s outside the waveform "
                           f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def worst(values, targets):
    """(name, volts off) of the value furthest from its target; the first of equals."""
    if not targets:
        raise MeasureError("no node to judge")
    missing = [name for name in targets if name not in values]
    if missing:
        raise MeasureError(f"no value of {' '.join(missing)}")
    garbled = [name for name in targets if not np.isfinite(values[name])]
    if garbled:
        raise MeasureError(f"{' '.join(garbled)} holds a value that is not a number")
    name = max(targets, key=lambda key: abs(values[key] - targets[key]))
    return name, abs(values[name] - targets[name])
