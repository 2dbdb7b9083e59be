"""Behavioural model against the transistors on the falling threshold, parameters from block runs at the same corner."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_params as params  # noqa: E402
from measure import MeasureError  # noqa: E402
from monitor import (ROOT, TRIM_TARGET, Bench, SimulationError, code_bits, emit, fine_thresholds,  # noqa: E402
                     note, rst_load, run, supply, thresholds, trim_code)

SOURCE = ROOT / "model" / "monrail.va"
LEVEL = TRIM_TARGET
REFERENCE_TEMPS = (-40, 27, 85)
SLOW = 1e3


def compile_model(folder):
    if not shutil.which("openvaf"):
        raise SimulationError("openvaf not found")
    target = Path(folder) / "monrail.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise SimulationError("openvaf failed on model/monrail.va:\n" + result.stdout + result.stderr)
    return target


def output_levels(bench):
    """Schmitt levels of the output block: filt up and down at 0.1 V/us."""
    top = 30e-6 + LEVEL / 0.1e6
    end = top + LEVEL / 0.1e6 + 5e-6
    stimulus = (supply([(0, 0), (20e-6, LEVEL), (end, LEVEL)])
                + f"Vfilt filt_source 0 PWL(0 0 30u 0 {top:.9g} {LEVEL} {end - 5e-6:.9g} 0)\n"
                + "Rfilt filt_source filt 1k\n"
                + "Xout VDD 0 filt RST_N monrail_output\n" + rst_load())
    data = bench.simulate("output", stimulus, f"tran 20n {end:.9g}", ["v(VDD)", "v(filt)", "v(RST_N)"])
    return params.schmitt_levels(data["time"], data["v(filt)"], data["v(RST_N)"], data["v(VDD)"], 30e-6, top)


def reference(bench, temp):
    """vref settled at VDD = 1.54 V, and the supply at which ready_n falls on
    a 0 to 1.54 V ramp of 60 us; the deglitch cell holds the pull-up of ready_n."""
    stimulus = (supply([(0, 0), (60e-6, LEVEL), (120e-6, LEVEL)])
                + "Xref VDD 0 vref pbias ready_n monrail_reference\n"
                + "Xdgl VDD filt ready_n VDD 0 monrail_deglitch\n")
    data = bench.simulate(f"reference_{temp:g}C", stimulus, "tran 0.2u 120u",
                          ["v(VDD)", "v(vref)", "v(ready_n)"], temp)
    vref = params.settled(data["time"], data["v(vref)"], 100e-6, 120e-6, 0.2e-3)
    ready = params.ready_level(data["time"], data["v(VDD)"], data["v(ready_n)"])
    return vref, ready


def comparator(bench, ratio_guess):
    """Trip points of vdiv - vref on a ramp of +16 to -16 mV and back at the
    rate that a 1 mV/us supply ramp gives at the divider tap, with the
    reference as bias and the deglitch cell as load. Also the rise time
    constant of filt, which the comparator's pull-up sets."""
    swing = 16e-3
    rate = ratio_guess * SLOW
    turn = 60e-6 + 2 * swing / rate
    end = turn + 2 * swing / rate
    stimulus = (supply([(0, 0), (20e-6, LEVEL), (end, LEVEL)])
                + "Xref VDD 0 vref pbias ready_n monrail_reference\n"
                + "Xcmp VDD 0 vdiv vref pbias cs_out monrail_comparator\n"
                + "Xdgl cs_out filt ready_n VDD 0 monrail_deglitch\n"
                + "Efollow follow 0 vref 0 1\n"
                + f"Vdifference vdiv_source follow PWL(0 {swing} 60u {swing} {turn:.9g} {-swing} {end:.9g} {swing})\n"
                + "Rdivider vdiv_source vdiv 600k\n"
                + "Cdivider vdiv 0 20f\n")
    data = bench.simulate("comparator", stimulus, f"tran 0.2u {end:.9g}",
                          ["v(VDD)", "v(vdiv)", "v(vref)", "v(cs_out)", "v(filt)"])
    time, vdd = data["time"], data["v(VDD)"]
    difference = data["v(vdiv)"] - data["v(vref)"]
    falling, rising = params.trip_points(time, difference, data["v(cs_out)"], vdd, 60e-6, turn)
    return falling, rising, time, vdd, data, turn


def filter_rise(time, vdd, data, turn, high):
    """Rise time constant of filt from the comparator's release to the
    output's upper level."""
    released = params.crossing(time, data["v(cs_out)"], vdd / 2, falling=False, start=turn)
    return params.rise_time_constant(time, data["v(filt)"], vdd, released, high)


def deglitch(bench, low):
    """Fall time constant of filt after a 10 ns step of cs_out from VDD to 0
    with ready_n held low, timed to the output's lower level."""
    step_at = 40e-6
    stimulus = (supply([(0, 0), (20e-6, LEVEL), (step_at + 20e-6, LEVEL)])
                + f"Vcs cs_out 0 PWL(0 0 20u {LEVEL} {step_at:.9g} {LEVEL} {step_at + 10e-9:.9g} 0)\n"
                + "Vready ready_n 0 0\n"
                + "Xdgl cs_out filt ready_n VDD 0 monrail_deglitch\n")
    data = bench.simulate("deglitch", stimulus, f"tran 10n {step_at + 20e-6:.9g}", ["v(VDD)", "v(filt)"])
    return params.decay_time_constant(data["time"], data["v(filt)"], data["v(VDD)"], step_at, low)


def divider_ratios(bench, codes, name):
    """vdiv / VDD of one divider instance a code, settled at VDD = 1.54 V."""
    lines = [supply([(0, 0), (10e-6, LEVEL), (30e-6, LEVEL)])]
    for index, code in enumerate(codes):
        for bit, level in enumerate(code_bits(code)):
            lines.append(f"Rtrim{index}_{bit} {'VDD' if level else '0'} trim{index}_{bit} 1k")
        pins = " ".join(f"trim{index}_{bit}" for bit in range(5))
        lines.append(f"Xdiv{index} VDD 0 {pins} vdiv{index} monrail_divider")
        lines.append(f"Cdiv{index} vdiv{index} 0 20f")
    vectors = ["v(VDD)"] + [f"v(vdiv{index})" for index in range(len(codes))]
    data = bench.simulate(name, "\n".join(lines) + "\n", "tran 0.1u 30u", vectors)
    vdd = params.settled(data["time"], data["v(VDD)"], 25e-6, 30e-6, 1e-4)
    return {code: params.settled(data["time"], data[f"v(vdiv{index})"], 25e-6, 30e-6, 1e-4) / vdd
            for index, code in enumerate(codes)}


def model_device(values):
    card = " ".join(f"{name}={value:.9g}" for name, value in values.items())

    def device(code):
        from monitor import trim_pins
        return (trim_pins(code)
                + "Ndut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RST_N monrail_card\n"
                + f".model monrail_card monrail_model {card}\n"
                + rst_load())
    return device


def main():
    bench = Bench()

    low, high = output_levels(bench)
    emit("schmitt_low", low)
    emit("schmitt_high", high)

    references = {temp: reference(bench, temp) for temp in REFERENCE_TEMPS}
    if bench.temp not in references:
        references[bench.temp] = reference(bench, bench.temp)
    vref_27, vref_tc1, vref_tc2 = params.vref_law([(temp, references[temp][0]) for temp in REFERENCE_TEMPS])
    vref = references[bench.temp][0]
    v_ready = references[bench.temp][1]
    emit("vref_v", vref)
    emit("v_ready_v", v_ready)

    trip_fall, trip_rise, time, vdd, data, turn = comparator(bench, vref / LEVEL)
    tau_rise = filter_rise(time, vdd, data, turn, high)
    emit("trip_fall_mv", trip_fall * 1e3)
    emit("trip_rise_mv", trip_rise * 1e3)
    emit("tau_rise_us", tau_rise * 1e6)

    tau = deglitch(bench, low)
    emit("tau_us", tau * 1e6)

    ratio_0 = divider_ratios(bench, [0], "divider_code0")[0]
    code = trim_code((vref + trip_fall) / ratio_0)
    other = code if code != 0 else -16
    ratio_other = divider_ratios(bench, [other], "divider_code")[other]
    step = params.trim_step(ratio_0, ratio_other, other)
    emit("code", code)
    emit("ratio0", ratio_0)
    emit("trim_step_pct", step * 100)

    values = {"vref_27": vref_27, "vref_tc1": vref_tc1, "vref_tc2": vref_tc2,
              "ratio0": ratio_0, "trim_step": step, "trip_fall": trip_fall, "trip_rise": trip_rise,
              "tau": tau, "tau_rise": tau_rise, "v_ready": v_ready,
              "schmitt_low": low, "schmitt_high": high}
    osdi = compile_model(bench.folder)
    control = [f"pre_osdi {osdi}"]
    guess = (vref + trip_fall) / params.ratio_at(code, ratio_0, step)
    model_rise, model_fall = fine_thresholds(bench, code, guess, bench.temp, "model",
                                             dut=model_device(values), control=control)
    emit("model_vth_fall_v", model_fall)
    emit("model_vth_rise_v", model_rise)

    try:
        rise, fall = fine_thresholds(bench, code, model_fall, bench.temp, "transistors")
    except MeasureError as error:
        note(f"transistor threshold outside the model's window ({error}), searching again")
        rise, fall = thresholds(bench, code, temp=bench.temp)
    emit("vth_fall_v", fall)
    emit("vth_rise_v", rise)
    emit("rise_err_mv", abs(model_rise - rise) * 1e3)
    emit("vth_err_mv", abs(model_fall - fall) * 1e3)
    note(f"static threshold (vref + trip_fall) / ratio = {guess:.4f} V; filter delay to the lower level "
         f"{tau * math.log(1 / low) * 1e6:.2f} us")


def checked(main):
    """A parameter that a block run does not give fails the bench."""
    def wrapped():
        try:
            main()
        except MeasureError as error:
            raise SimulationError(f"no model parameter: {error}") from None
    return wrapped


if __name__ == "__main__":
    run(checked(main))
