# ngspice batch runs and their outputs

import os
import re
import subprocess

import numpy as np

from sinh_bandpass import measure

FAILURES = re.compile(r"^(Error|ERROR|.*[Ff]atal|.*simulation\(s\) aborted|.*Timestep too small"
                      r"|.*could not be simulated|.*Transient op started|.*measure .* failed)")


class SimulationError(RuntimeError):
    pass


def start(deck, folder):
    """Starts ngspice on a deck in the background; its log sits beside it."""
    log = open(os.path.splitext(deck)[0] + ".log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, text=True)
    return process, log


def finish(run):
    """Waits for a run and fails on a non-zero exit or an error line."""
    process, log = run
    code = process.wait()
    log.close()
    with open(log.name) as handle:
        lines = handle.read().splitlines()
    for line in lines:
        if FAILURES.match(line.strip()):
            raise SimulationError(f"{log.name}: {line.strip()}")
    if code:
        raise SimulationError(f"{log.name}: ngspice exited with {code}")
    return lines


def simulate(deck, folder):
    return finish(start(deck, folder))


def printed(lines, name):
    """The one value that a deck echoed as 'name = number'."""
    return measure.figure_from_lines(lines, name, "ngspice")


def read_vectors(path, names):
    """A wrdata file written with one scale, as a dict of columns."""
    data = measure.read_columns(path, len(names) + 1)
    time = data[:, 0]
    keep = np.append(np.diff(time) > 0, True)
    columns = {"time": time[keep]}
    for index, name in enumerate(names, 1):
        columns[name] = data[keep, index]
    return columns


def subcircuits(netlist):
    """Ports and lines (continuations joined) of every subcircuit, by
    lower-case name; where a name is defined twice, the first one counts."""
    with open(netlist) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    cells, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None or len(words) < 2:
                raise SimulationError(f"{netlist}: a subcircuit opens inside {name} or has no name")
            name, ports, body = words[1].lower(), [word for word in words[2:] if "=" not in word], []
        elif keyword.startswith(".ends"):
            if name is None:
                raise SimulationError(f"{netlist}: {line.strip()} closes no subcircuit")
            cells.setdefault(name, (ports, body))
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise SimulationError(f"{netlist}: subcircuit {name} is not closed")
    return cells


def subcircuit(netlist, name):
    """Ports and lines (continuations joined) of one subcircuit."""
    cells = subcircuits(netlist)
    if name.lower() not in cells:
        raise SimulationError(f"{netlist} has no subcircuit {name}")
    return cells[name.lower()]
