"""Reset held from 0.9 V to the threshold on 0 to 1.8 V ramps of 1 us and 100 us, and held low from 0.4 V
on ramps of 1, 10 and 100 us, at the code trimmed at 27 C, with one kit inverter as the only load of RST_N."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
from monitor import SAVED, Bench, emit, monitor, note, production_trim, run, supply, thresholds_at_run  # noqa: E402

HYSTERESIS_WINDOW = (0.020, 0.050)
RAMPS = {"fast": 1e-6, "mid": 10e-6, "slow": 100e-6}
HELD_FROM = ("fast", "slow")


def power_up(bench, code, rise_time):
    end = rise_time + 20e-6
    # the inverter alone: a wire capacitance to ground would hold RST_N low by itself
    data = bench.simulate(f"ramp_{rise_time * 1e6:g}us",
                          supply([(0, 0), (rise_time, 1.8), (end, 1.8)]) + monitor(code, wire=False),
                          f"tran {min(rise_time / 500, 20e-9):.3g} {end:.9g}", SAVED)
    return data["time"], data["v(VDD)"], data["v(RST_N)"]


def worst_fraction(fractions):
    """The low-supply figure is the highest RST_N / VDD over every ramp."""
    if not fractions:
        raise measure.MeasureError("no ramp gave a low-supply fraction")
    return max(fractions)


def main():
    bench = Bench()
    code, at_27 = production_trim(bench)
    emit("code", code)
    ramps = {label: power_up(bench, code, rise_time) for label, rise_time in RAMPS.items()}

    fractions = []
    for label, (time, vdd, rst) in ramps.items():
        try:
            fractions.append(measure.fraction_before_release(time, vdd, rst))
            note(f"{label} ramp: RST_N / VDD at most {fractions[-1]:.3f} from VDD = 0.4 V to the release")
        except measure.MeasureError as error:
            note(f"no {label} low-supply fraction: {error}")
    if len(fractions) == len(ramps):
        emit("rst_frac_max", worst_fraction(fractions))

    rising, falling = thresholds_at_run(bench, code, at_27[code])
    if not HYSTERESIS_WINDOW[0] <= rising - falling <= HYSTERESIS_WINDOW[1]:
        note(f"no figure: reference rising threshold {rising:.4f} V is not 20 to 50 mV above the falling {falling:.4f} V")
        return
    emit("vth_rise_ref_v", rising)
    for label in HELD_FROM:
        time, vdd, rst = ramps[label]
        try:
            _, level = measure.release(time, vdd, rst)
        except measure.MeasureError as error:
            note(f"no {label} figure: {error}")
            continue
        emit(f"margin_{label}_mv", (level - rising) * 1e3)


if __name__ == "__main__":
    run(main)
