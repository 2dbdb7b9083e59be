import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import monitor  # noqa: E402
import post  # noqa: E402

DECK = """monrail rail check case
.param vdd=1.98
Vsupply vsource 0 PWL(0 0 100u {vdd} 200u 1.2)
Rsupply vsource VDD 1
vbias bias 0 dc 141m
Vclock clock 0 PULSE(0 1.7 15u 50p 50p 4.95n 10n)
"""


def fast_fall():
    # 1.8 V to 0.7 V in 10 ns at 40 us; filt holds its charge above VDD and decays
    time = np.linspace(0, 60e-6, 6001)
    vdd = np.where(time < 40e-6, 1.8, np.maximum(0.7, 1.8 - (time - 40e-6) * 110e6))
    filt = np.where(time < 40e-6, 1.8, 1.8 * np.exp(-(time - 40e-6) / 0.3e-6))
    return {"time": time, "v(VDD)": vdd, "v(xdut.filt)": filt}


def test_highest_source_reads_pwl_pulse_dc_and_params():
    assert monitor.highest_source(DECK) == pytest.approx(1.98)
    assert monitor.highest_source("Va a 0 PWL(0 0 1u 0.9)\nVb b 0 PULSE(0 1.7 1u 1n 1n 1u 2u)\n") == pytest.approx(1.7)
    assert monitor.highest_source("Va a 0 PWL(0 0 1u 900m)\n") == pytest.approx(0.9)
    assert monitor.highest_source("Va a 0 dc 0.141\n") == pytest.approx(0.141)


@pytest.mark.parametrize("deck, message", [
    ("Rsupply a b 1\n", "no voltage source"),
    ("Va a 0 PWL(0 0 1u volts)\n", "unreadable"),
    ("Va a 0 PWL(0 0 1u {vhigh})\n", "names no .param"),
    ("Va a 0\n", "without a level"),
])
def test_highest_source_refuses_what_it_cannot_read(deck, message):
    with pytest.raises(monitor.SimulationError, match=message):
        monitor.highest_source(deck)


def test_fast_fall_with_filt_above_vdd_passes():
    data = fast_fall()
    assert np.max(data["v(xdut.filt)"] - data["v(VDD)"]) > 1.0
    monitor.check_rails(data, 1.8)


def test_false_operating_point_fails_with_the_node_named():
    data = fast_fall()
    data["v(xdut.filt)"] = np.full_like(data["time"], 4.9e3)
    with pytest.raises(monitor.SimulationError, match=r"v\(xdut\.filt\) reaches 4900"):
        monitor.check_rails(data, 1.8)


@pytest.mark.parametrize("level, fails", [(2.29, False), (2.31, True), (-0.49, False), (-0.51, True)])
def test_rail_bound_is_half_a_volt_outside_the_sources(level, fails):
    data = fast_fall()
    data["v(xdut.vref)"] = np.full_like(data["time"], 0.42)
    data["v(xdut.vref)"][100] = level
    if fails:
        with pytest.raises(monitor.SimulationError, match=r"v\(xdut\.vref\)"):
            monitor.check_rails(data, 1.8)
    else:
        monitor.check_rails(data, 1.8)


def test_bound_follows_the_highest_source_not_a_fixed_supply():
    data = fast_fall()
    data["v(xdut.cs_out)"] = np.full_like(data["time"], 2.4)
    monitor.check_rails(data, 1.98)
    with pytest.raises(monitor.SimulationError):
        monitor.check_rails(data, 1.8)


def test_currents_are_not_bounded_and_nan_fails():
    data = fast_fall()
    data["i(Vmonitor)"] = np.full_like(data["time"], -3.0)
    monitor.check_rails(data, 1.8)
    data["v(RST_N)"] = np.full_like(data["time"], np.nan)
    with pytest.raises(monitor.SimulationError, match="no finite sample"):
        monitor.check_rails(data, 1.8)


def write_record(folder, rows, names=("time", "v(VDD)", "v(xdut.filt)")):
    lines = [" ".join(names)] + [" ".join(row) for row in rows]
    (folder / "cycle.dat").write_text("\n".join(lines) + "\n")


def test_post_reads_the_deck_and_fails_out_of_rail(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    write_record(tmp_path, [("0", "0", "0"), ("1e-6", "1.8", "1.8"), ("2e-6", "1.8", "2.47")])
    post.checked_data(tmp_path, "cycle.dat", ["v(VDD)", "v(xdut.filt)"])
    write_record(tmp_path, [("0", "0", "0"), ("1e-6", "1.8", "1.8"), ("2e-6", "1.8", "2.49")])
    with pytest.raises(monitor.SimulationError, match=r"cycle.dat: v\(xdut\.filt\)"):
        post.checked_data(tmp_path, "cycle.dat", ["v(VDD)", "v(xdut.filt)"])


def test_post_fails_on_a_garbled_record_or_a_missing_deck(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    write_record(tmp_path, [("0", "0", "0"), ("1e-6", "1.8", "x1.8"), ("2e-6", "1.8", "1.8")])
    with pytest.raises(monitor.SimulationError, match="unreadable"):
        post.checked_data(tmp_path, "cycle.dat", ["v(VDD)", "v(xdut.filt)"])
    write_record(tmp_path, [("0", "0"), ("1e-6", "1.8"), ("2e-6", "1.8")], ("time", "v(VDD)"))
    with pytest.raises(monitor.SimulationError, match="columns"):
        post.checked_data(tmp_path, "cycle.dat", ["v(VDD)", "v(xdut.filt)"])
    (tmp_path / "run.sp").unlink()
    with pytest.raises(monitor.SimulationError, match="missing"):
        post.checked_data(tmp_path, "cycle.dat", ["v(VDD)"])


def test_rails_of_a_block_deck_reads_every_vector_it_wrote(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    rows = [("0", "0", "0", "0"), ("1e-6", "1.98", "0.42", "1.98"), ("2e-6", "1.98", "0.42", "1.98")]
    lines = ["time v(vdd) v(vref) v(ready_n)"] + [" ".join(row) for row in rows]
    (tmp_path / "rails.dat").write_text("\n".join(lines) + "\n")
    post.rails(tmp_path)
    (tmp_path / "rails.dat").write_text("\n".join(lines[:-1] + ["2e-6 1.98 -0.6 1.98"]) + "\n")
    with pytest.raises(monitor.SimulationError, match=r"v\(vref\) reaches -0.6"):
        post.rails(tmp_path)
    (tmp_path / "rails.dat").write_text("0 0 0 0\n1e-6 1 1 1\n2e-6 1 1 1\n")
    with pytest.raises(monitor.SimulationError, match="no header"):
        post.rails(tmp_path)


def test_rails_of_a_block_deck_checks_each_transient_and_needs_one(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    header = "time v(vdd) v(vref) v(ready_n)"
    good = [header, "0 0 0 0", "1e-6 1.98 0.42 0", "2e-6 1.98 0.42 0"]
    (tmp_path / "rails_step.dat").write_text("\n".join(good) + "\n")
    (tmp_path / "rails_line.dat").write_text("\n".join(good[:-1] + ["2e-6 1.98 0.42 2.6"]) + "\n")
    with pytest.raises(monitor.SimulationError, match=r"rails_line.dat: .*v\(ready_n\) reaches 2.6"):
        post.rails(tmp_path)
    (tmp_path / "rails_line.dat").write_text("\n".join(good) + "\n")
    post.rails(tmp_path)
    for path in tmp_path.glob("rails*.dat"):
        path.unlink()
    with pytest.raises(monitor.SimulationError, match="no data written"):
        post.rails(tmp_path)


def test_a_vanishing_time_step_is_told_from_other_failures():
    abort = ("Operating point simulation skipped by 'uic',\n"
             "doAnalyses: TRAN:  Timestep too small; time = 0.000247105, timestep = 6.25e-19: "
             "trouble with node \"m.xdut.xref.x62.msky130_fd_pr__nfet_01v8_lvt#drain\"\n\n"
             "tran simulation(s) aborted\n")
    assert monitor.timestep_abort(abort)
    assert not monitor.timestep_abort("Error: unknown subckt: xdut monrail\nsimulation(s) aborted\n")
    assert not monitor.timestep_abort("")


def test_smaller_steps_keep_the_transient_and_shrink_its_largest_step():
    steps = list(monitor.smaller_steps("tran 0.5u 3.42e-4 uic"))
    assert steps == ["tran 0.5u 3.42e-4 uic", "tran 0.5u 3.42e-4 0 5e-08 uic", "tran 0.5u 3.42e-4 0 1.25e-08 uic"]
    assert list(monitor.smaller_steps("tran 20n 46u"))[1] == "tran 20n 46u 0 2e-09"
    assert list(monitor.smaller_steps("op")) == ["op"]


def test_floating_sources_set_no_level():
    deck = ".param vdd=1.8\nVsupply vdd 0 PWL(0 0 20u {vdd})\nVdifference vdiv vref PWL(0 25m 40u {above})\n"
    assert monitor.highest_source(deck) == pytest.approx(1.8)
    with pytest.raises(monitor.SimulationError, match="no voltage source"):
        monitor.highest_source("Vdifference vdiv vref PWL(0 25m 40u 3)\n")
