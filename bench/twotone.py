import sys

from rioquell import largesignal, linearity, operating
from rioquell.spice import Run, SimulationError

TONES = (400e6, 410e6)
LEVELS_DBM = (-30.0, -25.0)
SETTLE = 1.0e-6
# one period of the tones' beat, whole periods of every tone and product
WINDOW = 100e-9
# the window one beat earlier must give the same intercept, or the run has not settled
SETTLED_DB = 0.1
STEP = 10e-12


def intercept(time, load, level, stop):
    low, high = linearity.im3_frequencies(*TONES)
    tone1, tone2, lower, upper = (largesignal.window_amplitude(time, load, frequency, stop - WINDOW, WINDOW, 8192)
                                  for frequency in (*TONES, low, high))
    value = min(linearity.iip3_two_tone(level, tone1, upper), linearity.iip3_two_tone(level, tone2, lower))
    return float(value), tone1, max(lower, upper)


def main():
    run = Run.from_environment()
    results = {}
    try:
        code, resistance = largesignal.production_code(run)
        state = operating.held_state(run, code, run.vdd, run.temp, "twotone_held")
        for level in LEVELS_DBM:
            stop = SETTLE + WINDOW
            generators = [largesignal.tone(level, frequency) for frequency in TONES]
            time, waves = largesignal.transient(run, f"twotone_{-level:.0f}dbm", code, state, generators, stop,
                                                stop - 2 * WINDOW, STEP)
            load = waves["v(load)"]
            last = intercept(time, load, level, stop)
            earlier = intercept(time, load, level, stop - WINDOW)
            if abs(last[0] - earlier[0]) > SETTLED_DB:
                raise ValueError(f"IIP3 at {level:g} dBm per tone moves by {last[0] - earlier[0]:.3f} dB in the "
                                 f"last {WINDOW * 1e9:.0f} ns, so the run has not settled")
            results[level] = last
    except (operating.FalseOperatingPoint, SimulationError, ValueError) as error:
        sys.exit(f"twotone: {error}")

    print(f"code_production = {code}")
    print(f"rin_mid_ohm = {resistance:.2f}")
    for level, (value, tone, product) in results.items():
        label = f"{-level:.0f}dbm"
        print(f"tone_{label}_mv = {1e3 * tone:.4f}")
        print(f"im3_{label}_uv = {1e6 * product:.4f}")
        print(f"iip3_{label}_dbm = {value:.3f}")


if __name__ == "__main__":
    main()
