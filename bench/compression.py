import sys

from rioquell import largesignal, operating
from rioquell.spice import Run, SimulationError
from rioquell.waveform import window_mean

FREQUENCY = 400e6
SMALL_LEVEL = -40.0
COARSE_LEVELS = (-30.0, -26.0, -22.0, -18.0, -14.0, -10.0)
REFINEMENTS = 2
# the output's DC level shifts under a large tone and takes 0.4 to 0.8 us to settle
SETTLE = 1.2e-6
SMALL_SETTLE = 0.3e-6
WINDOW = 20e-9
# a window this much earlier must give the same gain, or the run has not settled
CHECK = 100e-9
SETTLED_DB = 0.05
STEP = 20e-12


def tag(level):
    return f"m{-level:.1f}".replace(".", "p")


class Measure:
    def __init__(self, run, code, state):
        self.run, self.code, self.state = run, code, state
        self.out = {}

    def __call__(self, level, settle=SETTLE):
        stop = settle + WINDOW
        time, waves = largesignal.transient(self.run, f"compression_{tag(level)}", self.code, self.state,
                                            [largesignal.tone(level, FREQUENCY)], stop, stop - WINDOW - CHECK, STEP,
                                            probes=("v(load)", "v(out)"))
        load = waves["v(load)"]
        last = largesignal.gain_db(level, largesignal.window_amplitude(time, load, FREQUENCY, stop - WINDOW, WINDOW))
        earlier = largesignal.gain_db(level, largesignal.window_amplitude(time, load, FREQUENCY,
                                                                          stop - WINDOW - CHECK, WINDOW))
        if abs(last - earlier) > SETTLED_DB:
            raise ValueError(f"gain at {level:g} dBm moves by {last - earlier:.3f} dB in the last "
                             f"{CHECK * 1e9:.0f} ns, so the run has not settled")
        self.out[level] = window_mean(time, waves["v(out)"], stop - WINDOW, stop)
        return last


def main():
    run = Run.from_environment()
    try:
        code, resistance = largesignal.production_code(run)
        state = operating.held_state(run, code, run.vdd, run.temp, "compression_held")
        measure = Measure(run, code, state)
        reference = measure(SMALL_LEVEL, SMALL_SETTLE)
        point, gains = largesignal.search_compression(measure, reference, COARSE_LEVELS, REFINEMENTS)
    except (operating.FalseOperatingPoint, SimulationError, ValueError) as error:
        sys.exit(f"compression: {error}")

    print(f"code_production = {code}")
    print(f"rin_mid_ohm = {resistance:.2f}")
    print(f"gain_db = {reference:.3f}")
    print(f"out_small_v = {measure.out[SMALL_LEVEL]:.4f}")
    for level in sorted(gains):
        print(f"gain_{tag(level)}_db = {gains[level]:.3f}")
        print(f"out_{tag(level)}_v = {measure.out[level]:.4f}")
    print(f"p1db_dbm = {point:.2f}")


if __name__ == "__main__":
    main()
