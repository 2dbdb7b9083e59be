"""Figures of the plain-deck benches, from the vectors that each deck writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
from monitor import TOP_NETS, SimulationError, check_rails, emit, highest_source, note, read_wrdata, saved_vectors  # noqa: E402


def checked_data(folder, name, vectors):
    """The vectors that a deck wrote, after the rail check against the
    highest source of the deck as it ran (run.sp)."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise SimulationError(f"the deck {deck} is missing")
    data = read_wrdata(folder / name, vectors)
    try:
        check_rails(data, highest_source(deck.read_text()))
    except SimulationError as error:
        raise SimulationError(f"{name}: {error}") from None
    return data


def top_nets(instance):
    return [f"v({instance}.{net})" for net in TOP_NETS]


def cycle(folder):
    data = checked_data(folder, "cycle.dat", ["v(VDD)", "v(RST_N)"] + top_nets("xdut"))
    time, vdd, rst = data["time"], data["v(VDD)"], data["v(RST_N)"]
    released, _ = measure.release(time, vdd, rst)
    if released > 130e-6:
        raise measure.MeasureError("not released before the dip")
    _, vth_fall = measure.assertion(time, vdd, rst, start=135e-6)
    if not measure.held_low(time, vdd, rst, 585e-6 - 1e-6, 585e-6):
        raise measure.MeasureError("reset not asserted at the bottom of the dip")
    measure.release(time, vdd, rst, start=585e-6)
    if rst[-1] < vdd[-1] / 2:
        raise measure.MeasureError("not released again after the dip")
    emit("vth_fall_v", vth_fall)


def settled_current(folder):
    """Average supply current of the current deck, and RST_N and VDD at the end."""
    data = checked_data(folder, "current.dat", ["v(VDD)", "v(RST_N)", "i(Vmonitor)"] + top_nets("xdut"))
    amps = measure.average(data["time"], data["i(Vmonitor)"], 150e-6, 200e-6)
    return amps, data["v(RST_N)"][-1], data["v(VDD)"][-1]


def current(folder):
    amps, rst, vdd = settled_current(folder)
    if rst < vdd / 2:
        raise measure.MeasureError("monitor not released at 1.8 V")
    emit("i_vdd_ua", amps * 1e6)


def supply(folder):
    """Current at any supply level, asserted or released, with the state of RST_N at the end."""
    amps, rst, vdd = settled_current(folder)
    emit("i_vdd_ua", amps * 1e6)
    emit("released", float(rst > vdd / 2))


# design windows of the settled reference
VREF_WINDOW = (0.38, 0.46)
LOOP_CURRENT_WINDOW = (100e-9, 400e-9)
BIAS_RESISTOR = 294e3


def startup(folder):
    """Both ramps ran on one monitor Xdut, one after the other."""
    worst = None
    for ramp, ramp_end in (("fast", 100e-6), ("slow", 10e-3)):
        vectors = ["v(VDD)", "v(xdut.vref)", "v(xdut.xref.rs)"]
        vectors += [net for net in top_nets("xdut") if net not in vectors]
        data = checked_data(folder, f"startup_{ramp}.dat", vectors)
        time, vdd, vref = data["time"], data["v(VDD)"], data["v(xdut.vref)"]
        loop_current = data["v(xdut.xref.rs)"] / BIAS_RESISTOR
        settled = vref[-1]
        if not VREF_WINDOW[0] <= settled <= VREF_WINDOW[1]:
            raise measure.MeasureError(f"settled vref {settled:.4f} V outside its window on the {ramp} ramp")
        if not LOOP_CURRENT_WINDOW[0] <= loop_current[-1] <= LOOP_CURRENT_WINDOW[1]:
            raise measure.MeasureError(f"loop current {loop_current[-1]:.3g} A outside its window on the {ramp} ramp")
        if time[-1] - ramp_end < 100e-6:
            raise measure.MeasureError("hold after the ramp too short")
        within = measure.settles_above(time, vref, settled, 0.02, vdd)
        note(f"{ramp} ramp: vref within 2 % of {settled:.4f} V from VDD = {within:.4f} V")
        worst = within if worst is None else max(worst, within)
    emit("vref_ok_vdd_v", worst)


def rails(folder):
    """The rail check alone, for a block deck that measures in ngspice and
    writes every node it saves to rails.dat, or to one rails_*.dat a transient."""
    paths = sorted(folder.glob("rails*.dat"))
    if not paths:
        raise SimulationError("no data written: rails.dat")
    for path in paths:
        checked_data(folder, path.name, saved_vectors(path))


BENCHES = {"cycle": cycle, "current": current, "supply": supply, "startup": startup, "rails": rails}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit("usage: post.py " + "|".join(BENCHES))
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        BENCHES[sys.argv[1]](folder)
    except SimulationError as error:
        sys.exit(f"error: {error}")
    except measure.MeasureError as error:
        note(f"no figure: {error}")


if __name__ == "__main__":
    main()
