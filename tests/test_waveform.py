import math

import numpy as np
import pytest

from rioquell.waveform import settle_time, window_mean

TAU = 0.4e-6


def exponential(final, step, start=0.0, stop=20e-6, points=4001):
    time = np.linspace(0, stop, points)
    return time, final + step * np.exp(-np.clip(time - start, 0, None) / TAU)


def test_exponential_settles_at_its_known_time():
    time, values = exponential(0.5, 0.3)
    assert settle_time(time, values, 0.5, 0.01) == pytest.approx(TAU * math.log(30), abs=5e-9)


def test_falling_exponential_counts_from_start():
    time, values = exponential(0.5, -0.3, start=1e-6)
    assert settle_time(time, values, 0.5, 0.01, start=1e-6) == pytest.approx(TAU * math.log(30), abs=5e-9)


def test_samples_before_start_are_ignored():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([5.0, 5.0, 0.0, 0.0])
    assert settle_time(time, values, 0.0, 0.1, start=2.0) == 0.0
    assert settle_time(time, values, 0.0, 0.1, start=1.0) == pytest.approx(0.98)


def test_wrong_final_value_never_settles():
    time, values = exponential(0.52, 0.3)
    assert settle_time(time, values, 0.5, 0.01) == math.inf


def test_last_excursion_counts():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([1.0, 0.0, 0.0, -1.0, 0.0, 0.0])
    assert settle_time(time, values, 0.0, 0.5) == pytest.approx(3.5)


def test_settle_time_refuses_bad_input():
    with pytest.raises(ValueError):
        settle_time([0.0, 1.0], [0.0], 0.0, 0.01)
    with pytest.raises(ValueError):
        settle_time([0.0, 1.0], [0.0, math.nan], 0.0, 0.01)
    with pytest.raises(ValueError):
        settle_time([1.0, 0.0], [0.0, 0.0], 0.0, 0.01)
    with pytest.raises(ValueError):
        settle_time([0.0, 1.0], [0.0, 0.0], 0.0, 0.0)
    with pytest.raises(ValueError):
        settle_time([0.0, 1.0], [0.0, 0.0], 0.0, 0.01, start=2.0)


def test_window_mean_of_a_ramp_on_uneven_samples():
    time = np.array([0.0, 0.1, 0.15, 0.7, 1.0, 2.0])
    assert window_mean(time, 3 * time, 0.12, 0.9) == pytest.approx(3 * (0.12 + 0.9) / 2)


def test_window_mean_of_whole_sine_periods():
    time = np.linspace(0, 10e-6, 20001)
    values = 8e-3 + 1e-3 * np.sin(2 * np.pi * 4e6 * time)
    assert window_mean(time, values, 9.5e-6, 10e-6) == pytest.approx(8e-3, rel=1e-6)


def test_window_mean_refuses_a_window_outside():
    with pytest.raises(ValueError):
        window_mean([0.0, 1.0], [0.0, 1.0], 0.5, 1.5)
    with pytest.raises(ValueError):
        window_mean([0.0, 1.0], [0.0, 1.0], 0.5, 0.5)
