import sys

import numpy as np

from rioquell import operating, rf, trim
from rioquell.raw import plot_named
from rioquell.spice import TRIM_SUPPLY, TRIM_TEMP, Run, lna_fixture, s_matrix, set_code

MATCHING_PAIR = ("xmatch.xm1", "xmatch.xm2")
SOURCE = ["rsource"]
SHARE_FREQUENCY = 400e6
NF_BAND = (100e6, 1e9)
RF_BAND = (50e6, 1.2e9)


def noise_vectors(plots):
    vectors = plot_named(plots, "noise").vectors
    rf.check_noise_sum(vectors, rtol=1e-3)
    return vectors


def matching_pair(view):
    """Noise patterns of M1 and M2, one for each finger in an extraction."""
    return [view.noise_pattern(device) for path in MATCHING_PAIR for device in view.devices(path)]


def share(vectors, patterns):
    return rf.device_noise(vectors, patterns) / np.asarray(vectors["onoise_spectrum"])


def search(run, patterns):
    """Noise at 400 MHz for every code at the trim supply and temperature, one sample as the corner's."""
    state = operating.held_state(run, trim.MID_CODE, TRIM_SUPPLY, TRIM_TEMP, "trim_search_held")
    body = [lna_fixture(0, TRIM_SUPPLY, TRIM_TEMP), operating.nodeset(state),
            ".control", "set sqrnoise", "set filetype=binary"]
    for code in trim.CODES:
        body += [set_code(code, TRIM_SUPPLY), *operating.op_lines(f"op{code}"),
                 f"noise v(load) VSOURCE lin 1 {SHARE_FREQUENCY} {SHARE_FREQUENCY} 1",
                 f"write {{raw:code{code}}} all", "destroy all"]
    body += [".endc"]
    plots = run.simulate("trim_search", "\n".join(body), temp=TRIM_TEMP)
    operating.check_plots(plots, [f"op{code}" for code in trim.CODES], state, TRIM_SUPPLY)
    return {code: 100 * float(share(noise_vectors(plots[f"code{code}"]), patterns)[0]) for code in trim.CODES}


def at_corner(run, code):
    """Noise, share and S-parameters at the corner's own supply and temperature, code held."""
    state = operating.held_state(run, trim.MID_CODE, run.vdd, run.temp, "trim_held")
    body = "\n".join([
        lna_fixture(code, run.vdd, run.temp), operating.nodeset(state),
        ".control", "set sqrnoise", "set filetype=binary",
        *operating.op_lines("op"),
        f"noise v(load) VSOURCE dec 40 {NF_BAND[0]} {NF_BAND[1]} 1",
        # a swept noise run leaves the integrated plot current
        "setplot noise1",
        "write {raw:noise} all",
        "destroy all",
        f"noise v(load) VSOURCE lin 1 {SHARE_FREQUENCY} {SHARE_FREQUENCY} 1",
        "write {raw:chosen} all",
        "destroy all",
        set_code(trim.MID_CODE, run.vdd),
        *operating.op_lines("op_mid"),
        f"noise v(load) VSOURCE lin 1 {SHARE_FREQUENCY} {SHARE_FREQUENCY} 1",
        "write {raw:mid} all",
        ".endc",
    ])
    noise = run.simulate("trim_noise", body)
    operating.check_plots(noise, ["op", "op_mid"], state, run.vdd)
    body = "\n".join([
        lna_fixture(code, run.vdd, run.temp, ports=True), operating.nodeset(state),
        ".control", "set filetype=binary",
        *operating.op_lines("op"),
        f"sp dec 40 {RF_BAND[0]} {RF_BAND[1]}",
        "write {raw:sp} all",
        ".endc",
    ])
    sp = run.simulate("trim_sp", body)
    operating.check_plots(sp, ["op"], state, run.vdd)
    return noise["noise"], noise["chosen"], noise["mid"], sp["sp"]


def main():
    run = Run.from_environment()
    patterns = matching_pair(run.view)
    try:
        shares = search(run, patterns)
        code = trim.best_code(shares)
        noise_plots, chosen_plots, mid_plots, sp_plots = at_corner(run, code)
    except operating.FalseOperatingPoint as error:
        sys.exit(f"trim: {error}")

    vectors = noise_vectors(noise_plots)
    figure = rf.noise_figure(vectors["onoise_spectrum"], rf.device_noise(vectors, SOURCE))
    corner_share = 100 * float(share(noise_vectors(chosen_plots), patterns)[0])
    mid_share = 100 * float(share(noise_vectors(mid_plots), patterns)[0])

    s = s_matrix(plot_named(sp_plots, "sp").vectors)
    print(f"code = {code}")
    print(f"share_pct = {corner_share:.3f}")
    print(f"share_mid_pct = {mid_share:.3f}")
    print(f"nf_max_db = {np.max(figure):.3f}")
    print(f"nf_min_db = {np.min(figure):.3f}")
    print(f"s21_min_db = {np.min(rf.s21_db(s)):.3f}")
    print(f"s11_max_db = {np.max(rf.s11_db(s)):.3f}")
    sys.stdout.write(trim.format_shares(shares))


if __name__ == "__main__":
    main()
