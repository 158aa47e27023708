import re
import sys
from dataclasses import dataclass

import numpy as np

from rioquell import loop, operating, trim
from rioquell.raw import plot_named
from rioquell.spice import Run, SimulationError, lna_fixture, set_code
from rioquell.sweep import RF, Sweep

# from 1 kHz, where |T| of the R_F loop has flattened to its DC value, so that no crossing of one lies below the sweep
SPAN = Sweep(1e3, 1e10)
# the in-band peak of |T| over the RF band, whose edges the sweep by decades lacks and runs on their own
BAND = Sweep(RF.low, RF.high, span=SPAN.band)


@dataclass(frozen=True)
class Break:
    """A loop broken at the terminal on `net` of one resistor, named by its schematic path, with Tian's probe
    between the net and that terminal."""
    name: str
    resistor: str
    net: str


FEEDBACK = Break("feedback", "xmatch.xrf", "x")
SERVO = Break("servo", "xfollower.xrg", "vg")
# the servo pulse's timer, held empty so that the wake leg beside the servo tail stays on with pd low
SERVO_TIMER = "xbias.late"
BOOST_CODES = (0, 4, 7)


def fixture(run, top):
    lines, count = re.subn(r"(?m)^(XLNA\s.*\s)lna\s*$", rf"\g<1>{top}", lna_fixture(0, run.vdd, run.temp))
    if count != 1:
        raise SimulationError(f"the XLNA line found {count} times, need once")
    return lines


def measure(run, cut, state, sweep=SPAN, codes=trim.CODES, held=()):
    """T against frequency at every code, from the two probe runs, over the whole sweep and over the band of
    `sweep`, whose edges it runs on their own where the sweep by decades lacks them.

    ngspice keeps the first definition of a subcircuit and ignores a later one with a warning, so the probed
    cells are copies under new names."""
    probe = run.view.probe(cut.resistor, cut.net, cut.name)
    body = [probe.cells, fixture(run, probe.top), *held, operating.nodeset(state),
            ".control", "set filetype=binary", "alter VSOURCE acmag=0"]
    saved = f"v({probe.node}) i({probe.series})"
    for code in codes:
        body += [set_code(code, run.vdd), *operating.op_lines(f"op{code}"),
                 *sweep.lines("ac", f"code{code}_voltage", write=saved),
                 f"alter {probe.series} acmag=0", f"alter {probe.shunt} acmag=1",
                 *sweep.lines("ac", f"code{code}_current", write=saved),
                 f"alter {probe.series} acmag=1", f"alter {probe.shunt} acmag=0"]
    body += [".endc"]
    plots = run.simulate(f"loop_{cut.name}{'_held' if held else ''}", "\n".join(body))
    operating.check_plots(plots, [f"op{code}" for code in codes], state, run.vdd)

    def gain(voltage, current):
        frequency = np.real(np.asarray(voltage["frequency"]))
        if not np.array_equal(frequency, np.real(np.asarray(current["frequency"]))):
            raise SimulationError(f"code {code}: the two probe runs have different sweeps")
        return {"frequency": frequency,
                "t": loop.loop_gain(voltage[f"v({probe.node})"], voltage[f"i({probe.series})"],
                                    current[f"v({probe.node})"], current[f"i({probe.series})"])}

    gains, bands = {}, {}
    for code in codes:
        runs = zip(sweep.labels(f"code{code}_voltage"), sweep.labels(f"code{code}_current"))
        parts = [gain(plot_named(plots[voltage], "ac").vectors, plot_named(plots[current], "ac").vectors)
                 for voltage, current in runs]
        # the margins over the whole sweep, whose two ends it holds, and the in-band peak with the band's edges
        whole = SPAN.join(parts[:1])
        gains[code] = whole["frequency"], whole["t"]
        band = sweep.join(parts)
        bands[code] = band["frequency"], band["t"]
    return gains, bands


def main():
    run = Run.from_environment()
    try:
        state = operating.held_state(run, trim.MID_CODE, run.vdd, run.temp, "loop_held")
        feedback, feedback_band = measure(run, FEEDBACK, state, BAND)
        servo, _ = measure(run, SERVO, state)
        boosted, _ = measure(run, SERVO, state, codes=BOOST_CODES,
                             held=[f"VTIMER {run.view.node(SERVO_TIMER)} 0 dc 0"])
    except (operating.FalseOperatingPoint, ValueError) as error:
        sys.exit(f"loop: {error}")

    margins = {code: loop.worst_phase_margin(*feedback[code]) for code in trim.CODES}
    peaks = {code: float(np.max(np.abs(feedback[code][1]))) for code in trim.CODES}
    band_peaks = {code: float(np.max(np.abs(gain))) for code, (_, gain) in feedback_band.items()}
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
    print(f"servo_wake_pm_deg = {min(loop.worst_phase_margin(*boosted[code]) for code in BOOST_CODES):.3f}")


if __name__ == "__main__":
    main()
