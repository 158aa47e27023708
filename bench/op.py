import numpy as np

from rioquell import operating, trim
from rioquell.raw import plot_named
from rioquell.spice import Run, SimulationError, lna_fixture, set_code
from rioquell.view import TRANSISTORS, summed

CODES = (0, 4, 7)
SETTLE = 4e-6
DRIFT_WINDOW = 1e-6
OFF_CURRENT = 1e-7

NODES = {
    "in": "in",
    "x": "x",
    "s": "s",
    "out": "out",
    "g": "xfollower.g",
    "t": "xfollower.t",
    "tail": "xfollower.tail",
    "vg": "vg",
    "bn": "bn",
}
NAMED_DEVICES = {"m5": "xfollower.xm5", "m7": "xfollower.xm7", "m6": "xbuffer.xm6"}

# the start-up pull-downs in the bias block act as switches once the core runs
SWITCHES = {("cancel_unit", "xsn"), ("cancel_unit", "xsp"), ("bias", "xn6"), ("bias", "xn7")}
INVERTERS = {"cancel_inverter"}
BIAS_BLOCK = "xbias."


def role(group):
    roles = set()
    for member in group.members:
        if member.parent in INVERTERS:
            roles.add("inverter")
        elif (member.parent, member.name) in SWITCHES:
            roles.add("switch")
        else:
            roles.add("amplifier")
    if len(roles) != 1:
        raise SimulationError(f"{group.label} mixes the roles {sorted(roles)}")
    return roles.pop()


def transistors(run):
    """Every MOS of the schematic with the devices that stand for it. In an extraction, schematic devices that
    only an unnamed net tells apart, such as the canceling units of one kind, share one group."""
    groups = run.view.groups(TRANSISTORS)
    if not groups:
        raise SimulationError(f"no transistor found in {run.netlist}")
    switches = {(member.parent, member.name) for group in groups for member in group.members}
    if not SWITCHES <= switches:
        raise SimulationError(f"{run.netlist} lacks the switches {sorted(SWITCHES - switches)}")

    # a named device the view lacks, or a group of mixed roles, fails before the transient
    for path in NAMED_DEVICES.values():
        run.view.devices(path)
    for group in groups:
        role(group)
    return groups


def simulate(run, groups):
    """Transient at each code from the operating point, saving nodes, the supply and each MOS's ids, vds and vdss."""
    view = run.view
    saves = [" ".join(view.vector(node) for node in NODES.values()) + " i(vdd)"]
    saves += [" ".join(view.parameter(device, name) for name in ("ids", "vds", "vdss"))
              for group in groups for device in group.devices]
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


def drift(vectors, view):
    """Largest move of a node voltage over the last microsecond."""
    time = vector(vectors, "time")
    if time[-1] < SETTLE * 0.999:
        raise SimulationError(f"transient ended at {time[-1]:.4g} s, not {SETTLE:.4g} s")
    start = np.searchsorted(time, time[-1] - DRIFT_WINDOW)
    return max(float(np.ptp(vector(vectors, view.vector(node))[start:])) for node in NODES.values())


def current(vectors, view, devices):
    """Drain current summed over the devices."""
    return abs(summed([view.parameter(device, "ids") for device in devices], lambda name: final(vectors, f"i({name})")))


def margin(vectors, view, device):
    return (abs(final(vectors, f"v({view.parameter(device, 'vds')})"))
            - abs(final(vectors, f"v({view.parameter(device, 'vdss')})")))


def operating_point(vectors, view, groups):
    """Drain current, saturation margin and state of each MOS at the transient's end.

    The margin is |V_DS| - |V_DSAT| from the PSP op parameters vds and vdss, which the model gives as
    magnitudes for either type. A device under 100 nA is off, as in a canceling unit whose bit is low.
    In an extraction a group's current is the sum over its fingers, and its margin the least of those
    fingers that carry their share of 100 nA, so that the off units of a group leave its margin alone.
    """
    table = {}
    for group in groups:
        total = current(vectors, view, group.devices)
        conducting = [device for device in group.devices
                      if abs(final(vectors, f"i({view.parameter(device, 'ids')})")) >= OFF_CURRENT * group.share(device)]
        if total < OFF_CURRENT or not conducting:
            least = min(margin(vectors, view, device) for device in group.devices)
            state = "off"
        else:
            least = min(margin(vectors, view, device) for device in conducting)
            state = "saturation" if least >= 0 else "triode"
        table[group.label] = (total, least, state)
    return table


def label(path):
    return path.replace(".", "_")


def report(code, vectors, view, groups):
    """Figures of one code. The least saturation margin leaves out switches, bit inverters and off devices,
    since a switch is meant to sit in triode and an off device has no current to hold."""
    lines = []
    for name, node in NODES.items():
        lines.append(f"v_{name}_code{code} = {final(vectors, view.vector(node)):.4f}")
    lines.append(f"drift_code{code}_mv = {1e3 * drift(vectors, view):.4f}")

    table = operating_point(vectors, view, groups)
    currents = {name: current(vectors, view, view.devices(path)) for name, path in NAMED_DEVICES.items()}
    for name, value in currents.items():
        lines.append(f"i_{name}_code{code}_ma = {1e3 * value:.4f}")
    lines.append(f"ratio57_code{code} = {currents['m5'] / currents['m7']:.4f}")
    lines.append(f"i_supply_code{code}_ma = {-1e3 * final(vectors, 'i(vdd)'):.4f}")

    judged = []
    lines.append(f"# code {code} device role state current_ua")
    for group in groups:
        total, least, state = table[group.label]
        kind = role(group)
        lines.append(f"sat_margin_code{code}_{label(group.label)} = {least:.4f}")
        lines.append(f"# code {code} {label(group.label)} {kind} {state} {1e6 * total:.3f}")
        if kind == "amplifier" and state != "off":
            judged.append((least, group.label))
    if not judged:
        raise SimulationError(f"no conducting amplifying device at code {code}")
    least, path = min(judged)
    lines.append(f"sat_margin_min_code{code} = {least:.4f}")
    lines.append(f"# code {code} least saturation margin in {label(path)}")

    # the bias block's devices set currents and carry no signal, so the signal path's own margin is shown apart
    for part, members in (("signal", [item for item in judged if not item[1].startswith(BIAS_BLOCK)]),
                          ("bias", [item for item in judged if item[1].startswith(BIAS_BLOCK)])):
        if not members:
            raise SimulationError(f"no conducting amplifying device of the {part} part at code {code}")
        least, path = min(members)
        lines.append(f"sat_margin_{part}_min_code{code} = {least:.4f}")
        lines.append(f"# code {code} least saturation margin of the {part} part in {label(path)}")
    return lines


def main():
    run = Run.from_environment()
    groups = transistors(run)
    results = simulate(run, groups)
    for code in CODES:
        print("\n".join(report(code, results[code], run.view, groups)))


if __name__ == "__main__":
    main()
