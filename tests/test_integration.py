import shutil
from pathlib import Path

import pytest

from rioquell import integration

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).resolve().parent / "cases" / "integration"
ARGUMENTS = ["--config", "config.toml", "--runs", "runs"]
GENERATOR = "python3 -m rioquell.integration " + " ".join(ARGUMENTS) + " write expected.md"
CONDITIONS = {bench: f"How {bench} was run." for bench in integration.BENCHES}


@pytest.fixture
def case(tmp_path, monkeypatch):
    """A copy of the known case, worked on from its own folder as from the project's root."""
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    monkeypatch.chdir(folder)
    return folder


def record():
    return integration.render("config.toml", "runs", CONDITIONS, GENERATOR)


def command_log(bench, corner):
    return Path("runs") / bench / corner / "spec" / bench / corner / "command.log"


def test_known_runs_give_the_expected_record(case):
    text, failures, netlists = record()
    assert text == (CASE / "expected.md").read_text()
    assert [(run.bench, run.corner) for run in failures] == [("twotone", "ss_cold")]
    assert "so the run has not settled" in failures[0].failure
    assert len(netlists) == 1


def test_record_reads_back(case):
    Path("record.md").write_text(record()[0])
    found = integration.read_record("record.md")
    assert found["compression"]["tt"]["p1db_dbm"] == -20.5
    assert found["compression"]["ss_cold"]["p1db_dbm"] == -18.5
    assert found["recovery"]["ss_cold"]["recovery_ns"] == 838.0
    assert found["recovery"]["tt"]["overshoot_db"] == 3.31
    assert found["twotone"]["tt"]["iip3_25dbm_dbm"] == -12.1
    assert found["twotone"]["ss_cold"]["iip3_25dbm_dbm"] is None


@pytest.mark.parametrize("text, reason", [
    ("gain_db = 16.6.2\n", "is not a number"),
    ("gain_db: 16.62\n", "is not 'name = value'"),
    ("gain_db = nan\n", "is not finite"),
    ("gain_db = 16.62\ngain_db = 16.62\n", "printed twice"),
])
def test_garbled_figures_fail_the_run(case, text, reason):
    command_log("recovery", "tt").write_text(text)
    text, failures, _ = record()
    assert [(run.bench, run.corner) for run in failures][0] == ("recovery", "tt")
    assert reason in failures[0].failure
    assert "| `recovery_ns` | time from the end of the burst until the gain stays within 0.5 dB | ns | failed | 838 |" \
        in text


def test_a_missing_figure_fails_the_run(case):
    path = command_log("compression", "ss_cold")
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("p1db")))
    failures = record()[1]
    assert failures[0].corner == "ss_cold" and failures[0].failure.startswith("no value for p1db_dbm")


def test_a_run_without_its_log_or_netlist_fails(case):
    shutil.rmtree(Path("runs") / "recovery" / "tt" / "netlists")
    command_log("compression", "tt").unlink()
    (Path("runs") / "compression" / "tt.log").unlink()
    failures = {(run.bench, run.corner): run.failure for run in record()[1]}
    assert failures[("recovery", "tt")].startswith("no copy of its netlist")
    assert "no figures in runs/compression/tt" in failures[("compression", "tt")]
    assert "left no log" in failures[("compression", "tt")]


def test_two_netlists_are_named(case):
    (Path("runs") / "recovery" / "tt" / "netlists" / "lna.schematic.spice").write_text("* another\n")
    text, _, netlists = record()
    assert len(netlists) == 2 and "2 different netlists" in text


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("# Integration record", "# Record"), "not an integration record"),
    (lambda text: text.replace("This file is generated", "This file was written"), "not an integration record"),
    (lambda text: text.replace("| −20.50 |", "| −20.5x |"), "is not a number"),
    (lambda text: text.replace("| `p1db_dbm` |", "| `p1db` |"), "no p1db_dbm for compression"),
    (lambda text: text.replace("## Two-tone intercept at 400 and 410 MHz", "## Two tones"), "unknown section"),
    (lambda text: text.replace("| 838 |", "| 838 | 1 |"), "cells"),
])
def test_garbled_record_fails(case, change, message):
    Path("record.md").write_text(change(record()[0]))
    with pytest.raises(integration.IntegrationError, match=message):
        integration.read_record("record.md")


def test_missing_record_fails(case):
    with pytest.raises(integration.IntegrationError, match="cannot read"):
        integration.read_record("none.md")


def test_write_exits_on_a_failed_run(case, monkeypatch):
    monkeypatch.setattr(integration, "conditions", lambda config: CONDITIONS)
    with pytest.raises(SystemExit) as stopped:
        integration.main([*ARGUMENTS, "write", "expected.md"])
    assert stopped.value.code == 1
    assert Path("expected.md").read_text() == (CASE / "expected.md").read_text()


def test_runs_lists_a_log_for_each_bench_and_corner(case, capsys):
    integration.main([*ARGUMENTS, "runs"])
    assert capsys.readouterr().out.split() == [f"runs/{bench}/{corner}.log" for bench in integration.BENCHES
                                               for corner in integration.CORNERS]


def test_conditions_come_from_the_benches(monkeypatch):
    monkeypatch.chdir(ROOT)
    found = integration.conditions("bench/integration.toml")
    assert "run in turn until the gain is 1 dB down" in found["compression"]
    assert "900 MHz" in found["recovery"] and "410 MHz" in found["twotone"]


def test_a_bench_constant_that_is_not_a_literal_fails(tmp_path):
    (tmp_path / "bench.py").write_text("STOP = 2 * WINDOW\n")
    with pytest.raises(integration.IntegrationError, match="not a literal"):
        integration.bench_constants(f"python3 {tmp_path / 'bench.py'}")
