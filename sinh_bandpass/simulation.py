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


def subcircuit(netlist, name):
    """Ports and lines (continuations joined) of one subcircuit."""
    with open(netlist) as handle:
        text = handle.read()
    joined = re.sub(r"\n\+", " ", text)
    ports, body, inside = None, [], False
    for line in joined.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
        elif inside and words[0].lower().startswith(".ends"):
            return ports, body
        elif inside:
            body.append(line)
    raise SimulationError(f"{netlist} has no subcircuit {name}")
