import shutil
from pathlib import Path

import pytest

from rioquell import crossings

CASE = Path(__file__).resolve().parent / "cases" / "crossings"
BENCHES = ["trim", "op"]
ARGUMENTS = ["--config", "config.toml", "--benches", "trim,op", "--runs", "runs"]
GENERATOR = "python3 -m rioquell.crossings " + " ".join(ARGUMENTS) + " write expected.md"


@pytest.fixture
def case(tmp_path, monkeypatch):
    """A copy of the known case, worked on from its own folder as from the project's root."""
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    monkeypatch.chdir(folder)
    return folder


def record():
    return crossings.render(crossings.read_config("config.toml", "."), BENCHES, "runs", GENERATOR)


def replace_value(folder, bench, corner, figure, text):
    """Sets a figure in a run's values file, on every row that carries it."""
    rows = {row.name for row in crossings.read_config("config.toml", ".").rows if row.figure == figure}
    path = folder / "runs" / bench / corner / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    found = 0
    for index, line in enumerate(lines):
        fields = line.split(",")
        if fields[0] in rows:
            fields[2] = text
            lines[index] = ",".join(fields)
            found += 1
    assert found
    path.write_text("\n".join(lines) + "\n")


def table_line(text, about):
    found = [line for line in text.splitlines() if line.startswith(f"| {about} |")]
    assert len(found) == 1
    return found[0]


def test_known_values_give_the_expected_record(case):
    result = record()
    assert result.text == (CASE / "expected.md").read_text()
    assert result.misses == [] and result.failures == []


def test_rows_bound_to_a_corner_or_to_samples_set_no_limit(case):
    line = table_line(record().text, "spot NF over the band")
    assert "2.8" not in line and "4.5" not in line


@pytest.mark.parametrize(
    "bench, figure, text, about, reason",
    [
        ("trim", "trim.s21_min_db", "11.94", "S21 over the band", "below the limit of ≥ 12 dB"),
        ("trim", "trim.nf_max_db", "4.013", "spot NF over the band", "above the limit of ≤ 4 dB"),
        ("op", "op.v_s_code4", "0.2999", "V(s), code 4", "below the limit of ≥ 0.3 V"),
        ("op", "op.v_s_code4", "0.6001", "V(s), code 4", "above the limit of ≤ 0.6 V"),
    ],
)
def test_figure_outside_its_limit_is_a_miss(case, bench, figure, text, about, reason):
    replace_value(case, bench, "fast_hot", figure, text)
    result = record()
    assert table_line(result.text, about).endswith(f"| {text}, missed |")
    assert len(result.misses) == 1
    assert "fast_hot" in result.misses[0] and reason in result.misses[0]
    assert f"- {result.misses[0]}" in result.text
    assert "| 4 | 0 | 1 | 1 |" in result.text
    assert result.failures == []


@pytest.mark.parametrize("bench, figure, text", [("trim", "trim.s21_min_db", "12"), ("trim", "trim.nf_max_db", "4.0"),
                                                 ("op", "op.v_s_code4", "0.3"), ("op", "op.v_s_code4", "0.6")])
def test_figure_at_its_limit_meets_it(case, bench, figure, text):
    replace_value(case, bench, "slow_cold", figure, text)
    assert record().misses == []


@pytest.mark.parametrize("code, missed", [("0.0", True), ("7.0", True), ("1.0", False), ("6.0", False),
                                          ("3.5", True)])
def test_trim_code_must_lie_one_step_inside_the_range(case, code, missed):
    replace_value(case, "trim", "slow_cold", "trim.code", code)
    result = record()
    assert len(result.misses) == missed
    cell = table_line(result.text, "trim code").split(" | ")[3]
    assert cell == (f"{float(code):g}, missed" if missed else f"{float(code):g}")


def test_missing_values_file_is_a_failed_run(case):
    (case / "runs" / "trim" / "fast_hot" / "spec" / "values.csv").unlink()
    result = record()
    assert len(result.failures) == 1
    assert "fast_hot" in result.failures[0] and "no values file" in result.failures[0]
    assert table_line(result.text, "S21 over the band").endswith("| 12.062 | failed |")
    assert "| 4 | 1 | 0 | 1 |" in result.text


def test_failed_run_quotes_its_log(case):
    shutil.rmtree(case / "runs" / "op" / "slow_cold")
    (case / "runs" / "op" / "slow_cold.log").write_text(
        "op slow_cold: the command of bench op exited with 1: transient lacks v(out)\n")
    result = record()
    assert len(result.failures) == 1
    assert "exited with 1: transient lacks v(out)" in result.failures[0]


@pytest.mark.parametrize(
    "garble, reason",
    [
        (lambda text: text.replace("row,where", "name,where"), "header"),
        (lambda text: text.replace("12.062", "twelve"), "not a number"),
        (lambda text: text.replace("12.062", "nan"), "not finite"),
        (lambda text: text.replace(",dB,schematic\nnoise,", ",dB\nnoise,", 1), "fields"),
        (lambda text: text.replace("gain,slow_cold", "gain,fast_hot"), "not slow_cold"),
        (lambda text: text.replace("gain,slow_cold,12.062,dB,schematic", "gain,slow_cold,12.062,dB,layout"),
         "not the schematic"),
        (lambda text: text.replace("noise_typical,slow_cold,3.168", "noise_typical,slow_cold,3.169"),
         "reads both"),
        (lambda text: text.replace("gain,", "gains,"), "not in the configuration"),
        (lambda text: text.replace("gain,slow_cold,12.062,dB,schematic\n", ""), "no value for trim.s21_min_db"),
        (lambda text: "", "header"),
    ],
)
def test_garbled_values_file_is_a_failed_run(case, garble, reason):
    path = case / "runs" / "trim" / "slow_cold" / "spec" / "values.csv"
    path.write_text(garble(path.read_text()))
    result = record()
    assert len(result.failures) == 1
    assert "slow_cold" in result.failures[0] and reason in result.failures[0]
    assert table_line(result.text, "S21 over the band").split(" | ")[3] == "failed"


def test_run_without_its_netlist_is_a_failed_run(case):
    shutil.rmtree(case / "runs" / "op" / "fast_hot" / "netlists")
    result = record()
    assert len(result.failures) == 1
    assert "fast_hot" in result.failures[0] and "no copy of its netlist" in result.failures[0]


def test_runs_on_different_netlists_are_written_as_a_mix(case):
    path = case / "runs" / "trim" / "fast_hot" / "netlists" / "lna.schematic.spice"
    path.write_text(path.read_text().replace(".ends lna", "XR1 in out 50\n.ends lna"))
    result = record()
    assert len(result.netlists) == 2
    assert ["trim at fast_hot"] in result.netlists.values()
    assert "simulated 2 different netlists" in result.text and "| 4 | 0 | 0 | 2 |" in result.text
    with pytest.raises(SystemExit) as stop:
        crossings.main([*ARGUMENTS, "write", "record.md"])
    assert stop.value.code == 1


def test_write_exits_non_zero_on_a_failed_run(case):
    (case / "runs" / "op" / "fast_hot" / "spec" / "values.csv").unlink()
    with pytest.raises(SystemExit) as stop:
        crossings.main([*ARGUMENTS, "write", "record.md"])
    assert stop.value.code == 1
    assert "The run at fast_hot failed" in (case / "record.md").read_text()


def test_write_exits_non_zero_on_a_miss(case):
    replace_value(case, "trim", "slow_cold", "trim.code", "7.0")
    with pytest.raises(SystemExit) as stop:
        crossings.main([*ARGUMENTS, "write", "record.md"])
    assert stop.value.code == 1


def test_write_gives_the_expected_record(case):
    crossings.main([*ARGUMENTS, "write", "expected.md"])
    assert (case / "expected.md").read_text() == (CASE / "expected.md").read_text()


def test_runs_lists_one_log_per_bench_and_crossing(case, capsys):
    crossings.main([*ARGUMENTS, "runs"])
    assert capsys.readouterr().out.split() == ["runs/trim/slow_cold.log", "runs/trim/fast_hot.log",
                                              "runs/op/slow_cold.log", "runs/op/fast_hot.log"]


@pytest.mark.parametrize(
    "change, reason",
    [
        (lambda text: text.split("[[corner]]")[0], "no corner"),
        (lambda text: text.replace('include = "limits.toml"', 'include = "nokit.limits.toml"'), "nokit.limits.toml"),
        (lambda text: text + "[[corner\n", "config.toml"),
    ],
)
def test_unusable_configuration_stops_the_generator(case, capsys, change, reason):
    path = case / "config.toml"
    path.write_text(change(path.read_text()))
    with pytest.raises(SystemExit) as stop:
        crossings.main([*ARGUMENTS, "runs"])
    assert reason in str(stop.value.code)


def test_bench_without_rows_stops_the_generator(case):
    with pytest.raises(SystemExit) as stop:
        crossings.main(["--config", "config.toml", "--benches", "trim,sp", "--runs", "runs", "runs"])
    assert "bench sp" in str(stop.value.code)


def run_on_extracted(folder, corner):
    """Makes a crossing's runs look as signoff leaves them on the extracted netlist: values marked as on the
    configured netlist, and a netlist copy that differs from the schematic's."""
    for bench in BENCHES:
        path = folder / "runs" / bench / corner / "spec" / "values.csv"
        path.write_text(path.read_text().replace(",schematic\n", ",configured\n"))
        path = folder / "runs" / bench / corner / "netlists" / "lna.schematic.spice"
        path.write_text("* lna, extracted\n" + path.read_text())


def test_crossing_on_the_extracted_netlist_reads_its_own_netlist(case):
    run_on_extracted(case, "fast_hot")
    result = crossings.render(crossings.read_config("config.toml", ".", ["fast_hot"]), BENCHES, "runs", GENERATOR)
    assert not result.failures and not result.misses and not result.mixed()
    assert "| fast_hot | ff | 1.32 V | 85 °C | wcs | wcs | wcs | extracted |" in result.text
    assert "as the same command without `--schematic`" in result.text


def test_crossing_on_the_extracted_netlist_refuses_schematic_values(case):
    result = crossings.render(crossings.read_config("config.toml", ".", ["fast_hot"]), BENCHES, "runs", GENERATOR)
    assert len(result.failures) == 2
    assert all("fast_hot" in failure and "not the extracted netlist" in failure for failure in result.failures)


def test_schematic_crossing_refuses_extracted_values(case):
    run_on_extracted(case, "fast_hot")
    result = record()
    assert len(result.failures) == 2
    assert all("not the schematic" in failure for failure in result.failures)


def test_one_netlist_for_each_view_is_no_mix(case):
    run_on_extracted(case, "fast_hot")
    result = crossings.render(crossings.read_config("config.toml", ".", ["fast_hot"]), BENCHES, "runs", GENERATOR)
    assert len(result.netlists) == 2 and not result.mixed()
    assert "Every run on the schematic that left a copy" in result.text
    assert "Every run on the extracted netlist that left a copy" in result.text


def test_extracted_netlists_that_differ_are_a_mix(case):
    run_on_extracted(case, "fast_hot")
    path = case / "runs" / "trim" / "fast_hot" / "netlists" / "lna.schematic.spice"
    path.write_text(path.read_text().replace(".ends lna", "XR1 in out 50\n.ends lna"))
    with pytest.raises(SystemExit) as stop:
        crossings.main([*ARGUMENTS, "--extracted", "fast_hot", "write", "record.md"])
    assert stop.value.code == 1
    assert "simulated 3 different netlists" in (case / "record.md").read_text()


def test_unknown_extracted_crossing_stops_the_generator(case):
    with pytest.raises(SystemExit) as stop:
        crossings.main([*ARGUMENTS, "--extracted", "nowhere", "runs"])
    assert "no crossing nowhere" in str(stop.value.code)


@pytest.mark.parametrize("figure", ["trim.code", "trim.code_production"])
def test_codes_print_as_whole_numbers(figure):
    assert crossings.display(figure, "5.0") == "5"
