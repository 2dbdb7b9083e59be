"""Production trim at 27 C, then the trimmed and untrimmed thresholds at the run's temperature."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from monitor import Bench, emit, production_trim, run, thresholds_at_run  # noqa: E402


def main():
    bench = Bench()
    code, at_27 = production_trim(bench)
    emit("code", code)

    trimmed = thresholds_at_run(bench, code, at_27[code])
    untrimmed = thresholds_at_run(bench, 0, at_27[0])

    rising, falling = trimmed
    emit("vth_fall_v", falling)
    emit("vth_rise_v", rising)
    emit("hyst_mv", (rising - falling) * 1e3)
    emit("vth_fall_untrimmed_v", untrimmed[1])


if __name__ == "__main__":
    run(main)
