"""Datasheet of monrail, written from the sign-off records under build/signoff.

    python3 doc/datasheet.py [--records build/signoff] [--out doc]
    python3 doc/datasheet.py --gaps build/signoff/sweeps
"""

import argparse
import csv
import datetime
import hashlib
import itertools
import json
import math
import os
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from fnmatch import fnmatchcase
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import mc_summary  # noqa: E402
import monitor  # noqa: E402

GENERATOR = "doc/datasheet.py"
TOP = "spice/monrail.spice"
# rate of the threshold ramps, on which the hysteresis depends
RAMP = f"{monitor.SLOW / 1e3:g} mV/µs"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")
WHERE = re.compile(r"^(?P<corner>[\w.+-]+)(?P<changes>(?: [A-Za-z]\w*=\S+)*)(?: sample (?P<sample>\d+))?$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
UNITS = {"uA": "µA", "us": "µs", "mV/V": "mV/V"}


class RecordError(Exception):
    pass


# records

@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    corner: str
    changes: tuple
    sample: int = None

    def condition(self, name):
        return dict(self.changes).get(name)


def as_number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def parse_where(text):
    match = WHERE.match(text)
    if not match:
        raise ValueError(f"unreadable point {text!r}")
    changes = []
    for word in match["changes"].split():
        name, _, value = word.partition("=")
        number = as_number(value)
        changes.append((name, value if number is None else number))
    return match["corner"], tuple(changes), int(match["sample"]) if match["sample"] else None


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != COLUMNS:
        raise RecordError(f"{path}: the header is not {','.join(COLUMNS)}")
    values = []
    for line, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise RecordError(f"{path}:{line}: {len(fields)} fields where {len(COLUMNS)} are expected")
        row, where, text, unit, netlist = fields
        value = as_number(text)
        if value is None:
            raise RecordError(f"{path}:{line}: {text!r} is not a finite number")
        if not re.fullmatch(r"\w[\w.+-]*", row):
            raise RecordError(f"{path}:{line}: {row!r} is not a row name")
        if netlist not in NETLISTS:
            raise RecordError(f"{path}:{line}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        try:
            corner, changes, sample = parse_where(where)
        except ValueError as error:
            raise RecordError(f"{path}:{line}: {error}") from None
        values.append(Value(row, where, value, unit, netlist, corner, changes, sample))
    return values


def read_figures(path):
    """The 'name = number' lines that a command bench printed in one run."""
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        value = as_number(match[2])
        if value is None:
            raise RecordError(f"{path}: unreadable figure {line.strip()!r}")
        figures.setdefault(match[1], value)
    return figures


def read_waveform(path, vectors):
    """The named vectors of a wrdata record, which may hold more columns
    (the benches also save the monitor's top nets)."""
    try:
        names = monitor.saved_vectors(path)
        missing = [vector for vector in vectors if vector not in names]
        if missing:
            raise RecordError(f"{path}: no column of {', '.join(missing)}")
        data = monitor.read_wrdata(path, names)
    except monitor.SimulationError as error:
        raise RecordError(f"{path}: {error}") from None
    return {key: data[key] for key in ["time"] + list(vectors)}


def read_pending(path):
    entries = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        entries.append((key, reason.strip()))
    return entries


def pending_reason(entries, config, row):
    for key, reason in entries:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatchcase(config, parts[0]) and fnmatchcase(row, parts[2]):
            return reason
    return None


# configurations

@dataclass
class Row:
    name: str
    figure: str
    origin: str
    about: str = ""
    unit: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    samples: int = 0
    corners: tuple = ()
    at: dict = field(default_factory=dict)

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    def margin(self, value):
        return min([sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None], default=0.0)

    @property
    def limit(self):
        unit = f" {unit_text(self.unit)}" if self.unit else ""
        if self.min is not None and self.max is not None:
            return f"{self.min:g} to {self.max:g}{unit}"
        if self.max is not None:
            return f"≤ {self.max:g}{unit}"
        if self.min is not None:
            return f"≥ {self.min:g}{unit}"
        return "none"


@dataclass
class Config:
    path: str
    name: str
    rows: list
    corners: list
    cells: list
    drawn: list

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise RecordError(f"{self.path} has no row {name}")

    @property
    def typical(self):
        for corner in self.corners:
            if corner.get("process") == "tt":
                return corner
        raise RecordError(f"{self.path} has no typical corner")

    def points(self, row):
        """Every (corner, changes) that a row asks for, as signoff places them."""
        names = list(row.corners) or [corner["name"] for corner in self.corners]
        if row.samples and not row.corners:
            names = [self.typical["name"]]
        conditions = sorted(row.at.items())
        lists = [value if isinstance(value, list) else [value] for _, value in conditions]
        return [(name, tuple(zip([key for key, _ in conditions], combination)))
                for name in names for combination in itertools.product(*lists)]


def load_config(path, root=ROOT):
    file = root / path
    try:
        data = tomllib.loads(file.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: {error}") from None
    rows, corners = [], []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included = load_config(include, root)
        rows += included.rows
        corners += included.corners
    corners += data.get("corner", [])
    for entry in data.get("spec", []):
        keys = {key: entry[key] for key in ("about", "unit", "min", "max", "stretch", "samples", "at") if key in entry}
        rows.append(Row(entry["name"], entry.get("figure", ""), path, corners=tuple(entry.get("corners", ())), **keys))
    library = data.get("library", {})
    drawn = [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]
    if library.get("layout"):
        drawn = list(library.get("cells", []))
    return Config(path, Path(path).stem.removesuffix(".limits"), rows, corners, list(library.get("cells", [])), drawn)


# summaries

@dataclass
class Summary:
    count: int
    expected: int
    least: float
    greatest: float
    typical: float
    worst: Value
    missed: int


def worst_of(row, values):
    """The value nearest to, or furthest beyond, the row's limits."""
    if not values:
        raise RecordError(f"no value of {row.name} to judge")
    return min(values, key=lambda value: row.margin(value.value))


def typical_values(values, corner):
    return [value.value for value in values if value.corner == corner["name"]
            and all(name == "temp" and level == corner["temp"] for name, level in value.changes)]


def summarize(config, row, values):
    if not values:
        return None
    numbers = [value.value for value in values]
    typical = typical_values(values, config.typical)
    expected = len(config.points(row)) * max(row.samples, 1)
    return Summary(len(numbers), expected, min(numbers), max(numbers),
                   statistics.median(typical) if typical else None,
                   worst_of(row, values), sum(row.margin(number) < 0 for number in numbers))


def judgement(row, summary):
    if summary is None:
        return None
    if row.min is None and row.max is None:
        word = "measured"
    elif summary.missed:
        word = f"missed at {summary.missed} of {summary.count}"
    else:
        word = "met"
    if summary.count < summary.expected:
        word += f", only {summary.count} of {summary.expected} points run"
    return word + ", stretch" * row.stretch


def gaps(config, rows, values):
    """(row, point) pairs that a row asks for and the record holds no value at."""
    held = {(value.row, value.corner, tuple(sorted(value.changes))) for value in values}
    missing = []
    for row in rows:
        for corner, changes in config.points(row):
            if not row.samples and (row.name, corner, tuple(sorted(changes))) not in held:
                missing.append((row.name, " ".join([corner, *(f"{name}={level}" for name, level in changes)])))
    return missing


# run records

@dataclass
class Record:
    key: str
    folder: Path
    config: str
    target: str
    values: list = None
    report: dict = None
    date: str = ""
    inputs: str = ""

    @property
    def present(self):
        return self.values is not None

    @property
    def verdict(self):
        if not self.present:
            return "not run"
        if self.report is None:
            return "signoff sim, no verdict"
        return self.report.get("verdict", "no verdict recorded")

    def item(self, row):
        for item in ((self.report or {}).get("checks", {}).get("spec", {}) or {}).get("items", []):
            if item.get("name") == row:
                return item
        return None

    def run_folders(self, bench):
        folder = self.folder / "spec" / bench
        return sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []

    def point_folder(self, bench, where):
        return self.folder / "spec" / bench / re.sub(r"[^\w.+-]", "_", where)


def file_date(path):
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def check_inputs(report, root):
    inputs = report.get("inputs", {})
    if not isinstance(inputs, dict):
        raise RecordError("report.json: inputs is not a table")
    changed = []
    for name, digest in inputs.items():
        path = root / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    if not inputs:
        return "not recorded"
    if not changed:
        return f"all {len(inputs)} as recorded"
    return f"{len(changed)} of {len(inputs)} changed since"


def load_record(key, folder, config, target, root=ROOT):
    record = Record(key, Path(folder), config, target)
    csv_path = record.folder / "spec" / "values.csv"
    report_path = record.folder / "report.json"
    if report_path.is_file():
        try:
            record.report = json.loads(report_path.read_text())
        except json.JSONDecodeError as error:
            raise RecordError(f"{report_path}: {error}") from None
        if not isinstance(record.report, dict) or "verdict" not in record.report:
            raise RecordError(f"{report_path}: no verdict")
        expected = Path(config).stem
        if record.report.get("name") != expected:
            raise RecordError(f"{report_path}: a run of {record.report.get('name')!r} where {expected!r} is expected")
        record.inputs = check_inputs(record.report, root)
    if not csv_path.is_file():
        if record.report is not None:
            raise RecordError(f"{record.folder}: report.json without spec/values.csv")
        return record
    record.values = read_values(csv_path)
    record.date = file_date(report_path if report_path.is_file() else csv_path)
    if not record.inputs:
        record.inputs = "not recorded (signoff sim)"
    return record


def cell_states(record, bench, cells):
    """{cell: 'extracted' or 'schematic'} over every run of a bench, from the cells.spice that signoff wrote."""
    states = {}
    for folder in record.run_folders(bench):
        path = folder / "cells.spice"
        if not path.is_file():
            continue
        lines = path.read_text(errors="replace").splitlines()
        if not lines or not lines[0].startswith("* The cells of bench"):
            raise RecordError(f"{path}: no title line")
        for line in lines[1:]:
            match = re.fullmatch(r"\* (\S+?)(, extracted by Magic)?", line)
            if match and match[1] in cells:
                state = "extracted" if match[2] else "schematic"
                states[match[1]] = state if states.get(match[1], state) == state else "both"
    return states


def netlist_label(states):
    if not states:
        return "not recorded"
    found = set(states.values())
    if found == {"extracted"}:
        return "extracted"
    if found == {"schematic"}:
        return "schematic"
    return "mixed"


def mixed_legend(states):
    extracted = [cell for cell, state in states.items() if state == "extracted"]
    schematic = [cell for cell, state in states.items() if state != "extracted"]
    return f"{words(extracted)} extracted from {'its layout' if len(extracted) == 1 else 'their layouts'}, " \
           f"{words(schematic)} on {'its schematic' if len(schematic) == 1 else 'their schematics'}"


# text helpers

def words(items):
    items = [str(item) for item in items]
    if len(items) < 2:
        return items[0] if items else "none"
    return ", ".join(items[:-1]) + " and " + items[-1]


def sentence(text):
    return text if text.endswith(".") else text + "."


def unit_text(unit):
    return UNITS.get(unit, unit)


def figure(value):
    return "" if value is None else f"{value:.5g}"


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in line) + " |" for line in lines]
    return "\n".join(text)


# top level and pins

PINS = {
    "VDD": ("supply", "monitored core supply, which also supplies the monitor"),
    "VSS": ("ground", "core ground"),
    "TRIM": ("input, static", "trim code c in two's complement, TRIM4 the sign bit"),
    "RST_N": ("output", "reset, active low, push-pull"),
}

BLOCKS = {
    "monrail_divider": ("divider", "res_xhigh_po string\n5-bit trim"),
    "monrail_comparator": ("comparator", "PMOS pair with\ncross-coupled loads"),
    "monrail_deglitch": ("deglitch", "RC filter\nready clamp"),
    "monrail_output": ("output", "Schmitt trigger\nreset driver"),
    "monrail_reference": ("reference", "threshold-difference pair, beta-multiplier\nbias, start-up, ready detector"),
}

# (from block, net, to block, arrow start, arrow end); each net is checked against the top netlist
WIRES = [
    ("monrail_divider", "vdiv", "monrail_comparator", (2.95, 4.2), (3.85, 4.2)),
    ("monrail_comparator", "cs_out", "monrail_deglitch", (6.45, 4.2), (7.35, 4.2)),
    ("monrail_deglitch", "filt", "monrail_output", (9.95, 4.2), (10.85, 4.2)),
    ("monrail_reference", "vref", "monrail_comparator", (4.6, 2.05), (4.6, 3.35)),
    ("monrail_reference", "pbias", "monrail_comparator", (5.6, 2.05), (5.6, 3.35)),
    ("monrail_reference", "ready_n", "monrail_deglitch", (8.6, 2.05), (8.6, 3.35)),
]


def read_top(root=ROOT):
    text = (root / TOP).read_text()
    match = re.search(r"^\.subckt monrail (.*)$", text, re.M)
    if not match:
        raise RecordError(f"{TOP}: no .subckt monrail")
    body = text[match.end():text.index(".ends", match.end())]
    instances = {}
    for line in body.splitlines():
        if line.startswith("X"):
            *nets, cell = line.split()[1:]
            instances[cell] = nets
    return match[1].split(), instances


def pin_rows(pins):
    rows, trim = [], [pin for pin in pins if re.fullmatch(r"TRIM\d", pin)]
    for pin in pins:
        if pin in trim:
            if pin != trim[0]:
                continue
            name, key = f"{trim[-1]}..{trim[0]}" if len(trim) > 1 else pin, "TRIM"
        else:
            name, key = pin, pin
        if key not in PINS:
            raise RecordError(f"{TOP}: pin {pin} has no description")
        rows.append([name, *PINS[key]])
    return rows


def check_wires(instances):
    for source, net, sink, *_ in WIRES:
        for cell in (source, sink):
            if cell not in instances or net not in instances[cell]:
                raise RecordError(f"{TOP}: {cell} does not connect to {net}")


def kit_devices(root=ROOT):
    devices = set()
    for path in sorted((root / "cells").glob("*.sch")):
        devices |= set(re.findall(r"sky130_fd_pr/(\w+)\.sym", path.read_text()))
    if not devices:
        raise RecordError("cells/*.sch name no device of the kit")
    return sorted(devices)


def logic_cells(root=ROOT):
    found = []
    for path in [root / TOP, *sorted((root / "cells").glob("*.sch"))]:
        if re.search(r"sky130_fd_sc_\w+", path.read_text()):
            found.append(path.relative_to(root))
    return found


# plots

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "svg.hashsalt": "monrail"})
    return plt


COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def colour(corner, index=0):
    return COLOURS.get(corner, f"C{index}")


def save(plt, figure_, path):
    figure_.tight_layout()
    figure_.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure_)


def draw_blocks(path, instances):
    plt = pyplot()
    from matplotlib.patches import FancyBboxPatch

    check_wires(instances)
    figure_, axes = plt.subplots(figsize=(7.2, 3.3))
    axes.set_xlim(0, 15)
    axes.set_ylim(0, 6.6)
    axes.axis("off")
    wire, supply = "#203040", "#a04020"
    places = {"monrail_divider": (0.4, 3.4, 2.5), "monrail_comparator": (3.9, 3.4, 2.5),
              "monrail_deglitch": (7.4, 3.4, 2.5), "monrail_output": (10.9, 3.4, 2.5),
              "monrail_reference": (3.9, 0.4, 6.0)}
    for cell, (x, y, width) in places.items():
        axes.add_patch(FancyBboxPatch((x, y), width, 1.6, boxstyle="round,pad=0.05", fc="#eef3fb", ec="#30507a"))
        title, text = BLOCKS[cell]
        axes.text(x + width / 2, y + 1.25, title, ha="center", va="center", weight="bold")
        axes.text(x + width / 2, y + 0.55, text, ha="center", va="center", fontsize=6.5)

    def arrow(start, end, label, side="above"):
        axes.annotate("", xy=end, xytext=start, arrowprops={"arrowstyle": "->", "color": wire})
        x, y = (start[0] + end[0]) / 2, (start[1] + end[1]) / 2
        if side == "above":
            axes.text(x, y + 0.12, label, ha="center", va="bottom", fontsize=7, style="italic")
        else:
            axes.text(x + 0.1, y, label, ha="left", va="center", fontsize=7, style="italic")

    for _, net, _, start, end in WIRES:
        arrow(start, end, net, "above" if start[1] == end[1] else "right")
    arrow((13.45, 4.2), (14.7, 4.2), "RST_N")
    arrow((1.65, 2.3), (1.65, 3.35), "TRIM[4:0]", "right")
    axes.plot([0.4, 13.4], [5.9, 5.9], color=supply, lw=1.2)
    axes.text(0.4, 6.0, "VDD supplies every block", fontsize=7, color=supply)
    for x in (1.65, 5.15, 8.65, 12.15):
        axes.plot([x, x], [5.9, 5.05], color=supply, lw=0.8)
    save(plt, figure_, path)


def draw_curves(path, curves, xlabel, ylabel, bands=(), lines=(), legend="best"):
    """curves: [(label, colour, style, xs, ys, hollow)]"""
    plt = pyplot()
    figure_, axes = plt.subplots(figsize=(5.2, 3.1))
    for label, tint, style, xs, ys, hollow in curves:
        axes.plot(xs, ys, style, color=tint, label=label, markersize=4)
        if hollow:
            axes.plot([x for x, flag in zip(xs, hollow) if flag], [y for y, flag in zip(ys, hollow) if flag],
                      "o", mfc="white", color=tint, markersize=4)
    for low, high, label in bands:
        axes.axhspan(low, high, color="0.85", alpha=0.5, lw=0, label=label)
    for level, label in lines:
        axes.axhline(level, color="0.3", ls=":", lw=1, label=label)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.legend(fontsize=6.5, loc=legend, ncol=2 if len(curves) > 3 else 1)
    save(plt, figure_, path)


def draw_ramps(path, ramps):
    """ramps: {label: [(corner, time, vdd, rst)]}"""
    plt = pyplot()
    figure_, panels = plt.subplots(1, len(ramps), figsize=(7.0, 2.9), squeeze=False)
    for axes, (label, traces) in zip(panels[0], ramps.items()):
        for index, (corner, time, vdd, rst) in enumerate(traces):
            axes.plot(time * 1e6, vdd, color=colour(corner, index), lw=0.7, ls="--")
            axes.plot(time * 1e6, rst, color=colour(corner, index), lw=1.1, label=f"RST_N, {corner}")
        axes.set_title(label)
        axes.set_xlabel("time (µs)")
        axes.set_ylabel("V (VDD dashed)")
        axes.legend(fontsize=6.5, loc="upper left")
    save(plt, figure_, path)


def draw_histogram(path, groups, limits, target):
    plt = pyplot()
    figure_, axes = plt.subplots(figsize=(5.2, 3.1))
    every = [value for _, numbers in groups for value in numbers]
    low, high = min(every), max(every)
    bins = [low + (high - low) * index / 24 for index in range(25)] if high > low else 10
    for index, (label, numbers) in enumerate(groups):
        axes.hist(numbers, bins=bins, label=label, color=f"C{index}", histtype="step", lw=1.4)
    for level in limits:
        axes.axvline(level, color="0.3", ls=":", lw=1)
    axes.axvline(target, color="black", lw=0.8)
    axes.set_xlabel("trimmed falling threshold (V)")
    axes.set_ylabel("runs")
    axes.legend(fontsize=6.5)
    save(plt, figure_, path)


# sections

@dataclass
class Sheet:
    root: Path
    records: Path
    out: Path
    models: Config = None
    analog: Config = None
    sweeps: Config = None
    runs: dict = field(default_factory=dict)
    pending: list = field(default_factory=list)
    lines: list = field(default_factory=list)
    missing: list = field(default_factory=list)
    undrawn: dict = field(default_factory=dict)

    def add(self, *text):
        self.lines.extend(text)

    def image(self, name):
        return self.out / name


RECORDS = [
    ("models", "models", "signoff/models.toml", "make corners"),
    ("analog", "analog", "signoff/analog.toml", "make check"),
    ("sweeps", "sweeps", "benches/sweeps.toml", "make sweeps"),
    ("mc", "mc", "signoff/models.toml", "make mc"),
]


def relative(path, start):
    """The path as the project names it; links are kept, so a record linked in stays under build/signoff."""
    text = os.path.relpath(os.path.abspath(path), os.path.abspath(start))
    return Path(path).as_posix() if text.startswith("..") else Path(text).as_posix()


def link(sheet, path):
    """A path of the generated document, relative to the folder that holds it."""
    return Path(os.path.relpath(os.path.abspath(path), os.path.abspath(sheet.out))).as_posix()


def header(sheet):
    limits = sheet.models.row("vth_fall_trimmed")
    hysteresis = sheet.models.row("hysteresis")
    sheet.add(
        "# monrail datasheet",
        "",
        f"This datasheet is generated by `{GENERATOR}` (`make datasheet`) from the sign-off records listed under Runs. "
        "Changes belong in the generator or in the records, not in this file.",
        "",
        "monrail is a power-on reset and brown-out detector, hard IP for the 1.8 V core domain of a SKY130 "
        "microcontroller, built from transistors, resistors and capacitors of the sky130A PDK. It is supplied from "
        "the rail that it watches and holds the active-low reset RST_N asserted while VDD is below its falling "
        f"threshold. The threshold is trimmed at 27 °C to {monitor.TRIM_TARGET:g} V, and the specification's limits "
        f"are {limits.limit} over temperature with {hysteresis.limit} of hysteresis on {RAMP} ramps. Every block "
        "fails towards reset.",
        "",
        "The divider scales VDD to vdiv, which the comparator holds against vref, three stacked threshold "
        "differences of a standard and a low-VT NMOS taken from a source follower. The comparator's common-source "
        "stage drives the deglitch filter, and the output "
        "block squares the filtered node with a Schmitt trigger and drives RST_N. The reference also drives "
        "ready_n, which clamps the filter to VSS while the comparator's input pair lacks current, so reset is held "
        "while the reference is starting or the supply is too low for the comparator.",
        "",
        f"![Block diagram]({link(sheet, sheet.image('datasheet_blocks.png'))})",
        "",
    )


def pins_section(sheet, pins):
    sheet.add("## Pins", "", table(["pin", "direction", "description"], pin_rows(pins)), "",
              f"The pins are those of `.subckt monrail` in `{TOP}`, in that order: {' '.join(pins)}.", "")


def integration_section(sheet):
    sheet.add(
        "## Integration rule",
        "",
        "TRIM must come from fuses, or from latches loaded from non-volatile storage by hardware that does not "
        "depend on RST_N, and the trimmed code must be valid from VDD = 0.9 V. A register that RST_N clears, or one "
        "cleared at a cold start, must not drive TRIM. Such a register holds 00000 whenever the reset acts, so a die "
        "whose untrimmed release lies above the supply never boots, and a trimmed die cycles between its two "
        "thresholds during a sag (design review, R1 and P1).",
        "",
    )


def conditions_section(sheet):
    corners = sheet.models.corners
    typical = sheet.models.typical
    rows = []
    for key, name, unit in (("vdd", "supply VDD", "V"), ("temp", "temperature", "°C")):
        levels = [corner[key] for corner in corners]
        rows.append([name, f"{min(levels):g}", f"{typical[key]:g}", f"{max(levels):g}", unit])
    devices = kit_devices(sheet.root)
    sheet.add(
        "## Operating conditions",
        "",
        "The recommended operating conditions are the span of the specification's corners in "
        "`signoff/models.limits.toml`. The monitor must also behave correctly while VDD rises from 0 V, and RST_N "
        "is held low from VDD = 0.9 V up to the threshold.",
        "",
        table(["condition", "min", "typ", "max", "unit"], rows),
        "",
        "The specification sets no absolute maximum ratings. The IP contains only these devices of the kit, "
        f"whose own ratings apply: {words([f'`{device}`' for device in devices])}.",
        "",
    )
    found = logic_cells(sheet.root)
    if found:
        raise RecordError(f"standard cells in {words(map(str, found))}: the datasheet states that the IP has no logic")
    sheet.add(
        "## Digital logic",
        "",
        "The IP contains no digital logic. TRIM is static and its polarity inverters are transistors in the "
        "divider, so there is no RTL, no digital flow and no logic fault. No standard cell appears in the top "
        "netlist or in any cell schematic.",
        "",
    )


def characteristics_table(sheet, config, record, label):
    lines, notes, legends = [], [], {}
    typical = config.typical
    for row in config.rows:
        values = [value for value in record.values if value.row == row.name] if record.present else []
        summary = summarize(config, row, values)
        reason = pending_reason(sheet.pending, config.name, row.name)
        status = judgement(row, summary)
        if status is None:
            item = record.item(row.name)
            status = "not measured" if item else "not run"
            if item:
                notes.append(f"`{row.name}` was run and gave no value: {sentence(item.get('text', 'no text recorded'))}")
        if reason:
            status = f"open, {status}"
            notes.append(f"`{row.name}` is open: {sentence(reason)}")
        source = "-"
        if summary:
            states = cell_states(record, row.bench, config.cells)
            source = netlist_label(states)
            if source == "mixed":
                legend = mixed_legend(states)
                source = legends.setdefault(legend, "mixed" if not legends else f"mixed {len(legends) + 1}")
            if row.bench == "model":
                source = f"model against {source}"
        name = row.name + (" (project)" if row.origin == config.path and config.path.endswith("models.toml") else "")
        lines.append([
            name, row.about or row.figure,
            figure(summary.least) if summary else "", figure(summary.typical) if summary else "",
            figure(summary.greatest) if summary else "", unit_text(row.unit), row.limit,
            f"{summary.worst.where}" if summary else "", summary.count if summary else "", status, source, label,
        ])
    header_ = ["row", "condition", "min", f"typ ({typical['name']}, {typical['temp']:g} °C)", "max", "unit", "limit",
               "worst at", "values", "status", "netlist", "run"]
    sheet.add(table(header_, lines), "")
    if legends:
        sheet.add("In the netlist column, " + "; ".join(f"\"{key}\" means {legend}" for legend, key in legends.items())
                  + ".", "")
    for note in notes:
        sheet.add(f"- {note}")
    if notes:
        sheet.add("")


def characteristics_section(sheet):
    models, analog = sheet.runs["models"], sheet.runs["analog"]
    sheet.add(
        "## Electrical characteristics",
        "",
        "Min and max are taken over every corner, temperature and mismatch seed that the row asks for, and typ is "
        "the median at the typical corner at its own temperature, left blank where the row has no value there. "
        "Worst is the value nearest to, or furthest "
        "beyond, the limit. Rows marked project are the design review's own, and the other limits are the "
        "specification's. The netlist column says which cells were simulated from their extracted layouts and "
        "which from their schematics, from the netlists that signoff wrote into each run folder.",
        "",
        "### Whole monitor",
        "",
    )
    if not models.present:
        sheet.add(f"The whole-monitor record `{relative(models.folder, sheet.root)}` is missing: no row of "
                  "`signoff/models.toml` was run.", "")
    characteristics_table(sheet, sheet.models, models, "models")
    sheet.add(f"A supply that rises more slowly than the {RAMP} ramps of these rows, or stops between the two "
              "thresholds, can release RST_N below the rising threshold that those ramps give.", "")
    sheet.add("### Drawn blocks alone", "",
              "Each drawn block, extracted from its layout and simulated alone. These "
              "limits are the project's design windows for each block.", "")
    if not analog.present:
        sheet.add(f"The record `{relative(analog.folder, sheet.root)}` is missing: no row of `signoff/analog.toml` "
                  "was run.", "")
    characteristics_table(sheet, sheet.analog, analog, "analog")


def runs_section(sheet):
    lines = []
    for key, record in sheet.runs.items():
        kind = "-" if not record.present else "signoff run" if record.report is not None else "signoff sim"
        lines.append([key, f"`{record.config}`", f"`{record.target}`", kind, f"`{relative(record.folder, sheet.root)}`",
                      record.date or "-", record.verdict, record.inputs or "-"])
    sheet.add("## Runs", "",
              "Every figure and curve names one of these records. Made by is the make target that writes the "
              "record, and kind is what the record shows was run: `signoff run` leaves report.json, `signoff sim` "
              "leaves no verdict and may cover fewer benches, corners or seeds. Inputs compares the files that "
              "`signoff run` hashed into report.json with the files of this tree.", "",
              table(["run", "configuration", "made by", "kind", "folder", "date", "verdict", "inputs"], lines), "")


def sweep_points(record, row_name, corner):
    return sorted((value for value in record.values if value.row == row_name and value.corner == corner),
                  key=lambda value: tuple(level for _, level in value.changes))


def corner_curves(record, config, row_name, condition):
    """One curve a corner of a swept row, against the swept condition."""
    curves = []
    for index, corner in enumerate(corner["name"] for corner in config.corners):
        points = sweep_points(record, row_name, corner)
        if points:
            curves.append((corner, colour(corner, index), "o-", [value.condition(condition) for value in points],
                           [value.value for value in points], None))
    return curves


def temperature_curves(sheet):
    record, config = sheet.runs["sweeps"], sheet.sweeps
    sheet.add("### Thresholds against temperature", "")
    if not record.present:
        return not_run(sheet, "thresholds against temperature", record)
    curves = []
    for index, corner in enumerate(corner["name"] for corner in config.corners):
        for name, style, word in (("vth_fall_temp", "o-", "falling"), ("vth_rise_temp", "s--", "rising")):
            points = sweep_points(record, name, corner)
            if points:
                curves.append((f"{word}, {corner}", colour(corner, index), style,
                               [value.condition("temp") for value in points], [value.value for value in points], None))
    limits = sheet.models.row("vth_fall_trimmed")
    if not curves:
        return empty(sheet, "thresholds against temperature", record)
    draw_curves(sheet.image("datasheet_thresholds.png"), curves, "temperature (°C)", "threshold (V)",
                bands=[(limits.min, limits.max, f"falling threshold limit, {limits.limit}")], legend="lower left")
    sheet.add(f"![Thresholds against temperature]({link(sheet, sheet.image('datasheet_thresholds.png'))})", "",
              caption(sheet, record, ["vth_fall_temp", "vth_rise_temp"],
                      f"Falling and rising thresholds on {RAMP} ramps at the code that the production trim picked "
                      "at 27 °C, nominal die, at each corner's process and supply")
              + beyond(record, "vth_fall_temp", limits, "falling threshold"), "")


def hysteresis_curves(sheet):
    record, config = sheet.runs["sweeps"], sheet.sweeps
    sheet.add("### Hysteresis against temperature", "")
    if not record.present:
        return not_run(sheet, "hysteresis against temperature", record)
    curves = corner_curves(record, config, "hysteresis_temp", "temp")
    if not curves:
        return empty(sheet, "hysteresis against temperature", record)
    limits = sheet.models.row("hysteresis")
    draw_curves(sheet.image("datasheet_hysteresis.png"), curves, "temperature (°C)", "hysteresis (mV)",
                bands=[(limits.min, limits.max, f"limit, {limits.limit}")])
    sheet.add(f"![Hysteresis against temperature]({link(sheet, sheet.image('datasheet_hysteresis.png'))})", "",
              caption(sheet, record, ["hysteresis_temp"],
                      f"Rising minus falling threshold on {RAMP} ramps at the trimmed code, nominal die")
              + beyond(record, "hysteresis_temp", limits, "hysteresis"), "")


def current_curves(sheet):
    record, config = sheet.runs["sweeps"], sheet.sweeps
    sheet.add("### Supply current against VDD", "")
    if not record.present:
        return not_run(sheet, "supply current against VDD", record)
    curves = []
    for index, corner in enumerate(corner["name"] for corner in config.corners):
        points = sweep_points(record, "current_vdd", corner)
        states = {value.changes: value.value for value in sweep_points(record, "released_vdd", corner)}
        if points:
            curves.append((corner, colour(corner, index), "o-", [value.condition("vdd") for value in points],
                           [value.value for value in points], [states.get(value.changes) == 0 for value in points]))
    if not curves:
        return empty(sheet, "supply current against VDD", record)
    limit = sheet.models.row("supply_current")
    draw_curves(sheet.image("datasheet_current.png"), curves, "VDD (V)", "supply current (µA)",
                lines=[(limit.max, f"supply_current limit at {sheet.models.typical['vdd']:g} V, {limit.limit}")])
    sheet.add(f"![Supply current against VDD]({link(sheet, sheet.image('datasheet_current.png'))})", "",
              caption(sheet, record, ["current_vdd", "released_vdd"],
                      "Settled supply current of the monitor at code 00000, load cells excluded, nominal die. Hollow "
                      "markers are points where RST_N was still asserted at the end of the run"), "")


def step_curves(sheet):
    record, config = sheet.runs["sweeps"], sheet.sweeps
    sheet.add("### Assertion time against step depth", "")
    if not record.present:
        return not_run(sheet, "assertion time against step depth", record)
    curves = corner_curves(record, config, "assert_depth", "step_to")
    if not curves:
        return empty(sheet, "assertion time against step depth", record)
    limit = sheet.models.row("assert_time")
    draw_curves(sheet.image("datasheet_step.png"), curves, "VDD after the step (V)", "assertion time (µs)",
                lines=[(limit.max, f"assert_time limit for the step to 1.40 V, {limit.limit}")])
    sheet.add(f"![Assertion time against step depth]({link(sheet, sheet.image('datasheet_step.png'))})", "",
              caption(sheet, record, ["assert_depth"],
                      "Time from the start of a 10 ns supply step from 1.8 V to RST_N below VDD/2, from at least "
                      "2 µs of release, at the trimmed code, nominal die")
              + beyond(record, "assert_depth", limit, "assert_time")
              + " That limit applies to the step to 1.40 V alone.", "")


def powerup_curves(sheet):
    record = sheet.runs["models"]
    sheet.add("### RST_N on power-up ramps", "")
    if not record.present:
        return not_run(sheet, "RST_N on the power-up ramps", record)
    ramps = {}
    corners = [corner["name"] for corner in sheet.models.corners]
    for label, name in (("0 to 1.8 V in 1 µs", "ramp_1us.dat"), ("0 to 1.8 V in 100 µs", "ramp_100us.dat")):
        for corner in corners:
            path = record.point_folder("powerup", corner) / name
            if path.is_file():
                data = read_waveform(path, ["v(VDD)", "v(RST_N)"])
                ramps.setdefault(label, []).append((corner, data["time"], data["v(VDD)"], data["v(RST_N)"]))
    if not ramps:
        sheet.missing.append("RST_N on the power-up ramps: the powerup bench left no waveform in "
                             f"`{relative(record.folder, sheet.root)}`")
        return sheet.add("No waveform of the powerup bench is recorded, so this curve is not drawn.", "")
    draw_ramps(sheet.image("datasheet_powerup.png"), ramps)
    held = {corner for traces in ramps.values() for corner, *_ in traces}
    states = cell_states(record, "powerup", sheet.models.cells)
    sheet.add(f"![RST_N on power-up ramps]({link(sheet, sheet.image('datasheet_powerup.png'))})", "",
              f"RST_N and VDD from the powerup bench's own waveforms (`ramp_1us.dat`, `ramp_100us.dat`) at "
              f"{words(sorted(held, key=corners.index))}, at the code trimmed at 27 °C. Netlist "
              f"{describe(states)}. Run: models, {record.date}.", "")


def mc_runs(record):
    """(corner, temp, sample, threshold, hysteresis) of every mismatch run, from
    values.csv, or from each run's own figures when values.csv leaves the row
    out because a run gave no value. A run without a threshold has None."""
    thresholds = [value for value in record.values if value.row == "vth_fall_trimmed"]
    if thresholds:
        hysteresis = {(value.corner, value.condition("temp"), value.sample): value.value
                      for value in record.values if value.row == "hysteresis_seeds"}
        return [(value.corner, value.condition("temp"), value.sample, value.value,
                 hysteresis.get((value.corner, value.condition("temp"), value.sample)))
                for value in thresholds]
    try:
        runs = mc_summary.collect(record.folder)
    except mc_summary.SummaryError as error:
        raise RecordError(f"{record.folder}: {error}") from None
    return [(run["corner"], run["temp"], run["sample"], run["figures"].get("vth_fall_v"),
             run["figures"].get("hyst_mv")) for run in runs]


def histogram(sheet):
    record = sheet.runs["mc"]
    sheet.add("### Trimmed threshold over mismatch seeds", "")
    if not record.present:
        return not_run(sheet, "the histogram of the trimmed threshold", record)
    runs = mc_runs(record)
    measured = [run for run in runs if run[3] is not None]
    if not measured:
        raise RecordError(f"{record.folder}: the mc record holds no trimmed threshold")
    groups = {}
    for _, temp, _, threshold, _ in measured:
        groups.setdefault(temp, []).append(threshold)
    ordered = [(f"{temp:g} °C" if temp is not None else "corner temperature", numbers)
               for temp, numbers in sorted(groups.items(), key=lambda item: (item[0] is None, item[0] or 0))]
    row = sheet.models.row("vth_fall_trimmed")
    draw_histogram(sheet.image("datasheet_histogram.png"), ordered, [row.min, row.max], monitor.TRIM_TARGET)
    seeds = {run[2] for run in runs}
    corners = sorted({run[0] for run in runs})
    everything = [run[3] for run in measured]
    outside = sum(row.margin(number) < 0 for number in everything)
    states = cell_states(record, "trim", sheet.models.cells)
    sheet.add(f"![Trimmed threshold over mismatch seeds]({link(sheet, sheet.image('datasheet_histogram.png'))})", "",
              f"Falling threshold at the code picked at 27 °C, {len(everything)} runs: {len(seeds)} seeds at "
              f"{words([label for label, _ in ordered])}, corner {words(corners)}. Range {min(everything):.4f} to "
              f"{max(everything):.4f} V, {outside} outside {row.limit}; the target is {monitor.TRIM_TARGET:g} V "
              f"(solid line). Netlist {describe(states)}. Run: mc, {record.date}.", "")
    failed = [run for run in runs if run[3] is None]
    if failed:
        names = words([f"seed {sample} at {temp:g} °C" if temp is not None else f"seed {sample}"
                       for _, temp, sample, _, _ in failed])
        sheet.add(f"{len(failed)} of {len(runs)} runs printed no threshold ({names}); they count as misses "
                  "and are not in the histogram.", "")
    hysteresis = [run[4] for run in measured if run[4] is not None]
    if hysteresis:
        limit = sheet.models.row("hysteresis_seeds")
        missed = sum(limit.margin(number) < 0 for number in hysteresis)
        sheet.add(f"The same record holds the hysteresis of {len(hysteresis)} of those runs, against the limit of row "
                  f"`hysteresis_seeds`: "
                  f"{min(hysteresis):.1f} to {max(hysteresis):.1f} mV, {missed} outside {limit.limit}.", "")


def layout_section(sheet):
    sheet.add("### Drawn cells", "")
    for cell in sheet.models.drawn:
        path = sheet.root / "layout" / f"{cell}.png"
        if path.is_file():
            sheet.add(f"![{cell}]({link(sheet, path)})", "", f"{cell}, from `layout/{cell}.tcl`.", "")
        else:
            sheet.missing.append(f"the picture of {cell}: `layout/{cell}.png` is missing")
            sheet.add(f"No picture of {cell}: `layout/{cell}.png` is missing.", "")


def describe(states):
    label = netlist_label(states)
    return f"{label} ({mixed_legend(states)})" if label == "mixed" else label


def beyond(record, row_name, limit, what):
    """A sentence naming every sweep point of a row outside the limits of a row of the specification."""
    points = [value for value in record.values if value.row == row_name and limit.margin(value.value) < 0]
    if not points:
        return f" Every point lies within the {what} limit ({limit.limit})."
    named = [f"{value.where} ({value.value:.5g} {unit_text(limit.unit)})" for value in points]
    return f" Outside the {what} limit ({limit.limit}): {words(named)}."


def caption(sheet, record, rows, text):
    states = cell_states(record, sheet.sweeps.row(rows[0]).bench, sheet.sweeps.cells)
    missing = gaps(sheet.sweeps, [sheet.sweeps.row(name) for name in rows], record.values)
    text += f". Netlist {describe(states)}. Run: sweeps, {record.date}."
    if missing:
        text += " No figure at: " + "; ".join(f"{row} {where}" for row, where in missing) + "."
        sheet.missing.append("some sweep points gave no figure, and each curve lists its own")
    return text


def not_run(sheet, name, record):
    sheet.undrawn.setdefault(record.key, []).append(name)
    sheet.add(f"Not run: `{record.target}` has left no record in `{relative(record.folder, sheet.root)}`, so this "
              "curve is not drawn.", "")


def empty(sheet, name, record):
    sheet.missing.append(f"{name}: the record in `{relative(record.folder, sheet.root)}` holds no point")
    sheet.add(f"The record `{relative(record.folder, sheet.root)}` holds no point of this curve, so it is not "
              "drawn.", "")


def trim_section(sheet):
    step = monitor.TRIM_STEP
    codes = list(monitor.CODES)
    rows = [[code, "".join(str(bit) for bit in reversed(monitor.code_bits(code))), f"{1 + (code + 0.5) * step:.4f}"]
            for code in codes]
    fast = monitor.FAST / 1e3
    sheet.add(
        "## Trim",
        "",
        f"The falling threshold follows Vth(c) = Vth0 · (1 + (c + 1/2) · s), with s = {step * 100:.3f} % and the code "
        f"c from {codes[0]} to {codes[-1]}. Vth0 is the die's own centre threshold, between codes -1 and 0. The "
        "TRIM pins carry the code in two's complement, which is c + 16 with bit 4 inverted, so 00000 is the centre "
        "of the range and the code at power-up of an unprogrammed part.",
        "",
        table(["c", "TRIM4..TRIM0", "Vth(c) / Vth0"], rows),
        "",
        "### Production trim",
        "",
        "Production trims each die once, at 27 °C:",
        "",
        f"1. The falling threshold at code 00000 is measured on a {RAMP} ramp down from a confirmed "
        f"release, after a {fast:g} mV/µs ramp up and down has located it.",
        f"2. The law gives Vth0 = Vth(0) / (1 + s/2) and the code nearest {monitor.TRIM_TARGET:g} V, "
        f"c = round((({monitor.TRIM_TARGET:g} V / Vth0) - 1) / s - 1/2), limited to {codes[0]} to {codes[-1]}.",
        f"3. That code and its neighbour on the other side of {monitor.TRIM_TARGET:g} V are measured the same way, "
        f"and the one whose falling threshold lies nearer {monitor.TRIM_TARGET:g} V is programmed.",
        "",
        "The trim, step, noise, powerup and dip benches run this procedure on every simulated die before they "
        "measure, so their figures are those of the trimmed part.",
        "",
    )
    record = sheet.runs["models"]
    picked = []
    for corner in (corner["name"] for corner in sheet.models.corners):
        log = record.point_folder("trim", corner) / "command.log"
        if record.present and log.is_file():
            code = read_figures(log).get("code")
            if code is not None:
                picked.append(f"{corner} {code:+.0f}")
    mc = sheet.runs["mc"]
    spread = []
    if mc.present:
        for value in mc.values:
            log = mc.point_folder("trim", value.where) / "command.log"
            if value.row == "vth_fall_trimmed" and log.is_file():
                code = read_figures(log).get("code")
                if code is not None:
                    spread.append(code)
    if picked:
        sheet.add(f"Codes picked for the nominal die (run models, {record.date}): {', '.join(picked)}.")
    if spread:
        sheet.add(f"Codes picked over the {len(spread)} runs of the mc record ({mc.date}): {min(spread):+.0f} to "
                  f"{max(spread):+.0f}.")
    if picked or spread:
        sheet.add("")


def not_run_section(sheet):
    undrawn = [cell for cell in sheet.models.cells if cell not in sheet.models.drawn]
    lines = [
        "No silicon exists: every figure in this datasheet is a simulation in ngspice with the kit's models.",
        f"{words(undrawn)} {'has' if len(undrawn) == 1 else 'have'} no layout, so every row simulates "
        f"{'its schematic' if len(undrawn) == 1 else 'their schematics'} with estimated wire loads."
        if undrawn else "Every cell is drawn.",
    ]
    mc = sheet.runs["mc"]
    if mc.present:
        covered = sorted({value.corner for value in mc.values})
        benches = sorted({sheet.models.row(value.row).bench for value in mc.values})
        seeds = {value.sample for value in mc.values if value.sample}
        temps = sorted({value.condition("temp") for value in mc.values if value.condition("temp") is not None})
        left = [corner["name"] for corner in sheet.models.corners if corner["name"] not in covered]
        lines.append(f"The mc record holds the {words(benches)} {'bench' if len(benches) == 1 else 'benches'} at "
                     f"{words(covered)} over {len(seeds)} seeds at {words([f'{temp:g} °C' for temp in temps])}. "
                     + (f"The corners {words(left)} and every other bench have no mismatch run beyond the seeds of "
                        "their own rows." if left else "Every other bench has no mismatch run beyond the seeds of its "
                        "own rows."))
    for key, reason in sheet.pending:
        if ":" not in key:
            lines.append(f"{key}: {sentence(reason)}")
    for key, names in sheet.undrawn.items():
        record = sheet.runs[key]
        lines.append(f"`{record.target}` has left no record in `{relative(record.folder, sheet.root)}`, so these "
                     f"curves are not drawn: {words(names)}.")
    lines += [text[0].upper() + text[1:] + "." for text in dict.fromkeys(sheet.missing)]
    sheet.add("## Not run", "", *[f"- {line}" for line in lines], "")


def generate(root, records, out, folders=None, pending=None):
    root, records, out, folders = Path(root), Path(records), Path(out), folders or {}
    out.mkdir(parents=True, exist_ok=True)
    sheet = Sheet(root, records, out)
    sheet.models = load_config("signoff/models.toml", root)
    sheet.analog = load_config("signoff/analog.toml", root)
    sheet.sweeps = load_config("benches/sweeps.toml", root)
    pending = Path(pending) if pending else root / "signoff" / "pending"
    if not pending.is_file():
        raise RecordError(f"{pending} is missing")
    sheet.pending = read_pending(pending)
    for key, folder, config, target in RECORDS:
        sheet.runs[key] = load_record(key, Path(folders.get(key, records / folder)), config, target, root)

    pins, instances = read_top(root)
    header(sheet)
    draw_blocks(sheet.image("datasheet_blocks.png"), instances)
    pins_section(sheet, pins)
    integration_section(sheet)
    conditions_section(sheet)
    characteristics_section(sheet)
    sheet.add("## Curves", "")
    temperature_curves(sheet)
    hysteresis_curves(sheet)
    current_curves(sheet)
    step_curves(sheet)
    powerup_curves(sheet)
    histogram(sheet)
    layout_section(sheet)
    trim_section(sheet)
    not_run_section(sheet)
    runs_section(sheet)
    text = "\n".join(sheet.lines).rstrip() + "\n"
    (out / "datasheet.md").write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--records", default="build/signoff", help="folder that holds the run folders")
    parser.add_argument("--out", default="doc", help="folder for datasheet.md and its plots")
    parser.add_argument("--record", action="append", default=[], metavar="RUN=FOLDER",
                        help="read one run from another folder, e.g. models=build/signoff/typ")
    parser.add_argument("--gaps", metavar="FOLDER", help="only list the sweep points of FOLDER without a figure")
    args = parser.parse_args(argv)
    folders = dict(text.split("=", 1) for text in args.record if "=" in text)
    if len(folders) != len(args.record) or set(folders) - {key for key, *_ in RECORDS}:
        parser.error(f"--record takes RUN=FOLDER with RUN one of {', '.join(key for key, *_ in RECORDS)}")
    try:
        if args.gaps:
            config = load_config("benches/sweeps.toml")
            missing = gaps(config, config.rows, read_values(Path(args.gaps) / "spec" / "values.csv"))
            for row, where in missing:
                print(f"no figure: {row} at {where}")
            print(f"{len(missing)} sweep points without a figure")
            return int(bool(missing))
        generate(ROOT, args.records, args.out, folders)
    except RecordError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {Path(args.out) / 'datasheet.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
