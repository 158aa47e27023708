import numpy as np

from rioquell import operating, rf
from rioquell.raw import plot_named
from rioquell.spice import Run, lna_fixture, s_matrix

MID_CODE = 4
TONE = 400e6
NODES = {"in": "v(in)", "x": "v(xlna.x)", "s": "v(xlna.s)", "out": "v(out)", "vg": "v(xlna.vg)",
         "bn": "v(xlna.bn)", "vbp": "v(xlna.vbp)"}


def main():
    run = Run.from_environment()

    # operating point and gain
    state = operating.held_state(run, MID_CODE, run.vdd, run.temp, "sim_held")
    body = "\n".join([
        lna_fixture(MID_CODE, run.vdd, run.temp), operating.nodeset(state),
        ".control", "set filetype=binary",
        *operating.op_lines("op"),
        f"ac lin 1 {TONE} {TONE}", "write {raw:ac} v(load) v(port1)",
        ".endc",
    ])
    plots = run.simulate("sim_op_ac", body)
    operating.check_plots(plots, ["op"], state, run.vdd)
    op = plot_named(plots["op"], "operating").vectors
    print(f"supply_ma = {-1e3 * float(np.real(op['i(vdd)'][0])):.4f}")
    for name, vector in NODES.items():
        print(f"v_{name} = {float(np.real(op[vector][0])):.4f}")
    ac = plot_named(plots["ac"], "ac").vectors
    print(f"gain_db = {20 * np.log10(abs(ac['v(load)'][0] / ac['v(port1)'][0])):.3f}")

    # s-parameters
    body = "\n".join([
        lna_fixture(MID_CODE, run.vdd, run.temp, ports=True), operating.nodeset(state),
        ".control", "set filetype=binary",
        *operating.op_lines("op"),
        "sp lin 3 100e6 1.2e9", "write {raw:sp} all",
        ".endc",
    ])
    plots = run.simulate("sim_sp", body)
    operating.check_plots(plots, ["op"], state, run.vdd)
    s = s_matrix(plot_named(plots["sp"], "sp").vectors)
    for index, label in enumerate(("100m", "650m", "1g2")):
        print(f"s21_{label}_db = {rf.s21_db(s)[index]:.3f}")
        print(f"s11_{label}_db = {rf.s11_db(s)[index]:.3f}")

    # spot noise figure
    body = "\n".join([
        lna_fixture(MID_CODE, run.vdd, run.temp), operating.nodeset(state),
        ".control", "set sqrnoise", "set filetype=binary",
        *operating.op_lines("op"),
        f"noise v(load) VSOURCE lin 1 {TONE} {TONE} 1", "write {raw:noise} all",
        ".endc",
    ])
    plots = run.simulate("sim_noise", body)
    operating.check_plots(plots, ["op"], state, run.vdd)
    vectors = plot_named(plots["noise"], "noise").vectors
    rf.check_noise_sum(vectors, rtol=1e-3)
    figure = rf.noise_figure(vectors["onoise_spectrum"], rf.device_noise(vectors, ["rsource"]))
    print(f"nf_400m_db = {float(np.real(figure[0])):.3f}")


if __name__ == "__main__":
    main()
