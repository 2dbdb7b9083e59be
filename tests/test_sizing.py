import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"
sys.path.insert(0, str(ROOT))

from sizing import device, ekv, extract, table  # noqa: E402

PROBLEMS = tomllib.loads((CASES / "problems.toml").read_text())


def run_cs(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "sizing" / "cs.py"), *arguments],
                          capture_output=True, text=True, timeout=60)


def results_of(run):
    assert run.returncode == 0, run.stderr
    results = {}
    for line in run.stdout.splitlines():
        name, value = line.split(" = ")
        results[name] = float(value)
    return results


def mismatches(results, case):
    tolerances = case.get("tolerances", {})
    wrong = []
    for name, expected in case["expected"].items():
        tolerance = tolerances.get(name, PROBLEMS["tolerance"])
        if not math.isclose(results[name], expected, rel_tol=tolerance):
            wrong.append(f"{name}: {results[name]:.4g}, expected {expected:.4g}")
    return wrong


# common-source problems

@pytest.mark.parametrize("case", PROBLEMS["case"], ids=lambda case: case["name"])
def test_problem(case):
    assert mismatches(results_of(run_cs(*case["args"])), case) == []


def replaced(arguments, option, value):
    arguments = list(arguments)
    arguments[arguments.index(option) + 1] = value
    return arguments


@pytest.mark.parametrize("name, option, value", [
    ("problem 1 long", "--ic", "10"),
    ("problem 1 short", "--cl", "2e-12"),
    ("problem 2 long", "--cl", "2e-12"),
    ("problem 3 at 4 uA", "--ib", "8e-6"),
    ("problem 4", "--ic", "10"),
    ("problem 5", "--cl0", "40e-15"),
    ("problem 6", "--cl0", "40e-15"),
])
def test_cases_catch_wrong_inputs(name, option, value):
    case = next(case for case in PROBLEMS["case"] if case["name"] == name)
    assert mismatches(results_of(run_cs(*replaced(case["args"], option, value))), case)


@pytest.mark.parametrize("case", PROBLEMS["infeasible"], ids=lambda case: case["name"])
def test_infeasible(case):
    run = run_cs(*case["args"])
    assert run.returncode != 0
    assert run.stdout == ""
    assert case["message"] in run.stderr


@pytest.mark.parametrize("arguments, message", [
    (["--fu", "100e6", "--ic", "1"], "needs --cl"),
    (["--ic", "1", "--cl", "1e-12"], "match no problem"),
    (["--fu", "100e6", "--ic", "1", "--cl", "1e-12", "--ib", "1e-6"], "does not use --ic"),
    (["--fu", "fast", "--ic", "1", "--cl", "1e-12"], "not a number"),
    (["--fu", "-1000", "--ic", "1", "--cl", "1e-12"], "positive"),
    (["--fu=-100e6", "--ic", "1", "--cl", "1e-12"], "positive"),
    (["--fu", "100e6", "--ic", "0", "--cl", "1e-12"], "positive"),
    (["--fu", "100e6", "--ic", "1", "--cl", "1e-12", "--speed", "2"], "unrecognized"),
])
def test_bad_options(arguments, message):
    run = run_cs(*arguments)
    assert run.returncode != 0
    assert message in run.stderr


def test_process_file_missing(tmp_path):
    run = run_cs("--fu", "100e6", "--ic", "1", "--cl", "1e-12",
                 "--process", str(tmp_path / "absent.toml"))
    assert run.returncode != 0
    assert "not found" in run.stderr


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("cox = 8.443e-3", "cox = [8.443e-3"), "not valid TOML"),
    (lambda text: text.replace("n = 1.27", "n = \"1.27\""), "n missing or not a number"),
    (lambda text: text.replace("ispec_square = 715e-9", ""), "ispec_square missing"),
    (lambda text: text.replace("lambda = 20e6", "lambda = -20e6"), "out of range"),
    (lambda text: text[:len(text) // 3] + "\x00\x01garbage", "not valid TOML"),
])
def test_process_file_garbled(tmp_path, change, message):
    process = tmp_path / "process.toml"
    process.write_text(change((CASES / "generic180.toml").read_text()))
    run = run_cs("--fu", "100e6", "--ic", "1", "--cl", "1e-12", "--process", str(process))
    assert run.returncode != 0
    assert message in run.stderr


# EKV relations

def test_efficiency_known_values():
    assert ekv.transconductance_efficiency(1.0) == pytest.approx((math.sqrt(5) - 1) / 2, rel=1e-12)
    assert ekv.transconductance_efficiency(1e-9) == pytest.approx(1.0, rel=1e-6)
    assert ekv.transconductance_efficiency(1e-9, 0.3) == pytest.approx(1.0, rel=1e-6)
    # sqrt(1.25^2 + 4) - 1 = 1.358495 over 0.25 * 1.25 + 2 = 2.3125
    assert ekv.transconductance_efficiency(1.0, 0.25) == pytest.approx(1.358495 / 2.3125, rel=1e-6)


@pytest.mark.parametrize("ic", [1e-3, 0.3, 1.0, 7.0, 200.0])
def test_efficiency_without_velocity_saturation(ic):
    assert ekv.transconductance_efficiency(ic) == pytest.approx(1 / (0.5 + math.sqrt(0.25 + ic)))
    assert ekv.normalized_transconductance(ic) == pytest.approx(math.sqrt(0.25 + ic) - 0.5)


def test_efficiency_velocity_saturation_limit():
    lambda_c = 0.2
    assert ekv.transconductance_efficiency(1e6, lambda_c) * lambda_c * 1e6 == pytest.approx(1, rel=1e-2)


@pytest.mark.parametrize("lambda_c", [0.0, 0.03, 0.25])
@pytest.mark.parametrize("ic", [1e-3, 0.1, 1.0, 10.0, 300.0])
def test_inversion_coefficient_inverts(ic, lambda_c):
    efficiency = ekv.transconductance_efficiency(ic, lambda_c)
    assert ekv.inversion_coefficient(efficiency, lambda_c) == pytest.approx(ic, rel=1e-9)


@pytest.mark.parametrize("efficiency", [1.0, 4.6])
def test_inversion_coefficient_infeasible(efficiency):
    with pytest.raises(ekv.InfeasibleError, match="weak-inversion limit"):
        ekv.inversion_coefficient(efficiency)


def test_noise_relations():
    ut = 25.83e-3
    gm = ekv.transconductance_for_noise(9e-16, 0.72, ut)
    assert gm == pytest.approx(4 * 1.602176634e-19 * ut * 0.72 / 9e-16)
    assert ekv.thermal_noise_psd(gm, 0.72, ut) == pytest.approx(9e-16)
    assert ekv.flicker_noise_area(8.1e-24, 8.443e-3, 9e-16, 1e5) == pytest.approx(10.66e-12, rel=1e-3)


# extraction

def synthetic_sweep(n, ispec, ut, threshold=0.45, lambda_c=0.0):
    """Gate sweep of the charge-based EKV model, where G_m n U_T / I_D = 1 / (1 + q)."""
    charge = np.logspace(-5, 1.5, 700)
    current = ispec * (charge ** 2 + charge)
    gate = threshold + n * ut * (2 * charge + np.log(charge))
    return gate, current


def ekv_current(gate, n, ispec, threshold, ut):
    """I_D of the charge-based EKV model on a given gate grid, q found by bisection."""
    target = (gate - threshold) / (n * ut)
    low, high = np.full_like(gate, -60.0), np.full_like(gate, 10.0)
    for _ in range(100):
        middle = 0.5 * (low + high)
        above = 2 * np.exp(middle) + middle > target
        low, high = np.where(above, low, middle), np.where(above, middle, high)
    charge = np.exp(0.5 * (low + high))
    return ispec * (charge ** 2 + charge)


def humped_sweep(n, ispec, ut):
    """EKV device beside a small one of 0.3 V lower threshold, which bends G_m / I_D in
    moderate inversion the way the kit's pfet_01v8 does."""
    gate = np.arange(-0.2, 1.8, 0.002)
    return gate, (ekv_current(gate, n, ispec, 0.7, ut)
                  + ekv_current(gate, n, 0.003 * ispec, 0.4, ut))


@pytest.mark.parametrize("fit", [extract.fit_crossing, extract.fit_strong])
@pytest.mark.parametrize("n, ispec", [(1.35, 170e-9), (1.6, 2.4e-6)])
def test_fit_recovers_synthetic_ekv(fit, n, ispec):
    ut = ekv.thermal_voltage(27)
    gate, current = synthetic_sweep(n, ispec, ut)
    fitted_n, fitted_ispec = fit(gate, current, ut)
    assert fitted_n == pytest.approx(n, rel=2e-3)
    assert fitted_ispec == pytest.approx(ispec, rel=1e-2)
    assert extract.ekv_deviation(gate, current, ut, fitted_n, fitted_ispec) < 0.02


def test_strong_fit_recovers_gate_grid_and_temperature():
    ut = ekv.thermal_voltage(-40)
    gate = np.arange(-0.5, 1.8, 0.002)
    current = ekv_current(gate, 1.28, 175e-9, 0.7, ut)
    n, ispec = extract.fit_strong(gate, current, ut)
    assert n == pytest.approx(1.28, rel=2e-3)
    assert ispec == pytest.approx(175e-9, rel=1e-2)
    assert extract.ekv_deviation(gate, current, ut, n, ispec, extract.FIT_RANGES["strong"]) < 0.02


def test_strong_fit_passes_over_a_moderate_inversion_hump():
    ut = ekv.thermal_voltage(27)
    gate, current = humped_sweep(1.28, 175e-9, ut)
    _, crossing = extract.fit_crossing(gate, current, ut)
    n, strong = extract.fit_strong(gate, current, ut)
    assert crossing < 0.01 * 175e-9
    assert strong == pytest.approx(175e-9, rel=2e-2)
    assert extract.ekv_deviation(gate, current, ut, n, strong, extract.FIT_RANGES["strong"]) < 0.05
    assert strong / crossing > device.AGREEMENT_LIMIT


def test_fit_rejects_partial_sweeps():
    ut = ekv.thermal_voltage(27)
    gate, current = synthetic_sweep(1.4, 500e-9, ut)
    with pytest.raises(extract.FitError, match="before IC = 1"):
        extract.fit_crossing(gate[current < 100e-9], current[current < 100e-9], ut)
    with pytest.raises(extract.FitError, match="plateau"):
        extract.fit_crossing(gate[current > 10e-9], current[current > 10e-9], ut)
    with pytest.raises(extract.FitError, match="before IC = 30"):
        extract.fit_strong(gate[current < 10e-6], current[current < 10e-6], ut)
    with pytest.raises(extract.FitError, match="plateau"):
        extract.fit_strong(gate[current > 10e-9], current[current > 10e-9], ut)
    with pytest.raises(extract.FitError, match="does not rise"):
        extract.fit_strong(gate, current[::-1], ut)


def test_dimension_offsets_from_kit():
    delta_w, delta_l = extract.dimension_offsets("nfet_01v8", "tt")
    assert delta_w == pytest.approx(-2 * 2.1859e-8 * 1e6, rel=1e-6)
    assert delta_l == pytest.approx(-2 * 1.1932e-8 * 1e6, rel=1e-6)
    slow_w, slow_l = extract.dimension_offsets("nfet_01v8", "ss")
    assert slow_w == pytest.approx(delta_w - 2 * 2.25e-2, rel=1e-6)
    assert slow_l == pytest.approx(delta_l + 2 * 5.5e-3, rel=1e-6)


def test_real_extraction_nfet():
    [row] = extract.extract_corner("tt", models=["nfet_01v8"], lengths=[1.0])
    assert row["method"] == "crossing"
    assert 1.1 < row["n"] < 1.6
    assert 0.05e-6 < row["ispec_square"] < 2e-6
    device.check_row(row)


def test_real_extraction_pfets():
    rows = extract.extract_corner("tt", models=["pfet_01v8", "pfet_01v8_lvt"], lengths=[0.5, 20.0])
    assert [(row["model"], row["length"]) for row in rows] == [
        ("pfet_01v8", 0.5), ("pfet_01v8", 20.0), ("pfet_01v8_lvt", 0.5), ("pfet_01v8_lvt", 20.0)]
    for row in rows:
        assert row["method"] == "strong"
        assert 1.1 < row["n"] < 1.7
        # hole mobility puts I_spec_square near a fifth of the nfet's
        assert 80e-9 < row["ispec_square"] < 400e-9
        device.check_row(row)
    # the kit's moderate-inversion plateau puts the pfet_01v8 crossing tens of times too low
    assert rows[0]["agreement"] > 10 * device.AGREEMENT_LIMIT


def test_ngspice_error_raises():
    deck = "broken\nvd d 0 1\nx1 d d 0 0 no_such_subcircuit\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(extract.SimulationError):
        extract.run_ngspice(deck, [])


def test_ngspice_missing_output_raises():
    deck = ("quiet\nr1 a 0 1k\nv1 a 0 1\n.control\nset num_threads=1\nop\n"
            "wrdata elsewhere.txt v(a)\n.endc\n.end\n")
    with pytest.raises(extract.SimulationError, match="wrote no result.txt"):
        extract.run_ngspice(deck, ["result.txt"])


# device sizing

def write_params(folder, deviation=0.1, agreement=1.2):
    rows = []
    for model, lengths, ispec_square in [("nfet_01v8", (0.5, 2.0, 4.0), (1e-6, 1e-6, 2e-6)),
                                         ("nfet_01v8_lvt", (0.5, 1.0), (0.5e-6, 0.5e-6))]:
        for length, value in zip(lengths, ispec_square):
            rows.append({"model": model, "corner": "tt", "length": length, "method": "crossing",
                         "n": 1.4, "ispec_square": value, "delta_w": -0.04, "delta_l": -0.02,
                         "deviation": deviation, "span_deviation": 0.3, "agreement": agreement})
    rows.append({"model": "pfet_01v8", "corner": "tt", "length": 1.0, "method": "strong",
                 "n": 1.25, "ispec_square": 0.2e-6, "delta_w": -0.01, "delta_l": 0.03,
                 "deviation": deviation, "span_deviation": 0.45, "agreement": 60.0})
    path = folder / "params.json"
    path.write_text(json.dumps({"rows": rows}))
    return path


def test_size_known_widths(tmp_path):
    params = write_params(tmp_path)
    # W_eff = 200 nA / (0.1 * 1 uA) * 1.98 um = 3.96 um, plus 0.04 um
    assert device.size("nfet_01v8", 2.0, 200e-9, 0.1, params=params) == pytest.approx(4.00)
    # two fingers lose 0.04 um each
    assert device.size("nfet_01v8", 2.0, 200e-9, 0.1, params=params, fingers=2) == pytest.approx(4.04)
    # I_spec_square interpolated in log(L) to 1.5 uA at L = 3 um
    assert device.size("nfet_01v8", 3.0, 100e-9, 0.3, params=params) == pytest.approx(0.70222, rel=1e-4)
    # strong-inversion row of a pfet: 100 nA / (0.5 * 0.2 uA) * 1.03 um + 0.01 um
    assert device.size("pfet_01v8", 1.0, 100e-9, 0.5, params=params) == pytest.approx(1.04)


@pytest.mark.parametrize("model, length, width, fingers, ic", [
    ("nfet_01v8", 2.0, 4.0, 1, 0.1), ("nfet_01v8", 2.0, 4.04, 2, 0.1),
    ("nfet_01v8", 3.0, 0.70222, 1, 0.3), ("pfet_01v8", 1.0, 1.04, 1, 0.5)])
def test_inversion_coefficient_of_drawn_width(tmp_path, model, length, width, fingers, ic):
    params = write_params(tmp_path)
    current = {0.1: 200e-9, 0.3: 100e-9, 0.5: 100e-9}[ic]
    assert device.inversion_coefficient(model, length, width, current, params=params,
                                        fingers=fingers) == pytest.approx(ic, rel=1e-4)


def test_size_of_long_stack(tmp_path):
    params = write_params(tmp_path)
    # a 3 um stack of lvt units, past the longest extracted 1 um: I_spec_square of
    # 1 um, so 500 nA / (1 * 0.5 uA) * 2.98 um + 0.04 um
    assert device.size("nfet_01v8_lvt", 3.0, 500e-9, 1.0, params=params,
                       stack=True) == pytest.approx(3.02)
    assert device.inversion_coefficient("nfet_01v8_lvt", 3.0, 3.02, 500e-9, params=params,
                                        stack=True) == pytest.approx(1.0)
    with pytest.raises(ValueError, match="outside"):
        device.size("nfet_01v8_lvt", 3.0, 500e-9, 1.0, params=params)


def test_size_refuses(tmp_path):
    params = write_params(tmp_path)
    with pytest.raises(ValueError, match="outside"):
        device.size("nfet_01v8", 8.0, 1e-6, 1.0, params=params)
    with pytest.raises(KeyError):
        device.size("pfet_01v8_lvt", 1.0, 1e-6, 1.0, params=params)
    with pytest.raises(FileNotFoundError):
        device.size("nfet_01v8", 1.0, 1e-6, 1.0, params=tmp_path / "absent.json")
    with pytest.raises(ValueError, match="no effective width"):
        device.inversion_coefficient("nfet_01v8", 1.0, 0.1, 1e-6, params=params, fingers=3)
    for name, change, message in [("poor", {"deviation": 0.3}, "departs"),
                                  ("far", {"agreement": 5.0}, "crossing cannot be used"),
                                  ("low", {"agreement": 0.2}, "crossing cannot be used")]:
        folder = tmp_path / name
        folder.mkdir()
        with pytest.raises(ValueError, match=message):
            device.size("nfet_01v8", 1.0, 1e-6, 1.0, params=write_params(folder, **change))


def test_span_deviation(tmp_path):
    params = write_params(tmp_path)
    assert device.span_deviation("pfet_01v8", 1.0, params=params) == pytest.approx(0.45)
    assert device.span_deviation("nfet_01v8", 3.0, params=params) == pytest.approx(0.3)
