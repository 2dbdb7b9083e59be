"""Summary of a `make mc` run: the trimmed falling threshold and the
hysteresis of every seed and temperature, and each seed that misses.

    python3 benches/mc_summary.py build/signoff/mc > summary.md

Reads the figures that the trim bench printed in each run folder
(spec/trim/CORNER_temp_T_sample_N/command.log). A run that printed no
threshold counts as a miss; no run folder at all is an error.
"""

import re
import sys
from pathlib import Path

VTH_WINDOW = (1.49, 1.59)
HYSTERESIS_WINDOW = (20.0, 50.0)
FOLDER = re.compile(r"^(?P<corner>\w+?)(?:_temp_(?P<temp>-?[0-9.]+))?_sample_(?P<sample>\d+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class SummaryError(Exception):
    pass


def read_run(log):
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SummaryError(f"{log}: unreadable figure {line.strip()!r}") from None
    return figures


def collect(folder):
    runs = []
    trim = Path(folder) / "spec" / "trim"
    if not trim.is_dir():
        raise SummaryError(f"no trim runs under {folder}")
    for run in sorted(trim.iterdir()):
        match = FOLDER.match(run.name)
        if not match:
            continue
        log = run / "command.log"
        if not log.is_file():
            raise SummaryError(f"{run.name} has no command.log")
        temp = float(match["temp"]) if match["temp"] else None
        runs.append({"corner": match["corner"], "temp": temp, "sample": int(match["sample"]),
                     "figures": read_run(log), "log": log})
    if not runs:
        raise SummaryError(f"no mismatch samples under {trim}")
    return runs


def temperature(temp):
    return "the corner's temperature" if temp is None else f"{temp:g} °C"


def misses(run):
    figures = run["figures"]
    reasons = []
    if "vth_fall_v" not in figures or "hyst_mv" not in figures:
        lines = [line for line in run["log"].read_text(errors="replace").splitlines() if line.strip()]
        return [f"no figure ({lines[-1][:120] if lines else 'empty log'})"]
    if not VTH_WINDOW[0] <= figures["vth_fall_v"] <= VTH_WINDOW[1]:
        reasons.append(f"threshold {figures['vth_fall_v']:.4f} V")
    if not HYSTERESIS_WINDOW[0] <= figures["hyst_mv"] <= HYSTERESIS_WINDOW[1]:
        reasons.append(f"hysteresis {figures['hyst_mv']:.1f} mV")
    return reasons


def summary(runs):
    measured = [run for run in runs if "vth_fall_v" in run["figures"] and "hyst_mv" in run["figures"]]
    temps = sorted({run["temp"] for run in runs}, key=lambda temp: -1e9 if temp is None else temp)
    places = ", ".join(temperature(temp) for temp in temps)
    lines = [f"{len(runs)} runs ({len({run['sample'] for run in runs})} seeds at {places}), "
             + f"{len(measured)} with figures.", ""]
    if measured:
        vth = [run["figures"]["vth_fall_v"] for run in measured]
        hyst = [run["figures"]["hyst_mv"] for run in measured]
        lines += ["| figure | least | greatest | limit |", "|---|---|---|---|",
                  f"| trimmed falling threshold | {min(vth):.4f} V | {max(vth):.4f} V | 1.49 to 1.59 V |",
                  f"| hysteresis | {min(hyst):.1f} mV | {max(hyst):.1f} mV | 20 to 50 mV |", ""]
    failing = [(run, misses(run)) for run in runs]
    failing = [(run, reasons) for run, reasons in failing if reasons]
    lines.append(f"{len(failing)} of {len(runs)} runs miss.")
    if failing:
        lines += ["", "| seed | temperature | code | threshold | hysteresis | miss |", "|---|---|---|---|---|---|"]
        for run, reasons in sorted(failing, key=lambda item: (item[0]["sample"], temperature(item[0]["temp"]))):
            figures = run["figures"]
            code = f"{figures['code']:g}" if "code" in figures else ""
            vth = f"{figures['vth_fall_v']:.4f} V" if "vth_fall_v" in figures else ""
            hyst = f"{figures['hyst_mv']:.1f} mV" if "hyst_mv" in figures else ""
            lines.append(f"| {run['sample']} | {temperature(run['temp'])} | {code} | {vth} | {hyst} | {'; '.join(reasons)} |")
    return "\n".join(lines) + "\n", len(failing)


def main(arguments):
    if len(arguments) != 1:
        print("usage: mc_summary.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        text, _ = summary(collect(arguments[0]))
    except (OSError, SummaryError) as error:
        print(f"mc_summary: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
