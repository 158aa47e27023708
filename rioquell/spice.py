import os
import re
import subprocess
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import numpy as np

from rioquell.raw import read_raw
from rioquell.view import View

KIT_OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
MINUTES = 20
STANDARD_TEMP_C = 16.85
TRIM_SUPPLY = 1.2
TRIM_TEMP = 27.0
INSTANCE = "XLNA in out t0 t1 t2 pd vdd 0 lna"


class SimulationError(RuntimeError):
    pass


@dataclass
class Run:
    """One sample at one corner, as the sign-off command hands it to a command bench."""

    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float
    corner: str

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not started by the sign-off command: {', '.join(missing)} unset")
        return cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_TEMP"]), os.environ.get("SIGNOFF_CORNER", ""))

    @cached_property
    def view(self):
        """The cell's netlist as the schematic or an extraction shows it."""
        return View.read(self.netlist)

    def simulate(self, name, body, temp=None):
        """Runs header, cells and body as one deck. Body writes raw files to {raw:LABEL} placeholders;
        returns the plots of each file by label."""
        labels = re.findall(r"\{raw:(\w+)\}", body)
        raws = {label: self.folder / f"{name}_{label}.raw" for label in labels}
        for label, path in raws.items():
            body = body.replace(f"{{raw:{label}}}", str(path))
        lines = [f"* {name}", f".include {self.header}", f".include {self.netlist}"]
        if temp is not None:
            # a later .temp wins over the header's, for the search at the trim temperature
            lines.append(f".temp {temp}")
        lines += [body, ".end"]
        return simulate(self.folder, name, "\n".join(lines) + "\n", raws)


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for library in KIT_OSDI:
        if not (kit / library).is_file():
            raise SimulationError(f"kit model library {kit / library} is missing")
        lines.append(f"osdi {kit / library}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, deck, raws):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    for raw in raws.values():
        if raw.exists():
            raw.unlink()
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True,
                                timeout=MINUTES * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck_path}: ngspice ran past {MINUTES} minutes") from error
    log.write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
              or "simulation(s) aborted" in line.lower()]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{deck_path}: ngspice failed ({result.returncode}), see {log}: {errors[:3]}")
    plots = {}
    for label, raw in raws.items():
        if not raw.is_file():
            raise SimulationError(f"{deck_path}: no raw file {raw.name} written, see {log}")
        plots[label] = read_raw(raw)
    return plots


def pins(code, supply, resistance="1k", down="dc 0"):
    """Trim pins t0 to t2 for a code, each a static level behind a resistance, and the power-down pin driven by
    the source specification `down`, low unless told."""
    lines = []
    for bit in range(3):
        level = supply if (code >> bit) & 1 else 0.0
        lines.append(f"VPIN{bit} pin{bit} 0 dc {level}")
        lines.append(f"RPIN{bit} pin{bit} t{bit} {resistance}")
    lines.append(f"VPD pinpd 0 {down}")
    lines.append(f"RPD pinpd pd {resistance}")
    return "\n".join(lines)


def set_code(code, supply):
    return "\n".join(f"alter VPIN{bit} dc={supply if (code >> bit) & 1 else 0.0}" for bit in range(3))


def source_and_load(temp, ports=False):
    """50 ohm source and 50 ohm parallel 200 fF load, each behind a 1 nF DC block. For noise the source
    resistor is held at 290 K and the load is noiseless, so that the deck's noise factor is the standard one."""
    if ports:
        return "\n".join([
            "VPORT1 port1 0 dc 0 ac 1 portnum 1 z0 50",
            "CBLOCKIN port1 in 1n",
            "CBLOCKOUT out load 1n",
            "CLOAD load 0 200f",
            "VPORT2 load 0 dc 0 ac 0 portnum 2 z0 50",
        ])
    # ngspice 45 offsets a resistor's instance temp by TNOM in its noise, so dtemp is used instead
    return "\n".join([
        "VSOURCE source 0 dc 0 ac 1",
        f"RSOURCE source port1 50 dtemp={STANDARD_TEMP_C - temp:.4f}",
        "CBLOCKIN port1 in 1n",
        "CBLOCKOUT out load 1n",
        "RLOAD load 0 50 noisy=0",
        "CLOAD load 0 200f",
    ])


def lna_fixture(code, supply, temp, ports=False, down="dc 0"):
    return "\n".join([
        f"VDD vdd 0 dc {supply}",
        pins(code, supply, down=down),
        INSTANCE,
        source_and_load(temp, ports),
    ])


def s_matrix(vectors):
    """S of shape (points, 2, 2) from the S_i_j vectors of an ngspice .sp plot."""
    missing = [f"s_{i}_{j}" for i in (1, 2) for j in (1, 2) if f"s_{i}_{j}" not in vectors]
    if missing:
        raise SimulationError(f"S-parameter plot lacks {missing}")
    return np.stack([np.stack([np.asarray(vectors[f"s_{i}_{j}"]) for j in (1, 2)], axis=-1) for i in (1, 2)], axis=-2)
