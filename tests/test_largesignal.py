import math

import numpy as np
import pytest

from rioquell import largesignal, linearity

F1 = 400e6
WINDOW = 20e-9


def test_gain_from_available_power():
    # -10 dBm from 50 ohm is 100 mV across a matched load, so 1 V on 50 ohm is 20 dB
    assert largesignal.gain_db(-10.0, 1.0) == pytest.approx(20.0, abs=1e-9)
    assert largesignal.gain_db(-10.0, 0.05) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(ValueError, match="not a positive number"):
        largesignal.gain_db(-10.0, float("nan"))


def test_window_amplitude_of_a_known_tone():
    time = np.linspace(0, 100e-9, 20001)
    signal = 0.3 + 0.25 * np.sin(2 * np.pi * F1 * time + 0.4) + 0.01 * np.sin(2 * np.pi * 900e6 * time)
    assert largesignal.window_amplitude(time, signal, F1, 50e-9, WINDOW) == pytest.approx(0.25, rel=1e-4)
    assert largesignal.window_amplitude(time, signal, 900e6, 50e-9, WINDOW) == pytest.approx(0.01, rel=1e-3)


@pytest.mark.parametrize("start, frequency, message", [
    (90e-9, F1, "outside"),
    (50e-9, 410e6, "whole number"),
])
def test_window_amplitude_refuses_a_bad_window(start, frequency, message):
    time = np.linspace(0, 100e-9, 2001)
    with pytest.raises(ValueError, match=message):
        largesignal.window_amplitude(time, np.sin(2 * np.pi * F1 * time), frequency, start, WINDOW)


def test_window_amplitude_refuses_garbled_waveforms():
    time = np.linspace(0, 100e-9, 2001)
    signal = np.sin(2 * np.pi * F1 * time)
    signal[5] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        largesignal.window_amplitude(time, signal, F1, 0, WINDOW)
    with pytest.raises(ValueError, match="same length"):
        largesignal.window_amplitude(time[:-1], signal, F1, 0, WINDOW)


def compressed(level, reference=14.0, knee=-20.0):
    """A gain that falls smoothly, 1 dB down at the knee."""
    return reference - 10 * math.log10(1 + (10 ** 0.1 - 1) * 10 ** ((level - knee) / 10))


def test_compression_point_between_two_levels():
    levels = [-40.0, -24.0, -22.0, -18.0]
    gains = [14.0, 13.6, 13.2, 12.0]
    assert largesignal.compression_point(levels, gains, 14.0) == pytest.approx(-22 + 4 * 0.2 / 1.2, abs=1e-9)
    assert largesignal.compression_point(levels, [14.0, 13.6, 12.8, 12.0], 14.0) == pytest.approx(-22.5, abs=1e-9)


def test_compression_point_is_the_first_crossing():
    gains = [14.0, 12.8, 13.5, 12.0]
    assert largesignal.compression_point([-40.0, -24.0, -22.0, -18.0], gains, 14.0) < -23.9


@pytest.mark.parametrize("levels, gains, message", [
    ([-40.0, -20.0], [14.0, 13.5], "stays within"),
    ([-40.0, -20.0], [12.0, 11.0], "down already"),
    ([-20.0, -40.0], [14.0, 12.0], "do not rise"),
    ([-40.0, -20.0], [14.0, float("nan")], "not finite"),
    ([-40.0], [14.0], "two or more"),
])
def test_compression_point_refuses(levels, gains, message):
    with pytest.raises(ValueError, match=message):
        largesignal.compression_point(levels, gains, 14.0)


def test_search_finds_the_knee_in_a_bounded_number_of_runs():
    calls = []

    def measure(level):
        calls.append(level)
        return compressed(level)

    point, gains = largesignal.search_compression(measure, 14.0, (-30.0, -26.0, -22.0, -18.0, -14.0), 3)
    assert point == pytest.approx(-20.0, abs=0.05)
    assert calls[:4] == [-30.0, -26.0, -22.0, -18.0]
    assert len(calls) == 7 and set(gains) == set(calls)


def test_search_follows_a_knee_that_moves():
    point, _ = largesignal.search_compression(lambda level: compressed(level, knee=-14.5), 14.0,
                                              (-30.0, -26.0, -22.0, -18.0, -14.0, -10.0), 2)
    assert point == pytest.approx(-14.5, abs=0.15)


def test_search_without_compression_fails():
    with pytest.raises(ValueError, match="stays within"):
        largesignal.search_compression(lambda level: 14.0, 14.0, (-30.0, -20.0), 2)
    with pytest.raises(ValueError, match="down already"):
        largesignal.search_compression(lambda level: 10.0, 14.0, (-30.0, -20.0), 2)


def test_gain_track_reads_a_falling_tone():
    time = np.linspace(0, 60e-9, 60001)
    amplitude = np.where(time < 30e-9, 0.1, 0.05)
    signal = amplitude * np.sin(2 * np.pi * F1 * time)
    ends, gains = largesignal.gain_track(time, signal, F1, -20.0, [0.0, 10e-9, 40e-9], 10e-9)
    assert ends == pytest.approx([10e-9, 20e-9, 50e-9])
    # -20 dBm is 31.6 mV across a matched load
    assert gains == pytest.approx([10.0, 10.0, 3.9794], abs=1e-3)


@pytest.mark.parametrize("reference, band, expected", [(14.0, 0.5, 305.833e-9), (14.0, 1.5, 103.571e-9)])
def test_recovery_of_an_overshoot(reference, band, expected):
    ends = np.arange(1, 101) * 10e-9 + 500e-9
    gains = np.full(100, 14.0)
    gains[:10] = 11.0
    gains[10:30] = 15.2
    recovered, above, below = largesignal.recovery(ends, gains, reference, 500e-9, band)
    assert above == pytest.approx(1.2)
    assert below == pytest.approx(-3.0)
    assert recovered == pytest.approx(expected, abs=1e-12)


def test_recovery_in_both_orders_of_excursion():
    ends = np.arange(1, 101) * 10e-9
    gains = np.full(100, 14.0)
    gains[5] = 16.0
    gains[8] = 13.0
    _, above, below = largesignal.recovery(ends, gains, 14.0, 0.0, 0.5)
    gains[5], gains[8] = 13.0, 16.0
    _, above_swapped, below_swapped = largesignal.recovery(ends, gains, 14.0, 0.0, 0.5)
    assert (above, below) == (above_swapped, below_swapped) == (2.0, -1.0)


def test_recovery_that_never_comes_is_infinite():
    ends = np.arange(1, 11) * 10e-9
    assert math.isinf(largesignal.recovery(ends, np.full(10, 12.0), 14.0, 0.0, 0.5)[0])
    with pytest.raises(ValueError, match="fewer than two"):
        largesignal.recovery(ends, np.full(10, 14.0), 14.0, 200e-9, 0.5)


def test_tone_generator_gives_the_emf_of_its_available_power():
    assert largesignal.tone(-10.0, 400e6) == f"sin(0 {0.2:.6e} {400e6:.6e} {0:.6e})"
    assert largesignal.tone(0.0, 900e6, 500e-9, sign=-1).startswith(
        f"sin(0 {-2 * float(linearity.dbm_to_amplitude(0.0)):.6e}")


def test_fixture_puts_the_generators_in_series():
    text = largesignal.fixture(5, 1.08, ["sin(0 1 1)", "sin(0 2 2)"])
    assert "VGENERATOR0 source generator1 dc 0 sin(0 1 1)" in text
    assert "VGENERATOR1 generator1 0 dc 0 sin(0 2 2)" in text
    assert "VPIN0 pin0 0 dc 1.08" in text and "VPIN1 pin1 0 dc 0.0" in text and "VPIN2 pin2 0 dc 1.08" in text
    with pytest.raises(ValueError, match="one generator"):
        largesignal.fixture(5, 1.08, [])
