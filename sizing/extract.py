"""Slope factor n and square specific current of sky130 devices from ngspice.

Each device is swept in saturation (|V_DS| = 1.8 V, source and bulk grounded)
and the source current is recorded, so drain junction leakage and GIDL are
left out. n = 1 / (U_T max(G_m / I_D)) comes from the weak-inversion plateau.
I_spec is found in one of two ways, both fitted on every device:

* crossing, used for the nfets: the current where G_m n U_T / I_D falls to
  1 / (0.5 + sqrt(1.25)), the long-channel EKV value at IC = 1.
* strong, used for the pfets: the I_spec for which the EKV charge relation
  V_G - V_T0 = n U_T (2 q + ln q), with IC = q^2 + q, rises with the slope
  1 / (n U_T) across 3 <= IC <= 30. Far above IC = 1 this is the square law
  I_D = I_spec ((V_G - V_T0) / (2 n U_T))^2. The window ends about 0.4 V
  above threshold, where mobility reduction starts to bend sqrt(I_D).

The kit's pfet_01v8 has a second, non-physical plateau of G_m / I_D in
moderate inversion, which puts its IC = 1 crossing at a few nA, so the pfets
are fitted above it. The nfets keep the crossing, which holds G_m / I_D to
10 to 20 % between IC = 0.1 and 3, where they are biased. Velocity saturation is not separated out
by either method, so at short L it is folded into I_spec.

I_spec_square = I_spec L_eff / W_eff with W_eff = W + delta_w and
L_eff = L + delta_l, where delta_w = -2 wint and delta_l = -2 lint of the
kit's model cards at the corner.

Each row carries `deviation`, the largest relative gap between measured and
modelled G_m n U_T / I_D over the range its method fits (FIT_RANGES),
`span_deviation`, the same over 0.01 <= IC <= 10, and `agreement`, the
strong I_spec over the crossing one. sizing.device judges a row by these.

Run as `python3 -m sizing.extract` to write build/sizing/params.json.
"""

import json
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sizing import ekv

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "sizing" / "params.json"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
COMBINED = KIT / "libs.tech" / "combined"

MODELS = {"nfet_01v8": "n", "nfet_01v8_lvt": "n", "pfet_01v8": "p", "pfet_01v8_lvt": "p"}
METHODS = {"nfet_01v8": "crossing", "nfet_01v8_lvt": "crossing",
           "pfet_01v8": "strong", "pfet_01v8_lvt": "strong"}
CORNERS = {"tt": 27.0, "ss": -40.0, "ff": 85.0}
STANDARD_LENGTHS = (0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 20.0)

# the kit has no pfet_01v8_lvt below L = 0.35 um
LENGTHS = {"nfet_01v8": STANDARD_LENGTHS, "nfet_01v8_lvt": STANDARD_LENGTHS,
           "pfet_01v8": STANDARD_LENGTHS,
           "pfet_01v8_lvt": (0.35, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 20.0)}

WIDTH = 2.0
SUPPLY = 1.8

# pfet_01v8_lvt at ff is still above its weak-inversion plateau at |V_GS| = 0.4 V
GATE_START, GATE_STEP = -1.0, 0.002

CURRENT_FLOOR = 1e-15
TARGET_EFFICIENCY = ekv.transconductance_efficiency(1.0)
FIT_RANGES = {"crossing": (0.1, 3.0), "strong": (3.0, 30.0)}
DEVIATION_RANGE = (0.01, 10.0)
ERROR_PATTERN = re.compile(r"error|fatal|could not find|interrupted|aborted", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


class FitError(ValueError):
    pass


def run_ngspice(deck, outputs, timeout=600):
    """Run a deck with `ngspice -b` in its own folder and load its wrdata files.

    outputs names the files the deck writes, each with a header line
    (`set wr_vecnames`). Returns {file: (names, array)}. A non-zero exit, an
    error line in the log, or a missing or empty output raises SimulationError.
    """
    with tempfile.TemporaryDirectory(prefix="sizing-") as folder:
        Path(folder, "deck.sp").write_text(deck)
        try:
            run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                 text=True, timeout=timeout)
        except FileNotFoundError:
            raise SimulationError("ngspice is not installed") from None
        except subprocess.TimeoutExpired:
            raise SimulationError(f"ngspice ran for more than {timeout} s") from None

        log = run.stdout + run.stderr
        errors = [line.strip() for line in log.splitlines() if ERROR_PATTERN.search(line)]
        if run.returncode != 0 or errors:
            detail = "; ".join(errors[:5]) or log.strip()[-500:]
            raise SimulationError(f"ngspice failed (exit {run.returncode}): {detail}")

        results = {}
        for name in outputs:
            path = Path(folder, name)
            if not path.is_file():
                raise SimulationError(f"ngspice wrote no {name}")
            lines = path.read_text().splitlines()
            if len(lines) < 2:
                raise SimulationError(f"{name} holds no data")
            names = lines[0].split()
            try:
                data = np.loadtxt(lines[1:], ndmin=2)
            except ValueError as error:
                raise SimulationError(f"{name} is not numeric: {error}") from None
            if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
                raise SimulationError(f"{name} has {data.shape[1]} columns for {len(names)} names")
            results[name] = (names, data)
        return results


def ordered_sweep(gate_voltage, current):
    """Points above CURRENT_FLOOR sorted by gate voltage, current taken by magnitude."""
    gate_voltage = np.asarray(gate_voltage, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    order = np.argsort(gate_voltage)
    gate_voltage, current = gate_voltage[order], current[order]

    keep = current > CURRENT_FLOOR
    gate_voltage, current = gate_voltage[keep], current[keep]
    if len(current) < 20:
        raise FitError(f"only {len(current)} points above {CURRENT_FLOOR:g} A")
    if np.any(np.diff(current) <= 0):
        raise FitError("current does not rise with the gate voltage")
    return gate_voltage, current


def slope_factor(gate_voltage, current, ut):
    """(n, index of the G_m / I_D peak) of an ordered sweep."""
    # gm/ID as d ln(ID) / dVG, end points left out
    slope = np.gradient(np.log(current), gate_voltage)
    peak = 1 + int(np.argmax(slope[1:-1]))
    return 1.0 / (ut * slope[peak]), peak


def check_plateau(current, peak, ispec):
    if current[peak] > 1e-3 * ispec:
        raise FitError(f"the weak-inversion plateau is not reached (IC = "
                       f"{current[peak] / ispec:.2g} at the peak of G_m / I_D)")


def fit_crossing(gate_voltage, current, ut):
    """n and I_spec from the IC = 1 crossing of G_m n U_T / I_D.

    gate_voltage rises towards strong inversion (V_GS of an nfet, V_SG of a
    pfet), current is taken by magnitude, and the points may come in any order.

    Returns (n, ispec). Raises FitError when the sweep does not reach deep
    weak inversion (IC below 1e-3) and moderate inversion (IC = 1).
    """
    gate_voltage, current = ordered_sweep(gate_voltage, current)
    n, peak = slope_factor(gate_voltage, current, ut)

    efficiency = np.gradient(np.log(current), gate_voltage) * n * ut
    below = np.nonzero(efficiency[peak:] < TARGET_EFFICIENCY)[0]
    if len(below) == 0:
        raise FitError("the sweep ends before IC = 1")
    upper = peak + below[0]
    lower = upper - 1
    fraction = (efficiency[lower] - TARGET_EFFICIENCY) / (efficiency[lower] - efficiency[upper])
    ispec = math.exp(math.log(current[lower])
                     + fraction * (math.log(current[upper]) - math.log(current[lower])))

    check_plateau(current, peak, ispec)
    return n, ispec


def charge_slope(gate_voltage, current, ispec):
    """Least-squares slope of 2 q + ln q against the gate voltage, IC = q^2 + q."""
    charge = 0.5 * (np.sqrt(1 + 4 * current / ispec) - 1)
    return np.polyfit(gate_voltage, 2 * charge + np.log(charge), 1)[0]


def matched_ispec(gate_voltage, current, nut, guess):
    """I_spec for which charge_slope equals 1 / (n U_T), by bisection on log(I_spec).

    The slope falls as I_spec grows, as 1 / sqrt(I_spec) in strong inversion.
    """
    low, high = math.log(guess / 100), math.log(guess * 100)
    target = 1 / nut
    if not (charge_slope(gate_voltage, current, math.exp(low)) > target
            > charge_slope(gate_voltage, current, math.exp(high))):
        raise FitError(f"no I_spec within a factor of 100 of {guess:.3g} A matches the slope")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if charge_slope(gate_voltage, current, math.exp(middle)) > target:
            low = middle
        else:
            high = middle
    return math.exp(0.5 * (low + high))


def fit_strong(gate_voltage, current, ut):
    """n from weak inversion and I_spec from the EKV charge relation in strong inversion.

    Arguments as for fit_crossing. The window FIT_RANGES["strong"] is placed
    with the I_spec of the previous pass, starting from the steepest
    sqrt(I_D), until it holds the same points twice.

    Returns (n, ispec). Raises FitError when the sweep does not reach deep
    weak inversion or the top of the window.
    """
    gate_voltage, current = ordered_sweep(gate_voltage, current)
    n, peak = slope_factor(gate_voltage, current, ut)
    low, high = FIT_RANGES["strong"]

    root_slope = np.gradient(np.sqrt(current), gate_voltage)
    ispec = (2 * n * ut * root_slope.max()) ** 2
    windows = set()
    for _ in range(50):
        first = int(np.searchsorted(current, low * ispec))
        last = int(np.searchsorted(current, high * ispec, side="right"))
        if last == len(current):
            raise FitError(f"the sweep ends before IC = {high:g}")
        if last - first < 10:
            raise FitError(f"only {last - first} points between IC = {low:g} and {high:g}")
        if (first, last) in windows:
            break
        windows.add((first, last))
        ispec = matched_ispec(gate_voltage[first:last], current[first:last], n * ut, ispec)
    else:
        raise FitError("the strong-inversion window does not settle")

    check_plateau(current, peak, ispec)
    return n, ispec


FITS = {"crossing": fit_crossing, "strong": fit_strong}


def ekv_deviation(gate_voltage, current, ut, n, ispec, span=DEVIATION_RANGE):
    """Largest |measured / model - 1| of G_m n U_T / I_D for span[0] <= IC <= span[1]."""
    gate_voltage, current = ordered_sweep(gate_voltage, current)
    measured = np.gradient(np.log(current), gate_voltage) * n * ut
    ic = current / ispec
    inside = (ic >= span[0]) & (ic <= span[1])
    if inside.sum() < 5:
        raise FitError(f"too few points between IC = {span[0]:g} and IC = {span[1]:g}")
    model = np.array([ekv.transconductance_efficiency(value) for value in ic[inside]])
    return float(np.max(np.abs(measured[inside] / model - 1)))


def dimension_offsets(model, corner):
    """(delta_w, delta_l) in um from the kit's wint and lint at a corner.

    The model cards give wint = {A+sw_activecd} and lint = {B-sw_polycd} on
    every bin of a device, and the corner sets the two process shifts.
    """
    cards = (COMBINED / "continuous" / "models_fet.spice").read_text()
    start = re.search(rf"^\.subckt\s+sky130_fd_pr__{model}\s", cards, re.MULTILINE)
    if start is None:
        raise SimulationError(f"no subcircuit sky130_fd_pr__{model} in the kit")
    block = cards[start.start():cards.index(".ends", start.start())]
    wint = set(re.findall(r"wint\s*=\s*\{\s*([-+.0-9eE]+)\s*\+\s*sw_activecd\s*\}", block))
    lint = set(re.findall(r"lint\s*=\s*\{\s*([-+.0-9eE]+)\s*-\s*sw_polycd\s*\}", block))
    if len(wint) != 1 or len(lint) != 1:
        raise SimulationError(f"{model}: expected one wint and one lint, got {wint} {lint}")

    parameters = (COMBINED / "continuous" / f"parameters_fet_{corner}.spice").read_text()
    shifts = {}
    for name in ("sw_activecd", "sw_polycd"):
        found = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([-+.0-9eE]+)\s*\+\s*corner_factor"
                          rf"\s*\*\s*([-+.0-9eE]+)\s*\}}", parameters, re.MULTILINE)
        if found is None:
            raise SimulationError(f"no {name} in the {corner} parameters")
        # corner_factor is 1 in the tt, ss and ff sections of the library
        shifts[name] = float(found.group(1)) + float(found.group(2))

    delta_w = -2 * (float(wint.pop()) + shifts["sw_activecd"])
    delta_l = -2 * (float(lint.pop()) - shifts["sw_polycd"])
    return delta_w * 1e6, delta_l * 1e6


def model_lengths(models, lengths):
    return {model: tuple(lengths) if lengths is not None else LENGTHS[model] for model in models}


def corner_deck(corner, models=MODELS, lengths=None):
    """Deck and output files of one corner; lengths, if given, replace LENGTHS for every model."""
    temperature = CORNERS[corner]
    lines = [
        f"sizing sweep of {', '.join(models)} at {corner}, {temperature:g} C",
        f".lib {COMBINED / 'sky130.lib.spice'} {corner}",
        f".temp {temperature:g}",
        # tight tolerances to avoid one-point steps in ln(ID) at pA levels
        ".option reltol=1e-6 abstol=1e-18 vntol=1e-9",
        "vgn gn 0 0",
        f"vdn dn 0 {SUPPLY}",
        "vgp gp 0 0",
        f"vdp dp 0 {-SUPPLY}",
    ]
    probes = {"n": [], "p": []}
    for model, values in model_lengths(models, lengths).items():
        polarity = MODELS[model]
        for index, length in enumerate(values):
            name = f"{model}_{index}"
            lines.append(f"vs_{name} s_{name} 0 0")
            lines.append(f"x_{name} d{polarity} g{polarity} s_{name} 0 sky130_fd_pr__{model} "
                         f"W={WIDTH:g} L={length:g}")
            probes[polarity].append(f"i(vs_{name})")

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    if probes["n"]:
        lines += [f"dc vgn {GATE_START} {SUPPLY} {GATE_STEP}",
                  "wrdata nsweep.txt " + " ".join(probes["n"])]
    if probes["p"]:
        lines += [f"dc vgp {-GATE_START} {-SUPPLY} {-GATE_STEP}",
                  "wrdata psweep.txt " + " ".join(probes["p"])]
    lines += [".endc", ".end", ""]
    outputs = [f"{polarity}sweep.txt" for polarity in ("n", "p") if probes[polarity]]
    return "\n".join(lines), outputs


def extract_corner(corner, models=MODELS, lengths=None):
    deck, outputs = corner_deck(corner, models, lengths)
    sweeps = run_ngspice(deck, outputs)
    ut = ekv.thermal_voltage(CORNERS[corner])

    rows = []
    for model, values in model_lengths(models, lengths).items():
        names, data = sweeps[f"{MODELS[model]}sweep.txt"]
        gate_voltage = data[:, 0] if MODELS[model] == "n" else -data[:, 0]
        delta_w, delta_l = dimension_offsets(model, corner)
        method = METHODS[model]
        for index, length in enumerate(values):
            current = data[:, names.index(f"i(vs_{model}_{index})")]
            try:
                fits = {}
                for name, fit in FITS.items():
                    try:
                        fits[name] = fit(gate_voltage, current, ut)
                    except FitError:
                        if name == method:
                            raise
                n, ispec = fits[method]
                deviation = ekv_deviation(gate_voltage, current, ut, n, ispec, FIT_RANGES[method])
                span_deviation = ekv_deviation(gate_voltage, current, ut, n, ispec)
            except FitError as error:
                raise FitError(f"{model} L = {length:g} um at {corner}: {error}") from None
            agreement = (fits["strong"][1] / fits["crossing"][1]
                         if len(fits) == len(FITS) else None)
            ispec_square = ispec * (length + delta_l) / (WIDTH + delta_w)
            rows.append({"model": model, "corner": corner, "temperature": CORNERS[corner],
                         "length": length, "width": WIDTH, "method": method, "n": n,
                         "ispec_square": ispec_square, "delta_w": delta_w, "delta_l": delta_l,
                         "deviation": deviation, "span_deviation": span_deviation,
                         "agreement": agreement})
    return rows


def print_table(rows, stream=sys.stdout):
    print(f"{'model':<15}{'corner':<8}{'method':<10}{'L (um)':>8}{'n':>8}{'Ispec_sq (nA)':>15}"
          f"{'deviation':>11}{'in span':>9}{'strong/crossing':>17}", file=stream)
    for row in rows:
        agreement = "-" if row["agreement"] is None else f"{row['agreement']:.3g}"
        print(f"{row['model']:<15}{row['corner']:<8}{row['method']:<10}{row['length']:>8g}"
              f"{row['n']:>8.3f}{row['ispec_square'] * 1e9:>15.1f}{row['deviation']:>11.2f}"
              f"{row['span_deviation']:>9.2f}{agreement:>17}", file=stream)


def main():
    with ThreadPoolExecutor(max_workers=2) as pool:
        rows = [row for corner_rows in pool.map(extract_corner, CORNERS) for row in corner_rows]
    rows.sort(key=lambda row: (list(MODELS).index(row["model"]), list(CORNERS).index(row["corner"]),
                               row["length"]))

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    document = {
        "kit": str(KIT),
        "units": {"length": "um", "width": "um", "delta_w": "um", "delta_l": "um",
                  "ispec_square": "A", "temperature": "C"},
        "fit_ranges": FIT_RANGES,
        "deviation_range": DEVIATION_RANGE,
        "rows": rows,
    }
    OUTPUT.write_text(json.dumps(document, indent=1) + "\n")
    print_table(rows)
    print(f"written {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
