import sys

from rioquell import supply
from rioquell.spice import Run, lna_fixture
from rioquell.waveform import settle_time

CODE = 4
SETTLED = ("s", "out")
# the wake timers, which a reference that never ran has never charged
TIMERS = ("xbias.early", "xbias.middle", "xbias.late")
# the pulses' logic levels with the timers empty
EMPTY_TIMER_LOGIC = {"kick": True, "xbias.window": True, "xbias.windowb": False, "release": False,
                     "releaseb": True, "xbias.pulse": True}


def from_zero_current(run, name, stop):
    # The .ic holds the core and the bias lines at zero current through the initial operating point and lets
    # them go at t = 0. With the core alone held, that operating point failed to converge at ss_cold and at
    # two cold crossings, and ngspice then falls back to a transient operating point that finds the active
    # state. The bias lines are the top cell's own nets, so their names hold on the extracted netlist too.
    # With the wake timers drawn, the same happened at ss_cold and at ss, -20 C and bcs passives unless the timers
    # and their pulses' logic were held as well, so a start that misses the zero-current state is tried again with
    # them held empty.
    gates = supply.core_gates(run.view)
    references = supply.reference_probes(run.view)
    held = f"v({gates[0]})={run.vdd} v({gates[1]})=0 v(xlna.vbp)={run.vdd} v(xlna.bn)=0 v(xlna.vg)=0"
    timers = " ".join([*(f"v({run.view.node(timer)})=0" for timer in TIMERS),
                       *(f"v({run.view.node(net)})={run.vdd if high else 0}" for net, high in EMPTY_TIMER_LOGIC.items())])
    for attempt, initial in enumerate((held, f"{held} {timers}")):
        body = "\n".join([
            lna_fixture(CODE, run.vdd, run.temp),
            f".ic {initial}",
            ".option itl1=1000 gminsteps=50",
            ".control", "set filetype=binary",
            f"save {supply.probes(references)}",
            f"tran {supply.STEP} {stop:.6g} 0 {supply.MAX_STEP}",
            f"write {{raw:tran}} {supply.probes(references)}",
            ".endc",
        ])
        waves = supply.waveforms(run.simulate(f"{name}{attempt or ''}", body)["tran"], "tran", references)
        if waves.reference[0] <= supply.REFERENCE_FLOOR:
            return waves
    raise supply.NotActive(f"the held start is not the zero-current state, reference at "
                           f"{1e6 * waves.reference[0]:.3f} uA at t = 0")


def settle(waves, active, start):
    """Settling of s and out onto the active point. A run that never gets there has not settled by its end,
    so its figure is the whole run after its start, a lower bound that fails the row."""
    time = max(settle_time(waves.time, waves.nodes[node], active[node], supply.BAND, start) for node in SETTLED)
    return min(time, waves.time[-1] - start)


def main():
    run = Run.from_environment()
    try:
        active = supply.active_point(run, CODE, "startup_active")
        runs = {
            "ramp": (1e-6, supply.ramped(run, CODE, "startup_ramp", 1e-6, 20e-6)),
            "slow": (1e-3, supply.ramped(run, CODE, "startup_slow", 1e-3, 1.02e-3, "200n")),
            "zero": (0.0, from_zero_current(run, "startup_zero", 20e-6)),
        }
    except supply.NotActive as error:
        sys.exit(f"startup: {error}")

    missed = {}
    settles = {}
    finals = {}
    for label, (start, waves) in runs.items():
        finals[label] = waves.final()
        missed[label] = supply.misses(finals[label], active, f"the {label} run")
        settles[label] = settle(waves, active, start)

    print(f"settle_us = {1e6 * max(settles.values()):.3f}")
    for label, value in settles.items():
        print(f"settle_{label}_us = {1e6 * value:.3f}")
    print(f"reference_active_ua = {1e6 * active['reference']:.3f}")
    for label, final in finals.items():
        print(f"reference_{label}_ua = {1e6 * final['reference']:.3f}")
    for node in supply.NODES:
        print(f"active_{node}_v = {active[node]:.4f}")
    print(f"unsettled_runs = {sum(1 for misses in missed.values() if misses)}")
    found = [miss for misses in missed.values() for miss in misses]
    if found:
        sys.stderr.write("startup: a run never reached the active point: " + "; ".join(found) + "\n")


if __name__ == "__main__":
    main()
