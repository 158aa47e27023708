from dataclasses import dataclass

import numpy as np

from rioquell import operating
from rioquell.operating import MAX_STEP, REFERENCE_FLOOR, STEP, core_gates, reference_current, reference_probes
from rioquell.raw import plot_named
from rioquell.spice import INSTANCE, source_and_load

NODES = {"s": "v(xlna.s)", "out": "v(out)", "vg": "v(xlna.vg)", "bn": "v(xlna.bn)"}
SUPPLY_CURRENT = "i(vdd)"
BAND = 0.01
REFERENCE_TOLERANCE = 0.05


class NotActive(RuntimeError):
    pass


@dataclass
class Waveforms:
    time: np.ndarray
    nodes: dict
    reference: np.ndarray
    supply_current: np.ndarray

    def final(self):
        values = {name: float(wave[-1]) for name, wave in self.nodes.items()}
        values["reference"] = float(self.reference[-1])
        return values


def probes(references):
    return " ".join([*NODES.values(), *references, SUPPLY_CURRENT])


def waveforms(plots, start, references):
    """The probed nodes, the supply current and the reference, summed over XN2's fingers in `references`."""
    vectors = plot_named(plots, start).vectors

    def vector(name):
        return np.asarray(operating.saved(vectors, name), dtype=float)

    return Waveforms(vector("time"), {node: vector(name) for node, name in NODES.items()},
                     np.asarray(reference_current(vectors, references), dtype=float), -vector(SUPPLY_CURRENT))


def ramp_fixture(code, supply, temp, ramp):
    """The fixture of lna_fixture with the supply and the high trim pins rising together from zero over ramp."""
    rising = f"pwl(0 0 {ramp:.6g} {supply})"
    lines = [f"VDD vdd 0 {rising}"]
    for bit in range(3):
        lines.append(f"VPIN{bit} pin{bit} 0 {rising if (code >> bit) & 1 else 'dc 0'}")
        lines.append(f"RPIN{bit} pin{bit} t{bit} 1k")
    lines += ["VPD pinpd 0 dc 0", "RPD pinpd pd 1k", INSTANCE, source_and_load(temp)]
    return "\n".join(lines)


def ramped(run, code, name, ramp, stop, max_step=MAX_STEP):
    """Probed waveforms of a transient whose supply rises from zero over ramp."""
    references = reference_probes(run.view)
    body = "\n".join([
        ramp_fixture(code, run.vdd, run.temp, ramp),
        ".control", "set filetype=binary",
        f"save {probes(references)}",
        f"tran {STEP} {stop:.6g} 0 {max_step}",
        f"write {{raw:tran}} {probes(references)}",
        ".endc",
    ])
    return waveforms(run.simulate(name, body)["tran"], "tran", references)


def misses(final, active, label, nodes=tuple(NODES)):
    """What of a run's end lies outside the active point's band, for the reference and the given nodes."""
    found = []
    for node in nodes:
        if abs(final[node] - active[node]) > BAND:
            found.append(f"{label} ends with V({node}) at {final[node]:.4f} V against the active {active[node]:.4f} V")
    if abs(final["reference"] - active["reference"]) > REFERENCE_TOLERANCE * abs(active["reference"]):
        found.append(f"{label} ends with the reference at {1e6 * final['reference']:.3f} uA against the active "
                     f"{1e6 * active['reference']:.3f} uA")
    return found


def active_point(run, code, name):
    """The probed nodes and the reference at the active state, reached with the core held conducting."""
    try:
        state = operating.held_state(run, code, run.vdd, run.temp, name)
    except operating.FalseOperatingPoint as error:
        raise NotActive(str(error)) from error
    return active_values(state)


def active_values(state):
    """The probed nodes and the reference of a held operating point."""
    values = {node: state.voltages[probe[2:-1]] for node, probe in NODES.items()}
    values["reference"] = state.reference
    return values
