import math

import numpy as np

from rioquell import linearity, operating, production, trim
from rioquell.raw import plot_named
from rioquell.spice import INSTANCE, pins
from rioquell.waveform import settle_time


def production_code(run):
    """The code that the production trim gives the part, and the input resistance it reads at mid-code."""
    s11, s21 = production.mid_code_reading(run, "production")
    return trim.production_code(s11, s21), trim.input_resistance(s11)


def fixture(code, supply, generators, down="dc 0"):
    """The LNA at a code behind a 50 ohm source made of the generators in series, each an ngspice source
    specification such as 'sin(0 10m 400meg)', into 50 ohm parallel 200 fF, each port behind a 1 nF DC block."""
    if not generators:
        raise ValueError("a source needs one generator or more")
    nodes = ["source", *(f"generator{index}" for index in range(1, len(generators))), "0"]
    lines = [f"VDD vdd 0 dc {supply}", pins(code, supply, down=down)]
    for index, generator in enumerate(generators):
        lines.append(f"VGENERATOR{index} {nodes[index]} {nodes[index + 1]} dc 0 {generator}")
    lines += ["RSOURCE source port1 50", "CBLOCKIN port1 in 1n", INSTANCE,
              "CBLOCKOUT out load 1n", "RLOAD load 0 50", "CLOAD load 0 200f"]
    return "\n".join(lines)


def tone(level, frequency, delay=0.0, sign=1):
    """A sine generator of `level` dBm available power from 50 ohm, starting at `delay`."""
    emf = 2 * float(linearity.dbm_to_amplitude(level))
    return f"sin(0 {sign * emf:.6e} {frequency:.6e} {delay:.6e})"


def sampled_tone(level, frequency, start, stop, step):
    """The tone of `tone` as a piecewise-linear generator on `step` from `start` to `stop`, zero before. Its
    corners are breakpoints, so a transient takes fine steps over the tone alone."""
    emf = 2 * float(linearity.dbm_to_amplitude(level))
    count = round((stop - start) / step)
    if count < 1 or abs(count * step - (stop - start)) > 1e-6 * step:
        raise ValueError(f"{stop - start:g} s is not a whole number of {step:g} s steps")
    times = start + step * np.arange(count + 1)
    values = emf * np.sin(2 * np.pi * frequency * (times - start))
    points = [f"{time:.6e} {value:.6e}" for time, value in zip(times, values)]
    rows = [" ".join(points[first:first + 8]) for first in range(0, len(points), 8)]
    return "pwl(0 0 " + "\n+ ".join(rows) + ")"


def transient(run, name, code, state, generators, stop, start, step, probes=("v(load)",)):
    """Time and the probed waveforms of a transient from the held state's operating point, which is checked."""
    saved = " ".join(probes)
    body = "\n".join([
        fixture(code, run.vdd, generators), operating.nodeset(state),
        ".control", "set filetype=binary",
        *operating.op_lines("op"),
        f"save {saved}",
        # saving starts a few steps early, so that the first point saved is not after `start`
        f"tran {step:.4e} {stop:.6e} {max(start - 10 * step, 0):.6e} {step:.4e}",
        f"write {{raw:tran}} {saved}",
        ".endc",
    ])
    plots = run.simulate(name, body)
    operating.check_plots(plots, ["op"], state, run.vdd)
    vectors = plot_named(plots["tran"], "transient").vectors
    return np.real(np.asarray(vectors["time"])), {probe: np.real(np.asarray(vectors[probe])) for probe in probes}


def gain_db(level, amplitude):
    """Transducer gain in dB from the available power of a 50 ohm source to a tone of peak `amplitude` on 50 ohm."""
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise ValueError(f"output amplitude {amplitude} is not a positive number")
    return float(20 * np.log10(amplitude / linearity.dbm_to_amplitude(level)))


def window_amplitude(time, signal, frequency, start, window, points=1024):
    """Peak amplitude of the tone at `frequency` from `start` over `window`, which must hold whole periods."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2 or np.any(np.diff(time) < 0):
        raise ValueError("need a rising time and a signal of the same length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("waveform holds a value that is not finite")
    if not (time[0] - 1e-9 * window <= start and start + window <= time[-1] + 1e-9 * window):
        raise ValueError(f"window {start:g} to {start + window:g} s lies outside the waveform's {time[0]:g} to "
                         f"{time[-1]:g} s")
    cycles = frequency * window
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1 or round(cycles) >= points / 2:
        raise ValueError(f"{frequency:g} Hz does not fit a whole number of periods in {window:g} s")
    uniform = start + window * np.arange(points) / points
    samples = np.interp(uniform, time, signal)
    return float(2 * abs(np.sum(samples * np.exp(-2j * np.pi * frequency * uniform))) / points)


def compression_point(levels, gains, reference, drop=1.0):
    """Input level at which the gain first falls `drop` dB below `reference`, interpolated linearly in dB
    between the two levels around it."""
    levels = np.asarray(levels, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if levels.ndim != 1 or levels.shape != gains.shape or len(levels) < 2:
        raise ValueError("need levels and gains of the same length, two or more")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains)) and math.isfinite(reference)):
        raise ValueError("a level or gain is not finite")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels do not rise")
    target = reference - drop
    below = np.nonzero(gains <= target)[0]
    if len(below) == 0:
        raise ValueError(f"gain stays within {drop:g} dB of {reference:.3f} dB up to {levels[-1]:g} dBm")
    index = below[0]
    if index == 0:
        raise ValueError(f"gain is {reference - gains[0]:.3f} dB down already at {levels[0]:g} dBm")
    low, high = levels[index - 1], levels[index]
    return float(low + (target - gains[index - 1]) * (high - low) / (gains[index] - gains[index - 1]))


def search_compression(measure, reference, coarse, refinements, drop=1.0):
    """Compression point from gains that `measure` gives at the rising `coarse` levels until one is compressed,
    and then at the middle of the bracket, halved `refinements` times. Gives the point and the gain by level."""
    gains = {}
    target = reference - drop
    for level in coarse:
        gains[level] = measure(level)
        if gains[level] <= target:
            break
    levels = sorted(gains)
    if gains[levels[-1]] > target:
        raise ValueError(f"gain stays within {drop:g} dB of {reference:.3f} dB up to {levels[-1]:g} dBm")
    if len(levels) < 2:
        raise ValueError(f"gain is {reference - gains[levels[0]]:.3f} dB down already at {levels[0]:g} dBm")
    low, high = levels[-2], levels[-1]
    for _ in range(refinements):
        middle = (low + high) / 2
        gains[middle] = measure(middle)
        if gains[middle] <= target:
            high = middle
        else:
            low = middle
    levels = sorted(gains)
    return compression_point(levels, [gains[level] for level in levels], reference, drop), gains


def gain_track(time, signal, frequency, level, starts, window):
    """Gain in dB of the tone at `frequency` in the window from each of `starts`, stamped at the window's end."""
    ends = np.asarray(starts, dtype=float) + window
    gains = [gain_db(level, window_amplitude(time, signal, frequency, start, window)) for start in starts]
    return ends, np.asarray(gains)


def recovery(ends, gains, reference, release, band):
    """Time from `release` until the gain stays within `band` dB of `reference`, inf if it never does, and the
    greatest excursion above and below it after `release`."""
    ends = np.asarray(ends, dtype=float)
    gains = np.asarray(gains, dtype=float)
    after = ends >= release
    if np.count_nonzero(after) < 2:
        raise ValueError(f"fewer than two gains after {release:g} s")
    first = float(ends[after][0])
    time = settle_time(ends[after], gains[after], reference, band, start=first)
    deviation = gains[after] - reference
    return time + first - release, float(np.max(deviation)), float(np.min(deviation))
