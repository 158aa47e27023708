import numpy as np

from rioquell import operating, trim
from rioquell.netlist import read_leaves
from rioquell.raw import plot_named
from rioquell.spice import Run, SimulationError, lna_fixture, set_code

CODES = (0, 4, 7)
TOP = ("xlna", "lna")
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
SETTLE = 4e-6
DRIFT_WINDOW = 1e-6
OFF_CURRENT = 1e-7

NODES = {
    "in": "in",
    "x": "xlna.x",
    "s": "xlna.s",
    "out": "out",
    "g": "xlna.xfollower.g",
    "t": "xlna.xfollower.t",
    "tail": "xlna.xfollower.tail",
    "vg": "xlna.vg",
    "bn": "xlna.bn",
}
NAMED_DEVICES = {"m5": "xlna.xfollower.xm5", "m7": "xlna.xfollower.xm7", "m6": "xlna.xbuffer.xm6"}

# the start-up pull-downs in the bias block act as switches once the core runs
SWITCHES = {("cancel_unit", "xsn"), ("cancel_unit", "xsp"), ("bias", "xn6"), ("bias", "xn7")}
INVERTERS = {"cancel_inverter"}


def role(device):
    if device.parent in INVERTERS:
        return "inverter"
    if (device.parent, device.name) in SWITCHES:
        return "switch"
    return "amplifier"


def transistors(run):
    devices = read_leaves(run.netlist, TOP, TRANSISTORS)
    if not devices:
        raise SimulationError(f"no transistor found under {TOP[1]} in {run.netlist}")
    paths = {device.path for device in devices}
    missing = sorted(set(NAMED_DEVICES.values()) - paths)
    if missing:
        raise SimulationError(f"{run.netlist} lacks {missing}")
    switches = {(device.parent, device.name) for device in devices}
    if not SWITCHES <= switches:
        raise SimulationError(f"{run.netlist} lacks the switches {sorted(SWITCHES - switches)}")
    return devices


def parameter(device, name):
    return f"@n.{device.path}.n{device.cell}[{name}]"


def simulate(run, devices):
    """Transient at each code from the operating point, saving nodes, the supply and each MOS's ids, vds and vdss."""
    saves = [" ".join(f"v({node})" for node in NODES.values()) + " i(vdd)"]
    saves += [" ".join(parameter(device, name) for name in ("ids", "vds", "vdss")) for device in devices]
    state = operating.held_state(run, trim.MID_CODE, run.vdd, run.temp, "op_held")
    body = [lna_fixture(CODES[0], run.vdd, run.temp), operating.nodeset(state), ".control", "set filetype=binary"]
    body += [f"save {line}" for line in saves]
    for code in CODES:
        body += [set_code(code, run.vdd), f"tran 10n {SETTLE}", f"write {{raw:code{code}}} all", "destroy all"]
    body += [".endc"]
    plots = run.simulate("op", "\n".join(body))
    return {code: plot_named(plots[f"code{code}"], "transient").vectors for code in CODES}


def vector(vectors, name):
    if name not in vectors:
        raise SimulationError(f"transient lacks {name}")
    return np.asarray(vectors[name], dtype=float)


def final(vectors, name):
    return float(vector(vectors, name)[-1])


def drift(vectors):
    """Largest move of a node voltage over the last microsecond."""
    time = vector(vectors, "time")
    if time[-1] < SETTLE * 0.999:
        raise SimulationError(f"transient ended at {time[-1]:.4g} s, not {SETTLE:.4g} s")
    start = np.searchsorted(time, time[-1] - DRIFT_WINDOW)
    return max(float(np.ptp(vector(vectors, f"v({node})")[start:])) for node in NODES.values())


def operating_point(vectors, devices):
    """Drain current, saturation margin and state of each MOS at the transient's end.

    The margin is |V_DS| - |V_DSAT| from the PSP op parameters vds and vdss, which the model gives as
    magnitudes for either type. A device under 100 nA is off, as in a canceling unit whose bit is low.
    """
    table = {}
    for device in devices:
        current = abs(final(vectors, f"i({parameter(device, 'ids')})"))
        margin = abs(final(vectors, f"v({parameter(device, 'vds')})")) - abs(final(vectors, f"v({parameter(device, 'vdss')})"))
        if current < OFF_CURRENT:
            state = "off"
        else:
            state = "saturation" if margin >= 0 else "triode"
        table[device.path] = (current, margin, state)
    return table


def label(path):
    return path.removeprefix(TOP[0] + ".").replace(".", "_")


def report(code, vectors, devices):
    """Figures of one code. The least saturation margin leaves out switches, bit inverters and off devices,
    since a switch is meant to sit in triode and an off device has no current to hold."""
    lines = []
    for name, node in NODES.items():
        lines.append(f"v_{name}_code{code} = {final(vectors, f'v({node})'):.4f}")
    lines.append(f"drift_code{code}_mv = {1e3 * drift(vectors):.4f}")

    table = operating_point(vectors, devices)
    currents = {name: table[path][0] for name, path in NAMED_DEVICES.items()}
    for name, current in currents.items():
        lines.append(f"i_{name}_code{code}_ma = {1e3 * current:.4f}")
    lines.append(f"ratio57_code{code} = {currents['m5'] / currents['m7']:.4f}")
    lines.append(f"i_supply_code{code}_ma = {-1e3 * final(vectors, 'i(vdd)'):.4f}")

    judged = []
    lines.append(f"# code {code} device role state current_ua")
    for device in devices:
        current, margin, state = table[device.path]
        kind = role(device)
        lines.append(f"sat_margin_code{code}_{label(device.path)} = {margin:.4f}")
        lines.append(f"# code {code} {label(device.path)} {kind} {state} {1e6 * current:.3f}")
        if kind == "amplifier" and state != "off":
            judged.append((margin, device.path))
    if not judged:
        raise SimulationError(f"no conducting amplifying device at code {code}")
    margin, path = min(judged)
    lines.append(f"sat_margin_min_code{code} = {margin:.4f}")
    lines.append(f"# code {code} least saturation margin in {label(path)}")
    return lines


def main():
    run = Run.from_environment()
    devices = transistors(run)
    results = simulate(run, devices)
    for code in CODES:
        print("\n".join(report(code, results[code], devices)))


if __name__ == "__main__":
    main()
