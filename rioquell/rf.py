from fnmatch import fnmatchcase

import numpy as np

from rioquell.sweep import Sweep

REFERENCE_TEMPERATURE = 290.0


def noise_figure(total, source, load=0.0):
    """NF in dB from output noise densities in V^2/Hz, the source held at 290 K.

    `load` is the load resistor's share of `total`, zero when the load is noiseless.
    """
    total, source, load = (np.asarray(value, dtype=float) for value in (total, source, load))
    return 10 * np.log10((total - load) / source)


def noise_figure_at_temperature(total, source, temperature, load=0.0):
    """NF in dB when the source resistor sits at `temperature` kelvin instead of 290 K."""
    total, source, load = (np.asarray(value, dtype=float) for value in (total, source, load))
    added = total - source - load
    return 10 * np.log10(1 + added / (source * REFERENCE_TEMPERATURE / temperature))


def device_totals(vectors):
    """Per-device output noise from a noise spectrum plot, keyed by device name.

    ngspice names a device's total `onoise_<device>` and its generators
    `onoise_<device>_<part>`, so a name that extends another one by `_` is a part.
    A device whose own name extends another device's name by `_` is misread as a part;
    `check_noise_sum` then fails.
    """
    names = {
        key[len("onoise_"):]: value
        for key, value in vectors.items()
        if key.startswith("onoise_") and key != "onoise_spectrum" and not key.startswith("onoise_total")
    }
    # an extraction has some 20,000 of these names, so each name's prefixes are looked up rather than every pair
    return {
        name: np.asarray(value, dtype=float)
        for name, value in names.items()
        if not any(name[:index] in names for index, letter in enumerate(name) if letter == "_")
    }


def device_noise(vectors, patterns):
    """Sum of the output noise of the devices whose names match any of the glob `patterns`, each of which must
    match a device."""
    patterns = [pattern.lower() for pattern in patterns]
    totals = device_totals(vectors)
    unmatched = [pattern for pattern in patterns if not any(fnmatchcase(name, pattern) for name in totals)]
    if unmatched:
        raise KeyError(f"no device matches {unmatched[:3]}" + (f" and {len(unmatched) - 3} more" if len(unmatched) > 3 else ""))
    matched = [value for name, value in totals.items() if any(fnmatchcase(name, pattern) for pattern in patterns)]
    return np.sum(matched, axis=0)


def check_noise_sum(vectors, rtol=1e-6):
    """Raise ValueError unless the device totals add up to `onoise_spectrum`."""
    total = np.asarray(vectors["onoise_spectrum"], dtype=float)
    parts = np.sum(list(device_totals(vectors).values()), axis=0)
    error = np.max(np.abs(parts - total) / np.abs(total))
    if not error <= rtol:
        raise ValueError(
            f"device noise sums to the total within {error:.3g}, not {rtol:.3g}; "
            "sqrnoise may be unset or a device lost"
        )


def rollett(s):
    """Rollett K and |det S| over frequency from S of shape (nfreq, 2, 2)."""
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = np.abs(s11 * s22 - s12 * s21)
    with np.errstate(divide="ignore"):
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta**2) / (2 * np.abs(s12 * s21))
    return k, delta


def k_min(s):
    return float(np.min(rollett(s)[0]))


def delta_max(s):
    return float(np.max(rollett(s)[1]))


def s21_db(s):
    return 20 * np.log10(np.abs(np.asarray(s)[:, 1, 0]))


def s11_db(s):
    return 20 * np.log10(np.abs(np.asarray(s)[:, 0, 0]))


def input_capacitance(s11, frequency, z0=50.0, series=None):
    """Parallel input capacitance from S11, C = Im(1/Zin) / omega.

    `series` is a capacitance in farads between the port and the device, such as a DC block. Its
    reactance is taken off Zin first, so that C is the device's own.
    """
    s11 = np.asarray(s11, dtype=complex)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    impedance = z0 * (1 + s11) / (1 - s11)
    if series is not None:
        impedance = impedance - 1 / (1j * omega * series)
    return (1 / impedance).imag / omega


def s12_db(s):
    return 20 * np.log10(np.abs(np.asarray(s)[:, 0, 1]))


def s22_db(s):
    return 20 * np.log10(np.abs(np.asarray(s)[:, 1, 1]))


def _sweep(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.ndim != 1 or frequency.shape != values.shape or len(frequency) < 1:
        raise ValueError(f"need matching one-dimensional frequencies and values, got {frequency.shape} and "
                         f"{values.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise ValueError("sweep holds a value that is not finite")
    return frequency, values


def band_max(frequency, values, band):
    """Greatest of `values` at the frequencies inside `band`, a Sweep or the pair of its edges, refusing a sweep that
    lacks a point at either edge."""
    frequency, values = _sweep(frequency, values)
    return float(np.max(values[_band(band).inside(frequency)]))


def band_min(frequency, values, band):
    """Least of `values` at the frequencies inside `band`, as band_max."""
    frequency, values = _sweep(frequency, values)
    return float(np.min(values[_band(band).inside(frequency)]))


def _band(band):
    return band if isinstance(band, Sweep) else Sweep(*band)


def supply_gain_db(frequency, load, supply, at, rtol=1e-6):
    """Gain in dB from a small signal on the supply to the load, at each frequency of `at`, which the sweep must
    hold. Positive means that the ripple reaches the load amplified."""
    frequency = np.asarray(frequency, dtype=float)
    load = np.asarray(load, dtype=complex)
    supply = np.asarray(supply, dtype=complex)
    if not (frequency.ndim == 1 and frequency.shape == load.shape == supply.shape):
        raise ValueError(f"need matching frequencies, load and supply, got {frequency.shape}, {load.shape} and "
                         f"{supply.shape}")
    gains = []
    for wanted in at:
        found = np.nonzero(np.abs(frequency - wanted) <= rtol * wanted)[0]
        if len(found) != 1:
            raise ValueError(f"sweep holds {len(found)} points at {wanted:g} Hz, need one")
        index = found[0]
        if not (np.isfinite(load[index]) and np.isfinite(supply[index]) and abs(supply[index]) > 0):
            raise ValueError(f"no usable supply signal or load voltage at {wanted:g} Hz")
        gains.append(float(20 * np.log10(abs(load[index] / supply[index]))))
    return gains
