import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "divider.sp"
CASES = ROOT / "tests" / "cases" / "divider"
CELL_INCLUDE = ".include ../build/netlist/monrail_divider.spice"
FIGURES = ("step_max_pct", "span_min_pct")

# stand-in ladders: a unit of 785 ohm, 100 k at the centre of the range, 12.3 k in the lower leg
# and 100392.5 ohm in the string at code 00000
KNOWN = {
    "ideal": {"step_max_pct": 0.785, "span_min_pct": 15.5 * 0.785, "ratio_code0": 12300 / 100392.5},
    "bottom_step": {"step_max_pct": 100 * 1085 / 100300, "span_min_pct": 100 * 12317.5 / 100300,
                    "ratio_code0": 12300 / 100692.5},
    "top_step": {"step_max_pct": 100 * 1185 / 100200, "span_min_pct": 100 * 12367.5 / 100200,
                 "ratio_code0": 12300 / 100592.5},
    "double_step": {"step_max_pct": 100 * 1570 / 100392.5, "span_min_pct": 100 * 12560 / 100392.5,
                    "ratio_code0": 12300 / 101177.5},
}


def run_deck(cell, folder):
    lines = DECK.read_text().splitlines()
    models = [index for index, line in enumerate(lines) if line.startswith(".lib ")]
    cells = [index for index, line in enumerate(lines) if line.strip() == CELL_INCLUDE]
    assert len(models) == 1 and len(cells) == 1, "the deck must load the models and the cell once each"

    # the stand-ins hold no kit device, and leaving out the models saves seconds a run; the
    # input pair of the load gets a stand-in of its own
    lines[models[0]] = f".include {CASES / 'pair_device.spice'}"
    lines[cells[0]] = f".include {cell}"
    deck = folder / "divider.sp"
    deck.write_text("\n".join(lines) + "\n")

    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    done = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    printed = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", done.stdout):
        printed.setdefault(name, []).append(float(value))
    return done.returncode, printed


@pytest.mark.parametrize("case", sorted(KNOWN))
def test_known_ladder(case, tmp_path):
    code, printed = run_deck(CASES / f"{case}.spice", tmp_path)
    assert code == 0
    assert set(printed) == set(KNOWN[case])
    for name, value in KNOWN[case].items():
        assert printed[name] == [pytest.approx(value, rel=1e-3)], name


@pytest.mark.parametrize("case", ["open_tap", "lost_code", "shorted_pin"])
def test_broken_cell_prints_no_figure(case, tmp_path):
    code, printed = run_deck(CASES / f"{case}.spice", tmp_path)
    assert code != 0
    assert not set(FIGURES) & set(printed)


def test_missing_cell_prints_no_figure(tmp_path):
    cell = tmp_path / "monrail_divider.spice"
    assert not cell.exists()
    code, printed = run_deck(cell, tmp_path)
    assert code != 0
    assert not set(FIGURES) & set(printed)
