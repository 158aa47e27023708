from dataclasses import dataclass

import numpy as np

from rioquell.raw import plot_named
from rioquell.spice import lna_fixture, source_and_load

# drain current of XN2, which is the current in the constant-gm reference's resistor branch
REFERENCE = "@n.xlna.xbias.xn2.nsg13_lv_nmos[ids]"
NODES = {"s": "v(xlna.s)", "out": "v(out)", "vg": "v(xlna.vg)", "bn": "v(xlna.bn)"}
SUPPLY_CURRENT = "i(vdd)"
BAND = 0.01
REFERENCE_TOLERANCE = 0.05
# a dead reference leaks nanoamperes against its 50 uA, so an active point below this is the zero-current state
REFERENCE_FLOOR = 10e-6
HOLD = 20e-6
STEP = "10n"
MAX_STEP = "50n"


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


def probes():
    return " ".join([*NODES.values(), REFERENCE, SUPPLY_CURRENT])


def waveforms(plots, start):
    vectors = plot_named(plots, start).vectors

    def vector(name):
        # ngspice writes a saved @-parameter as i(@...)
        for key in (name, f"i({name})"):
            if key in vectors:
                return np.asarray(vectors[key], dtype=float)
        raise KeyError(f"plot '{start}' lacks {name} among {sorted(vectors)}")

    return Waveforms(vector("time") if start == "tran" else np.empty(0),
                     {node: vector(name) for node, name in NODES.items()},
                     vector(REFERENCE), -vector(SUPPLY_CURRENT))


def ramp_fixture(code, supply, temp, ramp):
    """The fixture of lna_fixture with the supply and the high trim pins rising together from zero over ramp."""
    rising = f"pwl(0 0 {ramp:.6g} {supply})"
    lines = [f"VDD vdd 0 {rising}"]
    for bit in range(3):
        lines.append(f"VPIN{bit} pin{bit} 0 {rising if (code >> bit) & 1 else 'dc 0'}")
        lines.append(f"RPIN{bit} pin{bit} t{bit} 1k")
    lines += ["XLNA in out t0 t1 t2 vdd 0 lna", source_and_load(temp)]
    return "\n".join(lines)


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
    """End of a transient held at the full supply from the operating point, checked against that operating
    point and against the zero-current state."""
    body = "\n".join([
        lna_fixture(code, run.vdd, run.temp),
        ".control", "set filetype=binary",
        f"save {probes()}",
        "op",
        f"write {{raw:op}} {probes()}",
        f"tran {STEP} {HOLD:.6g} 0 {MAX_STEP}",
        f"write {{raw:hold}} {probes()}",
        ".endc",
    ])
    plots = run.simulate(name, body)
    operating = waveforms(plots["op"], "op").final()
    active = waveforms(plots["hold"], "tran").final()
    if active["reference"] < REFERENCE_FLOOR:
        raise NotActive(f"the operating point is the zero-current state, reference at "
                        f"{1e6 * active['reference']:.4f} uA")
    found = misses(active, operating, f"a transient held {1e6 * HOLD:g} us from the operating point")
    if found:
        raise NotActive("the operating point is not confirmed: " + "; ".join(found))
    return active
