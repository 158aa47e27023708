import sys

import numpy as np

from rioquell import largesignal, operating, production, supply, trim
from rioquell.raw import plot_named
from rioquell.spice import Run, SimulationError, lna_fixture
from rioquell.waveform import fall_time, settle_time, window_mean

FALL = 100e-9
EDGE = 1e-9
STOP = FALL + 3e-6
PROBE = 400e6
PROBE_LEVEL = -40.0
# the probe starts a few periods before its window, so that the step at its start is the same with and without
# the wake, and the window holds whole periods
PROBE_START = FALL + 0.96e-6
WINDOW_START = FALL + 1.0e-6
WINDOW = 20e-9
PROBE_STEP = 20e-12
# the transient from the off state's operating point must keep its current this well before pd falls
OFF_TOLERANCE = 0.1
OFF_FLOOR = 1e-9
SETTLED = ("s", "out")
PULSES = {"kick": "kick", "release": "release", "servo": "xbias.pulse"}


def falling(vdd):
    return f"pwl(0 {vdd} {FALL:.6e} {vdd} {FALL + EDGE:.6e} 0)"


def off_state(run, code):
    """Supply current and node voltages at the operating point with pd high, the state after an unlimited sleep,
    since the DC blocks pass no current there."""
    body = "\n".join([
        lna_fixture(code, run.vdd, run.temp, down=f"dc {run.vdd}"),
        ".control", "set filetype=binary",
        "op", "write {raw:op} all",
        ".endc",
    ])
    vectors = plot_named(run.simulate("wake_off", body)["op"], "operating").vectors
    voltages = operating.circuit_voltages(vectors)
    outside = {name: value for name, value in voltages.items()
               if not -operating.RAIL_MARGIN <= value <= run.vdd + operating.RAIL_MARGIN}
    if outside:
        raise operating.FalseOperatingPoint(f"the off state has nodes outside the rails: {outside}")
    return operating.supply_current(vectors), voltages


def woken(run, code):
    """Probed waveforms of a transient from the off state's operating point, with pd falling at FALL, and the
    width of each wake pulse from pd falling."""
    references = supply.reference_probes(run.view)
    pulses = {name: run.view.vector(net) for name, net in PULSES.items()}
    saved = f"{supply.probes(references)} {' '.join(pulses.values())}"
    body = "\n".join([
        lna_fixture(code, run.vdd, run.temp, down=falling(run.vdd)),
        ".control", "set filetype=binary",
        f"save {saved}",
        f"tran {supply.STEP} {STOP:.6g} 0 {supply.MAX_STEP}",
        f"write {{raw:tran}} {saved}",
        ".endc",
    ])
    plots = run.simulate("wake_transient", body)["tran"]
    vectors = plot_named(plots, "tran").vectors
    time = np.real(np.asarray(vectors["time"]))
    widths = {name: fall_time(time, np.real(np.asarray(vectors[vector])), run.vdd / 2) - FALL
              for name, vector in pulses.items()}
    return supply.waveforms(plots, "tran", references), widths


def probed_gain(run, code, name, down, state=None):
    """Gain of the probe in its window, from a transient started at the operating point that `down` sets."""
    generator = largesignal.sampled_tone(PROBE_LEVEL, PROBE, PROBE_START, WINDOW_START + WINDOW, PROBE_STEP)
    lines = [largesignal.fixture(code, run.vdd, [generator], down=down)]
    if state is not None:
        lines.append(operating.nodeset(state))
    body = "\n".join([
        *lines,
        ".control", "set filetype=binary",
        "save v(load)",
        f"tran {PROBE_STEP:.4e} {WINDOW_START + WINDOW:.6e} {PROBE_START:.6e} {supply.MAX_STEP}",
        "write {raw:tran} v(load)",
        ".endc",
    ])
    vectors = plot_named(run.simulate(name, body)["tran"], "transient").vectors
    time = np.real(np.asarray(vectors["time"]))
    amplitude = largesignal.window_amplitude(time, np.real(np.asarray(vectors["v(load)"])), PROBE, WINDOW_START,
                                             WINDOW)
    return largesignal.gain_db(PROBE_LEVEL, amplitude)


def main():
    run = Run.from_environment()
    try:
        # the trim code stays applied through power-down
        code = trim.production_code(*production.mid_code_reading(run, "wake_reading"))
        state = operating.held_state(run, code, run.vdd, run.temp, "wake_held")
        active = supply.active_values(state)
        off_current, off_voltages = off_state(run, code)
        waves, widths = woken(run, code)
        held_off = window_mean(waves.time, waves.supply_current, FALL / 2, FALL)
        if abs(held_off - off_current) > max(OFF_TOLERANCE * abs(off_current), OFF_FLOOR):
            raise operating.FalseOperatingPoint(
                f"the off state's operating point draws {1e6 * off_current:.4f} uA, but the transient from it "
                f"{1e6 * held_off:.4f} uA before pd falls")
        # a node not settled by the run's end gets the whole run after pd falls, a lower bound that fails the row
        settled_times = {node: min(settle_time(waves.time, waves.nodes[node], active[node], supply.BAND, FALL),
                                   waves.time[-1] - FALL) for node in SETTLED}
        awake = probed_gain(run, code, "wake_probe", falling(run.vdd))
        settled = probed_gain(run, code, "wake_settled", "dc 0", state)
    except (supply.NotActive, operating.FalseOperatingPoint, SimulationError, ValueError) as error:
        sys.exit(f"wake: {error}")

    final = waves.final()
    print(f"code_production = {code}")
    print(f"off_ua = {1e6 * off_current:.4f}")
    print(f"off_transient_ua = {1e6 * held_off:.4f}")
    print(f"wake_us = {1e6 * max(settled_times.values()):.3f}")
    for node in SETTLED:
        print(f"wake_{node}_us = {1e6 * settled_times[node]:.3f}")
    for name, width in widths.items():
        print(f"pulse_{name}_us = {1e6 * width:.3f}")
    print(f"gain_awake_db = {awake:.3f}")
    print(f"gain_settled_db = {settled:.3f}")
    print(f"gain_error_db = {abs(awake - settled):.3f}")
    for node in ("in", "xlna.s", "xlna.vg", "xlna.vbp", "out"):
        print(f"off_{node.split('.')[-1]}_v = {off_voltages[node]:.4f}")
    for node in supply.NODES:
        print(f"final_{node}_v = {final[node]:.4f}")
        print(f"active_{node}_v = {active[node]:.4f}")


if __name__ == "__main__":
    main()
