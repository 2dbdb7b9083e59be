#!/usr/bin/env python3
"""Write cells/monrail_divider.sch: the res_xhigh_po string, its trim switches and their drivers."""

import sys
from pathlib import Path

FIXED_UNIT = "W=1.41 L=16"
TRIM_UNIT = "W=5.73 L=66.9"
SWITCH_L = 0.2
DRIVER_L = 0.5
# width and fingers of the switch of each trim bit
SWITCHES = {0: (48, 8), 1: (24, 4), 2: (12, 2), 3: (6, 1), 4: (3, 1)}
# segments from VDD down
ORDER = [0, 1, 2, 4, 3]
# lower leg at code 00000 in thirds of a fixed unit; the upper leg takes the rest of the
# 128 units, so the trim step stays as it is
LOWER_THIRDS = 103
STRING_THIRDS = 3 * 128
# tap compensation, W and L of the MIM from VDD and of the MIM to VSS; a retune of the lower leg
# by a few thirds leaves them as they are
CAP_TOP = (13.25, 13.25)
CAP_BOTTOM = (22, 22)
ROW_UNITS = 16
PITCH = 100

PORTS = [("iopin", "VDD"), ("iopin", "VSS")] + [("ipin", f"TRIM{bit}") for bit in range(5)] + [("opin", "vdiv")]


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.count = {}

    def name(self, prefix):
        self.count[prefix] = self.count.get(prefix, 0) + 1
        return f"{prefix}{self.count[prefix]}"

    def label(self, x, y, net, flip=0):
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name={self.name('l')} lab={net}}}")

    def text(self, words, x, y):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def port(self, kind, net, y):
        self.lines.append(f"C {{{kind}.sym}} -1400 {y} 0 0 {{name={self.name('p')} lab={net}}}")

    def unit(self, x, y, top, bottom, size=FIXED_UNIT, body="VSS"):
        name = self.name("R")
        self.lines.append(f"C {{sky130_fd_pr/res_xhigh_po.sym}} {x} {y} 0 0 "
                          f"{{name={name} {size} model=res_xhigh_po spiceprefix=X mult=1}}")
        self.label(x, y - 30, top, 1)
        self.label(x, y + 30, bottom, 1)
        self.label(x - 20, y, body)

    def cap(self, x, y, top, bottom, size):
        width, length = size
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                          f"{{name={self.name('C')} W={width} L={length} MF=1 model=cap_mim_m3_1 spiceprefix=X}}")
        self.label(x, y - 30, top, 1)
        self.label(x, y + 30, bottom, 1)

    def mos(self, kind, x, y, width, length, drain, gate, source, body, fingers=1):
        name = self.name("M")
        self.lines.append(f"C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 "
                          f"{{name={name} W={width} L={length} nf={fingers} mult=1 model={kind} spiceprefix=X}}")
        upper, lower = (source, drain) if kind.startswith("p") else (drain, source)
        self.label(x + 20, y - 30, upper, 1)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, lower, 1)
        self.label(x + 20, y, body, 1)

    def inverter(self, x, y, net_in, net_out):
        self.mos("pfet_01v8", x, y, 0.42, DRIVER_L, net_out, net_in, "VDD", "VDD")
        self.mos("nfet_01v8", x, y + 100, 0.42, DRIVER_L, net_out, net_in, "VSS", "VSS")

    def series(self, x, y, top, bottom, count, prefix, size=FIXED_UNIT, body="VSS"):
        nets = [top] + [f"{prefix}{index}" for index in range(1, count)] + [bottom]
        for index in range(count):
            row, column = divmod(index, ROW_UNITS)
            self.unit(x + column * PITCH, y + row * 200, nets[index], nets[index + 1], size, body)

    def third(self, x, y, top, bottom):
        for index in range(3):
            self.unit(x + index * PITCH, y, top, bottom)

    def two_thirds(self, x, y, top, bottom, middle):
        self.unit(x, y, top, bottom)
        self.unit(x + PITCH, y, top, middle)
        self.unit(x + 2 * PITCH, y, middle, bottom)

    def leg(self, y, top, bottom, thirds, prefix, fraction_first):
        """Whole units in series with the fraction of a unit, first or last; returns the next free y."""
        whole, part = divmod(thirds, 3)
        rows = -(-whole // ROW_UNITS)
        pieces = ["unit"] * whole
        if part:
            pieces.insert(0 if fraction_first else whole, part)
        nets = [top] + [f"{prefix}{index}" for index in range(1, len(pieces))] + [bottom]
        units_y = y + 200 if part and fraction_first else y
        fraction_y = y if fraction_first else y + 200 * rows
        placed = 0
        for index, piece in enumerate(pieces):
            upper, lower = nets[index], nets[index + 1]
            if piece == "unit":
                row, column = divmod(placed, ROW_UNITS)
                self.unit(column * PITCH, units_y + row * 200, upper, lower)
                placed += 1
            elif piece == 1:
                self.third(0, fraction_y, upper, lower)
            else:
                self.two_thirds(0, fraction_y, upper, lower, f"{prefix}m")
        return y + 200 * (rows + (part > 0))


def units(thirds):
    whole, part = divmod(thirds, 3)
    return f"{whole}" + ["", " 1/3", " 2/3"][part]


def describe(thirds, fraction_first):
    whole, part = divmod(thirds, 3)
    fraction = ["", "a third of a unit (three in parallel)", "two thirds of a unit (one unit beside two)"][part]
    pieces = [f"{whole} units", fraction] if not fraction_first else [fraction, f"{whole} units"]
    return ", then ".join(piece for piece in pieces if piece)


def schematic():
    sheet = Sheet()
    for index, (kind, net) in enumerate(PORTS):
        sheet.port(kind, net, -400 + 20 * index)
    sheet.text("written by cells/divider_units.py, edit the script and not this file", -1400, -500)

    # trim segments, switches and drivers
    taps = ["VDD"] + [f"t{place + 1}" for place in range(5)]
    for place, bit in enumerate(ORDER):
        y = place * 400
        width, fingers = SWITCHES[bit]
        sheet.series(0, y, taps[place], taps[place + 1], 2 ** bit, f"s{bit}_", TRIM_UNIT, "VDD")
        sheet.text(f"bit {bit} segment, {2 ** bit} unit" + "s" * (bit > 0), 0, y - 90)
        sheet.mos("pfet_01v8", -300, y, width, SWITCH_L, taps[place + 1], f"g{bit}", taps[place], "VDD", fingers)
        sheet.text(f"bit {bit} switch, triode, W {width} = {2 ** (4 - bit)} x 3", -420, y + 50)
        if bit < 4:
            sheet.inverter(-900, y, f"TRIM{bit}", f"trim{bit}_n")
            sheet.inverter(-600, y, f"trim{bit}_n", f"g{bit}")
            sheet.text(f"bit {bit} driver, static buffer", -960, y + 150)
        else:
            sheet.inverter(-600, y, "TRIM4", "g4")
            sheet.text("bit 4 driver, one inverter: the segment is in when TRIM4 is 0", -960, y + 150)
    sheet.text("drivers: minimum W, L 0.5 because a pfet_01v8 at L 0.15 leaks\n"
               "tens of nA at ff 85 C; no current flows once the code is set", -1000, -160)
    sheet.text("switches: L 0.2 keeps the off leakage of the 16-unit switch at ff 85 C\n"
               "near 0.1 nA (a few nA at L 0.15) with Ron still low at ss -40 C.\n"
               "W halves from bit to bit, so Ron doubles as the segment does. Bit 4 sits\n"
               "between bits 2 and 3: at the mid-scale step three switches near VDD and one\n"
               "below bit 4 turn on, their gate drive averages that of bit 4, and\n"
               "Ron0+Ron1+Ron2+Ron3-Ron4 stays near 0 at every corner", -600, -340)
    sheet.text("trim unit: res_xhigh_po W 5.73 L 66.9, 23.6 k, 0.3 % under a fixed unit. Sigma 0.24 %\n"
               "(4.64 % / sqrt(W L)) keeps the spread of the 16 against 15 unit step at mid-scale inside the\n"
               "2 to 3 % of a step left under 0.8 %. L is set for a mean step of 0.778 % of the centre threshold,\n"
               "just over 12 % of reach in 15.5 steps. W 5.73 is a standard width of the PDK.\n"
               "Body on VDD (an n-well in the layout): the well capacitance of the segments then follows a\n"
               "supply step, where on the substrate it holds up the top of the string and slows the assertion", 0, -480)
    sheet.text("fixed unit: res_xhigh_po W 1.41 L 16, about 24 k. The trim removes their mismatch, so they\n"
               "stay small, and L 16 keeps the distributed RC of the string, and the assertion delay, short", 0, -120)

    # fixed legs
    upper = STRING_THIRDS - 3 * 16 - LOWER_THIRDS
    ratio = LOWER_THIRDS / STRING_THIRDS
    end = sheet.leg(2000, "t5", "vdiv", upper, "u", True)
    sheet.leg(end + 200, "vdiv", "VSS", LOWER_THIRDS, "l", False)

    # tap compensation, top plates on vdiv
    sheet.cap(-400, 3000, "vdiv", "VDD", CAP_TOP)
    sheet.cap(-200, 3000, "vdiv", "VSS", CAP_BOTTOM)
    top, bottom = ((width + 0.15) * (length + 0.15) for width, length in (CAP_TOP, CAP_BOTTOM))
    sheet.text(f"compensation: the MIM from VDD over the MIM to VSS is {top / bottom:.3f}, the lower leg over\n"
               f"the upper at code 00000 ({LOWER_THIRDS / (STRING_THIRDS - LOWER_THIRDS):.3f}), so the tap follows a supply step at once.\n"
               "About 1 pF, they outweigh the string's own capacitance to the substrate, which alone\n"
               "gives a 0.25 us lag at the tap, and the input pair's, which couples vdiv to VDD\n"
               "through its n-well and tail and alone moves vdiv 2.4 times its change in a 10 ns step.\n"
               "The trim moves the upper leg by -17 to +16 %, so the match is exact at code 00000 only", -700, 2760)
    sheet.text(f"upper leg from t5: {describe(upper, True)}", 0, 1860)
    sheet.text(f"lower leg from vdiv: {describe(LOWER_THIRDS, False)}\n"
               f"{units(LOWER_THIRDS)} of {STRING_THIRDS // 3} units at code 00000, a ratio of {ratio:.4f}:\n"
               f"the untrimmed threshold is near 1.55 V for vref = {1.55 * ratio:.3f} V", 0, end + 60)
    return "\n".join(sheet.lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("monrail_divider.sch")
    target.write_text(schematic())
