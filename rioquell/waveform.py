import math

import numpy as np


def _samples(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise ValueError(f"need matching one-dimensional time and values of two samples or more, got {time.shape} "
                         f"and {values.shape}")
    if np.any(np.diff(time) < 0):
        raise ValueError("time decreases")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("waveform holds a value that is not finite")
    return time, values


def _within(time, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start} to {stop} does not lie inside the waveform's {time[0]} to {time[-1]}")


def _window(time, values, start, stop):
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    return (np.concatenate([[start], time[inside], [stop]]),
            np.concatenate([[edges[0]], values[inside], [edges[1]]]))


def settle_time(time, values, target, band, start=0.0):
    """Time after start from which the waveform stays within band of target, interpolating linearly between
    samples. A waveform whose last sample lies outside the band has never settled and gives inf."""
    time, values = _samples(time, values)
    if not band > 0:
        raise ValueError(f"band {band} is not positive")
    _within(time, start, time[-1])
    time, values = _window(time, values, start, time[-1])
    outside = np.nonzero(np.abs(values - target) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(values) - 1:
        return math.inf
    edge = target + math.copysign(band, values[last] - target)
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def window_mean(time, values, start, stop):
    """Time-weighted mean of the waveform from start to stop, by the trapezoid rule on its own samples."""
    time, values = _samples(time, values)
    _within(time, start, stop)
    time, values = _window(time, values, start, stop)
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1]) / 2) / (stop - start))


def fall_time(time, values, level):
    """Time at which the waveform last falls through level, interpolating linearly, or its start where it never
    rises above level. A waveform that ends above level has not fallen and fails."""
    time, values = _samples(time, values)
    above = np.nonzero(values > level)[0]
    if len(above) == 0:
        return float(time[0])
    last = above[-1]
    if last == len(values) - 1:
        raise ValueError(f"waveform ends above {level:g}")
    fraction = (values[last] - level) / (values[last] - values[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))
