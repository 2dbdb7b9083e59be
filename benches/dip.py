"""Brown-outs from a confirmed release: dips to 0.7 V and back, and sags held from 0.9 to 1.4 V, at the code trimmed at 27 C."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
from monitor import SAVED, Bench, emit, monitor, note, production_trim, run, supply, thresholds_at_run  # noqa: E402

DIP_AT = 40e-6
HOLD = 10e-6
FALLS = (10e-9, 1e-6)
RETURNS = (10e-9, 1e-6, 100e-6)
SAGS = (0.9, 1.0, 1.1, 1.2, 1.3, 1.4)


def brown_out(bench, code, name, low, fall, back):
    bottom_end = DIP_AT + fall + HOLD
    points = [(0, 0), (20e-6, 1.8), (DIP_AT, 1.8), (DIP_AT + fall, low), (bottom_end, low)]
    end = bottom_end
    if back is not None:
        end = bottom_end + back
        points.append((end, 1.8))
    end += 20e-6 if back is not None else 0
    points.append((end, points[-1][1]))
    data = bench.simulate(name, supply(points) + monitor(code), f"tran 50n {end:.9g}", SAVED)
    time, vdd, rst = data["time"], data["v(VDD)"], data["v(RST_N)"]
    released, _ = measure.release(time, vdd, rst)
    if released > DIP_AT - 2e-6:
        raise measure.MeasureError(f"{name}: not released before the brown-out")
    asserted, _ = measure.assertion(time, vdd, rst, start=DIP_AT)
    if low >= 0.9 and not measure.held_low(time, vdd, rst, asserted + 0.1e-6, bottom_end, vdd_min=low - 0.01):
        raise measure.MeasureError(f"{name}: reset not held during the sag")
    again = None
    if back is not None:
        _, again = measure.release(time, vdd, rst, start=bottom_end)
    return (asserted - DIP_AT) * 1e6, again


def main():
    bench = Bench()
    code, at_27 = production_trim(bench)
    emit("code", code)
    rising, _ = thresholds_at_run(bench, code, at_27[code])
    worst_assert, worst_margin = None, None
    cases = [(f"dip_{fall * 1e9:g}ns_{back * 1e9:g}ns", 0.7, fall, back) for fall in FALLS for back in RETURNS]
    cases += [(f"sag_{low:g}v", low, 1e-6, None) for low in SAGS]
    for name, low, fall, back in cases:
        try:
            t_assert, again = brown_out(bench, code, name, low, fall, back)
        except measure.MeasureError as error:
            note(f"no figure: {error}")
            return
        worst_assert = t_assert if worst_assert is None else max(worst_assert, t_assert)
        line = f"{name}: asserted {t_assert:.3f} us after the fall began"
        if again is not None:
            margin = (again - rising) * 1e3
            worst_margin = margin if worst_margin is None else min(worst_margin, margin)
            line += f", released at {again:.4f} V, {margin:+.1f} mV from the rising threshold"
        note(line)
    emit("t_assert_us", worst_assert)
    emit("margin_mv", worst_margin)


if __name__ == "__main__":
    run(main)
