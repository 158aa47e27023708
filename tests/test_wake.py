import numpy as np
import pytest

from rioquell import largesignal, linearity
from rioquell.waveform import fall_time


def test_fall_time_of_a_known_pulse():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert fall_time(time, [0.0, 1.0, 1.0, 0.0, 0.0], 0.5) == pytest.approx(2.5)
    assert fall_time(time, [0.0, 1.0, 0.0, 0.0, 0.0], 0.25) == pytest.approx(1.75)


def test_fall_time_takes_the_last_fall():
    time = np.arange(7.0)
    assert fall_time(time, [1, 0, 0, 1, 1, 0, 0], 0.5) == pytest.approx(4.5)


def test_fall_time_of_a_pulse_that_never_rose_is_the_start():
    assert fall_time([1.0, 2.0, 3.0], [0.0, 0.1, 0.0], 0.5) == 1.0


def test_fall_time_refuses_a_pulse_still_high_and_garbled_input():
    with pytest.raises(ValueError):
        fall_time([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 0.5)
    with pytest.raises(ValueError):
        fall_time([0.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(ValueError):
        fall_time([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0], 0.5)


def points(generator):
    values = [float(token) for token in generator.removeprefix("pwl(").removesuffix(")").replace("\n+", " ").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_sampled_tone_has_its_level_frequency_and_start():
    time, value = points(largesignal.sampled_tone(-40.0, 400e6, 1e-6, 1.02e-6, 20e-12))
    assert time[0] == 0 and value[0] == 0
    assert time[1] == pytest.approx(1e-6) and time[-1] == pytest.approx(1.02e-6)
    assert np.all(np.diff(time) > 0)
    emf = 2 * float(linearity.dbm_to_amplitude(-40.0))
    assert np.max(np.abs(value)) == pytest.approx(emf, rel=1e-3)
    tail = time >= 1e-6
    amplitude = largesignal.window_amplitude(time[tail], value[tail], 400e6, 1e-6, 20e-9)
    assert amplitude == pytest.approx(emf, rel=1e-3)
    assert largesignal.window_amplitude(time[tail], value[tail], 800e6, 1e-6, 20e-9) < 1e-3 * emf


def test_sampled_tone_refuses_a_span_of_no_whole_steps():
    with pytest.raises(ValueError):
        largesignal.sampled_tone(-40.0, 400e6, 1e-6, 1.00000003e-6, 20e-12)
    with pytest.raises(ValueError):
        largesignal.sampled_tone(-40.0, 400e6, 1e-6, 1e-6, 20e-12)
