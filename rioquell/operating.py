from dataclasses import dataclass

import numpy as np

from rioquell.raw import plot_named
from rioquell.spice import lna_fixture
from rioquell.view import summed

# mirror and diode gates of the constant-gm core
CORE_GATES = ("xbias.pgate", "xbias.ngate")
# XN2, whose drain current is the current in the reference's resistor branch
REFERENCE = "xbias.xn2"
# a dead reference leaks nanoamperes against its 50 uA
REFERENCE_FLOOR = 10e-6
HOLD = 20e-6
STEP = "10n"
MAX_STEP = "50n"
RAIL_MARGIN = 0.1
# the codes move the array's current by about 25 % of the supply current either way from code 4
CURRENT_TOLERANCE = 0.4
# the input's self-bias and the servo-held summing node move by millivolts from code to code
BIAS_NODES = ("in", "xlna.s")
BIAS_TOLERANCE = 0.1


class FalseOperatingPoint(RuntimeError):
    pass


@dataclass
class State:
    voltages: dict
    supply_current: float
    reference: float


def circuit_voltages(vectors):
    """Node voltages of a plot by node name, leaving out the internal nodes of the kit's compact models."""
    return {name[2:-1]: float(np.real(np.asarray(value)[-1]))
            for name, value in vectors.items() if name.startswith("v(") and "#" not in name}


def saved(vectors, name):
    """A saved vector by name, where ngspice writes a saved @-parameter as i(@...)."""
    for key in (name, f"i({name})"):
        if key in vectors:
            return np.asarray(vectors[key])
    raise KeyError(f"plot lacks {name} among {sorted(vectors)}")


def supply_current(vectors):
    return -float(np.real(np.asarray(vectors["i(vdd)"])[-1]))


def core_gates(view):
    return tuple(view.node(net) for net in CORE_GATES)


def reference_probes(view):
    """The drain current of each finger of XN2."""
    return view.probes(REFERENCE, "ids")


def reference_current(vectors, probes):
    return summed(probes, lambda name: saved(vectors, name))


def held_state(run, code, supply, temp, name):
    """Every node at the end of a transient at a steady supply that starts with the constant-gm core held
    conducting, so that the active state is reached whatever the start-up branch does."""
    half = supply / 2
    gates = core_gates(run.view)
    probes = reference_probes(run.view)
    body = "\n".join([
        lna_fixture(code, supply, temp),
        f".ic v({gates[0]})={half:.4f} v({gates[1]})={half:.4f}",
        ".control", "set filetype=binary",
        f"save all {' '.join(probes)}",
        f"tran {STEP} {HOLD:.6g} {HOLD - 0.1e-6:.6g} {MAX_STEP}",
        "write {raw:hold} all",
        ".endc",
    ])
    vectors = plot_named(run.simulate(name, body, temp=temp)["hold"], "tran").vectors
    state = State(circuit_voltages(vectors), supply_current(vectors),
                  float(np.real(reference_current(vectors, probes)[-1])))
    if state.reference < REFERENCE_FLOOR:
        raise FalseOperatingPoint(f"the core held conducting falls back to the zero-current state, reference at "
                                  f"{1e6 * state.reference:.4f} uA")
    return state


def nodeset(state):
    """A .nodeset line that starts the operating-point search at the held state, on the LNA's own nodes."""
    nodes = {name: value for name, value in state.voltages.items()
             if name.startswith("xlna.") or name in ("in", "out")}
    return ".nodeset " + " ".join(f"v({name})={value:.5f}" for name, value in sorted(nodes.items()))


def check(vectors, state, supply, label):
    """Refuses an operating point with a node outside the rails, a supply current far from the held state's, or
    a bias node away from its held voltage."""
    voltages = circuit_voltages(vectors)
    outside = {name: value for name, value in voltages.items()
               if not -RAIL_MARGIN <= value <= supply + RAIL_MARGIN}
    if outside:
        worst = sorted(outside.items(), key=lambda item: -abs(item[1]))[:3]
        raise FalseOperatingPoint(f"{label}: false operating point, nodes outside the rails: "
                                  + ", ".join(f"V({name}) = {value:.4g} V" for name, value in worst))
    current = supply_current(vectors)
    if not abs(current / state.supply_current - 1) <= CURRENT_TOLERANCE:
        raise FalseOperatingPoint(f"{label}: false operating point, supply current {1e3 * current:.4g} mA against "
                                  f"{1e3 * state.supply_current:.4g} mA held from a transient")
    for name in BIAS_NODES:
        if name not in voltages or name not in state.voltages:
            raise FalseOperatingPoint(f"{label}: V({name}) is missing from the operating point or the held state")
        if not abs(voltages[name] - state.voltages[name]) <= BIAS_TOLERANCE:
            raise FalseOperatingPoint(f"{label}: false operating point, V({name}) = {voltages[name]:.4g} V against "
                                      f"{state.voltages[name]:.4g} V held from a transient")


def op_lines(label):
    """Control lines that solve and write the operating point an analysis after them will use."""
    return ["op", f"write {{raw:{label}}} all", "destroy all"]


def check_plots(plots, labels, state, supply):
    for label in labels:
        check(plot_named(plots[label], "operating").vectors, state, supply, label)
