import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402


@pytest.fixture
def config():
    return datasheet.load_config("config.toml", CASES)


@pytest.fixture
def values():
    return datasheet.read_values(CASES / "values.csv")


def of(values, row):
    return [value for value in values if value.row == row]


def test_summary_over_seeds_and_temperatures(config, values):
    summary = datasheet.summarize(config, config.row("threshold"), of(values, "threshold"))
    assert (summary.least, summary.greatest) == (1.530, 1.552)
    # typ is the median of the two seeds at tt, 27 C, not of every value
    assert summary.typical == pytest.approx(1.544)
    assert summary.worst.where == "tt temp=-40 sample 2"
    assert (summary.count, summary.expected, summary.missed) == (4, 4, 0)
    assert datasheet.judgement(config.row("threshold"), summary) == "met"


def test_summary_over_corners(config, values):
    current = datasheet.summarize(config, config.row("current"), of(values, "current"))
    assert (current.least, current.typical, current.greatest) == (2.0, 2.5, 3.5)
    assert current.worst.corner == "ff_hot"

    hysteresis = datasheet.summarize(config, config.row("hysteresis"), of(values, "hysteresis"))
    assert hysteresis.worst.value == 18.0 and hysteresis.missed == 1
    assert datasheet.judgement(config.row("hysteresis"), hysteresis) == "missed at 1 of 3"


def test_row_without_values_is_not_judged(config, values):
    assert datasheet.summarize(config, config.row("startup"), of(values, "startup")) is None
    assert datasheet.judgement(config.row("startup"), None) is None


def test_partial_record_says_so(config, values):
    summary = datasheet.summarize(config, config.row("current"), of(values, "current")[:1])
    assert datasheet.judgement(config.row("current"), summary) == "met, only 1 of 3 points run"


@pytest.mark.parametrize("limits, low, high, worst", [
    ({"max": 8.0}, 2.0, 3.5, 3.5),
    ({"min": 0.0}, 0.2, 0.9, 0.2),
    ({"min": 20.0, "max": 50.0}, 24.0, 47.0, 47.0),
    ({"min": 20.0, "max": 50.0}, 18.0, 52.5, 52.5),
])
def test_worst_in_both_orders(config, values, limits, low, high, worst):
    row = datasheet.Row("case", "bench.figure", "config.toml", **limits)
    first, second = (datasheet.Value("case", where, number, "", "schematic", where, ())
                     for where, number in (("tt", low), ("ff_hot", high)))
    assert datasheet.worst_of(row, [first, second]).value == worst
    assert datasheet.worst_of(row, [second, first]).value == worst


def test_unparsable_line_fails():
    with pytest.raises(datasheet.RecordError, match=r"garbled.csv:3: 'eighteen'"):
        datasheet.read_values(CASES / "garbled.csv")


@pytest.mark.parametrize("line", [
    "hysteresis,tt,41.0,mV",
    "hysteresis,tt,nan,mV,schematic",
    "hysteresis,tt temp 27,41.0,mV,schematic",
    "hysteresis,tt,41.0,mV,guessed",
    "",
])
def test_garbled_lines_fail(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text((CASES / "values.csv").read_text() + line + "\nhysteresis,tt,41.0,mV,schematic\n")
    with pytest.raises(datasheet.RecordError, match="values.csv:12"):
        datasheet.read_values(path)


def test_missing_records_fail(tmp_path):
    with pytest.raises(datasheet.RecordError, match="no such record"):
        datasheet.read_values(tmp_path / "values.csv")
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / "report.json").write_text((CASES / "report.json").read_text())
    with pytest.raises(datasheet.RecordError, match="without spec/values.csv"):
        datasheet.load_record("models", tmp_path / "models", "signoff/models.toml", "make corners")
    with pytest.raises(datasheet.RecordError):
        datasheet.read_waveform(CASES / "garbled.dat", ["v(VDD)", "v(RST_N)"])
    with pytest.raises(datasheet.RecordError):
        datasheet.read_waveform(tmp_path / "ramp_1us.dat", ["v(VDD)", "v(RST_N)"])


def test_waveform_with_more_columns_gives_the_named_ones(tmp_path):
    path = tmp_path / "ramp_1us.dat"
    path.write_text("time v(VDD) v(RST_N) v(xdut.filt)\n0 0 0 0\n1e-6 1.8 0.1 1.9\n2e-6 1.8 1.7 1.8\n")
    data = datasheet.read_waveform(path, ["v(VDD)", "v(RST_N)"])
    assert sorted(data) == ["time", "v(RST_N)", "v(VDD)"]
    assert list(data["v(RST_N)"]) == [0, 0.1, 1.7]
    other = tmp_path / "no_rst.dat"
    other.write_text("time v(VDD) v(xdut.filt)\n0 0 0\n1e-6 1.8 1.9\n2e-6 1.8 1.8\n")
    with pytest.raises(datasheet.RecordError, match="no column of v\\(RST_N\\)"):
        datasheet.read_waveform(other, ["v(VDD)", "v(RST_N)"])


def test_absent_folder_is_not_run(tmp_path):
    record = datasheet.load_record("mc", tmp_path / "mc", "signoff/models.toml", "make mc")
    assert not record.present and record.verdict == "not run"


def test_record_of_another_configuration_fails(tmp_path):
    folder = tmp_path / "analog"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / "models.csv", folder / "spec" / "values.csv")
    shutil.copy(CASES / "report.json", folder / "report.json")
    with pytest.raises(datasheet.RecordError, match="'models' where 'analog'"):
        datasheet.load_record("analog", folder, "signoff/analog.toml", "make check")


def test_pending_rows_by_pattern():
    entries = datasheet.read_pending(CASES / "pending")
    assert datasheet.pending_reason(entries, "config", "startup").startswith("1.354 V")
    assert datasheet.pending_reason(entries, "config", "hysteresis") is None
    assert datasheet.pending_reason(entries, "analog", "startup") is None


def test_sweep_points_and_gaps():
    sweeps = datasheet.load_config("benches/sweeps.toml")
    row = sweeps.row("assert_depth")
    points = sweeps.points(row)
    assert len(points) == 3 * 5 and ("ss_cold", (("step_to", 0.7),)) in points
    values = [datasheet.Value(row.name, "", 1.0, "us", "schematic", corner, changes) for corner, changes in points
              if (corner, changes) != ("ff_hot", (("step_to", 1.2),))]
    assert datasheet.gaps(sweeps, [row], values) == [("assert_depth", "ff_hot step_to=1.2")]


def test_sweeps_use_the_specification_corners():
    sweeps = datasheet.load_config("benches/sweeps.toml")
    limits = datasheet.load_config("signoff/models.limits.toml")
    assert sweeps.corners == limits.corners


def records(tmp_path, extra=""):
    folder = tmp_path / "records" / "models"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text((CASES / "models.csv").read_text() + extra)
    shutil.copy(CASES / "report.json", folder / "report.json")
    return tmp_path / "records"


def row_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def test_datasheet_states_what_was_not_run(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("models:spec:startup   1.354 V at ss_cold, limit 1.35 V\n")
    text = datasheet.generate(ROOT, records(tmp_path), tmp_path / "out", pending=pending)
    assert "generated by `doc/datasheet.py`" in text
    hysteresis = row_line(text, "hysteresis").split(" | ")
    assert hysteresis[2:5] == ["26.6", "41.2", "41.2"] and hysteresis[7] == "ff_hot"
    assert "not run" in row_line(text, "model_agreement")
    assert "not measured" in row_line(text, "noise_immunity")
    assert "| open, missed at 1 of 3 |" in row_line(text, "startup")
    assert "Not run: `make mc` has left no record" in text
    assert "Not run: `make sweeps` has left no record" in text
    assert "| -16 | 10000 | 0.8794 |" in text and "| 15 | 01111 | 1.1206 |" in text
    for plot in (tmp_path / "out").glob("*.png"):
        assert plot.stat().st_size < 100_000


def test_model_agreement_appears_with_its_figures(tmp_path):
    extra = "model_agreement,tt,3.1,mV,schematic\nmodel_agreement,ss_cold,9.4,mV,schematic\n"
    text = datasheet.generate(ROOT, records(tmp_path, extra), tmp_path / "out")
    line = row_line(text, "model_agreement")
    assert "| 3.1 | 3.1 | 9.4 |" in line and "missed at 1 of 2" in line


def test_garbled_report_fails(tmp_path):
    folder = records(tmp_path)
    (folder / "models" / "report.json").write_text(json.dumps({"name": "models"})[:-3])
    with pytest.raises(datasheet.RecordError, match="report.json"):
        datasheet.generate(ROOT, folder, tmp_path / "out")


def test_pins_and_wires_of_the_top():
    pins, instances = datasheet.read_top()
    assert [line[0] for line in datasheet.pin_rows(pins)] == ["VDD", "VSS", "TRIM4..TRIM0", "RST_N"]
    datasheet.check_wires(instances)
    with pytest.raises(datasheet.RecordError, match="pin SUPPLY2"):
        datasheet.pin_rows([*pins, "SUPPLY2"])
    instances["monrail_deglitch"] = [net for net in instances["monrail_deglitch"] if net != "ready_n"]
    with pytest.raises(datasheet.RecordError, match="ready_n"):
        datasheet.check_wires(instances)


def test_sweep_points_beyond_a_limit(config, values):
    record = datasheet.Record("sweeps", CASES, "config.toml", "make sweeps", values=values)
    text = datasheet.beyond(record, "hysteresis", config.row("hysteresis"), "hysteresis")
    assert text == " Outside the hysteresis limit (20 to 50 mV): ss_cold (18 mV)."
    assert "Every point lies within" in datasheet.beyond(record, "current", config.row("current"), "current")


def mc_run(folder, name, lines):
    run = folder / "spec" / "trim" / name
    run.mkdir(parents=True)
    (run / "command.log").write_text("\n".join(lines) + "\n")


def test_mc_runs_from_each_run_when_a_run_failed(tmp_path):
    folder = tmp_path / "mc"
    mc_run(folder, "tt_temp_-40_sample_1", ["code = -3", "vth_fall_v = 1.5412", "hyst_mv = 61.5"])
    mc_run(folder, "tt_temp_85_sample_1", ["code = -3", "vth_fall_v = 1.5377", "hyst_mv = 18.2"])
    mc_run(folder, "tt_temp_-40_sample_2", ["code = 1", "error: no figure"])
    record = datasheet.Record("mc", folder, "signoff/models.toml", "make mc", values=[])
    runs = sorted(datasheet.mc_runs(record), key=lambda run: (run[2], run[1]))
    assert runs == [("tt", -40.0, 1, 1.5412, 61.5), ("tt", 85.0, 1, 1.5377, 18.2), ("tt", -40.0, 2, None, None)]


def test_mc_runs_with_a_garbled_figure_fail(tmp_path):
    folder = tmp_path / "mc"
    mc_run(folder, "tt_temp_27_sample_1", ["vth_fall_v = 1.5x"])
    record = datasheet.Record("mc", folder, "signoff/models.toml", "make mc", values=[])
    with pytest.raises(datasheet.RecordError):
        datasheet.mc_runs(record)
