"""Drain currents of every transistor of the monitor from a transient at typical.

The top (spice/monrail.spice) is instantiated as Xdut with the leaf netlists
of build/netlist. VDD ramps from 0 to 1.8 V in 50 us through 1 ohm and is
held to 100 us, every TRIM pin goes to VSS through 1 kohm, and the currents
are read at the end of the run.
"""

import re
from pathlib import Path

from sizing import extract, netlist

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "monrail.spice"
RAMP, STOP, STEP = 50e-6, 100e-6, 100e-9
SUPPLY = 1.8


def read_top(path):
    """(subcircuit name, ports, {instance: cell}) of the top netlist."""
    path = Path(path)
    if not path.is_file():
        raise netlist.NetlistError(f"top netlist {path} not found")
    lines = netlist.logical_lines(path.read_text())
    headers = [line.split() for line in lines if re.match(r"\.subckt\s", line, re.IGNORECASE)]
    if len(headers) != 1 or len(headers[0]) < 3:
        raise netlist.NetlistError(f"top netlist {path} must hold exactly one subcircuit")
    name, ports = headers[0][1], headers[0][2:]

    instances = {}
    for line in lines:
        if line[0] in "xX":
            positional = [token for token in line.split() if "=" not in token]
            instances[positional[0]] = positional[-1]
    if not instances:
        raise netlist.NetlistError(f"top netlist {path} instantiates no cell")
    return name, ports, instances


def probe(instance, transistor):
    """ngspice name of the drain current of a kit transistor inside Xdut.instance."""
    return (f"@m.xdut.{instance}.x{transistor.name}.msky130_fd_pr__{transistor.model}[id]"
            .lower())


def deck(top, netlist_dir, probes):
    name, ports, instances = read_top(top)
    connections, sources = [], []
    for port in ports:
        if port.upper() == "VDD":
            connections.append("vdd")
        elif port.upper() == "VSS":
            connections.append("0")
        elif re.fullmatch(r"TRIM\d+", port, re.IGNORECASE):
            connections.append(port.lower())
            sources.append(f"r_{port.lower()} {port.lower()} 0 1k")
        else:
            connections.append(port.lower())

    includes = [f".include {Path(netlist_dir).resolve() / (cell + '.spice')}"
                for cell in sorted(set(instances.values()))]
    lines = [
        f"{name} drain currents at tt, 27 C",
        f".lib {extract.COMBINED / 'sky130.lib.spice'} tt",
        ".temp 27",
        *includes,
        f".include {Path(top).resolve()}",
        f"v_supply supply 0 pwl(0 0 {RAMP:g} {SUPPLY:g} {STOP:g} {SUPPLY:g})",
        "r_supply supply vdd 1",
        *sources,
        f"xdut {' '.join(connections)} {name}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(probes),
        f"tran {STEP:g} {STOP:g}",
        "wrdata currents.txt " + " ".join(probes),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def drain_currents(cells, netlist_dir, top=TOP):
    """{(cell, device): |I_D| in A at the end of the run} for every transistor in cells.

    cells is {cell: {device: Transistor}}. Every cell of the top must have a
    netlist in netlist_dir, and each cell must appear in the top exactly once.
    """
    _, _, instances = read_top(top)
    missing = sorted({cell for cell in instances.values()
                      if not (Path(netlist_dir) / f"{cell}.spice").is_file()})
    if missing:
        raise netlist.NetlistError(f"the monitor needs {', '.join(missing)} in {netlist_dir}: "
                                   "run `make netlist`")

    probes = {}
    for cell, transistors in cells.items():
        placed = [instance for instance, name in instances.items() if name == cell]
        if len(placed) != 1:
            raise netlist.NetlistError(f"{cell} is placed {len(placed)} times in the top, "
                                       "not once")
        for transistor in transistors.values():
            probes[probe(placed[0], transistor)] = (cell, transistor.name)
    if not probes:
        raise netlist.NetlistError("no transistor to simulate")

    names, data = extract.run_ngspice(deck(top, netlist_dir, list(probes)),
                                      ["currents.txt"])["currents.txt"]
    if abs(data[-1, 0] - STOP) > 1e-3 * STOP:
        raise extract.SimulationError(f"the transient stopped at {data[-1, 0]:g} s")
    currents = {}
    for name, key in probes.items():
        if name not in names:
            raise extract.SimulationError(f"ngspice wrote no {name}")
        currents[key] = abs(float(data[-1, names.index(name)]))
    return currents
