import sys
from pathlib import Path

import numpy as np

from rioquell.netlist import NetlistError, subcircuits
from rioquell.raw import plot_named
from rioquell.spice import Run, SimulationError

MATCH = Path("circuit/match.sp")
# threshold by constant current, 100 nA per square at a drain-source voltage of half the supply
THRESHOLD_CURRENT = 100e-9


def device(name):
    """Kit cell, parameters and squares of one transistor of the matching stage, as drawn in its schematic."""
    try:
        calls = subcircuits(MATCH.read_text())["match"][1]
    except (NetlistError, KeyError) as error:
        raise SimulationError(f"{MATCH} holds no readable subcircuit match: {error}") from error
    for call, _, cell, parameters in calls:
        if call == name.lower():
            squares = float(parameters["w"].rstrip("u")) / float(parameters["l"].rstrip("u"))
            return cell, " ".join(f"{key}={value}" for key, value in parameters.items()), squares
    raise SimulationError(f"{MATCH} has no {name}")


def main():
    run = Run.from_environment()
    nmos, nmos_size, nmos_squares = device("XM1")
    pmos, pmos_size, pmos_squares = device("XM2")
    half = run.vdd / 2
    body = "\n".join([
        f"VDD vdd 0 dc {run.vdd}",
        f"XSELFN pair pair 0 0 {nmos} {nmos_size}",
        f"XSELFP pair pair vdd vdd {pmos} {pmos_size}",
        f"VDN dn 0 dc {half}",
        f"VGN gn 0 dc 0",
        f"XPROBEN dn gn 0 0 {nmos} {nmos_size}",
        f"VDP dp 0 dc {half}",
        f"VGP gp 0 dc {run.vdd}",
        f"XPROBEP dp gp vdd vdd {pmos} {pmos_size}",
        ".control", "set filetype=binary",
        "op", "write {raw:pair} v(pair) i(vdd)",
        f"dc VGN 0 {run.vdd} 1m VGP {run.vdd} {run.vdd} 1", "write {raw:nmos} v(gn) i(VDN)",
        f"dc VGP {run.vdd} 0 -1m VGN 0 0 1", "write {raw:pmos} v(gp) i(VDP)",
        ".endc",
    ])
    plots = run.simulate("selfbias", body)
    pair = plot_named(plots["pair"], "operating").vectors
    current = -float(np.real(pair["i(vdd)"][0]))

    nmos_sweep = plot_named(plots["nmos"], "dc").vectors
    gate = np.real(nmos_sweep["v(gn)"])
    drain_current = -np.real(nmos_sweep["i(vdn)"])
    threshold_n = float(np.interp(THRESHOLD_CURRENT * nmos_squares, drain_current, gate))

    pmos_sweep = plot_named(plots["pmos"], "dc").vectors
    gate = np.real(pmos_sweep["v(gp)"])
    drain_current = np.real(pmos_sweep["i(vdp)"])
    threshold_p = run.vdd - float(np.interp(THRESHOLD_CURRENT * pmos_squares, drain_current, gate))

    print(f"selfbias_ma = {1e3 * current:.4f}")
    print(f"selfbias_v = {float(np.real(pair['v(pair)'][0])):.4f}")
    print(f"vtn_v = {threshold_n:.4f}")
    print(f"vtp_v = {threshold_p:.4f}")
    print(f"overdrive_left_v = {run.vdd - threshold_n - threshold_p:.4f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"selfbias: {error}")
