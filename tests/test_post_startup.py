import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
import post  # noqa: E402
from monitor import SimulationError  # noqa: E402


def write_ramp(folder, ramp, settle_at, ramp_end, hold):
    # vref far off until VDD reaches settle_at, then at 0.42 V; loop current 170 nA
    time = np.linspace(0, ramp_end + hold, 4001)
    vdd = np.minimum(time / ramp_end, 1.0) * 1.8
    vref = np.where(vdd < settle_at, 0.9 * vdd, 0.42)
    rs = np.full_like(time, 170e-9 * post.BIAS_RESISTOR)
    # the other top nets of the monitor, inside the rails
    others = [net for net in post.top_nets("xdut") if net != "v(xdut.vref)"]
    lines = ["time v(VDD) v(xdut.vref) v(xdut.xref.rs) " + " ".join(others)]
    lines += [f"{t:.9e} {a:.9e} {b:.9e} {c:.9e}" + " 0.5" * len(others) for t, a, b, c in zip(time, vdd, vref, rs)]
    (folder / f"startup_{ramp}.dat").write_text("\n".join(lines) + "\n")
    (folder / "run.sp").write_text("monrail startup case\nVsupply a 0 PWL(0 0 100u 1.8 300u 1.8)\n")


def figure(capsys):
    out = capsys.readouterr().out
    return float(out.split("vref_ok_vdd_v = ")[1].split()[0])


@pytest.mark.parametrize("fast, slow", [(1.30, 1.10), (1.10, 1.30)])
def test_startup_takes_the_later_ramp(tmp_path, capsys, fast, slow):
    write_ramp(tmp_path, "fast", fast, 100e-6, 200e-6)
    write_ramp(tmp_path, "slow", slow, 10e-3, 200e-6)
    post.startup(tmp_path)
    assert figure(capsys) == pytest.approx(max(fast, slow), abs=0.01)


def test_startup_needs_both_ramps(tmp_path):
    write_ramp(tmp_path, "fast", 1.2, 100e-6, 200e-6)
    with pytest.raises(SimulationError):
        post.startup(tmp_path)


def test_startup_rejects_a_short_hold(tmp_path):
    write_ramp(tmp_path, "fast", 1.2, 100e-6, 50e-6)
    write_ramp(tmp_path, "slow", 1.2, 10e-3, 200e-6)
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)


def test_startup_rejects_a_garbled_file(tmp_path):
    write_ramp(tmp_path, "fast", 1.2, 100e-6, 200e-6)
    write_ramp(tmp_path, "slow", 1.2, 10e-3, 200e-6)
    path = tmp_path / "startup_slow.dat"
    path.write_text(path.read_text().replace("e-03", "e-0x", 1))
    with pytest.raises(SimulationError):
        post.startup(tmp_path)
