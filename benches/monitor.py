"""Simulation harness for the command benches of the whole monitor.

A bench builds decks from the corner header and the cell netlist that the
sign-off tool hands over ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), the hand-written
top and its own stimulus, runs ngspice in $SIGNOFF_DIR and reads the vectors
back. Any failure raises SimulationError; the bench then exits non-zero.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "monrail.spice"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# trim law of the divider: Vth(c) = Vth0 (1 + (c + 1/2) s)
TRIM_STEP = 0.00778
TRIM_TARGET = 1.54
CODES = range(-16, 16)


class SimulationError(Exception):
    pass


# nets of the hand-written top that every run of the whole monitor saves for the rail check
TOP_NETS = ["vref", "pbias", "vdiv", "cs_out", "filt", "ready_n"]
RAIL_MARGIN = 0.5
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word, params=None):
    """A SPICE number with its scale suffix, or a {name} from the deck's .param lines."""
    text = word.strip().lower()
    braced = re.fullmatch(r"\{\s*(\w+)\s*\}", text)
    if braced:
        if params is None or braced.group(1) not in params:
            raise SimulationError(f"source level {word} names no .param of the deck")
        return params[braced.group(1)]
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text)
    if not match:
        raise SimulationError(f"unreadable source level {word!r}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def highest_source(deck):
    """Highest level of the deck's independent voltage sources to ground (DC, PWL, PULSE)."""
    params = {}
    for name, value in re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)", deck):
        try:
            params[name.lower()] = spice_number(value)
        except SimulationError:
            continue
    levels = []
    for negative, spec in re.findall(r"(?im)^v\S*[ \t]+\S+[ \t]+(\S+)(.*)$", deck):
        # a floating source sets a difference, not a level
        if negative.lower() not in ("0", "gnd", "vss"):
            continue
        shaped = re.match(r"(?i)\s*(pwl|pulse)\s*\((.*)\)", spec)
        if shaped:
            numbers = [spice_number(word, params) for word in shaped.group(2).replace(",", " ").split()]
            levels += numbers[1::2] if shaped.group(1).lower() == "pwl" else numbers[:2]
            continue
        words = spec.split()
        if words and words[0].lower() == "dc":
            words = words[1:]
        if not words:
            raise SimulationError(f"voltage source without a level: {spec!r}")
        levels.append(spice_number(words[0], params))
    if not levels:
        raise SimulationError("the deck has no voltage source")
    return max(levels)


# ngspice can jump to a false solution of the res_xhigh_po body within one time step,
# where its voltage coefficient turns the resistance negative at hundreds of volts; a
# deck that lands there, or aborts on a vanishing time step on its way there, is run
# again with a smaller largest step
RETRY_STEP_FRACTIONS = (10, 40)


def timestep_abort(log_text):
    """True when ngspice gave up a transient because its time step vanished."""
    return bool(re.search(r"^doAnalyses: TRAN:\s+Timestep too small", log_text, re.M))


def smaller_steps(analysis):
    """The transient as given, then with its largest time step at a tenth and a
    fortieth of the print step."""
    yield analysis
    words = analysis.split()
    if words[0] != "tran" or len(words) < 3:
        return
    step = spice_number(words[1])
    rest = " uic" if "uic" in words else ""
    for fraction in RETRY_STEP_FRACTIONS:
        yield f"tran {words[1]} {words[2]} 0 {step / fraction:.3g}{rest}"


def check_rails(data, highest):
    """Every saved node voltage stays within -0.5 V and the bench's highest
    source voltage + 0.5 V. A node outside is a false operating point or a
    broken run, so it fails as a simulation error with the node named. The
    bound is not the instantaneous VDD: filt sits above VDD after a fast fall."""
    low, high = -RAIL_MARGIN, highest + RAIL_MARGIN
    for name, values in data.items():
        if not name.lower().startswith("v("):
            continue
        values = np.asarray(values, dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise SimulationError(f"{name} holds no finite sample")
        if values.min() < low or values.max() > high:
            worst = values.min() if values.min() < low else values.max()
            raise SimulationError(f"{name} reaches {worst:.4g} V, outside {low:g} to {high:g} V")


def code_bits(code):
    if code not in CODES:
        raise ValueError(f"trim code {code} outside -16..15")
    return [(code >> bit) & 1 for bit in range(5)]


def centre_threshold(vth_code0):
    return vth_code0 / (1 + TRIM_STEP / 2)


def trim_code(vth_code0, target=TRIM_TARGET):
    """Code whose threshold by the trim law lies nearest the target."""
    centre = centre_threshold(vth_code0)
    code = round((target / centre - 1) / TRIM_STEP - 0.5)
    return max(min(code, 15), -16)


def kit_cell(name, folder):
    """Copy one standard cell of the kit into the run folder."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    if not library.is_file():
        raise SimulationError(f"kit cell library missing: {library}")
    text = library.read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
    if not match:
        raise SimulationError(f"{name} not found in the kit library")
    path = Path(folder) / f"{name}.spice"
    path.write_text(match.group(0) + "\n")
    return path


class Bench:
    def __init__(self):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
                   if not os.environ.get(key)]
        if missing:
            raise SimulationError("not run by the sign-off tool, missing " + " ".join(missing))
        self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        if not self.netlist.is_file() or not TOP.is_file():
            raise SimulationError("cell netlist or top netlist missing")
        self.inverter = kit_cell("sky130_fd_sc_hd__inv_1", self.folder)

    def deck(self, name, stimulus, analysis, vectors, temp=None, control=()):
        header = self.header
        if temp is not None:
            header, count = re.subn(r"^\.temp .*$", f".temp {temp}", header, flags=re.M)
            if count != 1:
                raise SimulationError("header has no single .temp line")
        data = self.folder / f"{name}.dat"
        lines = [
            header.rstrip(),
            f".include {self.netlist}",
            f".include {TOP}",
            f".include {self.inverter}",
            stimulus.rstrip(),
            ".control",
            *control,
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            analysis,
            f"wrdata {data} " + " ".join(vectors),
            "quit 0",
            ".endc",
            ".end",
        ]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        return path, data

    def simulate(self, name, stimulus, analysis, vectors, temp=None, control=()):
        """Every transient starts from its sources at 0 V with uic, so no
        operating point is solved, and a saved node outside the rails fails
        the run. A monitor instance Xdut also has its top nets saved."""
        if analysis.startswith("tran") and "uic" not in analysis.split():
            analysis += " uic"
        if re.search(r"(?im)^Xdut\b.*\bmonrail$", stimulus):
            vectors = list(vectors) + [f"v(xdut.{net})" for net in TOP_NETS if f"v(xdut.{net})" not in vectors]
        for attempt, analysis in enumerate(smaller_steps(analysis)):
            path, data = self.deck(name, stimulus, analysis, vectors, temp, control)
            if data.exists():
                data.unlink()
            log = self.folder / f"{name}.log"
            with open(log, "w") as stream:
                result = subprocess.run(["ngspice", "-b", str(path)], cwd=self.folder,
                                        stdout=stream, stderr=subprocess.STDOUT)
            text = log.read_text(errors="replace")
            if timestep_abort(text):
                failure = f"{path.name}: time step too small, see {log.name}"
                note(f"{failure} ({analysis}); a false solution of the simulator")
                continue
            if result.returncode != 0 or re.search(r"^(Error|.*simulation\(s\) aborted)", text, re.M):
                raise SimulationError(f"ngspice failed on {path.name}, see {log.name}")
            values = read_wrdata(data, vectors)
            try:
                check_rails(values, highest_source(path.read_text()))
                return values
            except SimulationError as error:
                failure = f"{path.name}: {error}"
                note(f"{failure} ({analysis}); a false solution of the simulator")
        raise SimulationError(failure)


def saved_vectors(path):
    """The vector names that the header of a wrdata record gives, after time."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no data written: {path.name}")
    names = path.read_text().split("\n", 1)[0].split()
    if len(names) < 2 or names[0] != "time":
        raise SimulationError(f"{path.name} has no header of vector names")
    return names[1:]


def read_wrdata(path, vectors):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no data written: {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"too few samples in {path.name}")
    names = lines[0].split()
    try:
        values = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"unreadable sample in {path.name}: {error}") from None
    if values.ndim != 2 or values.shape[1] != len(names) or len(names) != len(vectors) + 1:
        raise SimulationError(f"columns of {path.name} do not match the saved vectors")
    data = {"time": values[:, 0]}
    for index, vector in enumerate(vectors, start=1):
        data[vector] = values[:, index]
    return data


def supply(points, resistance=1.0):
    """Supply through a series resistance, from (time, volts) points."""
    pwl = " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points)
    return f"Vsupply vsource 0 PWL({pwl})\nRsupply vsource VDD {resistance}\n"


def trim_pins(code):
    """Each TRIM pin tied to VDD or VSS through 1 kOhm, as fuse latches on VDD would drive it."""
    lines = []
    for bit, level in enumerate(code_bits(code)):
        rail = "VDD" if level else "0"
        lines.append(f"Rtrim{bit} {rail} TRIM{bit} 1k")
    return "\n".join(lines) + "\n"


def rst_load(load_supply="VDD", wire=True):
    """RST_N driving a kit inverter and 20 fF of wire, or the inverter alone."""
    load = f"Xload RST_N 0 0 {load_supply} {load_supply} rst_load sky130_fd_sc_hd__inv_1\n"
    return load + "Cwire RST_N 0 20f\nCnext rst_load 0 5f\n" if wire else load


def monitor(code, load_supply="VDD", wire=True):
    """The monitor with its trim code and its RST_N load."""
    return (trim_pins(code)
            + "Xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RST_N monrail\n"
            + rst_load(load_supply, wire))


def ramp(start, stop, rate):
    """Duration of a supply ramp at `rate` in V/s."""
    return abs(stop - start) / rate


def emit(name, value):
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def note(text):
    print(f"note: {text}", file=sys.stderr)


def run(main):
    """A failed simulation fails the bench; a figure whose precondition
    did not hold is left out by the bench itself and fails its row."""
    try:
        main()
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


# threshold search on slow ramps; rates in V/s
FAST = 10e3
SLOW = 1e3
RETURN_SPAN = 0.14
SAVED = ["v(VDD)", "v(RST_N)"]


def coarse_thresholds(bench, code, temp=None, name="coarse"):
    """Up from 0.9 V and down again at 10 mV/us. Returns (rising, falling)
    with RST_N held low from 0.9 V until release."""
    from measure import assertion, held_low, release

    points = [(0, 0), (10e-6, 0.9)]
    top_time = 10e-6 + ramp(0.9, 1.8, FAST)
    points += [(top_time, 1.8), (top_time + 20e-6, 1.8)]
    end = top_time + 20e-6 + ramp(1.8, 1.2, FAST)
    points.append((end, 1.2))
    data = bench.simulate(f"{name}_{code}", supply(points) + monitor(code),
                          f"tran 0.2u {end:.9g}", SAVED, temp)
    time, vdd, rst = data["time"], data["v(VDD)"], data["v(RST_N)"]
    released, rising = release(time, vdd, rst, start=10e-6)
    if released > top_time + 10e-6:
        raise SimulationError(f"code {code} never releases at 1.8 V")
    if not held_low(time, vdd, rst, 10e-6, released - 0.2e-6):
        raise SimulationError(f"code {code}: RST_N not held low from 0.9 V")
    _, falling = assertion(time, vdd, rst, start=top_time + 20e-6)
    return rising, falling


def fine_thresholds(bench, code, guess, temp=None, name="fine", window=0.04, dut=None, control=()):
    """From a confirmed release at 1.8 V, down at 1 mV/us through the
    guessed falling threshold, then back up at 1 mV/us from just below it.
    `dut` gives the device under test for a code (the monitor by default).
    Returns (rising, falling)."""
    from measure import MeasureError, assertion, release

    start = min(guess + window, 1.78)
    bottom = guess - window
    points = [(0, 0), (20e-6, 1.8), (40e-6, 1.8)]
    t = 40e-6 + ramp(1.8, start, FAST)
    points.append((t, start))
    t_bottom = t + ramp(start, bottom, SLOW)
    points.append((t_bottom, bottom))
    # the way back covers 140 mV above the bottom, so a die with twice the
    # largest hysteresis allowed still gives both thresholds
    top = min(bottom + RETURN_SPAN, 1.8)
    end = t_bottom + ramp(bottom, top, SLOW)
    points.append((end, top))
    device = (dut or monitor)(code)
    data = bench.simulate(f"{name}_{code}", supply(points) + device,
                          f"tran 0.5u {end:.9g}", SAVED, temp, control)
    time, vdd, rst = data["time"], data["v(VDD)"], data["v(RST_N)"]
    released, _ = release(time, vdd, rst)
    if released > 38e-6:
        raise SimulationError(f"code {code} not released before the ramp")
    assert_time, falling = assertion(time, vdd, rst, start=t)
    if assert_time > t_bottom:
        raise MeasureError("falling threshold below the search window")
    if falling > start - 0.002:
        raise MeasureError("falling threshold at the top of the search window")
    _, rising = release(time, vdd, rst, start=t_bottom)
    return rising, falling


def thresholds(bench, code, guess=None, temp=None):
    if guess is None:
        _, guess = coarse_thresholds(bench, code, temp)
    return fine_thresholds(bench, code, guess, temp)


def thresholds_at_run(bench, code, measured_27):
    """(rising, falling) at the run's own temperature: the 27 C figures when
    the run is at 27 C, else a fine search near the 27 C falling threshold,
    and a coarse one first if it lies outside that window."""
    from measure import MeasureError

    if bench.temp == 27:
        return measured_27
    try:
        return fine_thresholds(bench, code, measured_27[1], bench.temp, "fine_run_temp")
    except MeasureError:
        return thresholds(bench, code, temp=bench.temp)


def production_trim(bench, temp=27):
    """The code that production picks at 27 C: one untrimmed ramp, the trim
    law, then the code and its neighbour across the target confirmed.
    Returns (code, {code: (rising, falling)})."""
    measured = {0: thresholds(bench, 0, temp=temp)}
    centre = centre_threshold(measured[0][1])
    code = trim_code(measured[0][1])
    predicted = centre * (1 + (code + 0.5) * TRIM_STEP)
    if code not in measured:
        measured[code] = thresholds(bench, code, predicted, temp)
    neighbour = code - 1 if measured[code][1] > TRIM_TARGET else code + 1
    if neighbour in CODES and neighbour not in measured:
        measured[neighbour] = thresholds(bench, neighbour, centre * (1 + (neighbour + 0.5) * TRIM_STEP), temp)
    best = min((c for c in (code, neighbour) if c in measured),
               key=lambda c: abs(measured[c][1] - TRIM_TARGET))
    return best, measured
