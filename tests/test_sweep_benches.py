import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import monitor  # noqa: E402
import post  # noqa: E402
import step  # noqa: E402


def write_current(folder, level, amps, released):
    time = np.linspace(0, 200e-6, 2001)
    vdd = np.minimum(time / 100e-6, 1.0) * level
    rst = vdd if released else np.zeros_like(vdd)
    # 1 uA of ripple at 20 kHz averages out over the 150 to 200 us window
    current = amps + 1e-6 * np.sin(2 * np.pi * 2e4 * time)
    others = post.top_nets("xdut")
    lines = [" time v(VDD) v(RST_N) i(Vmonitor) " + " ".join(others)]
    lines += [f" {t:.9e} {v:.6e} {r:.6e} {i:.6e}" + " 0.4" * len(others) for t, v, r, i in zip(time, vdd, rst, current)]
    (folder / "current.dat").write_text("\n".join(lines) + "\n")
    (folder / "run.sp").write_text(f"monrail current case\nVsupply a 0 PWL(0 0 100u {level})\n")


def figures(text):
    return dict((name, float(value)) for name, value in (line.split(" = ") for line in text.splitlines()))


@pytest.mark.parametrize("level, amps, released", [(1.8, 2.6e-6, True), (1.2, 1.3e-6, False)])
def test_supply_current_at_any_level(tmp_path, capsys, level, amps, released):
    write_current(tmp_path, level, amps, released)
    post.supply(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["i_vdd_ua"] == pytest.approx(amps * 1e6, rel=0.01)
    assert found["released"] == float(released)


def test_supply_current_of_a_garbled_run_fails(tmp_path):
    write_current(tmp_path, 1.8, 2.6e-6, True)
    path = tmp_path / "current.dat"
    path.write_text(path.read_text().replace("e-06", "e-O6", 1))
    with pytest.raises(monitor.SimulationError):
        post.supply(tmp_path)
    path.unlink()
    with pytest.raises(monitor.SimulationError):
        post.supply(tmp_path)


def test_step_level_from_the_parameter():
    assert step.step_level({}) == 1.40
    assert step.step_level({"SIGNOFF_STEP_TO": "0.7"}) == 0.7
    for text in ("1.9", "0", "deep"):
        with pytest.raises(monitor.SimulationError):
            step.step_level({"SIGNOFF_STEP_TO": text})
