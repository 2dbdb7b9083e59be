import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_params as params  # noqa: E402
from measure import MeasureError  # noqa: E402


def comparator_run(fall=-1.5e-3, rise=1.2e-3):
    # +8 mV down to -8 mV in 160 us and back; cs_out flips at the trip points
    time = np.linspace(0, 320e-6, 3201)
    difference = np.where(time < 160e-6, 8e-3 - time * 100.0, -8e-3 + (time - 160e-6) * 100.0)
    vdd = np.full_like(time, 1.54)
    down_at = (8e-3 - fall) / 100.0
    up_at = 160e-6 + (rise + 8e-3) / 100.0
    cs_out = np.where((time >= down_at) & (time < up_at), 0.0, 1.54)
    return time, difference, cs_out, vdd


def test_trip_points_known_answer():
    time, difference, cs_out, vdd = comparator_run(-1.5e-3, 1.2e-3)
    falling, rising = params.trip_points(time, difference, cs_out, vdd, 0.0, 160e-6)
    assert falling == pytest.approx(-1.5e-3, abs=0.02e-3)
    assert rising == pytest.approx(1.2e-3, abs=0.02e-3)


def test_trip_points_unequal_in_both_orders():
    time, difference, cs_out, vdd = comparator_run(-0.4e-3, 2.6e-3)
    falling, rising = params.trip_points(time, difference, cs_out, vdd, 0.0, 160e-6)
    assert (falling, rising) == pytest.approx((-0.4e-3, 2.6e-3), abs=0.02e-3)
    time, difference, cs_out, vdd = comparator_run(-2.6e-3, 0.4e-3)
    falling, rising = params.trip_points(time, difference, cs_out, vdd, 0.0, 160e-6)
    assert (falling, rising) == pytest.approx((-2.6e-3, 0.4e-3), abs=0.02e-3)


def test_trip_points_swapped_edges_fail():
    time, difference, cs_out, vdd = comparator_run()
    with pytest.raises(MeasureError):
        params.trip_points(time, difference, 1.54 - cs_out, vdd, 0.0, 160e-6)


def test_trip_points_without_a_flip_fail():
    time, difference, _, vdd = comparator_run()
    with pytest.raises(MeasureError):
        params.trip_points(time, difference, np.full_like(time, 1.54), vdd, 0.0, 160e-6)


def test_trip_points_garbled_input_fails():
    time, difference, cs_out, vdd = comparator_run()
    cs_out[100] = np.nan
    with pytest.raises(MeasureError):
        params.trip_points(time, difference, cs_out, vdd, 0.0, 160e-6)
    with pytest.raises(MeasureError):
        params.trip_points(time, difference[:-1], cs_out, vdd, 0.0, 160e-6)


def schmitt_run(low, high):
    # filt 0 to 1.54 V in 15 us and back; RST_N follows with the Schmitt levels
    time = np.linspace(0, 30e-6, 3001)
    vdd = np.full_like(time, 1.54)
    filt = np.where(time < 15e-6, time / 15e-6, 2 - time / 15e-6) * 1.54
    up_at = high * 15e-6
    down_at = (2 - low) * 15e-6
    rst = np.where((time >= up_at) & (time < down_at), 1.54, 0.0)
    return time, filt, rst, vdd


@pytest.mark.parametrize("low, high", [(0.4, 0.6), (0.35, 0.7), (0.2, 0.45)])
def test_schmitt_levels_known_answer(low, high):
    time, filt, rst, vdd = schmitt_run(low, high)
    assert params.schmitt_levels(time, filt, rst, vdd, 0.0, 15e-6) == pytest.approx((low, high), abs=2e-3)


def test_schmitt_levels_inverted_output_fails():
    time, filt, rst, vdd = schmitt_run(0.4, 0.6)
    with pytest.raises(MeasureError):
        params.schmitt_levels(time, filt, 1.54 - rst, vdd, 0.0, 15e-6)


def test_decay_time_constant_known_answer():
    time = np.linspace(0, 20e-6, 20001)
    vdd = np.full_like(time, 1.54)
    tau = 1.3e-6
    filt = np.where(time < 5e-6, 1.54, 1.54 * np.exp(-(time - 5e-6) / tau))
    for level in (0.3, 1 / math.e, 0.5):
        assert params.decay_time_constant(time, filt, vdd, 5e-6, level) == pytest.approx(tau, rel=0.01)


def test_decay_time_constant_needs_a_settled_start():
    time = np.linspace(0, 20e-6, 2001)
    vdd = np.full_like(time, 1.54)
    filt = 1.54 * np.exp(-time / 1e-6)
    with pytest.raises(MeasureError):
        params.decay_time_constant(time, filt, vdd, 5e-6, 0.4)
    with pytest.raises(MeasureError):
        params.decay_time_constant(time, np.full_like(time, 1.54), vdd, 5e-6, 0.4)


def test_rise_time_constant_known_answer():
    time = np.linspace(0, 20e-6, 20001)
    vdd = np.full_like(time, 1.54)
    filt = np.where(time < 2e-6, 0.0, 1.54 * (1 - np.exp(-(time - 2e-6) / 0.8e-6)))
    assert params.rise_time_constant(time, filt, vdd, 2e-6, 0.6) == pytest.approx(0.8e-6, rel=0.01)
    # filt already above the level at the release
    with pytest.raises(MeasureError):
        params.rise_time_constant(time, filt, vdd, 10e-6, 0.6)


def test_ready_level_on_a_ramp():
    time = np.linspace(0, 60e-6, 6001)
    vdd = 1.54 * time / 60e-6
    ready_n = np.where(vdd < 1.1, vdd, 0.0)
    assert params.ready_level(time, vdd, ready_n) == pytest.approx(1.1, abs=2e-3)
    with pytest.raises(MeasureError):
        params.ready_level(time, vdd, vdd)


def test_settled_rejects_a_moving_signal():
    time = np.linspace(0, 10e-6, 101)
    assert params.settled(time, np.full_like(time, 0.142), 5e-6, 10e-6, 1e-4) == pytest.approx(0.142)
    with pytest.raises(MeasureError):
        params.settled(time, 0.142 + time * 100, 5e-6, 10e-6, 1e-4)


def test_vref_law_through_three_points():
    def law(temp):
        return 0.142 + 20e-6 * (temp - 27) - 0.1e-6 * (temp - 27) ** 2
    v27, tc1, tc2 = params.vref_law([(t, law(t)) for t in (-40, 27, 85)])
    assert (v27, tc1, tc2) == pytest.approx((0.142, 20e-6, -0.1e-6), rel=1e-6)
    # the points in another order give the same law
    assert params.vref_law([(t, law(t)) for t in (85, -40, 27)]) == pytest.approx((v27, tc1, tc2), rel=1e-6)


def test_vref_law_rejects_too_few_or_repeated_temperatures():
    with pytest.raises(MeasureError):
        params.vref_law([(-40, 0.14), (27, 0.142)])
    with pytest.raises(MeasureError):
        params.vref_law([(27, 0.14), (27, 0.142), (85, 0.143)])
    with pytest.raises(MeasureError):
        params.vref_law([(-40, 0.14), (27, float("nan")), (85, 0.143)])


@pytest.mark.parametrize("code", [-16, -3, 4, 15])
def test_trim_step_round_trip(code):
    step = 0.00778
    ratio = params.ratio_at(code, 0.0923, step)
    assert params.trim_step(0.0923, ratio, code) == pytest.approx(step, rel=1e-9)


def test_trim_step_direction_and_errors():
    # a higher code lowers the ratio and raises the threshold
    assert params.ratio_at(5, 0.0923, 0.00778) < params.ratio_at(-5, 0.0923, 0.00778)
    with pytest.raises(MeasureError):
        params.trim_step(0.0923, 0.0923, 0)
    # the ratio moving the wrong way gives a negative step
    with pytest.raises(MeasureError):
        params.trim_step(0.0923, params.ratio_at(-4, 0.0923, 0.00778), 4)
    with pytest.raises(MeasureError):
        params.trim_step(0.0, 0.09, 3)
