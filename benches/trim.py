"""Production trim at 27 C, then the trimmed and untrimmed thresholds at the run's temperature."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError  # noqa: E402
from monitor import Bench, emit, fine_thresholds, note, production_trim, run, thresholds  # noqa: E402


def main():
    bench = Bench()
    code, at_27 = production_trim(bench)
    emit("code", code)

    if bench.temp == 27:
        trimmed, untrimmed = at_27[code], at_27[0]
    else:
        try:
            trimmed = fine_thresholds(bench, code, at_27[code][1], bench.temp, "fine_hot_cold")
        except MeasureError:
            trimmed = thresholds(bench, code, temp=bench.temp)
        try:
            untrimmed = fine_thresholds(bench, 0, at_27[0][1], bench.temp, "fine_hot_cold")
        except MeasureError:
            untrimmed = thresholds(bench, 0, temp=bench.temp)

    rising, falling = trimmed
    emit("vth_fall_v", falling)
    emit("vth_rise_v", rising)
    emit("hyst_mv", (rising - falling) * 1e3)
    emit("vth_fall_untrimmed_v", untrimmed[1])


if __name__ == "__main__":
    run(main)
