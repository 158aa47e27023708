import sys

from rioquell import supply
from rioquell.spice import Run
from rioquell.waveform import window_mean

CODE = 4
RAMP = 1e-6
STOP = 10e-6
WINDOW = 0.5e-6


def main():
    run = Run.from_environment()
    try:
        active = supply.active_point(run, CODE, "power_active")
    except supply.NotActive as error:
        sys.exit(f"power: {error}")

    waves = supply.ramped(run, CODE, "power_ramp", RAMP, STOP)
    current = window_mean(waves.time, waves.supply_current, STOP - WINDOW, STOP)
    final = waves.final()

    lines = [f"power_mw = {1e3 * run.vdd * current:.4f}",
             f"current_ma = {1e3 * current:.4f}",
             f"reference_ua = {1e6 * final['reference']:.3f}",
             f"reference_active_ua = {1e6 * active['reference']:.3f}"]
    # the startup bench judges the settling, so only the reference is held to the active point here
    found = supply.misses(final, active, "the ramp run", nodes=())
    if found:
        sys.stderr.write("\n".join(lines) + "\n")
        sys.exit("power: the reference is not at its active current: " + "; ".join(found))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
