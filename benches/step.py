"""Supply step from 1.8 V to 1.40 V in 10 ns after at least 2 us of release, at the code trimmed at 27 C.

A parameter step_to (SIGNOFF_STEP_TO) moves the bottom of the step for the datasheet's sweep.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
from monitor import SAVED, Bench, SimulationError, emit, monitor, note, production_trim, run, supply  # noqa: E402

STEP_AT = 40e-6
STEP_TO = 1.40


def step_level(environment=os.environ):
    text = environment.get("SIGNOFF_STEP_TO")
    if text is None:
        return STEP_TO
    try:
        level = float(text)
    except ValueError:
        raise SimulationError(f"step_to {text!r} is not a number") from None
    if not 0 < level < 1.8:
        raise SimulationError(f"step_to {level} V is not between 0 and 1.8 V")
    return level


def main():
    bench = Bench()
    low = step_level()
    code, _ = production_trim(bench)
    points = [(0, 0), (20e-6, 1.8), (STEP_AT, 1.8), (STEP_AT + 10e-9, low), (STEP_AT + 6e-6, low)]
    data = bench.simulate("step", supply(points) + monitor(code), f"tran 20n {STEP_AT + 6e-6:.9g}",
                          SAVED, bench.temp)
    time, vdd, rst = data["time"], data["v(VDD)"], data["v(RST_N)"]
    try:
        released, _ = measure.release(time, vdd, rst)
        if released > STEP_AT - 2e-6:
            raise measure.MeasureError(f"released only {(STEP_AT - released) * 1e6:.2f} us before the step")
        asserted, _ = measure.assertion(time, vdd, rst, start=STEP_AT)
    except measure.MeasureError as error:
        note(f"no figure: {error}")
        return
    emit("code", code)
    emit("t_assert_us", (asserted - STEP_AT) * 1e6)


if __name__ == "__main__":
    run(main)
