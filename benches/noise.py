"""1.70 V through 5 ohm and 1 nH, shared with 64 kit inverters toggling at 100 MHz, at the code trimmed at 27 C."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
from monitor import Bench, emit, monitor, note, production_trim, run  # noqa: E402

CLOCK_ON = 15e-6
WINDOW = 1e-6
MIN_RIPPLE = 0.1
INVERTERS = 64


def stimulus(code):
    lines = [
        "Vsupply vsource 0 PWL(0 0 5u 1.7)",
        "Rsupply vsource vseries 5",
        "Lsupply vseries VDD 1n",
        # clock at 100 MHz with 50 ps edges, started once the monitor has released
        f"Vclock vclock_source 0 PULSE(0 1.7 {CLOCK_ON:.9g} 50p 50p 4.95n 10n)",
        "Rclock vclock_source clock 10",
    ]
    for index in range(INVERTERS):
        lines.append(f"Xtoggle{index} clock 0 0 VDD VDD toggle{index} sky130_fd_sc_hd__inv_1")
        lines.append(f"Cfanout{index} toggle{index} 0 10f")
    return "\n".join(lines) + "\n" + monitor(code)


def main():
    bench = Bench()
    code, _ = production_trim(bench)
    end = CLOCK_ON + WINDOW + 0.2e-6
    data = bench.simulate("noise", stimulus(code), f"tran 1n {end:.9g}", ["v(VDD)", "v(RST_N)"],
                          bench.temp)
    time, vdd, rst = data["time"], data["v(VDD)"], data["v(RST_N)"]
    try:
        released, _ = measure.release(time, vdd, rst)
        if released > CLOCK_ON - 2e-6:
            raise measure.MeasureError("not released before the inverters start")
        start, stop = CLOCK_ON + 0.1e-6, CLOCK_ON + 0.1e-6 + WINDOW
        ripple = measure.peak_to_peak(time, vdd, start, stop)
        if ripple < MIN_RIPPLE:
            raise measure.MeasureError(f"local ripple only {ripple * 1e3:.0f} mV peak to peak")
        margin = measure.minimum(time, rst - vdd / 2, start, stop)
    except measure.MeasureError as error:
        note(f"no figure: {error}")
        return
    emit("code", code)
    emit("ripple_mv", ripple * 1e3)
    emit("rst_margin_v", margin)


if __name__ == "__main__":
    run(main)
