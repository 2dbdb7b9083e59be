import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"
NETLISTS = CASES / "netlist"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from sizing import monitor, netlist, table  # noqa: E402
from test_sizing import write_params  # noqa: E402


# netlist parsing

def test_read_cell_case():
    mirror = netlist.read_cell(NETLISTS / "example_mirror.spice")
    assert list(mirror) == ["M1", "M2"]
    assert mirror["M1"] == netlist.Transistor("M1", "nfet_01v8", ("d", "d", "VSS", "VSS"),
                                              4.0, 2.0, 1, 1)
    assert (mirror["M2"].w, mirror["M2"].fingers) == (8.0, 2)

    comparator = netlist.read_cell(NETLISTS / "example_comparator.spice")
    assert list(comparator) == ["M3", "M4", "M5"]
    assert comparator["M4"].total_width == pytest.approx(0.70)
    assert comparator["M4"].total_fingers == 2
    assert comparator["M5"].model == "pfet_01v8"


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".ends\n", ""), "no .ends"),
    (lambda text: text.replace(".subckt example_mirror", ".subckt other"), "0 subcircuits"),
    (lambda text: text.replace("L=2 W=8", "L=2 W=wide"), "W = wide is not a number"),
    (lambda text: text.replace("L=2 W=8", "W=8"), "no L"),
    (lambda text: text.replace("XM1 d d VSS VSS", "XM1 d d VSS"), "four nodes"),
    (lambda text: text.replace("XM2 VDD", "XM1 VDD"), "appears twice"),
    (lambda text: "+ W=1\n" + text, "continuation"),
])
def test_read_cell_garbled(tmp_path, change, message):
    path = tmp_path / "example_mirror.spice"
    path.write_text(change((NETLISTS / "example_mirror.spice").read_text()))
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read_cell(path)


def test_read_cell_missing(tmp_path):
    with pytest.raises(netlist.NetlistError, match="not found"):
        netlist.read_cell(tmp_path / "example_mirror.spice")


# design table against the netlists

def run_table(tmp_path, capsys, *extra, design=None, netlists=NETLISTS):
    params = write_params(tmp_path)
    code = table.main([str(design or CASES / "design_example.toml"), "--params", str(params),
                       "--netlist-dir", str(netlists), *extra])
    output = capsys.readouterr()
    rows = {line.split()[1]: line.split() for line in output.out.splitlines()
            if line.startswith("example_")}
    return code, rows, output


def copied_netlists(tmp_path, change=None):
    folder = tmp_path / "netlist"
    shutil.copytree(NETLISTS, folder)
    if change:
        path = folder / "example_mirror.spice"
        path.write_text(change(path.read_text()))
    return folder


def test_table_example(tmp_path, capsys):
    code, rows, output = run_table(tmp_path, capsys)
    assert code == 0
    # drawn W, sized W, intended IC and IC at the drawn W
    assert {device: (row[3], row[5], row[7], row[8]) for device, row in rows.items()} == {
        "M1": ("4.00", "4.00", "0.1", "0.1"),
        "M2": ("8.00", "8.00", "0.1", "0.1"),
        "M3": ("1.00", "1.00", "1", "1"),
        "M4": ("0.70", "0.74", "0.3", "0.32")}
    assert all(row[-1] == "ok" for row in rows.values())
    assert "warning: example_comparator: M5 not in the design table" in output.out
    assert output.err == ""


def test_table_lists_a_width_miss(tmp_path, capsys):
    folder = copied_netlists(tmp_path, lambda text: text.replace("L=2 W=8", "L=2 W=12"))
    code, rows, output = run_table(tmp_path, capsys, netlists=folder)
    assert code == 0
    assert rows["M2"][-2:] == ["miss", "+50%"]
    assert rows["M2"][8] == "0.0664"
    assert "1 drawn widths differ from the IC method by more than 30%: example_mirror M2" in output.out


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("XM2 VDD", "XM6 VDD"), "M2 is not in the netlist of example_mirror"),
    (lambda text: text.replace("L=2 W=8", "L=1 W=8"), "the netlist has L = 1 um"),
    (lambda text: text.replace("XM2 VDD d VSS VSS sky130_fd_pr__nfet_01v8 ",
                               "XM2 VDD d VSS VSS sky130_fd_pr__nfet_01v8_lvt "),
     "the netlist has nfet_01v8_lvt"),
])
def test_table_disagreeing_netlist(tmp_path, capsys, change, message):
    code, rows, output = run_table(tmp_path, capsys, netlists=copied_netlists(tmp_path, change))
    assert code == 1
    assert rows["M2"][-1] == "error"
    assert rows["M1"][-1] == "ok"
    assert message in output.err


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".ends\n", ""), "no .ends"),
    (lambda text: text.replace("W=8", "W='2*4'"), "is not a number"),
])
def test_table_garbled_netlist(tmp_path, capsys, change, message):
    code, rows, output = run_table(tmp_path, capsys, netlists=copied_netlists(tmp_path, change))
    assert code == 1
    assert rows == {}
    assert message in output.err


def test_table_missing_netlist(tmp_path, capsys):
    folder = copied_netlists(tmp_path)
    (folder / "example_mirror.spice").unlink()
    code, rows, output = run_table(tmp_path, capsys, netlists=folder)
    assert code == 1
    assert "example_mirror.spice not found" in output.err
    code, rows, output = run_table(tmp_path, capsys, netlists=tmp_path / "absent")
    assert code == 1
    assert "netlist folder" in output.err


def run_entries(tmp_path, capsys, *entries):
    """The table of a design that lists only these inline entries."""
    design = tmp_path / "design.toml"
    design.write_text("transistor = [\n" + "".join(f"  {{ {entry} }},\n" for entry in entries) + "]\n")
    return run_table(tmp_path, capsys, design=design)


def test_table_kinds(tmp_path, capsys):
    code, rows, output = run_entries(
        tmp_path, capsys,
        'cell = "example_mirror", device = "M1", model = "nfet_01v8", l = 2, id = 200e-9, ic = 0.1',
        'cell = "example_mirror", device = "M2", model = "nfet_01v8", l = 2, kind = "switch"',
        'cell = "example_comparator", device = "M4", model = "nfet_01v8", l = 3, kind = "keeper"')
    assert code == 0
    assert rows["M2"][3:] == ["8.00", "2.00", "-", "-", "-", "-", "switch"]
    assert rows["M4"][3:] == ["0.70", "3.00", "-", "-", "-", "-", "keeper"]
    assert "warning: example_comparator: M3, M5 not in the design table" in output.out


def test_table_series_stack(tmp_path, capsys):
    # M3 (lvt, W 1, L 0.5) as one unit of a stack of two: the stack is 1 um
    # long, so 500 nA at IC 1 needs W_eff = 0.5 uA / (1 * 0.5 uA) * 0.98 um =
    # 0.98 um, or 1.02 um drawn; a unit taken alone would need 0.52 um
    code, rows, output = run_entries(
        tmp_path, capsys,
        'cell = "example_comparator", device = "M3", model = "nfet_01v8_lvt", l = 0.5, series = 2, '
        'id = 500e-9, ic = 1')
    assert code == 0
    assert (rows["M3"][3], rows["M3"][5], rows["M3"][8], rows["M3"][-1]) == ("1.00", "1.02", "1.02", "ok")


ROW = 'cell = "a", device = "M1", model = "nfet_01v8", l = 1.0'


@pytest.mark.parametrize("text, message", [
    (f"[[transistor]]\n{ROW.replace(', ', chr(10))}\nid = 1e-6\n", "ic missing"),
    ("[[transistor]]\ncell = \"a\"\ndevice = \"M1\"\nmodel = \"nfet_01v8\"\nl = \"long\"\n"
     "id = 1e-6\nic = 1\n", "l missing or not a number"),
    ("[[transistor]\ncell = \"a\"\n", "not valid TOML"),
    ("corner = \"tt\"\n", "no [[transistor]]"),
    (f"corner = \"hot\"\ntransistor = [{{ {ROW}, id = 1e-6, ic = 1 }}]\n", "corner 'hot'"),
    (f"transistor = [{{ {ROW}, kind = \"analog\" }}]\n", "kind 'analog'"),
    (f"transistor = [{{ {ROW}, kind = \"switch\", id = 1e-6 }}]\n", "a switch takes no id"),
    (f"transistor = [{{ {ROW}, id = 1e-6, ic = 1, w = 2 }}]\n", "unknown keys w"),
    (f"transistor = [{{ {ROW}, id = 1e-6, ic = 1 }}, {{ {ROW}, kind = \"logic\" }}]\n",
     "listed twice"),
    (f"transistor = [{{ {ROW}, id = -1e-6, ic = 1 }}]\n", "must be positive"),
    ("\x00\x01 garbage", "not valid TOML"),
    (f"transistor = [{{ {ROW}, id = 1e-6, ic = 1, series = 0 }}]\n", "series = 0"),
    (f"transistor = [{{ {ROW}, id = 1e-6, ic = 1, series = 1.5 }}]\n", "series = 1.5"),
])
def test_table_bad_design(tmp_path, capsys, text, message):
    design = tmp_path / "design.toml"
    design.write_text(text)
    code, rows, output = run_table(tmp_path, capsys, design=design)
    assert code == 1
    assert message in output.err


def test_table_missing_design_and_params(tmp_path, capsys):
    code, rows, output = run_table(tmp_path, capsys, design=tmp_path / "absent.toml")
    assert code == 1
    assert "not found" in output.err
    code = table.main([str(CASES / "design_example.toml"), "--params", str(tmp_path / "no.json"),
                       "--netlist-dir", str(NETLISTS)])
    assert code == 1
    assert "run `python3 -m sizing.extract`" in capsys.readouterr().err


def test_table_refused_parameters(tmp_path, capsys):
    design = tmp_path / "design.toml"
    design.write_text('transistor = [{ cell = "example_mirror", device = "M1", '
                      'model = "nfet_01v8", l = 2, id = 200e-9, ic = 0.1 }]\n')
    params = write_params(tmp_path, agreement=10.0)
    code = table.main([str(design), "--params", str(params), "--netlist-dir", str(NETLISTS)])
    assert code == 1
    assert "crossing cannot be used" in capsys.readouterr().err


# simulated currents

def test_probe_name():
    transistor = netlist.Transistor("MN1", "nfet_01v8", ("nb", "nb", "VSS", "VSS"), 4, 2, 1, 1)
    assert (monitor.probe("Xref", transistor)
            == "@m.xdut.xref.xmn1.msky130_fd_pr__nfet_01v8[id]")


def test_simulated_mirror(tmp_path, capsys):
    design = tmp_path / "design.toml"
    design.write_text(
        'transistor = [\n'
        '  { cell = "example_mirror", device = "M1", model = "nfet_01v8", l = 2, id = 200e-9, ic = 0.1 },\n'
        '  { cell = "example_mirror", device = "M2", model = "nfet_01v8", l = 2, id = 400e-9, ic = 0.1 },\n'
        ']\n')
    code, rows, output = run_table(tmp_path, capsys, "--simulate", "--top",
                                   str(CASES / "top.spice"), design=design)
    assert code == 0, output.err
    # the diode takes the 200 nA source exactly; the mirror of twice its width gets more
    # than twice that, because its drain sits at VDD
    assert float(rows["M1"][9]) == pytest.approx(200, rel=1e-3)
    assert 2.0 < float(rows["M2"][9]) / float(rows["M1"][9]) < 3.0
    assert float(rows["M1"][10]) == pytest.approx(0.1, rel=1e-2)


def test_simulate_needs_every_cell_of_the_top(tmp_path, capsys):
    top = tmp_path / "top.spice"
    top.write_text(".subckt casetop VDD VSS\nXmir VDD VSS example_mirror\n"
                   "Xout VDD VSS example_output\n.ends casetop\n")
    code, rows, output = run_table(tmp_path, capsys, "--simulate", "--top", str(top))
    assert code == 1
    assert "example_output" in output.err
    assert "run `make netlist`" in output.err
