import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import mc_summary  # noqa: E402


def write_run(root, temp, sample, text):
    name = f"tt_sample_{sample}" if temp is None else f"tt_temp_{temp:.1f}_sample_{sample}"
    folder = root / "spec" / "trim" / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def figures(vth, hyst, code=-2):
    return f"code = {code}\nvth_fall_v = {vth}\nvth_rise_v = {vth + hyst / 1e3}\nhyst_mv = {hyst}\n"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_ranges_and_misses_in_both_orders(tmp_path, order):
    values = [(1.531, 35.0), (1.552, 18.4)]
    for sample, index in enumerate(order, start=1):
        write_run(tmp_path, 85, sample, figures(*values[index]))
    write_run(tmp_path, -40, 3, "error: ngspice failed on fine_0.sp\n")
    text, failed = mc_summary.summary(mc_summary.collect(tmp_path))
    assert "| trimmed falling threshold | 1.5310 V | 1.5520 V |" in text
    assert "| hysteresis | 18.4 mV | 35.0 mV |" in text
    assert failed == 2
    assert "hysteresis 18.4 mV" in text and "no figure (error: ngspice failed on fine_0.sp)" in text
    assert "1.5310 V | 35.0 mV | " not in text


def test_threshold_outside_the_window_is_a_miss(tmp_path):
    write_run(tmp_path, 27, 1, figures(1.601, 30.0))
    text, failed = mc_summary.summary(mc_summary.collect(tmp_path))
    assert failed == 1 and "threshold 1.6010 V" in text


def test_missing_and_garbled_input_fail(tmp_path):
    with pytest.raises(mc_summary.SummaryError):
        mc_summary.collect(tmp_path)
    write_run(tmp_path, 27, 1, "vth_fall_v = 1.5x\n")
    with pytest.raises(mc_summary.SummaryError):
        mc_summary.collect(tmp_path)
    assert mc_summary.main([str(tmp_path / "nowhere")]) == 1


def test_runs_at_the_corner_temperature(tmp_path):
    write_run(tmp_path, None, 1, figures(1.540, 31.0))
    write_run(tmp_path, None, 2, figures(1.541, 52.5))
    text, failed = mc_summary.summary(mc_summary.collect(tmp_path))
    assert failed == 1 and "| 2 | the corner's temperature | -2 |" in text
    assert text.startswith("2 runs (2 seeds at the corner's temperature), 2 with figures.")
