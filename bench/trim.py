import os
import sys

import numpy as np

from rioquell import fixture, operating, production, rf, sweep, trim
from rioquell.raw import plot_named
from rioquell.spice import TRIM_SUPPLY, TRIM_TEMP, Run, lna_fixture, s_matrix, set_code

MATCHING_PAIR = ("xmatch.xm1", "xmatch.xm2")
SOURCE = ["rsource"]
SHARE_FREQUENCY = 400e6
NOISE = "noise v(load) VSOURCE"


def noise_vectors(plots):
    vectors = plot_named(plots, "noise").vectors
    rf.check_noise_sum(vectors, rtol=1e-3)
    return vectors


def matching_pair(view):
    """Noise patterns of M1 and M2, one for each finger in an extraction."""
    return [view.noise_pattern(device) for path in MATCHING_PAIR for device in view.devices(path)]


def share(vectors, patterns):
    return rf.device_noise(vectors, patterns) / np.asarray(vectors["onoise_spectrum"])


def spot_share(plots, patterns):
    return 100 * float(share(noise_vectors(plots), patterns)[0])


def noise_figure(plots, label="noise"):
    """Spot NF over the NF band, from the sweep labelled `label` and its edge run."""
    vectors = sweep.NF.join_plots(plots, label, "noise")
    rf.check_noise_sum(vectors, rtol=1e-3)
    figure = rf.noise_figure(vectors["onoise_spectrum"], rf.device_noise(vectors, SOURCE))
    return vectors["frequency"], figure


def search(run, patterns):
    """Noise and S21 at 400 MHz for every code at the trim supply and temperature, one sample as the corner's."""
    state = operating.held_state(run, trim.MID_CODE, TRIM_SUPPLY, TRIM_TEMP, "trim_search_held")
    body = [lna_fixture(0, TRIM_SUPPLY, TRIM_TEMP), operating.nodeset(state),
            ".control", "set sqrnoise", "set filetype=binary"]
    for code in trim.CODES:
        body += [set_code(code, TRIM_SUPPLY), *operating.op_lines(f"op{code}"),
                 f"noise v(load) VSOURCE lin 1 {SHARE_FREQUENCY} {SHARE_FREQUENCY} 1",
                 f"write {{raw:code{code}}} all", "destroy all",
                 f"ac lin 1 {SHARE_FREQUENCY} {SHARE_FREQUENCY}",
                 f"write {{raw:gain{code}}} all", "destroy all"]
    body += [".endc"]
    plots = run.simulate("trim_search", "\n".join(body), temp=TRIM_TEMP)
    operating.check_plots(plots, [f"op{code}" for code in trim.CODES], state, TRIM_SUPPLY)
    shares = {code: spot_share(plots[f"code{code}"], patterns) for code in trim.CODES}
    gains = {code: plot_named(plots[f"gain{code}"], "ac").vectors for code in trim.CODES}
    s21 = {code: production.transmission(vectors) for code, vectors in gains.items()}
    s11 = production.reflection(gains[trim.MID_CODE])
    return shares, s21, s11


def corner_noise_lines():
    return [
        *operating.op_lines("op"),
        # a swept noise run leaves the integrated plot current
        *sweep.NF.lines(NOISE, "noise", tail=" 1", select=["setplot noise1"]),
        f"noise v(load) VSOURCE lin 1 {SHARE_FREQUENCY} {SHARE_FREQUENCY} 1",
        "write {raw:chosen} all",
        "destroy all",
    ]


def at_corner(run, state, code):
    """Noise, share, S-parameters with and without a pad at in, and supply rejection at the corner's own supply
    and temperature, code held."""
    body = "\n".join([
        lna_fixture(code, run.vdd, run.temp), operating.nodeset(state),
        ".control", "set sqrnoise", "set filetype=binary",
        *corner_noise_lines(),
        set_code(trim.MID_CODE, run.vdd),
        *operating.op_lines("op_mid"),
        f"noise v(load) VSOURCE lin 1 {SHARE_FREQUENCY} {SHARE_FREQUENCY} 1",
        "write {raw:mid} all",
        "destroy all",
        set_code(code, run.vdd),
        *operating.op_lines("op_ripple"),
        *fixture.ripple_lines("ripple"),
        ".endc",
    ])
    noise = run.simulate("trim_noise", body)
    operating.check_plots(noise, ["op", "op_mid", "op_ripple"], state, run.vdd)
    body = "\n".join([
        lna_fixture(code, run.vdd, run.temp, ports=True), fixture.pad(), operating.nodeset(state),
        ".control", "set filetype=binary",
        *operating.op_lines("op"),
        *sweep.RF.lines("sp", "sp"),
        *fixture.pad_lines(),
        *operating.op_lines("op_pad"),
        *sweep.RF.lines("sp", "pad"),
        ".endc",
    ])
    sp = run.simulate("trim_sp", body)
    operating.check_plots(sp, ["op", "op_pad"], state, run.vdd)
    integration = {label: sp[label] for label in sweep.RF.labels("sp") + sweep.RF.labels("pad")}
    integration["ripple"] = noise["ripple"]
    return noise, noise["chosen"], noise["mid"], integration


def at_least_share(run, state, code):
    """Noise and share at the corner's own supply and temperature, the least-share code held."""
    body = "\n".join([
        lna_fixture(code, run.vdd, run.temp), operating.nodeset(state),
        ".control", "set sqrnoise", "set filetype=binary",
        *corner_noise_lines(),
        ".endc",
    ])
    noise = run.simulate("trim_least", body)
    operating.check_plots(noise, ["op"], state, run.vdd)
    return noise, noise["chosen"]


def main():
    run = Run.from_environment()
    patterns = matching_pair(run.view)
    # the codes either side of the production code, outside sign-off
    offset = int(os.environ.get("TRIM_OFFSET") or 0)
    try:
        shares, s21, s11 = search(run, patterns)
        least = trim.best_code(shares)
        resistance = trim.input_resistance(s11)
        # a part gets the code that the production procedure reads from its S11 and S21, and is judged there
        production_code = trim.production_code(s11, s21[trim.MID_CODE])
        code = trim.offset_code(production_code, offset)
        state = operating.held_state(run, trim.MID_CODE, run.vdd, run.temp, "trim_held")
        noise_plots, chosen_plots, mid_plots, integration_plots = at_corner(run, state, code)
        if least == code:
            least_noise, least_chosen = noise_plots, chosen_plots
        else:
            least_noise, least_chosen = at_least_share(run, state, least)
    except (operating.FalseOperatingPoint, ValueError) as error:
        sys.exit(f"trim: {error}")

    # each band figure is taken over its sweep with both edges, which a bench that lost an edge refuses
    try:
        _, figure = noise_figure(noise_plots)
        _, least_figure = noise_figure(least_noise)
        band = sweep.RF.join_plots(integration_plots, "sp", "sp")
        s = s_matrix(band)
        integration = fixture.figures(integration_plots, sweep.RF)
    except ValueError as error:
        sys.exit(f"trim: {error}")
    print(f"code = {least}")
    print(f"code_production = {production_code}")
    if offset:
        print(f"code_held = {code}")
    print(f"rin_mid_ohm = {resistance:.2f}")
    print(f"share_pct = {spot_share(chosen_plots, patterns):.3f}")
    print(f"share_least_pct = {spot_share(least_chosen, patterns):.3f}")
    print(f"share_mid_pct = {spot_share(mid_plots, patterns):.3f}")
    print(f"nf_max_db = {np.max(figure):.3f}")
    print(f"nf_least_db = {np.max(least_figure):.3f}")
    print(f"nf_min_db = {np.min(figure):.3f}")
    print(f"s21_min_db = {rf.band_min(band['frequency'], rf.s21_db(s), sweep.RF):.3f}")
    print(f"s11_max_db = {rf.band_max(band['frequency'], rf.s11_db(s), sweep.RF):.3f}")
    for name, value in integration.items():
        print(f"{name} = {value:.3f}")
    sys.stdout.write(trim.format_shares(shares))
    for number in trim.CODES:
        print(f"s21_code{number}_db = {trim.gain_db(s21[number]):.3f}")


if __name__ == "__main__":
    main()
