import argparse
import csv
import json
import math
import re
import runpy
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np
import skrf

from rioquell import fixture, integration, printed, rf, supply, sweep, trim
from rioquell.crossings import spec_row
from rioquell.model import REFERENCE_DBM
from rioquell.raw import RawFileError, plot_named, read_raw
from rioquell.spice import TRIM_SUPPLY, TRIM_TEMP, SimulationError, s_matrix
from rioquell.waveform import settle_time

CONFIG = "signoff/rioquell.toml"
BUILD = "build/signoff"
PENDING = "signoff/pending"
OUT = "doc/datasheet.md"
TOUCHSTONE = "build/datasheet"
LAYOUT = "layout.png"
GENERATOR = "rioquell/datasheet.py"
RECORD = "doc/integration.md"
LEF = "build/layout/lna.lef"
GDS = "build/layout/lna.gds"
WAKE_BENCH = Path(__file__).resolve().parent.parent / "bench" / "wake.py"
WAKE_RAW = "wake_transient_tran.raw"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"layout": "extracted", "schematic": "schematic", "configured": None}
UNITS = {"us": "µs", "uA": "µA", "deg": "°"}
DECIMALS = {"dB": 2, "dBm": 2, "%": 2, "us": 2, "uA": 3, "mW": 2, "deg": 1}
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (met|missed|measured|not measured)\b")

PRODUCTION_FREQUENCY = 400e6
SOURCE = ["rsource"]
# the bench prints three decimals, so its figure and the raw file's agree to rounding
AGREEMENT_DB = 0.002
# the bench prints the active levels to 0.1 mV, which moves the crossing of a slow tail by some nanoseconds
AGREEMENT_US = 0.02
PLOT_INCHES = (6.0, 4.0)
PLOT_DPI = 100
PLOT_BYTES = 60_000

INTEGRATION_FIGURES = ["s12_max_db", "s22_max_db", "s11_pad_max_db", "pad_max_ff", "nf_min_db",
                       *fixture.RIPPLE_FIGURES]
TRIM_FIGURES = ["code", "share_pct", "nf_max_db", "s21_min_db", "s11_max_db", "code_production",
                "share_least_pct", "nf_least_db", "rin_mid_ohm", *INTEGRATION_FIGURES,
                *(f"share_code{code}_pct" for code in trim.CODES), *(f"s21_code{code}_db" for code in trim.CODES)]
MODEL_FIGURES = ["iip3_dbm", "gain_error_db", "code", "code_production", "gain_db"]
WAKE_NODES = ("s", "out")
WAKE_PULSES = ("kick", "release", "servo")
WAKE_FIGURES = ["code_production", "off_ua", "wake_us", "gain_error_db",
                *(f"wake_{node}_us" for node in WAKE_NODES), *(f"active_{node}_v" for node in WAKE_NODES),
                *(f"pulse_{pulse}_us" for pulse in WAKE_PULSES)]
WAKE_CONSTANTS = ("FALL", "EDGE", "PROBE", "PROBE_LEVEL", "WINDOW_START")
OFF_AIM_UA = 10.0
# kT at 290 K in dBm/Hz
THERMAL_DBM_HZ = -173.98
NOISE_BANDWIDTH = 1e6
SOURCE_RIPPLE = 1e-3
EXAMPLE_RESISTANCE = 1.0


class DatasheetError(RuntimeError):
    pass


@dataclass(frozen=True)
class Value:
    where: str
    value: float
    unit: str
    netlist: str


@dataclass
class Config:
    path: Path
    name: str
    corners: list
    rows: list
    cells: list
    benches: list


@dataclass
class Corner:
    name: str
    trim: dict
    model: dict
    frequency: np.ndarray
    s: np.ndarray
    noise_frequency: np.ndarray
    noise_figure: np.ndarray
    wake: dict
    wake_time: np.ndarray
    wake_nodes: dict


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error


def read_config(path, root="."):
    """Corners and spec rows of a configuration and of every file that it includes, included ones first."""
    path = Path(path)
    corners, rows, cells, benches = [], [], [], []

    def gather(file, seen):
        if file.resolve() in seen:
            raise DatasheetError(f"{file} includes itself")
        data = read_toml(file)
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            gather(Path(root) / name, (*seen, file.resolve()))
        for corner in data.get("corner", []):
            lacking = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
            if lacking:
                raise DatasheetError(f"{file}: a corner lacks {', '.join(lacking)}")
            corners.append(corner)
        cells.extend(data.get("cell", []))
        benches.extend(data.get("bench", []))
        for entry in data.get("spec", []):
            if "name" not in entry or "figure" not in entry:
                raise DatasheetError(f"{file}: a spec row lacks its name or figure")
            rows.append(spec_row(entry))

    gather(path, ())
    name = read_toml(path).get("name", path.stem)
    if "$" in name:
        raise DatasheetError(f"{path} names its design {name} through [vars], which the datasheet does not expand")
    if not corners:
        raise DatasheetError(f"{path} defines no corner")
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path} names a spec row twice")
    return Config(path, name, corners, rows, cells, benches)


def configured_netlist(config, figure):
    """What the bench of a figure simulates when the run takes the configured netlists: the extraction of each
    of its cells that has a layout key, and the schematic of the others. A bench that names no cell takes the cells
    whose own bench it is, or else every cell."""
    bench = figure.split(".")[0]
    found = [entry for entry in config.benches if entry.get("name") == bench]
    if len(found) != 1:
        raise DatasheetError(f"{config.path} has {len(found)} benches named {bench}, for figure {figure}")
    names = found[0].get("cell")
    if names is None:
        names = [cell["name"] for cell in config.cells if cell.get("bench") == bench] or \
            [cell["name"] for cell in config.cells]
    names = [names] if isinstance(names, str) else names
    cells = {cell.get("name"): cell for cell in config.cells}
    unknown = [name for name in names if name not in cells]
    if not names or unknown:
        raise DatasheetError(f"{config.path}: bench {bench} simulates cells {unknown or 'none'}, "
                             "which it does not define")

    extracted = [name for name in names if "layout" in cells[name]]
    schematic = [name for name in names if "layout" not in cells[name]]
    if not schematic:
        return "extracted"
    if not extracted:
        return "schematic"
    return f"extracted {', '.join(extracted)}, schematic {', '.join(schematic)}"


def read_values(path, config):
    """Values of each spec row by row name, in the order of the file."""
    known = {row.name: row for row in config.rows}
    try:
        with open(path, newline="") as file:
            lines = list(csv.reader(file))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")

    values = {}
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path} line {number}"
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{where}: {len(line)} fields, need {len(VALUES_HEADER)}")
        name, corner, text, unit, netlist = line
        if name not in known:
            raise DatasheetError(f"{where}: row {name} is not in {config.path}")
        if not corner.strip():
            raise DatasheetError(f"{where}: no corner or sample")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{where}: netlist '{netlist}' is not one of {', '.join(NETLISTS)}")
        shown = NETLISTS[netlist] or configured_netlist(config, known[name].figure)
        values.setdefault(name, []).append(Value(corner, finite(text, where), unit, shown))
    return values


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not finite")
    return value


def read_report(path, config):
    """Status of every spec row from the report: met, missed or pending, and for a stretch row its note's word."""
    try:
        report = json.loads(Path(path).read_text())
        name, spec = report["name"], report["checks"]["spec"]
        items, notes, verdict = spec["items"], spec["notes"], report["verdict"]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path} lacks {error}") from None
    if name != config.name:
        raise DatasheetError(f"{path} is a report of {name}, not of {config.name}")

    found = {}
    for item in items:
        if item.get("status") == "pass":
            found[item.get("name")] = "met"
        elif item.get("status") == "fail":
            found[item.get("name")] = "pending" if item.get("pending") else "missed"
        else:
            raise DatasheetError(f"{path}: spec item {item.get('name')} has status {item.get('status')}")
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if match:
            found[match[1]] = match[2]

    statuses = {}
    for row in config.rows:
        if row.name not in found:
            raise DatasheetError(f"{path} gives no status for spec row {row.name}")
        statuses[row.name] = f"{found[row.name]} (stretch)" if row.stretch else found[row.name]
    return verdict, statuses


def read_pending(path):
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    entries = []
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        name, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path} line {number}: '{line}' gives no reason")
        entries.append((name, reason.strip()))
    return entries


def read_figures(path, wanted):
    """The figures that a command bench printed, and each wanted name among them."""
    try:
        figures = printed.figures(path)
    except ValueError as error:
        raise DatasheetError(str(error)) from None
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise DatasheetError(f"{path} lacks {', '.join(missing)}")
    return figures


def code_figure(figures, name, path):
    value = figures[name]
    if value != int(value) or int(value) not in trim.CODES:
        raise DatasheetError(f"{path}: {name} = {value:g} is not a trim code")
    return int(value)


def raw_plot(path, start):
    try:
        return plot_named(read_raw(path), start).vectors
    except (OSError, RawFileError, KeyError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error


def frequencies(vectors, path):
    frequency = np.real(np.asarray(vectors.get("frequency", [])))
    if len(frequency) < 2 or not np.all(np.diff(frequency) > 0) or not frequency[0] > 0:
        raise DatasheetError(f"{path}: frequencies are not a rising positive sweep")
    return frequency


def sweep_paths(folder, deck, label, band):
    """The raw files of a bench's sweep labelled `label` in the deck `deck`, the sweep's own and its edge run's."""
    return [Path(folder) / f"{deck}_{name}.raw" for name in band.labels(label)]


def joined(paths, start, band):
    """The vectors of the plots named `start` in a sweep's raw files, joined over the band with both its edges."""
    try:
        return band.join(raw_plot(path, start) for path in paths)
    except ValueError as error:
        raise DatasheetError(f"{paths[0]}: {error}") from error


def sparameters(paths, band=sweep.RF):
    """Frequencies and S of shape (points, 2, 2) over the band from the plots of an ngspice .sp sweep and its edge
    run."""
    path = paths[0]
    vectors = joined(paths, "sp", band)
    try:
        s = s_matrix(vectors)
    except SimulationError as error:
        raise DatasheetError(f"{path}: {error}") from error
    if not np.all(np.isfinite(s)):
        raise DatasheetError(f"{path}: S holds a value that is not finite")
    return frequencies(vectors, path), s


def noise_figure(paths, band=sweep.NF):
    """Frequencies and spot NF in dB over the band from an ngspice .noise spectrum and its edge run, the source
    resistor held at 290 K."""
    path = paths[0]
    vectors = joined(paths, "noise", band)
    try:
        rf.check_noise_sum(vectors, rtol=1e-3)
        figure = rf.noise_figure(vectors["onoise_spectrum"], rf.device_noise(vectors, SOURCE))
    except (KeyError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    if not np.all(np.isfinite(figure)):
        raise DatasheetError(f"{path}: NF is not finite")
    return frequencies(vectors, path), figure


def agree(path, name, printed, found):
    if abs(printed - found) > AGREEMENT_DB:
        raise DatasheetError(f"{path} gives {name} = {found:.3f} dB, its bench printed {printed:.3f} dB, "
                             "so they are not from the same run")


def wake_bench():
    """The wake bench's timing and probe, taken from the bench itself so that the datasheet states what it ran."""
    try:
        found = runpy.run_path(str(WAKE_BENCH))
    except (OSError, SyntaxError, ImportError) as error:
        raise DatasheetError(f"cannot read {WAKE_BENCH}: {error}") from error
    missing = [name for name in WAKE_CONSTANTS if name not in found]
    if missing:
        raise DatasheetError(f"{WAKE_BENCH} defines no {', '.join(missing)}")
    return {name: found[name] for name in WAKE_CONSTANTS}


def wake_waves(path, figures, fall):
    """Time from pd falling and V(s) and V(out) of the wake bench's transient, held against the settling times
    that the bench printed."""
    vectors = raw_plot(path, "tran")
    try:
        time = np.real(np.asarray(vectors["time"]))
        nodes = {node: np.real(np.asarray(vectors[supply.NODES[node]])) for node in WAKE_NODES}
    except KeyError as error:
        raise DatasheetError(f"{path} lacks {error}") from None
    for node, wave in nodes.items():
        try:
            found = 1e6 * settle_time(time, wave, figures[f"active_{node}_v"], supply.BAND, fall)
        except ValueError as error:
            raise DatasheetError(f"{path}: {error}") from error
        printed = figures[f"wake_{node}_us"]
        if not abs(printed - found) <= AGREEMENT_US:
            raise DatasheetError(f"{path} gives V({node}) settled {found:.3f} us after pd falls, its bench printed "
                                 f"{printed:.3f} us, so they are not from the same run")
    return time - fall, nodes


def read_corner(spec, name, fall):
    """The trim, model and wake benches' figures at a corner, the trim bench's curves and the wake bench's
    waveforms. Every bench's log is read before any fails, so that one message names every figure that is
    missing."""
    folder = Path(spec) / "trim" / name
    log = folder / "command.log"
    model_log = Path(spec) / "model" / name / "command.log"
    wake_folder = Path(spec) / "wake" / name
    wake_log = wake_folder / "command.log"
    failures = []
    try:
        figures = read_figures(log, TRIM_FIGURES)
        for figure in ("code", "code_production"):
            code_figure(figures, figure, log)
    except DatasheetError as error:
        failures.append(str(error))
    try:
        model = read_figures(model_log, MODEL_FIGURES)
        for figure in ("code", "code_production"):
            code_figure(model, figure, model_log)
    except DatasheetError as error:
        failures.append(str(error))
    try:
        wake = read_figures(wake_log, WAKE_FIGURES)
        code_figure(wake, "code_production", wake_log)
    except DatasheetError as error:
        failures.append(str(error))
    if failures:
        raise DatasheetError("\n".join(failures))

    paths = sweep_paths(folder, "trim_sp", "sp", sweep.RF)
    frequency, s = sparameters(paths)
    agree(paths[0], "least S21", figures["s21_min_db"], float(np.min(rf.s21_db(s))))
    agree(paths[0], "greatest S11", figures["s11_max_db"], float(np.max(rf.s11_db(s))))
    paths = sweep_paths(folder, "trim_noise", "noise", sweep.NF)
    noise_frequency, figure = noise_figure(paths)
    agree(paths[0], "greatest NF", figures["nf_max_db"], float(np.max(figure)))
    pad = figures["pad_max_ff"]
    if pad != fixture.NO_PAD and not any(abs(pad - 1e15 * each) < 0.01 for each in fixture.PADS):
        raise DatasheetError(f"{log}: pad_max_ff = {pad:g} is not a pad of the list")
    wake_time, wake_nodes = wake_waves(wake_folder / WAKE_RAW, wake, fall)
    return Corner(name, figures, model, frequency, s, noise_frequency, figure, wake, wake_time, wake_nodes)


def production_rule():
    """The constants of the production trim, from the trim bench's module."""
    names = ("PROCESSES", "SLOW", "MID_CODE")
    missing = [name for name in names if not hasattr(trim, name)]
    if missing:
        raise DatasheetError(f"rioquell.trim defines no {', '.join(missing)}, which the production trim needs")
    rule = {name: getattr(trim, name) for name in names}
    for entry in rule["PROCESSES"]:
        try:
            name, gain, resistance, code = entry
        except (TypeError, ValueError):
            raise DatasheetError(f"rioquell.trim.PROCESSES holds {entry!r}, not a process, two readings and a code")
        for reading in (gain, resistance):
            if not (isinstance(reading, (int, float)) and math.isfinite(reading) and reading > 0):
                raise DatasheetError(f"rioquell.trim.PROCESSES gives {name} a reading of {reading!r}")
        if code not in trim.CODES:
            raise DatasheetError(f"rioquell.trim.PROCESSES gives {name} code {code!r}")
    if rule["SLOW"] not in [entry[0] for entry in rule["PROCESSES"]]:
        raise DatasheetError(f"rioquell.trim.SLOW names {rule['SLOW']!r}, which PROCESSES lacks")
    return rule


def worst(row, values):
    """The value with the least margin to the row's limits, the first of equal ones, or None without a limit."""
    if not values or (row.minimum is None and row.maximum is None):
        return None

    def margin(entry):
        margins = []
        if row.minimum is not None:
            margins.append(entry.value - row.minimum)
        if row.maximum is not None:
            margins.append(row.maximum - entry.value)
        return min(margins)

    return min(values, key=margin)


def number(value, decimals=None):
    text = f"{value:.4g}" if decimals is None else f"{value:.{decimals}f}"
    return text.replace("-", "−")


def quantity(value, unit, decimals=None):
    shown = UNITS.get(unit, unit)
    if shown == "°":
        return f"{number(value, decimals)}°"
    return f"{number(value, decimals)} {shown}".rstrip()


def measured(value, unit):
    """A figure as the datasheet gives it, to a fixed number of decimals for its unit."""
    return quantity(value, unit, DECIMALS.get(unit))


def limit_text(row):
    parts = []
    if row.minimum is not None:
        parts.append(f"≥ {quantity(row.minimum, row.unit)}")
    if row.maximum is not None:
        parts.append(f"≤ {quantity(row.maximum, row.unit)}")
    text = ", ".join(parts) or "none"
    return f"{text} (stretch)" if row.stretch and parts else text


def place(where):
    """A corner or sample as values.csv writes it (tt temp=85 vdd=1.08 sample 3), in words."""
    words = where.split()
    parts = [words[0]]
    index = 1
    while index < len(words):
        word = words[index]
        key, _, text = word.partition("=")
        if key in ("temp", "vdd"):
            parts.append(quantity(finite(text, f"corner '{where}'"), "°C" if key == "temp" else "V"))
        elif word == "sample" and index + 1 < len(words):
            parts.append(f"sample {words[index + 1]}")
            index += 1
        else:
            parts.append(word)
        index += 1
    return ", ".join(parts)


def escaped(text):
    return str(text).replace("|", "\\|")


def display(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def results_table(config, values, statuses, run):
    lines = ["| Row | Figure | Limit | Worst | Where | Netlist | Run | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in config.rows:
        found = values.get(row.name, [])
        if statuses[row.name] == "met" and not found:
            raise DatasheetError(f"spec row {row.name} is met in the report but has no value in values.csv")
        chosen = worst(row, found)
        if chosen is not None:
            figure, where = measured(chosen.value, chosen.unit), place(chosen.where)
        elif found:
            least, greatest = min(entry.value for entry in found), max(entry.value for entry in found)
            unit = found[0].unit
            figure = measured(least, unit) if least == greatest else \
                f"{number(least, DECIMALS.get(unit))} to {measured(greatest, unit)}"
            where = f"{len(found)} values"
        else:
            figure, where = "not measured", ""
        netlist = ", ".join(dict.fromkeys(entry.netlist for entry in found))
        lines.append(f"| `{row.name}` | {escaped(row.about)} | {limit_text(row)} | {figure} | {escaped(where)} | "
                     f"{netlist} | {run} | {statuses[row.name]} |")
    return lines


def pending_section(config, entries):
    if not entries:
        return ["Nothing stands in the sign-off's pending list."]
    return ["The items below stand in the sign-off's pending list, with the reasons that it gives.", "",
            *pending_table(config, entries)]


def pending_table(config, entries):
    prefix = f"{config.name}:spec:"
    names = {row.name for row in config.rows}
    lines = ["| Item | Reason |", "|---|---|"]
    for name, reason in entries:
        if name.startswith(prefix):
            if name[len(prefix):] not in names:
                raise DatasheetError(f"the pending list names spec row {name[len(prefix):]}, which {config.path} lacks")
            name = f"row `{name[len(prefix):]}`"
        else:
            name = f"`{name}`"
        lines.append(f"| {name} | {escaped(reason)} |")
    return lines


def limit_of(config, figure, side):
    """The binding limit of the rows that hold a figure at every corner, for a line on a plot."""
    found = [getattr(row, side) for row in config.rows
             if row.figure == figure and row.everywhere and not row.stretch and getattr(row, side) is not None]
    return found[0] if found else None


def save(figure, path):
    figure.savefig(path, dpi=PLOT_DPI, metadata={"Software": None})
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > PLOT_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, more than {PLOT_BYTES}")


def frequency_axis(axes, ticks):
    axes.set_xscale("log")
    axes.set_xticks(ticks)
    axes.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.xaxis.set_minor_locator(matplotlib.ticker.NullLocator())
    axes.grid(True, linewidth=0.3)


def limit_line(axes, config, figure, side):
    limit = limit_of(config, figure, side)
    if limit is not None:
        axes.axhline(limit, color="black", linestyle="--", linewidth=0.8)


def legend_above(figure, count):
    figure.legend(*figure.axes[0].get_legend_handles_labels(), loc="upper center", ncol=count, fontsize=8,
                  frameon=False)
    figure.tight_layout(rect=(0, 0, 1, 0.93))


def plot_sparameters(config, corners, path):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=PLOT_INCHES)
    for corner in corners:
        upper.plot(corner.frequency / 1e6, rf.s21_db(corner.s), label=corner.name)
        lower.plot(corner.frequency / 1e6, rf.s11_db(corner.s), label=corner.name)
    for axes in (upper, lower):
        frequency_axis(axes, [50, 100, 200, 500, 1000])
    limit_line(upper, config, "trim.s21_min_db", "minimum")
    limit_line(lower, config, "trim.s11_max_db", "maximum")
    upper.set_ylabel("S21 (dB)")
    lower.set_ylabel("S11 (dB)")
    lower.set_xlabel("Frequency (MHz)")
    legend_above(figure, len(corners))
    save(figure, path)


def plot_noise_figure(config, corners, path):
    figure, axes = plt.subplots(figsize=PLOT_INCHES)
    for corner in corners:
        axes.plot(corner.noise_frequency / 1e6, corner.noise_figure, label=corner.name)
    frequency_axis(axes, [100, 200, 500, 1000])
    limit_line(axes, config, "trim.nf_max_db", "maximum")
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Spot NF (dB)")
    legend_above(figure, len(corners))
    save(figure, path)


def plot_shares(corners, path):
    """One line for each corner, where corners of one process and passives share a line, since the search runs at
    one supply and temperature."""
    lines = {}
    for corner in corners:
        shares = tuple(corner.trim[f"share_code{code}_pct"] for code in trim.CODES)
        lines.setdefault(shares, []).append(corner.name)
    figure, axes = plt.subplots(figsize=PLOT_INCHES)
    for shares, names in lines.items():
        axes.plot(list(trim.CODES), shares, marker="o", markersize=3, label=", ".join(names))
    axes.set_xticks(list(trim.CODES))
    axes.grid(True, linewidth=0.3)
    axes.set_xlabel("Trim code")
    axes.set_ylabel(f"Matching pair's share at {number(PRODUCTION_FREQUENCY / 1e6)} MHz (%)")
    legend_above(figure, len(lines))
    save(figure, path)


def plot_wake(config, corners, path):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=PLOT_INCHES)
    for corner in corners:
        upper.plot(1e6 * corner.wake_time, corner.wake_nodes["s"], label=corner.name)
        lower.plot(1e6 * corner.wake_time, corner.wake_nodes["out"], label=corner.name)
    limit = limit_of(config, "wake.wake_us", "maximum")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
        if limit is not None:
            axes.axvline(limit, color="black", linestyle="--", linewidth=0.8)
    upper.set_ylabel("V(s) (V)")
    lower.set_ylabel("V(out) (V)")
    lower.set_xlabel("Time from pd falling (µs)")
    legend_above(figure, len(corners))
    save(figure, path)


def touchstone_name(corner):
    return f"rioquell_{corner.name}_code{int(corner.trim['code_production'])}"


def write_touchstone(corner, folder, run):
    network = skrf.Network(frequency=skrf.Frequency.from_f(corner.frequency, unit="hz"), s=corner.s, z0=50,
                           name=touchstone_name(corner))
    code = int(corner.trim["code_production"])
    network.comments = f"rioquell at {corner.name}, code {code}, from the trim bench of {run}"
    network.write_touchstone(filename=network.name, dir=str(folder), skrf_comment=False)
    written = Path(folder) / f"{network.name}.s2p"
    if not written.is_file():
        raise DatasheetError(f"scikit-rf wrote no {written}")


def corner_lines(config):
    lines = ["| Corner | Process | Supply | Temperature | Resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in config.corners:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {quantity(corner['vdd'], 'V')} | "
                     f"{quantity(corner['temp'], '°C')} | {passives} |")
    return lines


def process_table(rule):
    lines = ["| Process | S21 at mid-code | Input resistance at mid-code | Code |", "|---|---|---|---|"]
    for name, gain, resistance, code in rule["PROCESSES"]:
        lines.append(f"| {name} | {quantity(gain, 'dB')} | {quantity(resistance, 'Ω')} | {code} |")
    return lines


def trim_table(corners):
    lines = ["| Corner | S21 at code 4 | Input resistance at code 4 | Production code | Share | NF | Least-share code | "
             "Share, least | NF, least | Model's codes |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        figures = corner.trim
        lines.append(f"| {corner.name} | {measured(figures[f's21_code{trim.MID_CODE}_db'], 'dB')} | "
                     f"{measured(figures['rin_mid_ohm'], 'Ω')} | {int(figures['code_production'])} | "
                     f"{measured(figures['share_pct'], '%')} | {measured(figures['nf_max_db'], 'dB')} | "
                     f"{int(figures['code'])} | {measured(figures['share_least_pct'], '%')} | "
                     f"{measured(figures['nf_least_db'], 'dB')} | "
                     f"{int(corner.model['code_production'])}, {int(corner.model['code'])} |")
    return lines


def gain_table(corners):
    lines = ["| Code | " + " | ".join(corner.name for corner in corners) + " |",
             "|---|" + "---|" * len(corners)]
    for code in trim.CODES:
        lines.append(f"| {code} | " + " | ".join(measured(corner.trim[f's21_code{code}_db'], 'dB')
                                                 for corner in corners) + " |")
    return lines


def model_table(corners):
    frequency = quantity(PRODUCTION_FREQUENCY / 1e6, "MHz")
    lines = [f"| Corner | Gain at {frequency} | Gain error against the netlist | IIP3 |", "|---|---|---|---|"]
    for corner in corners:
        model = corner.model
        lines.append(f"| {corner.name} | {measured(model['gain_db'], 'dB')} | "
                     f"{measured(model['gain_error_db'], 'dB')} | {measured(model['iip3_dbm'], 'dBm')} |")
    return lines


def wake_table(corners, bench):
    reading = quantity(1e6 * (bench["WINDOW_START"] - bench["FALL"]), "µs")
    lines = ["| Corner | Code | Off current | Wake | V(s) settled | V(out) settled | "
             f"Gain error at {reading} | Kick | Release window | Servo pulse |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        wake = corner.wake
        cells = [f"{int(wake['code_production'])}", measured(wake["off_ua"], "uA"), measured(wake["wake_us"], "us"),
                 *(measured(wake[f"wake_{node}_us"], "us") for node in WAKE_NODES),
                 measured(wake["gain_error_db"], "dB"),
                 *(measured(wake[f"pulse_{pulse}_us"], "us") for pulse in WAKE_PULSES)]
        lines.append(f"| {corner.name} | " + " | ".join(cells) + " |")
    return lines


def name_list(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def off_sentence(corners):
    greatest = max(corners, key=lambda corner: corner.wake["off_ua"])
    current = measured(greatest.wake["off_ua"], "uA")
    over = [corner.name for corner in corners if corner.wake["off_ua"] > OFF_AIM_UA]
    aim = (f"The off current is aimed at {quantity(OFF_AIM_UA, 'µA')} at every corner, while the off_current row "
           "holds it at tt in the results above.")
    if not over:
        return f"{aim} Every corner meets the aim, and the off current is greatest at {greatest.name}, {current}."
    return (f"{aim} The off current exceeds the aim at {name_list(over)}, and is greatest at {greatest.name}, "
            f"{current}.")


def wake_sentence(corners):
    longest = max(corners, key=lambda corner: corner.wake["wake_us"])
    last = max(WAKE_NODES, key=lambda node: longest.wake[f"wake_{node}_us"])
    block = quantity(fixture.BLOCK * 1e9, "nF")
    wake = measured(longest.wake["wake_us"], "us")
    return (f"These wake times hold for {block} DC blocks at in and out behind 50 Ω. A larger block lengthens the "
            "wake in proportion, since the output's block settles through R_D and the load once M6 carries its "
            f"current (design notes, Power-down and wake). The longest wake is {wake} at {longest.name}, where "
            f"V({last}) settles last.")


def power_down_section(config, corners, bench, run, plot):
    edge = quantity(bench["EDGE"] * 1e9, "ns")
    level = quantity(bench["PROBE_LEVEL"], "dBm")
    probe = quantity(bench["PROBE"] / 1e6, "MHz")
    reading = quantity(1e6 * (bench["WINDOW_START"] - bench["FALL"]), "µs")
    band = quantity(supply.BAND * 1e3, "mV")
    netlist = configured_netlist(config, "wake.wake_us")
    limit = limit_of(config, "wake.wake_us", "maximum")
    caption = "Each curve is from the wake bench's transient at the corner's production code."
    if limit is not None:
        caption += f" The dashed line is the wake row's limit of {quantity(limit, 'us')}."
    return [
        "## Power-down", "",
        "With pd high the constant-gm reference is held in its zero-current state, so every mirror is off. The "
        "summing node, the follower's gate and the PMOS gate lines are held at the rails, no device is added on in, "
        "x, s or out, and the trim code stays applied. When pd falls, three timers, each a copy of the reference "
        "charging a capacitor from zero, end three pulses. The kick lets M2 recharge the source's DC block through "
        "R_F, the release window shorts the gate resistors of M2 and the array, and the servo pulse speeds the "
        "servo's slew of the follower's gate. Each pulse's width follows the reference, and no timer draws current "
        "once charged or while pd is high.", "",
        f"The wake bench of the run of {run} starts each corner from the operating point with pd high, the state "
        f"after an unlimited sleep, and drives pd low with a {edge} edge through 1 kΩ. The wake is the time from pd "
        f"falling until V(s) and V(out) stay within {band} of their levels at the active point, and the table gives "
        f"each node apart. The gain error is the difference between the gain of a {level} probe at {probe} read "
        f"{reading} after pd falls and that of the settled LNA. Each pulse is given from pd falling. The figures are "
        f"from the {netlist} netlist at the production code.", "",
        *wake_table(corners, bench), "",
        off_sentence(corners), "",
        wake_sentence(corners), "",
        f"![V(s) and V(out) after pd falls at each corner]({plot})", "",
        caption,
    ]


def pad_text(value):
    return "none" if value == fixture.NO_PAD else quantity(value, "fF")


def port_table(corners):
    lines = ["| Corner | S12, greatest | S22, greatest | S11 with the pad, greatest | Largest pad of the list | " +
             " | ".join(f"Supply to load, {quantity(frequency / 1e6, 'MHz')}"
                        for frequency in fixture.RIPPLE_FREQUENCIES) + " |",
             "|---|---|---|---|---|" + "---|" * len(fixture.RIPPLE_FREQUENCIES)]
    for corner in corners:
        figures = corner.trim
        lines.append(f"| {corner.name} | {measured(figures['s12_max_db'], 'dB')} | "
                     f"{measured(figures['s22_max_db'], 'dB')} | {measured(figures['s11_pad_max_db'], 'dB')} | "
                     f"{pad_text(figures['pad_max_ff'])} | "
                     + " | ".join(measured(figures[name], 'dB') for name in fixture.RIPPLE_FIGURES) + " |")
    return lines


def pad_sentence(corners, run):
    """The largest pad of the list that keeps S11 within its limit at every corner, the least of the corners'."""
    least = min(corner.trim["pad_max_ff"] for corner in corners)
    names = [corner.name for corner in corners if corner.trim["pad_max_ff"] == least]
    where = names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"
    pads = [number(1e15 * pad) for pad in fixture.PADS]
    listed = f"{', '.join(pads[:-1])} and {quantity(1e15 * fixture.PADS[-1], 'fF')}"
    limit = quantity(fixture.PAD_LIMIT_DB, "dB")
    if least == fixture.NO_PAD:
        found = f"No pad of {listed}, not even none, keeps S11 at or below {limit} at {where}"
    else:
        found = (f"The largest pad from in to ground of {listed} that keeps S11 at or below {limit} from 50 MHz to "
                 f"1.2 GHz at every corner is {quantity(least, 'fF')}, set by {where}")
    return (f"{found}, the least over the corners of the trim bench's pad_max_ff in the run of {run}. Each "
            "corner's figure is the largest pad of the list in the table above, found from S11 without a pad with "
            "the pad's admittance added at in, which agrees with the run with the pad at every point of the "
            f"band within {quantity(fixture.PAD_AGREEMENT_DB, 'dB')}.")


def noise_floor_dbm(corner):
    """Output noise in the noise bandwidth, from the corner's least spot NF and least S21."""
    figures = corner.trim
    return THERMAL_DBM_HZ + figures["nf_min_db"] + figures["s21_min_db"] + 10 * math.log10(NOISE_BANDWIDTH)


def peak_volts(power_dbm, resistance=50.0):
    return math.sqrt(2 * resistance * 10 ** ((power_dbm - 30) / 10))


def ripple_budget(corners):
    """For each ripple frequency, the corner that tolerates the least ripple on vdd, that ripple in volts (a spur
    at the load as large as the output noise in the noise bandwidth), and the first-order RC that brings the
    assumed source ripple down to it."""
    budget = []
    for frequency, name in zip(fixture.RIPPLE_FREQUENCIES, fixture.RIPPLE_FIGURES):
        tolerated = {corner.name: peak_volts(noise_floor_dbm(corner)) / 10 ** (corner.trim[name] / 20)
                     for corner in corners}
        worst = min(tolerated, key=tolerated.get)
        attenuation = SOURCE_RIPPLE / tolerated[worst]
        product = math.sqrt(max(attenuation**2 - 1, 0.0)) / (2 * math.pi * frequency)
        budget.append((frequency, worst, tolerated[worst], 20 * math.log10(attenuation), product))
    return budget


def ripple_table(budget):
    lines = ["| Ripple frequency | Binding corner | Ripple tolerated on vdd | Attenuation needed | RC of the filter |",
             "|---|---|---|---|---|"]
    for frequency, corner, tolerated, attenuation, product in budget:
        lines.append(f"| {quantity(frequency / 1e6, 'MHz')} | {corner} | {quantity(tolerated * 1e6, 'µV', 2)} | "
                     f"{measured(attenuation, 'dB')} | {quantity(product * 1e6, 'µs', 3)} |")
    return lines


def transient_table(record):
    corners = list(dict.fromkeys(corner for bench in integration.BENCHES for corner in record[bench]))
    columns = [("compression", "code_production", "", "Production code"),
               ("compression", "gain_db", "dB", "Gain at −40 dBm"),
               ("compression", "p1db_dbm", "dBm", "Input P1dB"),
               ("recovery", "recovery_ns", "ns", "Recovery within 0.5 dB"),
               ("recovery", "overshoot_db", "dB", "Overshoot after the burst"),
               ("twotone", "iip3_30dbm_dbm", "dBm", "IIP3, −30 dBm per tone"),
               ("twotone", "iip3_25dbm_dbm", "dBm", "IIP3, −25 dBm per tone")]
    lines = ["| Corner | " + " | ".join(title for *_, title in columns) + " |",
             "|---|" + "---|" * len(columns)]
    for corner in corners:
        cells = []
        for bench, name, unit, _ in columns:
            value = record[bench].get(corner, {}).get(name)
            if corner not in record[bench]:
                cells.append("not run")
            elif value is None:
                cells.append("failed")
            elif unit == "ns":
                cells.append(f"{value:.0f} ns")
            else:
                cells.append(measured(value, unit) if unit else f"{value:g}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def integration_section(corners, record, run):
    budget = ripple_budget(corners)
    binding = max(budget, key=lambda entry: entry[4])
    ripple = quantity(SOURCE_RIPPLE * 1e3, "mV")
    bandwidth = quantity(NOISE_BANDWIDTH / 1e6, "MHz")
    return [
        "## Integration", "",
        "The in and out pins need DC blocks off the chip, 1 nF in the benches. The trim pins t0 to t2 and pd take "
        "static CMOS levels from vss to vdd and no clock, and the complements of the bits are made inside the IP. "
        "The IP holds no logic or memory, so the chip that carries it must hold the code, for example in fuses "
        "or a register, from power-up on.", "",
        "### Ports and supply", "",
        "The trim bench of the sign-off run above gives each corner's figures at its production code and its own "
        "supply and temperature. S12 and S22 come from its S-parameter run, and S11 with the pad from a second run with "
        f"{quantity(fixture.PAD * 1e15, 'fF')} from in to ground, as a bond pad adds to the wiring. Each is the "
        "greatest from 50 MHz to 1.2 GHz. The supply figures are the gain from a small signal on vdd to the load, "
        "from an AC run with the RF source quiet and the source, DC blocks and load as above. A positive figure "
        "means that ripple on vdd reaches the load amplified.", "",
        *port_table(corners), "",
        pad_sentence(corners, run), "",
        "### Supply ripple and decoupling", "",
        "The gates of M2 and of the array's PMOS units follow in, not vdd, above their coupling corners, so ripple "
        "on vdd is not rejected there and reaches the load amplified where the supply figures are positive. A ripple is tolerated "
        f"here while its spur at the load stays below the output noise in {bandwidth}, taken from the corner's "
        "least spot NF and least S21. The table gives, at each frequency of the supply figures, the least ripple "
        f"so tolerated over the corners, the attenuation that brings {ripple} of ripple on the supply feed down "
        "to it, and the time constant of a first-order RC low-pass from the feed to vdd that gives that "
        "attenuation. The criterion is kept at 1 MHz too, although a spur there lies below the band.", "",
        *ripple_table(budget), "",
        f"The binding case is {quantity(binding[0] / 1e6, 'MHz')} at {binding[1]}, which needs an RC of "
        f"{quantity(binding[4] * 1e6, 'µs', 3)}, for example "
        f"{quantity(binding[4] / EXAMPLE_RESISTANCE * 1e6, 'µF', 2)} behind "
        f"{quantity(EXAMPLE_RESISTANCE, 'Ω')}, which is a capacitor off the chip. The IP therefore needs a "
        "supply of its own, from a regulator that rejects the chip's ripple, with decoupling from vdd to vss next "
        "to the IP, since the benches drive vdd from an ideal source.", "",
        "### Large signals", "",
        "Compression, blocker recovery and the two-tone intercept at higher levels are long transients, too "
        "long for every sign-off run. They are run once by `make integration` on the schematic at tt and "
        "ss_cold, at the production code, and are read here from the integration record that it writes "
        "(Integration record), which gives how each was run. A failed run is written as failed.", "",
        *transient_table(record),
    ]


DIAGRAM = r"""
                 R_F
        +-------/\/\/-------+
        |                   |
 in ----+----[ match ]------+ x --||-- g --[ follower M5 ]--+
        |     M1 M2             C_c    |                    |
        |                         R_G <- vg                 s --[ buffer M6, R_D ]-- out
        +----[ cancel array ]-------------------------+-----+
                  ^ t2 t1 t0                         tail M7 <- bn, and x through C_T
""".strip("\n")

PINS = [
    ("in", "input", "RF input, 50 Ω, through an off-chip DC block."),
    ("out", "output", "RF output from the buffer's drain, through an off-chip DC block."),
    ("t0", "input", "Trim bit 0, one canceling unit."),
    ("t1", "input", "Trim bit 1, two canceling units."),
    ("t2", "input", "Trim bit 2, four canceling units, the most significant bit."),
    ("pd", "input", "Power-down, high for off, a static CMOS level. The trim code stays applied while off."),
    ("vdd", "supply", "Supply of every block."),
    ("vss", "ground", "Ground of every block."),
]

BLOCKS = [
    ("match", "Complementary common-source pair M1 and M2 with the feedback resistor R_F from x to in, which sets "
              "the 50 Ω input. M2 takes its bias from the reference and the signal through a coupling capacitor."),
    ("cancel", "Second complementary common-source stage driven from in, in unit segments with source switches, "
               "into the summing node s. Three units are always on and the trim pins add 1, 2 and 4."),
    ("follower", "NMOS source follower M5, driven from x through C_c, into s, with the tail M7, which also takes "
                 "part of the canceling current from x through C_T."),
    ("buffer", "Resistively loaded common-source stage M6 with R_D, DC-coupled from s, driving out."),
    ("bias", "Constant-gm reference with start-up, the mirrors of every stage, and a servo that holds s at the "
             "gate-source voltage of a replica of M6 through R_G. It holds the LNA off while pd is high and times "
             "its wake."),
]


def render(config, corners, values, statuses, verdict, pending, run, folder, plots, files, rule, record, bench):
    supplies = [corner["vdd"] for corner in config.corners]
    temperatures = [corner["temp"] for corner in config.corners]
    middle = trim.MID_CODE
    frequency = quantity(PRODUCTION_FREQUENCY / 1e6, "MHz")
    conditions = f"{quantity(TRIM_SUPPLY, 'V')} and {quantity(TRIM_TEMP, '°C')}"

    lines = [
        "# rioquell datasheet", "",
        f"This file is generated by `{GENERATOR}` from the run of `signoff run {display(config.path)}` in "
        f"`{folder}` and must not be edited by hand.", "",
        "## Description", "",
        "rioquell is an inductorless noise-canceling wideband low-noise amplifier for IHP SG13G2, delivered as hard "
        "IP. It amplifies from 50 MHz to 1.2 GHz between 50 Ω ports without a coil.", "",
        "The matching stage sets the input resistance through R_F. The channel noise of its pair M1 and M2 appears "
        "in phase at in and at x, while the signal appears there in antiphase. The cancel array amplifies in, the "
        "follower adds x, and the two meet at the summing node s, where the matching pair's noise cancels and the "
        "signal adds. The buffer drives the output from s. Every bias current is a copy of one constant-gm "
        "reference, so the gains hold over process and temperature while the currents follow the reference.", "",
        "Cancellation needs a set ratio between the gains of the two paths, which the 3-bit code on t0 to t2 sets. "
        "The code is chosen once for each part, as the production trim below describes, and then held over supply "
        "and temperature.", "",
        "```", DIAGRAM, "```", "",
        "| Block | Function |", "|---|---|",
        *(f"| {name} | {text} |" for name, text in BLOCKS), "",
        "## Pins", "",
        "| Pin | Direction | Function |", "|---|---|---|",
        *(f"| {name} | {direction} | {text} |" for name, direction, text in PINS), "",
        "## Operating conditions", "",
        "| Condition | Value |", "|---|---|",
        f"| Supply | {number(min(supplies))} to {quantity(max(supplies), 'V')} |",
        f"| Temperature | {number(min(temperatures))} to {quantity(max(temperatures), '°C')} |",
        "| Source | 50 Ω behind an off-chip DC block |",
        "| Load | 50 Ω in parallel with 200 fF behind an off-chip DC block |",
        "| Trim code | chosen once at the supply and temperature of the production trim, then held |", "",
        "The results below are held at these corners.", "",
        *corner_lines(config), "",
        "## Results", "",
        f"Each row of the specification is taken from `{folder}/spec/values.csv` and its status from "
        f"`{folder}/report.json`, whose verdict is SIGNOFF {verdict}. The worst figure is the one nearest its limit or "
        "beyond it. Rows without a limit give their range. A stretch row gates nothing.", "",
        *results_table(config, values, statuses, run), "",
        *pending_section(config, pending), "",
        "## Curves", "",
        "Each curve is at the code chosen for the corner, from the trim bench of the run above.", "",
        f"![S21 and S11 at each corner]({plots['sparameters']})", "",
        f"![Spot NF at each corner]({plots['noise']})", "",
        f"The share of the matching pair's noise in the output noise at {frequency}, against code, comes from the "
        "trim bench's search at the trim supply and temperature on each corner's process and passives.", "",
        f"![Share against code]({plots['shares']})", "",
        f"![Layout of the LNA]({LAYOUT})", "",
        "The layout plot is made from the GDS by `make plot` (Layout, section Use).", "",
        "## Production trim", "",
        "The code is chosen on a tester from S21 and the input resistance at mid-code. The null of the matching "
        "pair's noise moves with the process through the pair's transconductance. S21 shows a slow part, since "
        "the passives hardly move it, while R_F moves the input resistance as much as the transconductance "
        "does, so a slow part with low-resistance passives reads near the typical part's resistance.", "",
        f"1. Power the part at {conditions}, the supply forced and sensed at the part, with the source and load "
        "of the operating conditions.",
        f"2. Set code {middle} and measure S11 and S21 at {frequency}, calibrated at both pins. At tt, S21 moves "
        "by about 0.07 dB for 10 mV of supply and the input resistance by about −21 Ω/V (design notes, "
        "Production trim procedure).",
        "3. Compute the gain G = 20·log10|S21| and the input resistance R = Re(50 Ω·(1 + S11)/(1 − S11)).",
        f"4. If G lies nearest the {rule['SLOW']} reading of S21 in the table below, take the {rule['SLOW']} code.",
        "5. Otherwise find the process whose input resistance in the table lies nearest R, and take its code. A "
        f"reading halfway between two takes the code nearer code {middle}.",
        "6. Hold that code on t0 to t2 for the life of the part.", "",
        *process_table(rule), "",
        "Each code is the highest, and so of least NF, that leaves a part read one code off inside the "
        "specification: one code higher keeps S11 at 1.2 GHz at its process's corners and, at tt, the supply "
        "power, and one code lower keeps S21. At ff the code also stays one step inside the range. The share of the "
        "matching pair's noise stays far inside its limit at every code and does not steer the code. The rule "
        "corrects the process, and not the mismatch of a part, which moves S21 at mid-code by under 0.3 dB and "
        "its input resistance by under 2 Ω.", "",
        "The results above are taken at the production code from the simulated S11 and S21. The table gives it with "
        "the code of least simulated share at the same supply and temperature, each with the share and the "
        "greatest spot NF at the corner's own supply and temperature, and the model's production and "
        "least-share codes.", "",
        *trim_table(corners), "",
        f"The magnitude of S21 at {frequency} by code, at the supply and temperature of step 1 on each corner's "
        "process and passives, is what the tester sees.", "",
        *gain_table(corners), "",
        "## Model", "",
        "The model of gain, noise and linearity is fitted to block simulations at each corner, at the production "
        "code that it predicts. Its gain is compared with the simulated netlist at the same frequency, and its "
        f"IIP3 is taken for two tones of {quantity(REFERENCE_DBM, 'dBm')} each, the available power of the "
        "whole-LNA two-tone transient's first level.", "",
        *model_table(corners), "",
        *power_down_section(config, corners, bench, run, plots["wake"]), "",
        *integration_section(corners, record, run), "",
        "## Files", "",
        "The IP ships with the views below. The GDS and the LEF abstract are written by `make gds`, the figures "
        "of the extracted netlist are the results above, and the S-parameters at each corner's chosen code are "
        "written as Touchstone files by scikit-rf.", "",
        "| View | File |", "|---|---|",
        f"| Layout | `{GDS}` |",
        f"| LEF abstract | `{LEF}` |",
        *(f"| S-parameters, {corner.name} | `{display(path)}` |" for corner, path in zip(corners, files)),
    ]
    return "\n".join(lines) + "\n"


def generate(config_path, build, pending_path, out, touchstone_folder, record_path=RECORD):
    config = read_config(config_path)
    folder = Path(build) / config.name
    spec = folder / "spec"
    values = read_values(spec / "values.csv", config)
    verdict, statuses = read_report(folder / "report.json", config)
    pending = read_pending(pending_path)
    corners, failures, rule = [], [], None
    try:
        rule = production_rule()
    except DatasheetError as error:
        failures.append(str(error))
    bench = wake_bench()
    for corner in config.corners:
        try:
            corners.append(read_corner(spec, corner["name"], bench["FALL"]))
        except DatasheetError as error:
            failures.append(str(error))
    try:
        record = integration.read_record(record_path)
    except integration.IntegrationError as error:
        failures.append(str(error))
    if failures:
        raise DatasheetError("\n".join(failures))
    out = Path(out)
    if not (out.parent / LAYOUT).is_file():
        raise DatasheetError(f"no {out.parent / LAYOUT}, which `make plot` writes")

    run = f"`{display(config.path)}`, `{display(folder)}`"
    plots = {"sparameters": "datasheet_sparameters.png", "noise": "datasheet_noise_figure.png",
             "shares": "datasheet_shares.png", "wake": "datasheet_wake.png"}
    files = [Path(touchstone_folder) / f"{touchstone_name(corner)}.s2p" for corner in corners]
    text = render(config, corners, values, statuses, verdict, pending, run, display(folder), plots, files, rule,
                  record, bench)

    out.parent.mkdir(parents=True, exist_ok=True)
    plot_sparameters(config, corners, out.parent / plots["sparameters"])
    plot_noise_figure(config, corners, out.parent / plots["noise"])
    plot_shares(corners, out.parent / plots["shares"])
    plot_wake(config, corners, out.parent / plots["wake"])
    Path(touchstone_folder).mkdir(parents=True, exist_ok=True)
    for corner in corners:
        write_touchstone(corner, touchstone_folder, f"signoff run {display(config.path)} in {display(folder)}")
    out.write_text(text)
    return text, files


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rioquell.datasheet")
    parser.add_argument("--build", default=BUILD, help="folder of the sign-off runs")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--touchstone", default=TOUCHSTONE)
    parser.add_argument("--record", default=RECORD, help="the integration record of the long transients")
    arguments = parser.parse_args(argv)
    try:
        _, files = generate(arguments.config, arguments.build, arguments.pending, arguments.out,
                            arguments.touchstone, arguments.record)
    except DatasheetError as error:
        sys.exit("\n".join(f"datasheet: {line}" for line in str(error).splitlines()))
    print(f"datasheet: wrote {arguments.out} and {len(files)} Touchstone files in {arguments.touchstone}")


if __name__ == "__main__":
    main()
