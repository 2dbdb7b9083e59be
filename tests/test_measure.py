import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
import monitor  # noqa: E402


def supply_ramp():
    # 0 to 1.8 V in 100 us, then down to 1.2 V at 1 mV/us
    time = np.linspace(0, 700e-6, 7001)
    vdd = np.where(time < 100e-6, 1.8 * time / 100e-6, 1.8 - (time - 100e-6) * 1e3)
    return time, vdd


def reset_with(time, vdd, release_at, assert_at):
    rst = np.where((time >= release_at) & (time < assert_at), vdd, 0.0)
    return rst


def test_release_and_assertion_of_known_thresholds():
    time, vdd = supply_ramp()
    # release at 1.57 V on the way up, assertion at 1.54 V on the way down
    release_time = 1.57 / 1.8 * 100e-6
    assert_time = 100e-6 + (1.8 - 1.54) / 1e3
    rst = reset_with(time, vdd, release_time, assert_time)
    instant, level = measure.release(time, vdd, rst)
    assert level == pytest.approx(1.57, abs=2e-3)
    assert instant == pytest.approx(release_time, abs=0.2e-6)
    _, falling = measure.assertion(time, vdd, rst, start=110e-6)
    assert falling == pytest.approx(1.54, abs=2e-3)


def test_release_ignores_supply_below_0v9():
    time, vdd = supply_ramp()
    # RST_N follows VDD from 0.5 V: the release is 0.9 V, not 0.5 V
    rst = np.where(vdd > 0.5, vdd, 0.0)
    rst[time > 100e-6] = vdd[time > 100e-6]
    _, level = measure.release(time, vdd, rst)
    assert level == pytest.approx(0.9, abs=2e-3)


def test_assertion_needs_a_released_start():
    time, vdd = supply_ramp()
    rst = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.assertion(time, vdd, rst, start=200e-6)


def test_never_released_is_an_error():
    time, vdd = supply_ramp()
    with pytest.raises(measure.MeasureError):
        measure.release(time, vdd, np.zeros_like(time))


def test_held_low_sees_a_glitch():
    time, vdd = supply_ramp()
    rst = np.zeros_like(time)
    assert measure.held_low(time, vdd, rst, 0, 90e-6)
    rst[(time > 60e-6) & (time < 61e-6)] = 1.8
    assert not measure.held_low(time, vdd, rst, 0, 90e-6)


def test_average_of_a_known_current():
    time = np.linspace(0, 10e-6, 101)
    current = np.where(time < 5e-6, 1e-6, 3e-6)
    assert measure.average(time, current, 5e-6, 10e-6) == pytest.approx(3e-6, rel=1e-3)
    assert measure.average(time, current, 0, 10e-6) == pytest.approx(2e-6, rel=2e-2)
    with pytest.raises(measure.MeasureError):
        measure.average(time, current, 5e-6, 20e-6)


def test_minimum_and_ripple_in_both_orders():
    time = np.linspace(0, 1, 11)
    first = np.array([5, 1, 5, 5, 5, 5, 5, 5, 5, 9, 5], dtype=float)
    second = first[::-1].copy()
    for signal in (first, second):
        assert measure.minimum(time, signal, 0, 1) == 1
        assert measure.peak_to_peak(time, signal, 0, 1) == 8


def test_settling_supply_of_a_reference():
    time = np.linspace(0, 100e-6, 1001)
    vdd = 1.8 * time / 100e-6
    vref = np.where(vdd < 1.2, 0.5 * vdd / 1.2 * 0.16, 0.16)
    assert measure.settles_above(time, vref, 0.16, 0.02, vdd) == pytest.approx(1.2, abs=3e-3)
    stuck = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.settles_above(time, stuck + 0.1 * (time > 99e-6), 0.16, 0.02, vdd)


def test_garbled_waveforms_fail():
    time = np.linspace(0, 1, 5)
    with pytest.raises(measure.MeasureError):
        measure.release(time, np.ones(4), np.ones(5))
    with pytest.raises(measure.MeasureError):
        measure.release(time, np.array([1, 1, np.nan, 1, 1.0]), np.ones(5))
    with pytest.raises(measure.MeasureError):
        measure.minimum(time[::-1], np.ones(5), 0, 1)


def test_trim_law_picks_the_nearest_code():
    step = monitor.TRIM_STEP
    for centre in (1.40, 1.48, 1.55, 1.62, 1.72):
        code = monitor.trim_code(centre * (1 + step / 2))
        best = min(monitor.CODES, key=lambda c: abs(centre * (1 + (c + 0.5) * step) - 1.54))
        assert code == best
    # a high threshold needs a negative code, a low one a positive code
    assert monitor.trim_code(1.70) < 0 < monitor.trim_code(1.40)
    assert monitor.trim_code(2.5) == -16 and monitor.trim_code(1.0) == 15
    assert monitor.code_bits(-1) == [1, 1, 1, 1, 1] and monitor.code_bits(5) == [1, 0, 1, 0, 0]
    with pytest.raises(ValueError):
        monitor.code_bits(16)


def test_wrdata_reader(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("time v(a) v(b)\n0 1 2\n1e-6 1.5 2.5\n2e-6 2 3\n")
    data = monitor.read_wrdata(good, ["v(a)", "v(b)"])
    assert data["v(b)"][2] == 3 and data["time"][1] == 1e-6
    with pytest.raises(monitor.SimulationError):
        monitor.read_wrdata(good, ["v(a)"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(a)\n0 1\n1e-6 x\n2e-6 2\n")
    with pytest.raises(monitor.SimulationError):
        monitor.read_wrdata(garbled, ["v(a)"])
    with pytest.raises(monitor.SimulationError):
        monitor.read_wrdata(tmp_path / "missing.dat", ["v(a)"])


def low_supply_ramp():
    # 0 to 1.8 V in 1 us; RST_N is released at 1.57 V with a 5 ns edge
    time = np.linspace(0, 2e-6, 20001)
    vdd = np.minimum(1.8, 1.8 * time / 1e-6)
    released = 1.57 / 1.8 * 1e-6
    edge = np.clip((time - released) / 5e-9 + 0.5, 0, 1)
    return time, vdd, edge


def test_low_supply_fraction_of_a_known_ramp():
    time, vdd, edge = low_supply_ramp()
    # RST_N follows 30 % of VDD up to 0.6 V, then 10 % up to the release
    rst = np.where(vdd < 0.6, 0.3 * vdd, 0.1 * vdd) * (1 - edge) + vdd * edge
    assert measure.fraction_before_release(time, vdd, rst) == pytest.approx(0.3, abs=1e-3)
    # the same ramp whose high fraction comes late, from 1.0 to 1.2 V, above 0.9 V
    late = np.where((vdd > 1.0) & (vdd < 1.2), 0.3 * vdd, 0.1 * vdd) * (1 - edge) + vdd * edge
    assert measure.fraction_before_release(time, vdd, late) == pytest.approx(0.3, abs=1e-3)
    # below 0.4 V RST_N may follow VDD without counting
    early = np.where(vdd < 0.39, vdd, 0.05 * vdd) * (1 - edge) + vdd * edge
    assert measure.fraction_before_release(time, vdd, early) == pytest.approx(0.05, abs=1e-3)


def test_low_supply_fraction_leaves_out_the_release_edge_only():
    time, vdd, edge = low_supply_ramp()
    clean = 0.02 * vdd * (1 - edge) + vdd * edge
    assert measure.fraction_before_release(time, vdd, clean) == pytest.approx(0.02, abs=1e-3)
    # a slow creep towards the release, 200 ns long, counts
    released = 1.57 / 1.8 * 1e-6
    creep = np.clip((time - released + 200e-9) / 200e-9, 0, 1)
    crept = np.maximum(clean, 0.45 * vdd * creep * (1 - edge))
    assert measure.fraction_before_release(time, vdd, crept) > 0.4


def test_low_supply_fraction_needs_the_window():
    time = np.linspace(0, 1e-6, 101)
    ramp = 1.8 * time / 1e-6
    with pytest.raises(measure.MeasureError):
        measure.fraction_before_release(time, 0.3 * ramp, 0.01 * ramp)
    with pytest.raises(measure.MeasureError):
        measure.fraction_before_release(time, ramp, np.zeros_like(ramp))
    with pytest.raises(measure.MeasureError):
        measure.fraction_before_release(time, ramp, np.full(50, 0.1))
    with pytest.raises(measure.MeasureError):
        measure.fraction_before_release(time, ramp, ramp, low=0.0)


def test_low_supply_worst_of_both_ramps():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import powerup

    assert powerup.worst_fraction([0.05, 0.18]) == 0.18
    assert powerup.worst_fraction([0.18, 0.05]) == 0.18
    with pytest.raises(measure.MeasureError):
        powerup.worst_fraction([])
