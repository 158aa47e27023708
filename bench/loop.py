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
    """A loop broken at one terminal of one resistor, with Tian's probe between the net and that terminal."""
    name: str
    block: str
    resistor: str
    net: str

    @property
    def node(self):
        return f"xlna.{self.net}"

    @property
    def series(self):
        return f"v.xlna.x{self.block}.v{self.name}"

    @property
    def shunt(self):
        return f"i.xlna.x{self.block}.i{self.name}"


FEEDBACK = Break("feedback", "match", "XRF in x", "x")
SERVO = Break("servo", "follower", "XRG vg g", "vg")


def subcircuit(netlist, name):
    found = re.findall(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*$", netlist)
    if len(found) != 1:
        raise SimulationError(f"netlist holds {len(found)} definitions of subcircuit {name}, need one")
    return found[0]


def replace_once(pattern, replacement, text, what):
    text, count = re.subn(pattern, replacement, text, flags=re.IGNORECASE | re.MULTILINE)
    if count != 1:
        raise SimulationError(f"{what} found {count} times, need once")
    return text


def probed_cells(netlist, cut):
    """Copies of the broken block and of lna, with the probe between the net and the resistor's end.

    ngspice keeps the first definition of a subcircuit and ignores a later one with a warning, so the copies
    take new names."""
    block = subcircuit(netlist, cut.block)
    copy = f"loop_{cut.block}"
    block = replace_once(rf"^\.subckt\s+{cut.block}\b", f".subckt {copy}", block, f"'.subckt {cut.block}'")
    block = replace_once(rf"^\.ends\s+{cut.block}\b", f".ends {copy}", block, f"'.ends {cut.block}'")
    instance, first, second = cut.resistor.split()
    end = cut.net
    pattern = rf"^({instance}\s+{first}\s+)({second})(\s+\S+\s+rppd\b)" if second == end else \
        rf"^({instance}\s+)({first})(\s+{second}\s+\S+\s+rppd\b)"
    block = replace_once(pattern, rf"\g<1>{cut.name}\g<3>", block, f"'{cut.resistor}' in {cut.block}")
    block = block.replace(f".ends {copy}", f"V{cut.name.upper()} {end} {cut.name} dc 0 ac 1\n"
                                           f"I{cut.name.upper()} vss {end} dc 0 ac 0\n.ends {copy}")

    lna = subcircuit(netlist, "lna")
    lna = replace_once(r"^\.subckt\s+lna\b", ".subckt loop_lna", lna, "'.subckt lna'")
    lna = replace_once(r"^\.ends\s+lna\b", ".ends loop_lna", lna, "'.ends lna'")
    lna = replace_once(rf"^(X\S*\s.*\s){cut.block}\s*$", rf"\g<1>{copy}", lna, f"an instance of {cut.block} in lna")
    return block + "\n\n" + lna


def fixture(run):
    return replace_once(r"^(XLNA\s.*\s)lna\s*$", r"\1loop_lna", lna_fixture(0, run.vdd, run.temp), "the XLNA line")


def measure(run, cut, state):
    """T against frequency at every code, from the two probe runs."""
    body = [probed_cells(run.netlist.read_text(), cut), fixture(run), operating.nodeset(state),
            ".control", "set filetype=binary", "alter VSOURCE acmag=0"]
    for code in trim.CODES:
        body += [set_code(code, run.vdd), *operating.op_lines(f"op{code}"),
                 f"ac {SWEEP}",
                 f"write {{raw:code{code}_voltage}} v({cut.node}) i({cut.series})",
                 "destroy all",
                 f"alter {cut.series} acmag=0", f"alter {cut.shunt} acmag=1",
                 f"ac {SWEEP}",
                 f"write {{raw:code{code}_current}} v({cut.node}) i({cut.series})",
                 "destroy all",
                 f"alter {cut.series} acmag=1", f"alter {cut.shunt} acmag=0"]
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
        gains[code] = frequency, loop.loop_gain(voltage[f"v({cut.node})"], voltage[f"i({cut.series})"],
                                                current[f"v({cut.node})"], current[f"i({cut.series})"])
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
