import argparse
import csv
import hashlib
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from rioquell.spice import TRIM_SUPPLY, TRIM_TEMP
from rioquell.trim import CODES

CODE_FIGURE = "trim.code"
# figures that are codes, printed as whole numbers
CODES_PRINTED = (CODE_FIGURE, "trim.code_production")
INNER_CODES = (CODES[1], CODES[-2])
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SCHEMATIC = "schematic"
EXTRACTED = "extracted"
# signoff writes "configured" for the netlists that the configuration gives a cell, for the LNA the extracted one
NETLIST_WORDS = {SCHEMATIC: "schematic", EXTRACTED: "configured"}
NETLIST_TITLES = {SCHEMATIC: "the schematic", EXTRACTED: "the extracted netlist"}
PASSIVES = (("res", "Resistors"), ("cap", "Capacitors"), ("hbt", "HBT"))
UNITS = {"us": "µs", "uA": "µA", "deg": "°", "ohm": "Ω"}


class CrossingsError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    about: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    everywhere: bool


@dataclass
class Config:
    path: Path
    corners: list
    rows: list
    extracted: tuple = ()

    def netlist(self, corner):
        return EXTRACTED if corner in self.extracted else SCHEMATIC


@dataclass
class Run:
    bench: str
    corner: str
    folder: Path
    view: str = SCHEMATIC
    values: dict = field(default_factory=dict)
    failure: str = ""
    netlist: str = ""


@dataclass
class Record:
    text: str
    misses: list
    failures: list
    netlists: dict
    views: dict = field(default_factory=dict)

    def mixed(self):
        """True where the runs on one netlist, the schematic or the extracted one, simulated different ones."""
        return mixed(self.netlists, self.views)


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"{path}: {error}") from error


def read_rows(path, root, seen=()):
    """Spec rows of a configuration and of every file it includes, included ones first."""
    path = Path(path)
    if path.resolve() in seen:
        raise CrossingsError(f"{path} includes itself")
    data = read_toml(path)
    included = data.get("include", [])
    rows = []
    for name in [included] if isinstance(included, str) else included:
        rows += read_rows(Path(root) / name, root, (*seen, path.resolve()))
    for entry in data.get("spec", []):
        if "name" not in entry or "figure" not in entry:
            raise CrossingsError(f"{path}: a spec row lacks its name or figure")
        rows.append(spec_row(entry))
    return rows


def spec_row(entry):
    """A Row from a [[spec]] entry; one that names samples or its own corners does not hold everywhere."""
    return Row(entry["name"], entry["figure"], entry.get("about", entry["name"]), entry.get("unit", ""),
               entry.get("min"), entry.get("max"), bool(entry.get("stretch", False)),
               "samples" not in entry and "corners" not in entry)


def read_config(path, root, extracted=()):
    """The crossings are the corners of the configuration's own file, not those of the files it includes. Those
    named in `extracted` run on the extracted netlist, the others on the schematic."""
    corners = read_toml(path).get("corner", [])
    if not corners:
        raise CrossingsError(f"{path} defines no corner of its own")
    for corner in corners:
        lacking = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if lacking:
            raise CrossingsError(f"{path}: a corner lacks {', '.join(lacking)}")
    names = [corner["name"] for corner in corners]
    if len(set(names)) != len(names):
        raise CrossingsError(f"{path} names a corner twice")
    unknown = [name for name in extracted if name not in names]
    if unknown:
        raise CrossingsError(f"{path} has no crossing {', '.join(unknown)} to run on the extracted netlist")
    return Config(Path(path), corners, read_rows(path, root), tuple(extracted))


def figures(config, bench):
    """Figures of a bench's rows that hold at every corner, in row order, each with its binding rows."""
    found = {}
    for row in config.rows:
        if row.figure.startswith(bench + ".") and row.everywhere:
            found.setdefault(row.figure, []).append(row)
    if not found:
        raise CrossingsError(f"{config.path} has no row on bench {bench}")
    return found


def read_values(path, corner, rows, view=SCHEMATIC):
    """Figures of one run's values file, by figure name, each on the netlist of `view`. Rows that share a figure
    must agree."""
    by_name = {row.name: row for row in rows}
    try:
        with open(path, newline="") as file:
            lines = list(csv.reader(file))
    except OSError as error:
        raise CrossingsError(f"no values file {path}") from error
    except csv.Error as error:
        raise CrossingsError(f"{path}: {error}") from error
    if not lines or lines[0] != VALUES_HEADER:
        raise CrossingsError(f"{path}: header is not {','.join(VALUES_HEADER)}")

    values = {}
    for line_number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise CrossingsError(f"{path} line {line_number}: {len(line)} fields, need {len(VALUES_HEADER)}")
        name, where, text, _, netlist = line
        if name not in by_name:
            raise CrossingsError(f"{path} line {line_number}: row {name} is not in the configuration")
        if where != corner:
            raise CrossingsError(f"{path} line {line_number}: value at {where}, not {corner}")
        if netlist != NETLIST_WORDS[view]:
            raise CrossingsError(f"{path} line {line_number}: value on the {netlist} netlist, not "
                                 f"{NETLIST_TITLES[view]}")
        try:
            value = float(text)
        except ValueError:
            raise CrossingsError(f"{path} line {line_number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise CrossingsError(f"{path} line {line_number}: '{text}' is not finite")
        figure = by_name[name].figure
        if figure in values and values[figure][0] != value:
            raise CrossingsError(f"{path} line {line_number}: {figure} reads both {values[figure][1]} and {text}")
        values[figure] = (value, text)
    return values


def log_reason(log):
    """First line of a run's log that says why it gave no value."""
    try:
        lines = Path(log).read_text(errors="replace").splitlines()
    except OSError:
        return f"and it left no log {log}"
    for line in lines:
        if any(word in line.lower() for word in ("not measured", "exited with", "error", "traceback")):
            return f"and {log} says: {line.strip()}"
    return f"see {log}"


def netlist_digest(folder):
    """Start of the SHA-256 over the netlists that signoff copied into a run's folder, or empty without any."""
    files = sorted(path for path in (Path(folder) / "netlists").rglob("*") if path.is_file())
    digest = hashlib.sha256()
    for path in files:
        digest.update(f"{path.relative_to(folder)}\0".encode() + path.read_bytes() + b"\0")
    return digest.hexdigest()[:12] if files else ""


def read_run(runs, bench, corner, config, wanted):
    folder = Path(runs) / bench / corner
    log = Path(runs) / bench / f"{corner}.log"
    view = config.netlist(corner)
    run = Run(bench, corner, folder, view, netlist=netlist_digest(folder))
    try:
        run.values = read_values(folder / "spec" / "values.csv", corner, config.rows, view)
    except CrossingsError as error:
        run.failure = f"{error}, {log_reason(log)}"
        return run
    missing = [figure for figure in wanted if figure not in run.values]
    if missing:
        run.failure = f"no value for {', '.join(missing)}, {log_reason(log)}"
    elif not run.netlist:
        run.failure = f"no copy of its netlist in `{folder / 'netlists'}`"
    return run


def number(value):
    return f"{value:g}".replace("-", "−")


def unit(rows):
    text = rows[0].unit
    return UNITS.get(text, text)


def quantity(text, rows):
    return f"{text} {unit(rows)}".rstrip()


def limit_text(figure, rows):
    parts = []
    for row in rows:
        if row.stretch:
            continue
        if row.minimum is not None:
            parts.append(f"≥ {number(row.minimum)}")
        if row.maximum is not None:
            parts.append(f"≤ {number(row.maximum)}")
    if figure == CODE_FIGURE:
        parts.append(f"{INNER_CODES[0]} to {INNER_CODES[1]}")
    return ", ".join(dict.fromkeys(parts)) or "none"


def judge(figure, rows, value):
    """What is wrong with a figure against its binding rows, and for the trim code against the range's ends."""
    found = []
    for row in rows:
        if row.stretch:
            continue
        if row.minimum is not None and value < row.minimum:
            found.append(f"below the limit of ≥ {quantity(number(row.minimum), rows)}")
        if row.maximum is not None and value > row.maximum:
            found.append(f"above the limit of ≤ {quantity(number(row.maximum), rows)}")
    if figure == CODE_FIGURE and not (value == int(value) and INNER_CODES[0] <= value <= INNER_CODES[1]):
        found.append(f"outside codes {INNER_CODES[0]} to {INNER_CODES[1]}")
    return list(dict.fromkeys(found))


def display(figure, text):
    if figure in CODES_PRINTED:
        return f"{float(text):g}"
    return text.replace("-", "−")


def command(config_path, bench, corner, runs):
    return (f"signoff sim {config_path} {bench} --corner {corner} -j 1 --schematic --samples 0 "
            f"--out {Path(runs) / bench / corner}")


def bench_section(config, bench, runs):
    wanted = figures(config, bench)
    results = [read_run(runs, bench, corner["name"], config, wanted) for corner in config.corners]
    names = [corner["name"] for corner in config.corners]

    lines = [f"## {bench}", "",
             "| Figure | Unit | Limit | " + " | ".join(names) + " |",
             "|---|---|---|" + "---|" * len(names)]
    misses = []
    for figure, rows in wanted.items():
        cells = []
        for run in results:
            if figure not in run.values:
                cells.append("failed")
                continue
            value, text = run.values[figure]
            found = judge(figure, rows, value)
            shown = display(figure, text)
            cells.append(f"{shown}, missed" if found else shown)
            for reason in found:
                misses.append(f"At {run.corner}, row {rows[0].name} ({rows[0].about}) reads {quantity(shown, rows)}, "
                              f"{reason}, from the run in `{run.folder}`.")
        about = rows[0].about.replace("|", "\\|")
        lines.append(f"| {about} | {unit(rows)} | {limit_text(figure, rows)} | " + " | ".join(cells) + " |")

    failures = [f"The run at {run.corner} failed with {run.failure}." for run in results if run.failure]
    netlists, views = {}, {}
    for run in results:
        if run.netlist:
            netlists.setdefault(run.netlist, []).append(f"{bench} at {run.corner}")
            views.setdefault(run.netlist, set()).add(run.view)
    lines.append("")
    lines += [f"- {miss}" for miss in misses] or ["No figure misses a limit."]
    lines.append("")
    lines += [f"- {failure}" for failure in failures] or ["Every run gave all its figures."]
    lines.append("")
    return lines, misses, failures, netlists, views


def mixed(netlists, views):
    ran = set().union(*views.values())
    return len(netlists) != len(ran) or any(len(names) != 1 for names in views.values())


def netlist_lines(netlists, views):
    if not netlists:
        return ["No run left a copy of its netlist."]
    if len(netlists) == 1:
        return [f"Every run that left a copy of its netlist simulated the same one, whose SHA-256 begins "
                f"{next(iter(netlists))}."]
    if not mixed(netlists, views):
        return [f"Every run on {NETLIST_TITLES[next(iter(views[digest]))]} that left a copy of its netlist "
                f"simulated the same one, whose SHA-256 begins {digest}." for digest in netlists]
    lines = [f"The runs simulated {len(netlists)} different netlists, so the tables mix circuits and stand for none "
             "of them.", "", "| SHA-256 begins | Netlist | Runs |", "|---|---|---|"]
    lines += [f"| {digest} | {', '.join(sorted(views[digest]))} | {', '.join(runs)} |"
              for digest, runs in netlists.items()]
    return lines


def corner_table(config):
    lines = ["| Crossing | Process | Supply | Temperature | " + " | ".join(title for _, title in PASSIVES)
             + " | Netlist |",
             "|---|---|---|---|" + "---|" * len(PASSIVES) + "---|"]
    for corner in config.corners:
        passives = [corner.get(key, "typical") for key, _ in PASSIVES]
        lines.append(f"| {corner['name']} | {corner['process']} | {number(corner['vdd'])} V | "
                     f"{number(corner['temp'])} °C | " + " | ".join(passives) + f" | {config.netlist(corner['name'])} |")
    return lines


def render(config, benches, runs, generator):
    sections, misses, failures, netlists, views = [], [], [], {}, {}
    for bench in benches:
        lines, found, failed, simulated, viewed = bench_section(config, bench, runs)
        sections += lines
        misses += found
        failures += failed
        for digest, labels in simulated.items():
            netlists.setdefault(digest, []).extend(labels)
        for digest, names in viewed.items():
            views.setdefault(digest, set()).update(names)

    count = len(benches) * len(config.corners)
    code = ""
    if CODE_FIGURE.split(".")[0] in benches:
        code = (f"The trim code is chosen at {number(TRIM_SUPPLY)} V and {number(TRIM_TEMP)} °C on the crossing's "
                f"process and passives, and must lie one step inside the ends of its range, from {INNER_CODES[0]} "
                f"to {INNER_CODES[1]}. ")
    ran = (f"Each bench ran once at each crossing on the schematic, as "
           f"`{command(config.path, 'BENCH', 'CROSSING', runs)}`")
    if config.extracted:
        ran += (", and on the netlist extracted from the layout where the table of corners says so, as the same "
                "command without `--schematic`")
    lines = [
        "# Crossings", "",
        f"This file is generated by `make crossings`, which runs `{generator}` after the runs. "
        "Change the configuration or the generator, not this file.", "",
        "The crossings are corners inside the specification's ranges of process, supply, temperature and passives "
        f"that its sign-off corners leave out. {ran}, and each column of a table is that run. "
        "A figure is set against the specification's limit where the specification holds it at every corner. "
        f"{code}A run that gave no value is written as failed.", "",
        "| Runs | Failed | Misses | Netlists |", "|---|---|---|---|",
        f"| {count} | {len(failures)} | {len(misses)} | {len(netlists)} |", "",
        *netlist_lines(netlists, views), "",
        "## Corners", "",
        *corner_table(config), "",
        *sections,
    ]
    return Record("\n".join(lines).rstrip("\n") + "\n", misses, failures, netlists, views)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rioquell.crossings")
    parser.add_argument("--config", required=True)
    parser.add_argument("--benches", required=True)
    parser.add_argument("--runs", required=True)
    parser.add_argument("--extracted", default="", help="crossings to run on the extracted netlist, comma-separated")
    actions = parser.add_subparsers(dest="action", required=True)
    actions.add_parser("runs")
    write = actions.add_parser("write")
    write.add_argument("out")
    arguments = parser.parse_args(argv)

    benches = [bench for bench in arguments.benches.split(",") if bench]
    extracted = [name for name in arguments.extracted.split(",") if name]
    try:
        config = read_config(arguments.config, Path.cwd(), extracted)
        for bench in benches:
            figures(config, bench)
    except CrossingsError as error:
        sys.exit(f"crossings: {error}")

    if arguments.action == "runs":
        for bench in benches:
            for corner in config.corners:
                print(Path(arguments.runs) / bench / f"{corner['name']}.log")
        return

    generator = " ".join(["python3 -m rioquell.crossings", *(argv if argv is not None else sys.argv[1:])])
    record = render(config, benches, arguments.runs, generator)
    Path(arguments.out).write_text(record.text)
    print(f"crossings: {len(record.failures)} failed runs, {len(record.misses)} misses and "
          f"{len(record.netlists)} netlists, see {arguments.out}")
    if record.failures or record.misses or record.mixed():
        sys.exit(1)


if __name__ == "__main__":
    main()
