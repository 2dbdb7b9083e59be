"""Check the drawn transistors of the netlists against the design table.

A design table is TOML with one [[transistor]] per device:

    corner = "tt"            # optional, tt if omitted

    [[transistor]]
    cell = "monrail_reference"
    device = "MN1"           # schematic name, XMN1 in the netlist
    model = "nfet_01v8"
    l = 2.0                  # drawn length, um
    id = 200e-9              # intended drain current, A
    ic = 0.1                 # intended inversion coefficient

A unit of a stack of equal devices in series, drains to sources with one
gate, takes series = N (the number of units, 1 if omitted): its id and ic are
those of the stack, whose length is N times the drawn L of each unit. A stack
longer than the longest extracted length takes that length's I_spec_square.

A device that is never biased in saturation has kind = "switch" (a triode
switch, or a start-up device that is off in operation) or kind = "logic" (a
static CMOS gate) and no id or ic; so does a keeper (kind = "keeper"), a
long weak device that only holds a node and is sized by its current, not by
an IC. Their model and L are still checked.

A drawn W more than 30 % from the W of the IC method is listed as a miss. A
missing device, or a model or L that differs from the netlist, is an error.
"""

import argparse
import math
import sys
import tomllib
from pathlib import Path

from sizing import device, extract, monitor, netlist

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "netlist"
KINDS = ("ic", "switch", "logic", "keeper")
TEXT_FIELDS = ("cell", "device", "model")
SIZING_FIELDS = ("id", "ic")
WIDTH_TOLERANCE = 0.30
SPAN_NOTE = 0.25
LENGTH_TOLERANCE = 1e-6


class DesignError(ValueError):
    pass


def positive(entry, name, number):
    value = entry.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"transistor {number}: {name} missing or not a number")
    if not (math.isfinite(value) and value > 0):
        raise DesignError(f"transistor {number}: {name} = {value} must be positive")
    return float(value)


def read_design(path):
    try:
        with open(path, "rb") as handle:
            design = tomllib.load(handle)
    except FileNotFoundError:
        raise DesignError(f"design table {path} not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"design table {path} is not valid TOML: {error}") from None

    unknown = sorted(set(design) - {"corner", "transistor"})
    if unknown:
        raise DesignError(f"design table {path}: unknown keys {', '.join(unknown)}")
    corner = design.get("corner", "tt")
    if corner not in extract.CORNERS:
        raise DesignError(f"design table {path}: corner {corner!r} is not one of "
                          f"{', '.join(extract.CORNERS)}")
    transistors = design.get("transistor")
    if not isinstance(transistors, list) or not transistors:
        raise DesignError(f"design table {path} has no [[transistor]] entries")

    rows, seen = [], set()
    for number, entry in enumerate(transistors, start=1):
        row = {}
        for name in TEXT_FIELDS:
            value = entry.get(name)
            if not (isinstance(value, str) and value):
                raise DesignError(f"transistor {number}: {name} missing or not text")
            row[name] = value
        row["l"] = positive(entry, "l", number)

        series = entry.get("series", 1)
        if isinstance(series, bool) or not isinstance(series, int) or series < 1:
            raise DesignError(f"transistor {number}: series = {series!r} must be a whole number "
                              f"of at least 1")
        row["series"] = series

        row["kind"] = entry.get("kind", "ic")
        if row["kind"] not in KINDS:
            raise DesignError(f"transistor {number}: kind {row['kind']!r} is not one of "
                              f"{', '.join(KINDS)}")
        if row["kind"] == "ic":
            for name in SIZING_FIELDS:
                row[name] = positive(entry, name, number)
        else:
            present = [name for name in SIZING_FIELDS if name in entry]
            if present:
                raise DesignError(f"transistor {number}: a {row['kind']} takes no "
                                  f"{' or '.join(present)}")

        unknown = sorted(set(entry) - set(TEXT_FIELDS) - set(SIZING_FIELDS) - {"l", "kind", "series"})
        if unknown:
            raise DesignError(f"transistor {number}: unknown keys {', '.join(unknown)}")
        key = (row["cell"], row["device"])
        if key in seen:
            raise DesignError(f"transistor {number}: {row['cell']} {row['device']} is listed twice")
        seen.add(key)
        rows.append(row)
    return corner, rows


def read_netlists(rows, folder):
    """{cell: {device: Transistor}} for the design's cells and every other netlist in folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise netlist.NetlistError(f"netlist folder {folder} not found: run `make netlist`")
    cells = {row["cell"] for row in rows} | {path.stem for path in folder.glob("*.spice")}
    return {cell: netlist.read_cell(folder / f"{cell}.spice", cell) for cell in sorted(cells)}


def compare(row, drawn, corner, params):
    """Fill in the drawn and computed columns of one row; return its error, if any."""
    if drawn is None:
        return f"{row['device']} is not in the netlist of {row['cell']}"
    row["w_drawn"] = drawn.total_width
    row["l_drawn"] = drawn.l
    problems = []
    if drawn.model != row["model"]:
        problems.append(f"the netlist has {drawn.model}")
    if abs(drawn.l - row["l"]) > LENGTH_TOLERANCE * row["l"]:
        problems.append(f"the netlist has L = {drawn.l:g} um")
    if problems:
        return f"{row['cell']} {row['device']}: {', '.join(problems)}"
    if row["kind"] != "ic":
        return None

    length = row["l"] * row["series"]
    stack = row["series"] > 1
    try:
        row["w_sized"] = device.size(row["model"], length, row["id"], row["ic"], corner,
                                     params, drawn.total_fingers, stack)
        row["ic_drawn"] = device.inversion_coefficient(row["model"], length, drawn.total_width,
                                                       row["id"], corner, params,
                                                       drawn.total_fingers, stack)
    except (KeyError, ValueError) as error:
        return f"{row['cell']} {row['device']}: {error}"
    gap = row["w_drawn"] / row["w_sized"] - 1
    if abs(gap) > WIDTH_TOLERANCE:
        row["miss"] = gap
    return None


def cell_text(value, width, form):
    return f"{'-':>{width}}" if value is None else f"{value:>{width}{form}}"


def check_text(row):
    if row.get("error"):
        return "error"
    if row["kind"] != "ic":
        return row["kind"]
    if "miss" in row:
        return f"miss {row['miss']:+.0%}"
    return "ok"


def print_table(corner, rows, simulated=False, stream=None):
    stream = stream or sys.stdout
    print(f"corner {corner}", file=stream)
    heading = (f"{'cell':<20}{'device':<8}{'model':<15}{'W (um)':>8}{'L (um)':>8}"
               f"{'W IC (um)':>11}{'ID (nA)':>9}{'IC':>8}{'IC at W':>9}")
    if simulated:
        heading += f"{'ID sim (nA)':>13}{'IC sim':>9}"
    print(heading + "  check", file=stream)
    for row in rows:
        current = None if row.get("id") is None else row["id"] * 1e9
        line = (f"{row['cell']:<20}{row['device']:<8}{row['model']:<15}"
                f"{cell_text(row.get('w_drawn'), 8, '.2f')}{cell_text(row.get('l_drawn'), 8, '.2f')}"
                f"{cell_text(row.get('w_sized'), 11, '.2f')}{cell_text(current, 9, '.4g')}"
                f"{cell_text(row.get('ic'), 8, '.3g')}{cell_text(row.get('ic_drawn'), 9, '.3g')}")
        if simulated:
            current = None if row.get("id_sim") is None else row["id_sim"] * 1e9
            line += f"{cell_text(current, 13, '.3g')}{cell_text(row.get('ic_sim'), 9, '.3g')}"
        print(f"{line}  {check_text(row)}", file=stream)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Widths and inversion coefficients of a design "
                                                 "table against the xschem netlists.")
    parser.add_argument("design", help="design table (TOML)")
    parser.add_argument("--netlist-dir", default=str(NETLISTS),
                        help="folder of the cell netlists, build/netlist if omitted")
    parser.add_argument("--params", help="parameter file, build/sizing/params.json if omitted")
    parser.add_argument("--corner", choices=list(extract.CORNERS),
                        help="corner, the table's own (or tt) if omitted")
    parser.add_argument("--simulate", action="store_true",
                        help="add ID and IC from a transient of the whole monitor at tt")
    parser.add_argument("--top", default=str(monitor.TOP),
                        help="top netlist for --simulate, spice/monrail.spice if omitted")
    options = parser.parse_args(arguments)

    try:
        corner, rows = read_design(options.design)
        corner = options.corner or corner
        cells = read_netlists(rows, options.netlist_dir)
        device.load(options.params)
    except (DesignError, netlist.NetlistError, FileNotFoundError, ValueError) as error:
        print(f"table: error: {error}", file=sys.stderr)
        return 1

    errors = []
    for row in rows:
        row["error"] = compare(row, cells[row["cell"]].get(row["device"]), corner, options.params)
        if row["error"]:
            errors.append(row["error"])

    if options.simulate:
        if corner != "tt":
            print(f"table: error: the monitor is simulated at tt only, not {corner}",
                  file=sys.stderr)
            return 1
        designed = {cell: cells[cell] for cell in sorted({row["cell"] for row in rows})}
        try:
            currents = monitor.drain_currents(designed, options.netlist_dir, options.top)
        except (netlist.NetlistError, extract.SimulationError) as error:
            print(f"table: error: {error}", file=sys.stderr)
            return 1
        for row in rows:
            row["id_sim"] = currents.get((row["cell"], row["device"]))
            if "ic_drawn" in row and row["id_sim"]:
                row["ic_sim"] = row["ic_drawn"] * row["id_sim"] / row["id"]
    print_table(corner, rows, options.simulate)

    misses = [f"{row['cell']} {row['device']}" for row in rows if "miss" in row]
    if misses:
        print(f"{len(misses)} drawn widths differ from the IC method by more than "
              f"{WIDTH_TOLERANCE:.0%}: {', '.join(misses)}")
    departures = {}
    for row in rows:
        if "ic_drawn" in row:
            departure = device.span_deviation(row["model"], row["l"], corner, options.params)
            departures[row["model"]] = max(departure, departures.get(row["model"], 0))
    for model, departure in sorted(departures.items()):
        if departure > SPAN_NOTE:
            print(f"note: G_m / I_D of {model} departs from the EKV curve by up to "
                  f"{departure:.0%} between IC 0.01 and 10 at {corner}, so its IC gives the "
                  f"current density but not G_m / I_D")

    listed = {(row["cell"], row["device"]) for row in rows}
    for cell, transistors in cells.items():
        unlisted = [name for name in transistors if (cell, name) not in listed]
        if unlisted:
            print(f"warning: {cell}: {', '.join(unlisted)} not in the design table")

    for error in errors:
        print(f"table: error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
