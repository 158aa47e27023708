import argparse
import ast
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from rioquell.crossings import log_reason, netlist_digest

CORNERS = ("tt", "ss_cold")
BENCHES = ("compression", "recovery", "twotone")
TITLES = {"compression": "Compression at 400 MHz", "recovery": "Recovery from a blocker at 900 MHz",
          "twotone": "Two-tone intercept at 400 and 410 MHz"}
FIGURES = {
    "compression": [
        ("code_production", "production code", ""),
        ("gain_db", "gain at −40 dBm", "dB"),
        ("p1db_dbm", "input 1 dB compression point", "dBm"),
        ("out_small_v", "DC level of out at −40 dBm", "V"),
    ],
    "recovery": [
        ("code_production", "production code", ""),
        ("gain_db", "gain at 400 MHz before the burst", "dB"),
        ("gain_burst_db", "gain at 400 MHz at the end of the burst", "dB"),
        ("recovery_ns", "time from the end of the burst until the gain stays within 0.5 dB", "ns"),
        ("overshoot_db", "greatest gain above its level before the burst, after it", "dB"),
        ("undershoot_db", "greatest gain below its level before the burst, after it", "dB"),
    ],
    "twotone": [
        ("code_production", "production code", ""),
        ("tone_30dbm_mv", "output tone at −30 dBm per tone", "mV"),
        ("im3_30dbm_uv", "greater third-order product at −30 dBm per tone", "µV"),
        ("iip3_30dbm_dbm", "IIP3 at −30 dBm per tone", "dBm"),
        ("tone_25dbm_mv", "output tone at −25 dBm per tone", "mV"),
        ("im3_25dbm_uv", "greater third-order product at −25 dBm per tone", "µV"),
        ("iip3_25dbm_dbm", "IIP3 at −25 dBm per tone", "dBm"),
    ],
}
LEVEL_FIGURE = re.compile(r"^(gain|out)_m(\d+)p(\d)_(db|v)$")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
FAILED = "failed"
ROW = re.compile(r"^\| `(\w+)` \|(.*)\|$")


class IntegrationError(ValueError):
    pass


@dataclass
class Run:
    bench: str
    corner: str
    folder: Path
    figures: dict = field(default_factory=dict)
    failure: str = ""
    netlist: str = ""


def read_figures(path):
    """The `name = value` lines that a bench printed, every one a finite number."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise IntegrationError(f"no figures in {path}") from error
    figures = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise IntegrationError(f"{path} line {number}: '{line}' is not 'name = value'")
        try:
            value = float(match[2])
        except ValueError:
            raise IntegrationError(f"{path} line {number}: '{match[2]}' is not a number") from None
        if not math.isfinite(value) or match[1] in figures:
            raise IntegrationError(f"{path} line {number}: {match[1]} is not finite or printed twice")
        figures[match[1]] = value
    return figures


def read_run(runs, bench, corner):
    folder = Path(runs) / bench / corner
    log = Path(runs) / bench / f"{corner}.log"
    run = Run(bench, corner, folder, netlist=netlist_digest(folder))
    try:
        run.figures = read_figures(folder / "spec" / bench / corner / "command.log")
    except IntegrationError as error:
        run.failure = f"{error}, {log_reason(log)}"
        return run
    missing = [name for name, _, _ in FIGURES[bench] if name not in run.figures]
    if not run.figures:
        run.failure = f"no figures, {log_reason(log)}"
    elif missing:
        run.failure = f"no value for {', '.join(missing)}, {log_reason(log)}"
        run.figures = {}
    elif not run.netlist:
        run.failure = f"no copy of its netlist in `{folder / 'netlists'}`"
        run.figures = {}
    return run


def number(value, unit):
    decimals = {"dB": 2, "dBm": 2, "V": 3, "ns": 0, "mV": 3, "µV": 2}.get(unit)
    text = f"{value:g}" if decimals is None else f"{value:.{decimals}f}"
    return text.replace("-", "−")


def levels(runs):
    """Input levels of the compression runs, from their per-level figures."""
    found = set()
    for run in runs:
        for name in run.figures:
            match = LEVEL_FIGURE.match(name)
            if match:
                found.add(-float(f"{match[2]}.{match[3]}"))
    return sorted(found)


def level_tag(level):
    return f"m{-level:.1f}".replace(".", "p")


def level_table(runs):
    lines = ["| Input level | " + " | ".join(f"Gain, {run.corner} | V(out), {run.corner}" for run in runs) + " |",
             "|---|" + "---|---|" * len(runs)]
    for level in levels(runs):
        cells = []
        for run in runs:
            gain = run.figures.get(f"gain_{level_tag(level)}_db")
            out = run.figures.get(f"out_{level_tag(level)}_v")
            cells += [number(gain, "dB") + " dB" if gain is not None else "not run",
                      number(out, "V") + " V" if out is not None else "not run"]
        lines.append(f"| {number(level, '')} dBm | " + " | ".join(cells) + " |")
    return lines


def bench_section(bench, runs, conditions):
    lines = [f"## {TITLES[bench]}", "", conditions[bench], "",
             "| Figure | About | Unit | " + " | ".join(run.corner for run in runs) + " |",
             "|---|---|---|" + "---|" * len(runs)]
    for name, about, unit in FIGURES[bench]:
        cells = [FAILED if run.failure else number(run.figures[name], unit) for run in runs]
        lines.append(f"| `{name}` | {about} | {unit} | " + " | ".join(cells) + " |")
    lines.append("")
    if bench == "compression" and any(not run.failure for run in runs):
        lines += ["The gain and the DC level of out at each input level that the search ran follow.", "",
                  *level_table([run for run in runs if not run.failure]), ""]
    failures = [f"- The run at {run.corner} failed with {run.failure}." for run in runs if run.failure]
    lines += failures or ["Every run gave all its figures."]
    lines.append("")
    return lines


def command(config, bench, corner, runs):
    return (f"signoff sim {config} {bench} --corner {corner} -j 1 --schematic --samples 0 "
            f"--out {Path(runs) / bench / corner}")


def render(config, runs_folder, conditions, generator, benches=BENCHES, corners=CORNERS):
    sections, failures, netlists = [], [], {}
    for bench in benches:
        runs = [read_run(runs_folder, bench, corner) for corner in corners]
        sections += bench_section(bench, runs, conditions)
        failures += [run for run in runs if run.failure]
        for run in runs:
            if run.netlist:
                netlists.setdefault(run.netlist, []).append(f"{bench} at {run.corner}")
    count = len(benches) * len(corners)
    if len(netlists) == 1:
        netlist = (f"Every run that left a copy of its netlist simulated the same one, whose SHA-256 begins "
                   f"{next(iter(netlists))}.")
    elif not netlists:
        netlist = "No run left a copy of its netlist."
    else:
        netlist = (f"The runs simulated {len(netlists)} different netlists, so the tables mix circuits: "
                   + "; ".join(f"{digest} in {', '.join(labels)}" for digest, labels in netlists.items()) + ".")
    lines = [
        "# Integration record", "",
        f"This file is generated by `make integration`, which runs `{generator}` after the runs. Change the "
        "benches or the generator, not this file.", "",
        "The long transients that an integrator asks for are run once outside CI, on the schematic at the "
        "production code that the trim procedure gives each corner's process. Each bench ran once at each corner "
        f"as `{command(config, 'BENCH', 'CORNER', runs_folder)}`, and each column of a table is that run. "
        "A run that gave no figure, or whose waveform had not settled, is written as failed.", "",
        "| Runs | Failed | Netlists |", "|---|---|---|",
        f"| {count} | {len(failures)} | {len(netlists)} |", "",
        netlist, "",
        *sections,
    ]
    return "\n".join(lines).rstrip("\n") + "\n", failures, netlists


def read_record(path):
    """Figures of a written record by bench, corner and name, None where the run failed."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise IntegrationError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != "# Integration record":
        raise IntegrationError(f"{path} is not an integration record")
    titles = {title: bench for bench, title in TITLES.items()}
    record, bench, corners = {}, None, None
    for number, line in enumerate(lines, start=1):
        if line.startswith("## "):
            bench = titles.get(line[3:])
            if bench is None:
                raise IntegrationError(f"{path} line {number}: unknown section '{line[3:]}'")
            record[bench], corners = {}, None
        elif bench and line.startswith("| Figure | About | Unit | "):
            corners = [cell.strip() for cell in line.strip("|").split("|")[3:]]
            record[bench] = {corner: {} for corner in corners}
        elif bench and corners and ROW.match(line):
            name = ROW.match(line)[1]
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            if len(cells) != 3 + len(corners):
                raise IntegrationError(f"{path} line {number}: {len(cells)} cells, need {3 + len(corners)}")
            for corner, cell in zip(corners, cells[3:]):
                if cell == FAILED:
                    record[bench][corner][name] = None
                    continue
                try:
                    value = float(cell.replace("−", "-"))
                except ValueError:
                    raise IntegrationError(f"{path} line {number}: '{cell}' is not a number") from None
                if not math.isfinite(value):
                    raise IntegrationError(f"{path} line {number}: '{cell}' is not finite")
                record[bench][corner][name] = value
    for bench in BENCHES:
        if bench not in record or not record[bench]:
            raise IntegrationError(f"{path} has no table for {bench}")
        for corner, figures in record[bench].items():
            missing = [name for name, _, _ in FIGURES[bench] if name not in figures]
            if missing:
                raise IntegrationError(f"{path} gives no {', '.join(missing)} for {bench} at {corner}")
    return record


def conditions(config):
    """A sentence for each bench on how it was run, from the bench's own constants."""
    data = tomllib.loads(Path(config).read_text())
    commands = {entry["name"]: entry.get("command", "") for entry in data.get("bench", [])}
    missing = [bench for bench in BENCHES if bench not in commands]
    if missing:
        raise IntegrationError(f"{config} has no bench {', '.join(missing)}")
    constants = {bench: bench_constants(commands[bench]) for bench in BENCHES}
    compression, recovery, twotone = (constants[bench] for bench in BENCHES)
    return {
        "compression": (
            f"A tone at {compression['FREQUENCY'] / 1e6:g} MHz runs for {compression['SETTLE'] * 1e6:g} µs at each "
            f"level, and its gain is read over the last {compression['WINDOW'] * 1e9:g} ns, in steps of at most "
            f"{compression['STEP'] * 1e12:g} ps. The small-signal gain is read at {number(compression['SMALL_LEVEL'], '')} "
            f"dBm after {compression['SMALL_SETTLE'] * 1e6:g} µs. The levels "
            + ", ".join(number(level, "") for level in compression["COARSE_LEVELS"])
            + f" dBm are run in turn until the gain is 1 dB down, and the bracket is then halved "
              f"{compression['REFINEMENTS']} times. The compression point is interpolated linearly in dB between "
              f"the two levels around it. A run whose gain moves by more than {compression['SETTLED_DB']:g} dB "
              f"between its last window and one {compression['CHECK'] * 1e9:g} ns earlier has not settled."),
        "recovery": (
            f"A probe tone of {number(recovery['PROBE_LEVEL'], '')} dBm at {recovery['PROBE'] / 1e6:g} MHz runs "
            f"throughout, and a burst of {number(recovery['BLOCKER_LEVEL'], '')} dBm at "
            f"{recovery['BLOCKER'] / 1e6:g} MHz from {recovery['BURST_START'] * 1e9:g} to "
            f"{recovery['BURST_STOP'] * 1e9:g} ns. The probe's gain is read in windows of "
            f"{recovery['WINDOW'] * 1e9:g} ns up to {recovery['STOP'] * 1e6:g} µs, in steps of at most "
            f"{recovery['STEP'] * 1e12:g} ps, and its level before the burst, from "
            f"{recovery['REFERENCE_START'] * 1e9:g} ns on, is the reference. Recovery is stamped at the end of "
            "the window that reads it."),
        "twotone": (
            f"Two tones at {twotone['TONES'][0] / 1e6:g} and {twotone['TONES'][1] / 1e6:g} MHz, of equal "
            f"available power, run for {twotone['SETTLE'] * 1e6:g} µs, and the tones and third-order products are "
            f"read over the last {twotone['WINDOW'] * 1e9:g} ns, in steps of at most {twotone['STEP'] * 1e12:g} "
            "ps. The IIP3 is the lower of the two that the products give. A run whose IIP3 moves by more than "
            f"{twotone['SETTLED_DB']:g} dB from the window one beat earlier has not settled."),
    }


def bench_constants(command_text):
    """The upper-case constants of a bench script named in a configuration's command."""
    match = re.search(r"python3 (\S+\.py)", command_text)
    if not match:
        raise IntegrationError(f"bench command '{command_text}' names no Python script")
    path = Path(match[1])
    try:
        source = path.read_text()
    except OSError as error:
        raise IntegrationError(f"cannot read {path}: {error}") from error
    constants = {}
    for line in source.splitlines():
        constant = re.match(r"^([A-Z][A-Z_0-9]*) = (.+)$", line)
        if constant:
            try:
                constants[constant[1]] = ast.literal_eval(constant[2])
            except (ValueError, SyntaxError):
                raise IntegrationError(f"{path}: constant {constant[1]} is not a literal") from None
    return constants


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rioquell.integration")
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True)
    actions = parser.add_subparsers(dest="action", required=True)
    actions.add_parser("runs")
    write = actions.add_parser("write")
    write.add_argument("out")
    arguments = parser.parse_args(argv)

    if arguments.action == "runs":
        for bench in BENCHES:
            for corner in CORNERS:
                print(Path(arguments.runs) / bench / f"{corner}.log")
        return

    generator = " ".join(["python3 -m rioquell.integration", *(argv if argv is not None else sys.argv[1:])])
    try:
        text, failures, netlists = render(arguments.config, arguments.runs, conditions(arguments.config), generator)
    except IntegrationError as error:
        sys.exit(f"integration: {error}")
    Path(arguments.out).write_text(text)
    print(f"integration: {len(failures)} failed runs and {len(netlists)} netlists, see {arguments.out}")
    if failures or len(netlists) != 1:
        sys.exit(1)


if __name__ == "__main__":
    main()
