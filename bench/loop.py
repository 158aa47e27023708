import re
import sys

import numpy as np

from rioquell import loop, operating, trim
from rioquell.raw import plot_named
from rioquell.spice import Run, SimulationError, lna_fixture, set_code

# from 1 kHz, where |T| has flattened to its DC value, so that no crossing of one lies below the sweep
SWEEP = "dec 40 1e3 1e10"
RF_BAND = (50e6, 1.2e9)
NODE = "xlna.x"
SERIES = "v.xlna.xmatch.vprobe"
SHUNT = "i.xlna.xmatch.iprobe"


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


def probed_cells(netlist):
    """Copies of match and lna with the probe between x and the x end of R_F.

    ngspice keeps the first definition of a subcircuit and ignores a later one with a warning, so the copies
    take new names."""
    match = subcircuit(netlist, "match")
    match = replace_once(r"^\.subckt\s+match\b", ".subckt loop_match", match, "'.subckt match'")
    match = replace_once(r"^\.ends\s+match\b", ".ends loop_match", match, "'.ends match'")
    match = replace_once(r"^(XRF\s+in\s+)x(\s+vss\s+rppd\b)", r"\1probe\2", match, "'XRF in x vss rppd' in match")
    match = match.replace(".ends loop_match", "VPROBE x probe dc 0 ac 1\nIPROBE vss x dc 0 ac 0\n.ends loop_match")

    lna = subcircuit(netlist, "lna")
    lna = replace_once(r"^\.subckt\s+lna\b", ".subckt loop_lna", lna, "'.subckt lna'")
    lna = replace_once(r"^\.ends\s+lna\b", ".ends loop_lna", lna, "'.ends lna'")
    lna = replace_once(r"^(X\S*\s.*\s)match\s*$", r"\1loop_match", lna, "an instance of match in lna")
    return match + "\n\n" + lna


def fixture(run):
    return replace_once(r"^(XLNA\s.*\s)lna\s*$", r"\1loop_lna", lna_fixture(0, run.vdd, run.temp), "the XLNA line")


def measure(run):
    """T against frequency at every code, from the two probe runs."""
    state = operating.held_state(run, trim.MID_CODE, run.vdd, run.temp, "loop_held")
    body = [probed_cells(run.netlist.read_text()), fixture(run), operating.nodeset(state),
            ".control", "set filetype=binary", "alter VSOURCE acmag=0"]
    for code in trim.CODES:
        body += [set_code(code, run.vdd), *operating.op_lines(f"op{code}"),
                 f"ac {SWEEP}",
                 f"write {{raw:code{code}_voltage}} v({NODE}) i({SERIES})",
                 "destroy all",
                 f"alter {SERIES} acmag=0", f"alter {SHUNT} acmag=1",
                 f"ac {SWEEP}",
                 f"write {{raw:code{code}_current}} v({NODE}) i({SERIES})",
                 "destroy all",
                 f"alter {SERIES} acmag=1", f"alter {SHUNT} acmag=0"]
    body += [".endc"]
    plots = run.simulate("loop", "\n".join(body))
    operating.check_plots(plots, [f"op{code}" for code in trim.CODES], state, run.vdd)

    gains = {}
    for code in trim.CODES:
        voltage = plot_named(plots[f"code{code}_voltage"], "ac").vectors
        current = plot_named(plots[f"code{code}_current"], "ac").vectors
        frequency = voltage["frequency"].real
        if not np.array_equal(frequency, current["frequency"].real):
            raise SimulationError(f"code {code}: the two probe runs have different sweeps")
        gains[code] = frequency, loop.loop_gain(voltage[f"v({NODE})"], voltage[f"i({SERIES})"],
                                                current[f"v({NODE})"], current[f"i({SERIES})"])
    return gains


def main():
    run = Run.from_environment()
    try:
        gains = measure(run)
    except operating.FalseOperatingPoint as error:
        sys.exit(f"loop: {error}")
    margins = {code: loop.worst_phase_margin(*gains[code]) for code in trim.CODES}
    peaks = {code: float(np.max(np.abs(gains[code][1]))) for code in trim.CODES}
    band_peaks = {code: float(np.max(np.abs(gain[(frequency >= RF_BAND[0]) & (frequency <= RF_BAND[1])])))
                  for code, (frequency, gain) in gains.items()}
    crossings = [crossing for code in trim.CODES for crossing in loop.phase_margins(*gains[code])]

    print(f"pm_deg = {min(margins.values()):.3f}")
    print(f"loop_gain_max = {max(peaks.values()):.4f}")
    print(f"loop_gain_band_max = {max(band_peaks.values()):.4f}")
    # the frequency of the worst crossing exists only where |T| reaches one
    if crossings:
        print(f"crossing_mhz = {min(crossings, key=lambda crossing: crossing[1])[0] / 1e6:.3f}")
    for code in trim.CODES:
        print(f"pm_code{code}_deg = {margins[code]:.3f}")
        print(f"loop_gain_code{code} = {peaks[code]:.4f}")


if __name__ == "__main__":
    main()
