import sys

from rioquell import operating, production, supply, trim
from rioquell.spice import Run, SimulationError
from rioquell.waveform import window_mean

RAMP = 1e-6
STOP = 10e-6
WINDOW = 0.5e-6


def power(run, code, name):
    """Mean supply power over the last WINDOW of a transient from a supply ramp, and the run's final state."""
    waves = supply.ramped(run, code, name, RAMP, STOP)
    current = window_mean(waves.time, waves.supply_current, STOP - WINDOW, STOP)
    return run.vdd * current, current, waves.final()


def main():
    run = Run.from_environment()
    try:
        # the part is judged at the code that the production procedure reads from its S11 and S21 at mid-code
        code = trim.production_code(*production.mid_code_reading(run, "power_reading"))
        active = supply.active_point(run, code, "power_active")
        watts, current, final = power(run, code, "power_ramp")
        # a part read one code high must still meet the limit
        above = trim.offset_code(code, 1)
        watts_above, _, final_above = power(run, above, "power_ramp_above")
    except (supply.NotActive, operating.FalseOperatingPoint, SimulationError, ValueError) as error:
        sys.exit(f"power: {error}")

    lines = [f"code_production = {code}",
             f"power_mw = {1e3 * watts:.4f}",
             f"power_above_mw = {1e3 * watts_above:.4f}",
             f"current_ma = {1e3 * current:.4f}",
             f"reference_ua = {1e6 * final['reference']:.3f}",
             f"reference_active_ua = {1e6 * active['reference']:.3f}"]
    # the startup bench judges the settling, so only the reference is held to the active point here
    found = supply.misses(final, active, "the ramp run", nodes=()) + supply.misses(
        final_above, active, "the ramp run one code above", nodes=())
    if found:
        sys.stderr.write("\n".join(lines) + "\n")
        sys.exit("power: the reference is not at its active current: " + "; ".join(found))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
