import sys

from rioquell import supply
from rioquell.spice import Run, lna_fixture
from rioquell.waveform import settle_time

CODE = 4
SETTLED = ("s", "out")


def ramped(run, name, ramp, stop, max_step):
    body = "\n".join([
        supply.ramp_fixture(CODE, run.vdd, run.temp, ramp),
        ".control", "set filetype=binary",
        f"save {supply.probes()}",
        f"tran {supply.STEP} {stop:.6g} 0 {max_step}",
        f"write {{raw:tran}} {supply.probes()}",
        ".endc",
    ])
    return supply.waveforms(run.simulate(name, body)["tran"], "tran")


def from_zero_current(run, name, stop):
    # the .ic holds the core at zero current through the initial operating point and lets it go at t = 0
    body = "\n".join([
        lna_fixture(CODE, run.vdd, run.temp),
        f".ic v(xlna.xbias.pgate)={run.vdd} v(xlna.xbias.ngate)=0",
        ".control", "set filetype=binary",
        f"save {supply.probes()}",
        f"tran {supply.STEP} {stop:.6g} 0 {supply.MAX_STEP}",
        f"write {{raw:tran}} {supply.probes()}",
        ".endc",
    ])
    waves = supply.waveforms(run.simulate(name, body)["tran"], "tran")
    if waves.reference[0] > supply.REFERENCE_FLOOR:
        raise supply.NotActive(f"the held start is not the zero-current state, reference at "
                               f"{1e6 * waves.reference[0]:.3f} uA at t = 0")
    return waves


def settle(waves, active, start):
    return max(settle_time(waves.time, waves.nodes[node], active[node], supply.BAND, start) for node in SETTLED)


def main():
    run = Run.from_environment()
    try:
        active = supply.active_point(run, CODE, "startup_active")
        runs = {
            "ramp": (1e-6, ramped(run, "startup_ramp", 1e-6, 20e-6, supply.MAX_STEP)),
            "slow": (1e-3, ramped(run, "startup_slow", 1e-3, 1.02e-3, "200n")),
            "zero": (0.0, from_zero_current(run, "startup_zero", 20e-6)),
        }
    except supply.NotActive as error:
        sys.exit(f"startup: {error}")

    found = []
    settles = {}
    finals = {}
    for label, (start, waves) in runs.items():
        finals[label] = waves.final()
        found += supply.misses(finals[label], active, f"the {label} run")
        settles[label] = settle(waves, active, start)

    lines = [f"settle_us = {1e6 * max(settles.values()):.3f}"]
    lines += [f"settle_{label}_us = {1e6 * value:.3f}" for label, value in settles.items()]
    furthest = max(finals.values(), key=lambda final: abs(final["reference"] - active["reference"]))
    lines += [f"reference_ua = {1e6 * furthest['reference']:.3f}",
              f"reference_active_ua = {1e6 * active['reference']:.3f}"]
    lines += [f"reference_{label}_ua = {1e6 * final['reference']:.3f}" for label, final in finals.items()]
    lines += [f"active_{node}_v = {active[node]:.4f}" for node in supply.NODES]
    if found:
        sys.stderr.write("\n".join(lines) + "\n")
        sys.exit("startup: a run never reached the active point: " + "; ".join(found))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
