import numpy as np

from rioquell import linearity
from rioquell.raw import plot_named
from rioquell.spice import INSTANCE, Run, pins

TONES = (400e6, 410e6)
LEVELS_DBM = (-35.0, -30.0, -25.0)
MID_CODE = 4
SETTLE = 150e-9
WINDOW = 100e-9
STEP = 10e-12


def deck(run, level):
    # available power per tone, so each tone's open-circuit peak is twice the matched amplitude
    emf = 2 * float(linearity.dbm_to_amplitude(level))
    stop = SETTLE + WINDOW
    return "\n".join([
        f"VDD vdd 0 dc {run.vdd}",
        pins(MID_CODE, run.vdd),
        f"VTONE1 source mid dc 0 sin(0 {emf:.6e} {TONES[0]:.6e})",
        f"VTONE2 mid 0 dc 0 sin(0 {emf:.6e} {TONES[1]:.6e})",
        "RSOURCE source port1 50",
        "CBLOCKIN port1 in 1n",
        INSTANCE,
        "CBLOCKOUT out load 1n",
        "RLOAD load 0 50",
        "CLOAD load 0 200f",
        ".control",
        "set filetype=binary",
        "save v(load)",
        f"tran {STEP:.3e} {stop:.3e} {SETTLE - 5e-9:.3e} {STEP:.3e}",
        "write {raw:tran} v(load)",
        ".endc",
    ])


def products(run, level):
    plots = run.simulate(f"iip3_{-level:.0f}dbm", deck(run, level))
    vectors = plot_named(plots["tran"], "transient").vectors
    low, high = linearity.im3_frequencies(*TONES)
    amplitudes = linearity.tone_amplitudes(np.real(vectors["time"]), np.real(vectors["v(load)"]),
                                           [TONES[0], TONES[1], low, high], WINDOW)
    return amplitudes


def main():
    run = Run.from_environment()
    results = {level: products(run, level) for level in LEVELS_DBM}

    intercepts = []
    for level, (tone1, tone2, low, high) in results.items():
        label = f"{-level:.0f}dbm"
        intercept = min(linearity.iip3_two_tone(level, tone1, high), linearity.iip3_two_tone(level, tone2, low))
        intercepts.append(intercept)
        print(f"tone_{label}_mv = {1e3 * tone1:.4f}")
        print(f"im3_{label}_uv = {1e6 * max(low, high):.4f}")
        print(f"iip3_{label}_dbm = {intercept:.3f}")

    # the slope of IM3 between the two lowest levels shows whether the lowest is still cubic
    first, second = LEVELS_DBM[:2]
    slope = 20 * np.log10(max(results[second][2:]) / max(results[first][2:])) / (second - first)
    print(f"im3_slope = {slope:.3f}")
    print(f"iip3_dbm = {intercepts[0]:.3f}")


if __name__ == "__main__":
    main()
