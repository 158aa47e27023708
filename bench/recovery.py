import sys

import numpy as np

from rioquell import largesignal, operating
from rioquell.spice import Run, SimulationError

PROBE = 400e6
PROBE_LEVEL = -40.0
BLOCKER = 900e6
BLOCKER_LEVEL = 0.0
BURST_START = 300e-9
BURST_STOP = 500e-9
STOP = 2.0e-6
# 4 periods of the probe and 9 of the blocker, so that neither leaks into the other's bin
WINDOW = 10e-9
REFERENCE_START = 150e-9
BAND_DB = 0.5
# the windows before the burst must agree this well, or the run has not settled before it
SETTLED_DB = 0.05
STEP = 20e-12


def windows(start, stop):
    return start + WINDOW * np.arange(round((stop - start) / WINDOW))


def main():
    run = Run.from_environment()
    # the second generator starts in antiphase a whole number of periods later, so the burst ends exactly there
    generators = [largesignal.tone(PROBE_LEVEL, PROBE),
                  largesignal.tone(BLOCKER_LEVEL, BLOCKER, BURST_START),
                  largesignal.tone(BLOCKER_LEVEL, BLOCKER, BURST_STOP, sign=-1)]
    try:
        code, resistance = largesignal.production_code(run)
        state = operating.held_state(run, code, run.vdd, run.temp, "recovery_held")
        time, waves = largesignal.transient(run, "recovery", code, state, generators, STOP, REFERENCE_START, STEP)
        load = waves["v(load)"]
        _, before = largesignal.gain_track(time, load, PROBE, PROBE_LEVEL, windows(REFERENCE_START, BURST_START),
                                           WINDOW)
        if np.ptp(before) > SETTLED_DB:
            raise ValueError(f"gain before the burst spans {np.ptp(before):.3f} dB, so the run has not settled")
        reference = float(np.mean(before))
        _, during = largesignal.gain_track(time, load, PROBE, PROBE_LEVEL, windows(BURST_START, BURST_STOP), WINDOW)
        ends, after = largesignal.gain_track(time, load, PROBE, PROBE_LEVEL, windows(BURST_STOP, STOP), WINDOW)
        recovery, above, below = largesignal.recovery(ends, after, reference, BURST_STOP, BAND_DB)
        if not np.isfinite(recovery):
            raise ValueError(f"gain is not back within {BAND_DB:g} dB by {STOP * 1e9:.0f} ns, "
                             f"{(STOP - BURST_STOP) * 1e9:.0f} ns after the burst")
    except (operating.FalseOperatingPoint, SimulationError, ValueError) as error:
        sys.exit(f"recovery: {error}")

    print(f"code_production = {code}")
    print(f"rin_mid_ohm = {resistance:.2f}")
    print(f"gain_db = {reference:.3f}")
    print(f"gain_burst_db = {during[-1]:.3f}")
    print(f"recovery_ns = {recovery * 1e9:.1f}")
    print(f"overshoot_db = {above:.3f}")
    print(f"undershoot_db = {-below:.3f}")


if __name__ == "__main__":
    main()
