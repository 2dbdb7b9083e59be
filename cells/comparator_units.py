#!/usr/bin/env python3
"""Write cells/monrail_comparator.sch: tail, input pair, stacked loads and common-source stage."""

import sys
from pathlib import Path

TAIL_UNITS = 3
PAIR = dict(width=12, length=2, fingers=2)
LOAD_UNIT = dict(width=0.42, length=0.6)
DIODE_UNITS = 29
# the cross-coupled stacks end in one unit of twice the width, half a unit of length
CROSS_UNITS = 28
COMMON_SOURCE = dict(width=2, length=1)


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def label(self, x, y, net, right=True):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {int(right)} {{name=l{self.labels} lab={net}}}")

    def text(self, words, x, y, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def fet(self, model, name, x, y, drain, gate, source, body, width, length, fingers=1):
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
                          f"{{name={name} W={width} L={length} nf={fingers} mult=1 model={model} spiceprefix=X}}")
        upper, lower = (source, drain) if model.startswith("p") else (drain, source)
        self.label(x + 20, y - 30, upper)
        self.label(x - 20, y, gate, False)
        self.label(x + 20, y + 30, lower)
        self.label(x + 20, y, body)


def schematic():
    sheet = Sheet()
    for index, (kind, net) in enumerate((("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "vdiv"),
                                         ("ipin", "vref"), ("ipin", "pbias"), ("opin", "cs_out"))):
        sheet.lines.append(f"C {{{kind}.sym}} -600 {-900 + 30 * index} 0 0 {{name=p{index + 1} lab={net}}}")
    sheet.text("written by cells/comparator_units.py, edit the script and not this file", -600, -1000)

    sheet.text("tail, three pbias units", -20, -960, 0.3)
    for index in range(TAIL_UNITS):
        sheet.fet("pfet_01v8", f"MT{index + 1}", 200 * index, -850, "tail", "pbias", "VDD", "VDD", 2, 0.25)
    sheet.text("IC 0.14, 180 nA each at tt, reference mirror unit (540 nA tail); more tail current cuts the hysteresis at ff 85 C", 620, -870)

    sheet.text("input pair", -20, -660, 0.3)
    for index in range(2):
        for side, gate, x in (("A", "vdiv", 200 * index), ("B", "vref", 400 + 200 * index)):
            sheet.fet("pfet_01v8", f"MP{side}{index + 1}", x, -550, f"out{side.lower()}", gate, "tail", "VDD",
                      PAIR["width"], PAIR["length"], PAIR["fingers"])
    sheet.text("IC 0.13, 270 nA per side, weak inversion; W 12 (not 20) halves the load on vdiv so a step to 1.40 V asserts within 2 us at ss -40 C", 820, -580)
    sheet.text("L 2: the drain conductance of a short pair cancels the hysteresis", 820, -550)

    sheet.text("loads: diode stacks against cross-coupled stacks", -20, -360, 0.3)
    columns = (("MDA", "outa", "outa", DIODE_UNITS, "diode_a", False),
               ("MXA", "outa", "outb", CROSS_UNITS, "cross_a", True),
               ("MXB", "outb", "outa", CROSS_UNITS, "cross_b", True),
               ("MDB", "outb", "outb", DIODE_UNITS, "diode_b", False))
    for column, (prefix, drain, gate, count, net, half) in enumerate(columns):
        x = 200 * column
        total = count + int(half)
        nodes = [drain] + [f"{net}_{index}" for index in range(1, total)] + ["VSS"]
        for index in range(total):
            width = LOAD_UNIT["width"] * (2 if index == count else 1)
            sheet.fet("nfet_01v8_lvt", f"{prefix}{index + 1}", x, -250 + 100 * index,
                      nodes[index], gate, nodes[index + 1], "VSS", width, LOAD_UNIT["length"])
        role = "cross-coupled" if half else "diode"
        sheet.text(f"{role}, {count}{' and a half' if half else ''} units", x - 20, -320)
    sheet.text(f"units W {LOAD_UNIT['width']} L {LOAD_UNIT['length']} in series; beta = "
               f"{DIODE_UNITS}/{CROSS_UNITS}.5 sets 37 mV of hysteresis at VDD", 820, -280)
    sheet.text("IC about 13 at the trip (135 nA a stack), low gm/ID against load mismatch", 820, -250)

    sheet.text("common-source stage", 1180, -960, 0.3)
    for index in range(2):
        sheet.fet("pfet_01v8", f"ML{index + 1}", 1200 + 200 * index, -850, "cs_out", "pbias", "VDD", "VDD", 2, 0.25)
    sheet.text("IC 0.14, two pbias units, 360 to 400 nA pull-up", 1620, -870)
    sheet.fet("nfet_01v8_lvt", "MCS", 1200, -550, "cs_out", "outa", "VSS", "VSS",
              COMMON_SOURCE["width"], COMMON_SOURCE["length"])
    sheet.text("lvt like the loads so its trip tracks them, over 10 uA with outa high", 1240, -590)
    sheet.fet("nfet_01v8_lvt", "MCD", 1400, -550, "VSS", "outb", "VSS", "VSS",
              COMMON_SOURCE["width"], COMMON_SOURCE["length"])
    sheet.text("dummy, matches the gate load on outb", 1440, -520)
    return "\n".join(sheet.lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("monrail_comparator.sch")
    target.write_text(schematic())
