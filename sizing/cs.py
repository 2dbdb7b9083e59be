#!/usr/bin/env python3
"""Common-source amplifier sized by inversion coefficient on a generic process.

The problems are those of "Fundamentals of Analog & Mixed Signal VLSI Design,
Exercise 5" (C. Enz, EPFL), Problems 1 to 6, on the process of its Table 1.
"""

import argparse
import math
import sys
import tomllib
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import ekv

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_PROCESS = ROOT / "tests" / "cases" / "sizing" / "generic180.toml"

PROCESS_KEYS = ("vdd", "cox", "w_min", "l_min", "delta_w", "delta_l", "vt0", "n",
                "ispec_square", "l_sat", "lambda", "kf")
SIGNED_KEYS = ("delta_w", "delta_l")

# required and optional options of each problem
PROBLEMS = {
    1: ({"fu", "ic", "cl"}, {"l"}),
    2: ({"power", "ic", "cl"}, {"l"}),
    3: ({"fu", "ib", "cl"}, {"l"}),
    4: ({"snth", "fk", "gamma", "ic"}, {"cl"}),
    5: ({"fu", "cl0", "cw"}, {"l"}),
    6: ({"fu", "cl0", "cw", "adc"}, set()),
}
SPECIFICATION = ("fu", "cl", "ic", "ib", "power", "l", "snth", "fk", "gamma",
                 "cl0", "cw", "adc")


class SpecificationError(ValueError):
    pass


def positive_number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"must be a positive finite number: {text!r}")
    return value


def load_process(path):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise SpecificationError(f"process file {path} not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecificationError(f"process file {path} is not valid TOML: {error}") from None

    for key in PROCESS_KEYS:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SpecificationError(f"process file {path}: {key} missing or not a number")
        if not math.isfinite(value) or (key not in SIGNED_KEYS and value <= 0):
            raise SpecificationError(f"process file {path}: {key} = {value} is out of range")
    return {key: float(table[key]) for key in PROCESS_KEYS}


def choose_problem(given):
    if "adc" in given:
        number = 6
    elif given & {"cl0", "cw"}:
        number = 5
    elif given & {"snth", "fk", "gamma"}:
        number = 4
    elif "power" in given:
        number = 2
    elif "ib" in given:
        number = 3
    elif given >= {"fu", "ic"}:
        number = 1
    else:
        raise SpecificationError(
            "the options match no problem: give --fu and --ic, --power and --ic, "
            "--fu and --ib, --snth --fk --gamma and --ic, or --fu --cl0 --cw (with --l or --adc)")

    required, optional = PROBLEMS[number]
    missing = sorted(required - given)
    if missing:
        raise SpecificationError(
            f"problem {number} needs " + ", ".join("--" + name for name in missing))
    extra = sorted(given - required - optional)
    if extra:
        raise SpecificationError(
            f"problem {number} does not use " + ", ".join("--" + name for name in extra))
    return number


def finish(results, process, ut, drain_current, ic, leff, weff, load=None):
    """Common results of every problem, from the bias point and the geometry."""
    n = process["n"]
    lambda_c = process["l_sat"] / leff
    efficiency = ekv.transconductance_efficiency(ic, lambda_c)
    gm = drain_current * efficiency / (n * ut)
    gds = ekv.output_conductance(drain_current, process["lambda"], leff)

    results.update(
        ic=ic,
        lambda_c=lambda_c,
        efficiency=efficiency,
        gms=ekv.normalized_transconductance(ic, lambda_c),
        gm=gm,
        ib=drain_current,
        power=process["vdd"] * drain_current,
        ispec=drain_current / ic,
        aspect=weff / leff,
        weff=weff,
        leff=leff,
        w=weff - process["delta_w"],
        l=leff - process["delta_l"],
        gds=gds,
        adc=ekv.dc_gain(gm, gds),
    )
    if load is not None:
        results["cl"] = load
        results["fu"] = ekv.unity_gain_frequency(gm, load)
    return results


def effective_length(process, options):
    length = options.get("l", process["l_min"])
    leff = length + process["delta_l"]
    if leff <= 0:
        raise SpecificationError(f"L = {length:g} m leaves no effective length")
    return leff


def solve(number, options, process, ut):
    n = process["n"]
    results = {"problem": number}

    if number in (1, 2, 3):
        leff = effective_length(process, options)
        lambda_c = process["l_sat"] / leff
        load = options["cl"]

        if number == 1:
            ic = options["ic"]
            gm = ekv.transconductance_for_bandwidth(options["fu"], load)
            current = gm * n * ut / ekv.transconductance_efficiency(ic, lambda_c)
        elif number == 2:
            ic = options["ic"]
            current = options["power"] / process["vdd"]
        else:
            current = options["ib"]
            gm = ekv.transconductance_for_bandwidth(options["fu"], load)
            ic = ekv.inversion_coefficient(gm * n * ut / current, lambda_c)
        weff = ekv.aspect_ratio(current, ic, process["ispec_square"]) * leff
        return finish(results, process, ut, current, ic, leff, weff, load)

    if number == 4:
        ic = options["ic"]
        gm = ekv.transconductance_for_noise(options["snth"], options["gamma"], ut)
        area = ekv.flicker_noise_area(process["kf"], process["cox"], options["snth"], options["fk"])

        # lambda_c depends on the length found here, so iterate from the long-channel case
        lambda_c = 0.0
        for _ in range(100):
            current = gm * n * ut / ekv.transconductance_efficiency(ic, lambda_c)
            aspect = ekv.aspect_ratio(current, ic, process["ispec_square"])
            leff = math.sqrt(area / aspect)
            if abs(process["l_sat"] / leff - lambda_c) <= 1e-12:
                break
            lambda_c = process["l_sat"] / leff
        else:
            raise ekv.InfeasibleError("the length of problem 4 did not converge")
        results["area"] = area
        return finish(results, process, ut, current, ic, leff, aspect * leff, options.get("cl"))

    fu, cl0, cw = options["fu"], options["cl0"], options["cw"]
    ispec_square = process["ispec_square"]

    if number == 5:
        leff = effective_length(process, options)

        def length_for(ic):
            return leff
    else:
        def length_for(ic):
            return ekv.gain_length(ic, options["adc"], n, ut, process["lambda"], process["l_sat"])

    def current_for(ic):
        length = length_for(ic)
        return ekv.self_loaded_current(ic, fu, cl0, cw, length, n, ut, ispec_square,
                                       process["l_sat"] / length)

    ic, current = ekv.minimize_log(current_for)
    if math.isinf(current):
        raise ekv.InfeasibleError(
            f"no bias current reaches f_u = {fu:g} Hz: the drain capacitance C_W W "
            "grows faster than the transconductance at every IC")
    leff = length_for(ic)
    weff = ekv.aspect_ratio(current, ic, ispec_square) * leff
    return finish(results, process, ut, current, ic, leff, weff, cl0 + cw * weff)


def parse(arguments):
    parser = argparse.ArgumentParser(
        description="Size the common-source amplifier of the exercise on a generic process. "
                    "The options given select the problem: --fu --ic --cl (1), "
                    "--power --ic --cl (2), --fu --ib --cl (3), --snth --fk --gamma --ic [--cl] (4), "
                    "--fu --cl0 --cw [--l] (5), --fu --cl0 --cw --adc (6). "
                    "Every value is in SI units.")
    add = parser.add_argument
    add("--fu", type=positive_number, help="unity-gain frequency (Hz)")
    add("--cl", type=positive_number, help="load capacitance (F)")
    add("--ic", type=positive_number, help="inversion coefficient")
    add("--ib", type=positive_number, help="bias current (A)")
    add("--power", type=positive_number, help="power budget at VDD (W)")
    add("--l", type=positive_number, help="drawn length (m), L_min of the process if omitted")
    add("--ut", type=positive_number, default=25.83e-3,
        help="thermal voltage (V), 25.83 mV if omitted")
    add("--snth", type=positive_number,
        help="input-referred thermal noise PSD (V^2/Hz), 9e-16 for 30 nV/sqrt(Hz)")
    add("--fk", type=positive_number, help="flicker noise corner frequency (Hz)")
    add("--gamma", type=positive_number,
        help="thermal noise excess factor referred to G_m, S_nth = 4kT gamma / G_m")
    add("--cl0", type=positive_number, help="load capacitance without the transistor (F)")
    add("--cw", type=positive_number, help="drain capacitance per effective width (F/m)")
    add("--adc", type=positive_number, help="dc gain (V/V), 100 for 40 dB")
    add("--process", type=Path, default=DEFAULT_PROCESS, help="process table (TOML), Table 1 of the exercise if omitted")
    return parser.parse_args(arguments)


def main(arguments=None):
    options = parse(arguments)
    given = {name: getattr(options, name) for name in SPECIFICATION
             if getattr(options, name) is not None}
    try:
        process = load_process(options.process)
        number = choose_problem(set(given))
        results = solve(number, given, process, options.ut)
    except (SpecificationError, ekv.InfeasibleError) as error:
        print(f"cs: error: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")

    if results["w"] < process["w_min"]:
        print(f"cs: warning: W = {results['w']:.3g} m is below W_min", file=sys.stderr)
    if results["l"] < process["l_min"] * (1 - 1e-9):
        print(f"cs: warning: L = {results['l']:.3g} m is below L_min", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
