import sys

import numpy as np

from rioquell import operating, rf, trim
from rioquell.fixture import BLOCK
from rioquell.raw import plot_named
from rioquell.spice import Run, SimulationError, lna_fixture, s_matrix, set_code
from rioquell.sweep import STABILITY

CODES = range(8)
MATCH_FREQUENCY = 1.2e9
MILLER_CODE = 7
S_VECTORS = "s_1_1 s_1_2 s_2_1 s_2_2"


def sweep(run):
    """S over the band and at 1.2 GHz for every code, at the corner's own supply and temperature."""
    state = operating.held_state(run, trim.MID_CODE, run.vdd, run.temp, "sp_held")
    body = [lna_fixture(0, run.vdd, run.temp, ports=True), operating.nodeset(state), ".control", "set filetype=binary"]
    for code in CODES:
        body += [set_code(code, run.vdd), *operating.op_lines(f"op{code}"),
                 *STABILITY.lines("sp", f"code{code}", write=S_VECTORS),
                 f"sp lin 1 {MATCH_FREQUENCY} {MATCH_FREQUENCY}",
                 f"write {{raw:spot{code}}} {S_VECTORS}",
                 "destroy all"]
    body += [".endc"]
    plots = run.simulate("sp", "\n".join(body))
    operating.check_plots(plots, [f"op{code}" for code in CODES], state, run.vdd)
    # K and delta are taken over the band with both its edges, and a sweep that lacks one is refused
    return ({code: network(STABILITY.join_plots(plots, f"code{code}", "sp")) for code in CODES},
            {code: network(plot_named(plots[f"spot{code}"], "sp").vectors) for code in CODES})


def network(vectors):
    frequency = np.asarray(vectors["frequency"]).real
    s = s_matrix(vectors)
    if not np.all(np.isfinite(s)):
        raise SimulationError("S-parameters hold a value that is not finite")
    return frequency, s


def input_capacitance(frequency, s):
    """C_in of the LNA's own input with Miller, Im(Y)/omega at the pin.

    The port sees the LNA through the 1 nF DC block, so the block's reactance is taken off Z_in
    before the admittance is formed.
    """
    return float(rf.input_capacitance(s[:, 0, 0], frequency, series=BLOCK)[0])


def main():
    run = Run.from_environment()
    try:
        bands, spots = sweep(run)
    except (operating.FalseOperatingPoint, ValueError) as error:
        sys.exit(f"sp: {error}")

    for code in CODES:
        spot_frequency, _ = spots[code]
        if len(spot_frequency) != 1 or not np.isclose(spot_frequency[0], MATCH_FREQUENCY):
            raise SimulationError(f"code {code} spot run at {spot_frequency} Hz, not {MATCH_FREQUENCY} Hz")

    print(f"k_min = {min(rf.k_min(bands[code][1]) for code in CODES):.4f}")
    print(f"delta_max = {max(rf.delta_max(bands[code][1]) for code in CODES):.4f}")
    for code in CODES:
        print(f"k_min_code{code} = {rf.k_min(bands[code][1]):.4f}")
        print(f"delta_max_code{code} = {rf.delta_max(bands[code][1]):.4f}")
        print(f"s11_1g2_code{code}_db = {rf.s11_db(spots[code][1])[0]:.3f}")
    print(f"s11_1g2_db = {rf.s11_db(spots[MILLER_CODE][1])[0]:.3f}")
    print(f"cin_pf = {1e12 * input_capacitance(*spots[MILLER_CODE]):.4f}")


if __name__ == "__main__":
    main()
