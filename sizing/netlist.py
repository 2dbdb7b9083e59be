"""Transistors of a leaf cell netlisted by xschem.

xschem writes one line per kit device, continued with "+" lines:

    XMN1 nb nb VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad='...' ... mult=1 m=1

The device is named as in the schematic, without the X. W is the total
drawn width over all nf fingers, and m repeats the whole device.
"""

import re
from dataclasses import dataclass
from pathlib import Path

TRANSISTOR = re.compile(r"sky130_fd_pr__([np]fet_\w+)")
TOKEN = re.compile(r"""(\S+?)=('[^']*'|"[^"]*"|\{[^}]*\}|\S+)|(\S+)""")


class NetlistError(ValueError):
    pass


@dataclass
class Transistor:
    name: str
    model: str
    nodes: tuple
    w: float
    l: float
    fingers: int
    multiplier: int

    @property
    def total_width(self):
        return self.w * self.multiplier

    @property
    def total_fingers(self):
        return self.fingers * self.multiplier


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def number(value, name, where):
    try:
        return float(value.strip("'\""))
    except ValueError:
        raise NetlistError(f"{where}: {name} = {value} is not a number") from None


def parse_instance(line, where):
    positional, parameters = [], {}
    for match in TOKEN.finditer(line):
        if match.group(3) is not None:
            if parameters:
                raise NetlistError(f"{where}: {match.group(3)} follows the parameters")
            positional.append(match.group(3))
        else:
            parameters[match.group(1).lower()] = match.group(2)
    return positional, parameters


def read_cell(path, cell=None):
    """{device name: Transistor} of the subcircuit `cell` (the file's stem if omitted)."""
    path = Path(path)
    cell = cell or path.stem
    if not path.is_file():
        raise NetlistError(f"netlist {path} not found: run `make netlist`")
    try:
        lines = logical_lines(path.read_text())
    except UnicodeDecodeError as error:
        raise NetlistError(f"netlist {path} is not text: {error}") from None
    except NetlistError as error:
        raise NetlistError(f"netlist {path}: {error}") from None

    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise NetlistError(f"netlist {path} holds {len(starts)} subcircuits named {cell}, not one")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines))
                if re.match(r"\.ends\b", lines[index], re.IGNORECASE)), None)
    if end is None:
        raise NetlistError(f"netlist {path}: subcircuit {cell} has no .ends")

    transistors = {}
    for line in lines[start + 1:end]:
        if line.startswith("."):
            if re.match(r"\.subckt\b", line, re.IGNORECASE):
                raise NetlistError(f"netlist {path}: .subckt inside {cell}")
            continue
        if line[0] not in "xX":
            continue
        where = f"netlist {path}, {line.split()[0]}"
        positional, parameters = parse_instance(line, where)
        found = TRANSISTOR.fullmatch(positional[-1]) if len(positional) > 1 else None
        if found is None:
            continue
        if len(positional) != 6:
            raise NetlistError(f"{where}: a transistor needs four nodes, found "
                               f"{len(positional) - 2}")
        for name in ("w", "l"):
            if name not in parameters:
                raise NetlistError(f"{where}: no {name.upper()}")
        fingers = number(parameters.get("nf", "1"), "nf", where)
        multiplier = number(parameters.get("m", "1"), "m", where)
        width, length = number(parameters["w"], "W", where), number(parameters["l"], "L", where)
        if not (width > 0 and length > 0 and fingers >= 1 and multiplier >= 1
                and fingers.is_integer() and multiplier.is_integer()):
            raise NetlistError(f"{where}: W = {width:g}, L = {length:g}, nf = {fingers:g} "
                               f"and m = {multiplier:g} must be positive, nf and m whole")

        name = positional[0][1:]
        if name in transistors:
            raise NetlistError(f"{where}: {name} appears twice")
        transistors[name] = Transistor(name, found.group(1), tuple(positional[1:5]), width,
                                       length, int(fingers), int(multiplier))
    return transistors
