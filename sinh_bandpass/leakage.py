# Sustained tone with the wells' leakage

import math
import os
import sys
import time

import numpy as np

from sinh_bandpass import hold, levels, measure, tester
from sinh_bandpass.simulation import SimulationError, read_vectors, subcircuits

VREF = 0.9
AMPLITUDE_V = 0.25
# The stacks settle under the tone in about 0.1 s at 70 C, so the tone lasts
# at least that long and at least 110 periods, and is read over its last ten.
FIRST_READ_PERIOD = 100
READ_PERIODS = 10
LEAST_SECONDS = 0.1
# A 113-period tone at 32 points a period gave HD2 within 0.01 points and
# vout's mean within 0.02 mV of one at 192, where 96 read 0.05 points and
# 0.08 mV off (ff_hot, extracted core), at a third of the time.
POINTS_PER_PERIOD = 32
COLUMNS = ("v(out)-v(outref)", "v(xdut.vout)", "v(xdut.vx)")
NAMES = ["output", "vout", "vx"]


class LeakageError(RuntimeError):
    pass


def typed_wells(gates=tuple(hold.GATES)):
    """Every well that the layout puts on a gate, on an inner node of a
    gate's stack or on one of G_H's hold nodes, the leakage pockets among
    them, as (gate, net, well)."""
    found = []
    for key in gates:
        gate, hold_node, _, stack, _, wells = hold.GATES[key]
        nets = [(gate, wells["gate"] + wells.get("gate_pocket", []))]
        nets += [(net, wells["inner"] + wells.get("inner_pocket", [])) for net in stack[1:-1]]
        if "hold" in wells:
            nets.append((hold_node, wells["hold"]))
        found += [(key, net, well) for net, group in nets for well in group]
    return found


def well_currents(folder, header, junctions):
    """Each well's current into its net with the net at vref, from the
    kit's diode models at the run's corner. Every well and pocket is reverse
    biased by 0.7 V or more, where its current is its saturation current."""
    levels_at = {**hold.CONSTANT}
    for junction in junctions:
        levels_at[junction.node] = f"{VREF}"
    stamps = np.linspace(0.0, 1e-3, 4)
    currents = hold.replay(folder, "wells", header, stamps, [(junction, levels_at) for junction in junctions])
    for junction, current in zip(junctions, currents):
        expected = -1 if junction.model == hold.PS2NW else 1
        if current * expected <= 0:
            raise LeakageError(f"{junction.about} carries {current:.3g} A, the wrong way")
    return currents


def element_nets(lines):
    """The node names of a subcircuit's elements, lower case."""
    nets = set()
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        nets.update(word.lower() for word in words[1:] if "=" not in word)
    return nets


def place(cells, net):
    """The subcircuit that holds a core net, the net's name there and the
    instance path of that subcircuit in the channel. The extracted core is
    flat and names the net by its path (xgh_gp); the schematic core reaches
    it through the OTA's instance (xgh, then gp)."""
    if "core" not in cells:
        raise LeakageError("the netlist has no subcircuit core")
    flat = net.replace(".", "_")
    if flat in element_nets(cells["core"][1]):
        return "core", flat, "xdut.xcore"
    cell, path = "core", "xdut.xcore"
    *instances, name = net.split(".")
    for instance in instances:
        lines = [line for line in cells[cell][1] if line.split() and line.split()[0].lower() == instance]
        if len(lines) != 1:
            raise LeakageError(f"{cell} has no single instance {instance} on the way to {net}")
        cell = [word for word in lines[0].split() if "=" not in word][-1].lower()
        path += "." + instance
        if cell not in cells:
            raise LeakageError(f"{net}: subcircuit {cell} is not in the netlist")
    if name not in element_nets(cells[cell][1]):
        raise LeakageError(f"no net {net} in the netlist ({name} in {cell})")
    return cell, name, path


def leaky_netlist(netlist, path, wells, currents):
    """A copy of the netlist with each well as a current source between its
    net and the supply that its junction faces; returns the sources' names
    in the channel."""
    cells = subcircuits(netlist)
    added, names = {}, []
    for index, ((_, net, (model, _, _)), current) in enumerate(zip(wells, currents)):
        cell, name, instance = place(cells, net)
        ports = [port.lower() for port in cells[cell][0]]
        if "vss" not in ports or "vdd" not in ports:
            raise LeakageError(f"{cell} has no vdd and vss ports for the wells")
        source = f"iwell{index}"
        if model == hold.PS2NW:
            line = f"{source} {name} vss dc {-current:.6g}"
        else:
            line = f"{source} vdd {name} dc {current:.6g}"
        added.setdefault(cell, []).append(line)
        names.append(f"i.{instance}.{source}")

    with open(netlist) as handle:
        lines = handle.read().splitlines()
    out, inside = [], None
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = words[1].lower()
        elif keyword.startswith(".ends") and inside in added:
            out.append(f"* wells of {inside}, their reverse currents at this corner")
            out += added.pop(inside)
            inside = None
        out.append(line)
    if added:
        raise LeakageError(f"no subcircuit {', '.join(added)} closed in {netlist}")
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")
    return names


def tone_periods(f0):
    return max(FIRST_READ_PERIOD + READ_PERIODS, math.ceil(LEAST_SECONDS * f0))


def sustained_figures(path, f0):
    """HD2 at out and vout's and vx's means against vref over the last
    periods, and the change of vout's mean between the read's two halves."""
    trace = read_vectors(path, NAMES)
    stop = trace["time"][-1]
    if stop * f0 < FIRST_READ_PERIOD + READ_PERIODS - 1e-6:
        raise measure.MeasurementError(f"{path} ends after {stop * f0:.1f} periods")
    amplitudes = measure.harmonics(trace["time"], trace["output"], f0, READ_PERIODS)
    half = READ_PERIODS // 2 / f0
    points = 256 * READ_PERIODS

    def mean(name, start, end):
        return measure.resample(trace["time"], trace[name], start, end, points).mean()

    return {
        "hd2_pct": 100 * measure.hd2(amplitudes),
        "mean_mv": 1000 * (mean("vout", stop - 2 * half, stop) - VREF),
        "vx_mv": 1000 * (mean("vx", stop - 2 * half, stop) - VREF),
        "drift_mv": 1000 * (mean("vout", stop - half, stop) - mean("vout", stop - 2 * half, stop - half)),
    }


def compare(leaky, bare):
    """Both runs' figures and the wells' share, which the row reads as a
    magnitude."""
    figures = dict(leaky)
    figures.update({f"bare_{name}": value for name, value in bare.items()})
    figures["shift_signed_mv"] = leaky["mean_mv"] - bare["mean_mv"]
    figures["shift_mv"] = abs(figures["shift_signed_mv"])
    figures["vx_shift_mv"] = leaky["vx_mv"] - bare["vx_mv"]
    figures["hd2_share_pct"] = leaky["hd2_pct"] - bare["hd2_pct"]
    return figures


def main():
    parser = tester.bench_parser("Trims the channel and holds 0.5 Vpp at f0 with and without the wells' leakage.")
    parser.add_argument("--gates", nargs="+", choices=list(hold.GATES), default=list(hold.GATES),
                        help="the gates whose wells leak, to see each one's share")
    args = tester.bench_arguments(parser)
    root = os.path.abspath(args.root)
    folder = os.path.abspath(args.folder)
    started = time.monotonic()

    def progress(text):
        print(f"leakage: {text} at {time.monotonic() - started:.1f} s", flush=True)

    # the wells' currents, then the netlist that carries them
    wells = typed_wells(args.gates)
    junctions = [hold.well_junction(net, well, "well") for _, net, well in wells]
    currents = well_currents(folder, args.header, junctions)
    for (key, _, _), junction, current in zip(wells, junctions, currents):
        print(f"leakage: {key} {junction.about}: {current:.3e} A", flush=True)
    netlist = os.path.join(folder, "cells_wells.spice")
    sources = leaky_netlist(args.netlist, netlist, wells, currents)
    progress(f"{len(sources)} wells in the netlist")

    with open(os.path.join(folder, "leakage.log"), "w") as log:
        session, guessed = tester.guessed_session(
            os.path.join(folder, "leakage.sp"), log, root, args.header, netlist, tester.TRIM_TEMP,
            stimulus=levels.STIMULUS, title="sustained tone of sinh_bandpass with the wells")
        progress(f"starting guess for {guessed} nodes")
        try:
            session.command("set wr_singlescale")

            # trim at 27 C and find f0 at the run's temperature
            channel = tester.Channel(session, args.vdd)
            gl_code, gh_code, _, _ = tester.trim(channel)
            f0, _ = levels.find_f0(session, root, args.vdd, args.temp)
            periods = tone_periods(f0)
            progress(f"gl_trim {gl_code}, gh_trim {gh_code}, f0 {f0:.1f} Hz, {periods} periods")

            # the tone with the wells, then with every well at zero
            leaky_path, bare_path = os.path.join(folder, "leaky.txt"), os.path.join(folder, "bare.txt")
            levels.tone(session, args.vdd, AMPLITUDE_V, periods, POINTS_PER_PERIOD, f0, leaky_path, COLUMNS)
            progress("tone with the wells done")
            for source in sources:
                session.command(f"alter @{source}[dc]=0")
            levels.tone(session, args.vdd, AMPLITUDE_V, periods, POINTS_PER_PERIOD, f0, bare_path, COLUMNS)
            progress("tone without the wells done")
        finally:
            session.close()

    figures = {"gl_code": gl_code, "gh_code": gh_code, "f0_hz": f0, "periods": periods}
    figures.update(compare(sustained_figures(leaky_path, f0), sustained_figures(bare_path, f0)))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LeakageError, hold.HoldError, tester.TesterError, measure.MeasurementError, SimulationError,
            OSError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        sys.exit(1)
