import re
import sys
from dataclasses import dataclass

import numpy as np

from rioquell import loop, operating, trim
from rioquell.raw import plot_named
from rioquell.spice import Run, SimulationError, lna_fixture, set_code

# from 1 kHz, where |T| of the R_F loop has flattened to its DC value, so that no crossing of one lies below the sweep
SWEEP = "dec 40 1e3 1e10"
RF_BAND = (50e6, 1.2e9)


@dataclass(frozen=True)
class Break:
    """A loop broken at the terminal on `net` of one resistor, named by its schematic path, with Tian's probe
    between the net and that terminal."""
    name: str
    resistor: str
    net: str


FEEDBACK = Break("feedback", "xmatch.xrf", "x")
SERVO = Break("servo", "xfollower.xrg", "vg")


def fixture(run, top):
    lines, count = re.subn(r"(?m)^(XLNA\s.*\s)lna\s*$", rf"\g<1>{top}", lna_fixture(0, run.vdd, run.temp))
    if count != 1:
        raise SimulationError(f"the XLNA line found {count} times, need once")
    return lines


def measure(run, cut, state):
    """T against frequency at every code, from the two probe runs.

    ngspice keeps the first definition of a subcircuit and ignores a later one with a warning, so the probed
    cells are copies under new names."""
    probe = run.view.probe(cut.resistor, cut.net, cut.name)
    body = [probe.cells, fixture(run, probe.top), operating.nodeset(state),
            ".control", "set filetype=binary", "alter VSOURCE acmag=0"]
    for code in trim.CODES:
        body += [set_code(code, run.vdd), *operating.op_lines(f"op{code}"),
                 f"ac {SWEEP}",
                 f"write {{raw:code{code}_voltage}} v({probe.node}) i({probe.series})",
                 "destroy all",
                 f"alter {probe.series} acmag=0", f"alter {probe.shunt} acmag=1",
                 f"ac {SWEEP}",
                 f"write {{raw:code{code}_current}} v({probe.node}) i({probe.series})",
                 "destroy all",
                 f"alter {probe.series} acmag=1", f"alter {probe.shunt} acmag=0"]
    body += [".endc"]
    plots = run.simulate(f"loop_{cut.name}", "\n".join(body))
    operating.check_plots(plots, [f"op{code}" for code in trim.CODES], state, run.vdd)

    gains = {}
    for code in trim.CODES:
        voltage = plot_named(plots[f"code{code}_voltage"], "ac").vectors
        current = plot_named(plots[f"code{code}_current"], "ac").vectors
        frequency = voltage["frequency"].real
        if not np.array_equal(frequency, current["frequency"].real):
            raise SimulationError(f"code {code}: the two probe runs have different sweeps")
        gains[code] = frequency, loop.loop_gain(voltage[f"v({probe.node})"], voltage[f"i({probe.series})"],
                                                current[f"v({probe.node})"], current[f"i({probe.series})"])
    return gains


def main():
    run = Run.from_environment()
    try:
        state = operating.held_state(run, trim.MID_CODE, run.vdd, run.temp, "loop_held")
        feedback = measure(run, FEEDBACK, state)
        servo = measure(run, SERVO, state)
    except operating.FalseOperatingPoint as error:
        sys.exit(f"loop: {error}")

    margins = {code: loop.worst_phase_margin(*feedback[code]) for code in trim.CODES}
    peaks = {code: float(np.max(np.abs(feedback[code][1]))) for code in trim.CODES}
    band_peaks = {code: float(np.max(np.abs(gain[(frequency >= RF_BAND[0]) & (frequency <= RF_BAND[1])])))
                  for code, (frequency, gain) in feedback.items()}
    crossings = [crossing for code in trim.CODES for crossing in loop.phase_margins(*feedback[code])]
    print(f"pm_deg = {min(margins.values()):.3f}")
    print(f"loop_gain_max = {max(peaks.values()):.4f}")
    print(f"loop_gain_band_max = {max(band_peaks.values()):.4f}")
    # the frequency of the worst crossing exists only where |T| reaches one
    if crossings:
        print(f"crossing_mhz = {min(crossings, key=lambda crossing: crossing[1])[0] / 1e6:.3f}")
    for code in trim.CODES:
        print(f"pm_code{code}_deg = {margins[code]:.3f}")
        print(f"loop_gain_code{code} = {peaks[code]:.4f}")

    servo_margins = {code: loop.worst_phase_margin(*servo[code]) for code in trim.CODES}
    servo_crossings = [crossing for code in trim.CODES for crossing in loop.phase_margins(*servo[code])]
    print(f"servo_pm_deg = {min(servo_margins.values()):.3f}")
    print(f"servo_gain_dc = {min(abs(gain[0]) for _, gain in servo.values()):.3f}")
    if servo_crossings:
        print(f"servo_crossing_khz = {min(servo_crossings, key=lambda crossing: crossing[1])[0] / 1e3:.3f}")


if __name__ == "__main__":
    main()
