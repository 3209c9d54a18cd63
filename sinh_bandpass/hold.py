# Sustained-tone figure of the gate holds

import argparse
import os
import re
import shlex
import sys
from collections import Counter
from dataclasses import dataclass

import numpy as np

from sinh_bandpass import measure, tester
from sinh_bandpass.simulation import (SimulationError, printed, read_vectors, simulate, subcircuit,
                                      subcircuits)

VREF = 0.9
AMPLITUDE_V = 0.25            # 0.5 Vpp at vin, the levels bench's large tone
PERIODS = 30                  # periods of the tone from the held state
READ_PERIODS = 10             # periods whose waveforms feed the short form
POINTS_PER_PERIOD = 128
# the junction runs have no floating node, so gmin can sit far below every
# junction's own conductance
JUNCTION_GMIN = 1e-21
SLOWER = 1e6
RAMP_V_PER_S = 4.5e-5
UNIT_SWEEP_V = 0.45

# Magic's capacitance-only extraction leaves the wells out, so they are typed
# here as drawn in layout/core.tcl: the kit's diode, area in um² and
# perimeter in um. tests/test_hold.py checks them against build/layout/core.gds.
# In ngspice these diodes' area is a plain multiplier of js, so it is given in um².
PW2DN = "sky130_fd_pr__model__parasitic__diode_pw2dn"
PS2NW = "sky130_fd_pr__model__parasitic__diode_ps2nw"
GH_UNIT_NWELL = (PS2NW, 29.1264, 25.6)      # one W 8 pfet of pseudo_res_wide
GH_POCKET = (PW2DN, 5.4366, 9.34)           # a gate switch nfet's p-well
GH_HOLD_NWELL = (PS2NW, 4.7686, 8.74)       # the hold pseudo-resistor's pfet on the hold node
GL_END_NWELL = (PS2NW, 3.948, 7.96)         # the stack's gate end, one pfet
GL_INNER_NWELL = (PS2NW, 6.0724, 10.22)     # an inner stack node, one pfet of each unit
# Each gate and inner stack node also has a pocket with nothing in it but its
# tap, in a deep nwell on vdd, whose reverse current at 65 C equals what the
# nwells on that node leak; both junctions follow one temperature law.
GH_GATE_POCKET = (PW2DN, 14.75, 15.9)
GH_INNER_POCKET = (PW2DN, 35.0, 24.0)       # two nwells on the inner node
GL_GATE_POCKET = (PW2DN, 2.1025, 5.8)
GL_INNER_POCKET = (PW2DN, 3.19, 7.3)
# the wells on each gate, on each inner node of its stack, and on its hold node
# where a pseudo-resistor drives that node
GH_WELLS = {"gate": [GH_UNIT_NWELL], "inner": [GH_UNIT_NWELL, GH_UNIT_NWELL],
            "hold": [GH_POCKET, GH_POCKET, GH_HOLD_NWELL],
            "gate_pocket": [GH_GATE_POCKET], "inner_pocket": [GH_INNER_POCKET]}
# G_L's hold nodes sit on vref through the switched-on pfet MH, whose
# on-resistance turns their leakage (about 1e-13 A at ff_hot) into far less
# than a microvolt, so no hold offset is counted there.
GL_WELLS = {"gate": [GL_END_NWELL], "inner": [GL_INNER_NWELL],
            "gate_pocket": [GL_GATE_POCKET], "inner_pocket": [GL_INNER_POCKET]}
# the anode and cathode of each well diode, and the body it holds
WELL_NODES = {PW2DN: ("node", "vdd"), PS2NW: ("vss", "node")}
WELL_BODY = {PW2DN: "n", PS2NW: "p"}

# each floating gate: its hold node, its input node, its stack from the gate
# to the input node, the stack's unit and the wells
GATES = {
    "gh_p": ("xgh.gp", "xgh.holdp", "vref", ["xgh.gp", "xgh.rp1", "vref"], "pseudo_res_wide", GH_WELLS),
    "gh_n": ("xgh.gn", "xgh.holdn", "vout", ["xgh.gn", "xgh.rn1", "vout"], "pseudo_res_wide", GH_WELLS),
    "gl_p": ("xgl.gp", "xgl.holdp", "vx",
             ["xgl.gp", "xgl.rp1", "xgl.rp2", "xgl.rp3", "xgl.rp4", "xgl.rp5", "vx"], "pseudo_res", GL_WELLS),
    "gl_n": ("xgl.gn", "xgl.holdn", "vout", ["xgl.gn", "xgl.rn1", "xgl.rn2", "vout"], "pseudo_res", GL_WELLS),
}
HOLD_DRIVE_END = "vref"
# nets held constant while settle is low
CONSTANT = {"vdd": "vdd", "vss": "0", "0": "0", "vref": f"{VREF}", "settle": "0", "settle_gh": "0"}

MOSFET = re.compile(r"sky130_fd_pr__([np])fet_")
DIODE = re.compile(r"sky130_fd_pr__(model__parasitic__)?diode_")
CAPACITOR = re.compile(r"c$|sky130_fd_pr__cap_mim_")


class HoldError(RuntimeError):
    pass


def core_name(node, extracted):
    """A node of GATES as the core's netlist names it; the extracted core is flat."""
    return node.replace(".", "_") if extracted else node


def probe(net):
    """The channel bench's vector of a core net."""
    if net == "vref":
        return "v(vref)"
    if net in ("vout", "vx"):
        return f"v(xdut.{net})"
    return f"v(xdut.xcore.{net})"


@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict


@dataclass
class Junction:
    node: str                 # the net it sits on
    group: str                # device, well, inner or hold
    element: str              # x for a subcircuit of the kit, d for a diode model
    model: str
    nets: list
    params: dict
    about: str


def words_of(line):
    """An element line as words, with 'key = value' joined and quotes taken off."""
    try:
        return shlex.split(re.sub(r"\s*=\s*", "=", line))
    except ValueError as error:
        raise HoldError(f"cannot read '{line.strip()}': {error}") from None


def core_devices(netlist):
    """The core's devices, flat: the extracted core is flat already, and the
    schematic's instances of the netlist's own subcircuits are expanded, their
    inner nets named by instance path (xgh.xsp.mid)."""
    cells = subcircuits(netlist)
    if "core" not in cells:
        raise HoldError(f"{netlist} has no subcircuit core")
    devices = []

    def expand(cell, nets, prefix, depth):
        if depth > 10:
            raise HoldError(f"{netlist}: subcircuit {cell} contains itself")
        for line in cells[cell][1]:
            if line.lstrip()[0] in "*.":
                continue
            words = words_of(line)
            name, kind = prefix + words[0].lower(), words[0][0].lower()
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if (kind == "x" and len(nodes) >= 2) or (kind, len(nodes)) in (("m", 5), ("d", 3)):
                model, nodes = nodes[-1], nodes[:-1]
            elif kind == "c" and len(nodes) == 3:
                model, nodes = "c", nodes[:2]
            else:
                raise HoldError(f"{netlist}: cannot read the element '{line.strip()}'")
            nodes = [nets.get(node, node if node == "0" else prefix + node) for node in nodes]
            if model not in cells:
                devices.append(Device(name, model, nodes, params))
                continue
            ports = [port.lower() for port in cells[model][0]]
            if len(ports) != len(nodes):
                raise HoldError(f"{netlist}: {name} gives {len(nodes)} nodes to {model}'s {len(ports)} ports")
            expand(model, dict(zip(ports, nodes)), name + ".", depth + 1)

    expand("core", {port.lower(): port.lower() for port in cells["core"][0]}, "", 0)
    if not devices:
        raise HoldError(f"{netlist}: the core has no devices")
    return devices


def number(params, key):
    """A parameter as a number; the schematic's expressions use the device's
    own numeric parameters (w, nf)."""
    known = {}
    for name, value in params.items():
        try:
            known[name] = float(value)
        except ValueError:
            pass
    text = params[key].strip("'{}\" ")
    if not re.fullmatch(r"[a-z0-9_\s.+\-*/()]*", text):
        raise HoldError(f"cannot evaluate {key}={params[key]}")
    try:
        return float(eval(text, {"__builtins__": {}, "int": int}, known))
    except Exception as error:
        raise HoldError(f"cannot evaluate {key}={params[key]}: {error}") from None


def on_nets(devices):
    found = {}
    for device in devices:
        for net in set(device.nets):
            found.setdefault(net, []).append(device)
    return found


def unit_devices(on, first, second):
    """The devices of the unit between two stack nodes: every device on an
    inner net whose devices sit on nothing but the two nodes and that net,
    one of them on each node."""
    found = []
    for net in {net for device in on.get(first, []) for net in device.nets} - {first, second}:
        group = [device for device in on[net] if not CAPACITOR.match(device.model)]
        if (all(set(device.nets) <= {first, second, net} for device in group)
                and any(first in device.nets for device in group)
                and any(second in device.nets for device in group)):
            found += group
    if not found:
        raise HoldError(f"no stack unit between {first} and {second} in the netlist")
    return found


def faces(device, node):
    """The far nets of a device's junctions on a node: for a MOSFET, each
    diffusion on the node in a body on another net, and each diffusion on
    another net in a body on the node."""
    if CAPACITOR.match(device.model):
        return []
    if MOSFET.match(device.model) and len(device.nets) == 4:
        drain, _, source, body = device.nets
        return [body if net == node else net for net in (drain, source) if (net == node) != (body == node)]
    if DIODE.match(device.model) and len(device.nets) == 2:
        return [net for net in device.nets if net != node]
    raise HoldError(f"{device.name} ({device.model}) sits on {node}, and the bench knows no junction of it")


def device_junction(device, node, group):
    sizes = ""
    if MOSFET.match(device.model):
        for terminal, net in (("d", device.nets[0]), ("s", device.nets[2])):
            if (net == node) != (device.nets[3] == node):
                sizes += (f", {terminal} {number(device.params, f'a{terminal}'):.4g} um2 "
                          f"{number(device.params, f'p{terminal}'):.4g} um")
    about = f"{device.name} ({device.model}{sizes}) on {node} against {', '.join(faces(device, node))}"
    params = {key: f"{number(device.params, key):.6g}" for key in device.params}
    return Junction(node, group, device.name.rsplit(".", 1)[-1][0], device.model, device.nets, params, about)


def well_junction(node, well, group):
    """One typed well on its net as the kit's diode."""
    model, area, perimeter = well
    nets = [node if net == "node" else net for net in WELL_NODES[model]]
    if model == PW2DN:
        element, params = "x", {"area": f"{area:g}", "perim": f"{perimeter:g}"}
    else:
        element, params = "d", {"area": f"{area:g}", "pj": f"{perimeter:g}"}
    about = f"{model.rsplit('_', 1)[-1]} well {area:g} um2 {perimeter:g} um on {node}"
    return Junction(node, group, element, model, nets, params, about)


def well_junctions(on, node, wells, group):
    """A net's wells as the kit's diodes. Every body type on the net needs a
    well, and every well at least one body of its type."""
    bodies = Counter(MOSFET.match(device.model).group(1) for device in on.get(node, [])
                     if MOSFET.match(device.model) and device.nets[3] == node)
    needed = Counter(WELL_BODY[model] for model, _, _ in wells)
    if set(bodies) != set(needed) or any(needed[kind] > bodies[kind] for kind in needed):
        raise HoldError(f"{node}: the netlist puts {dict(bodies) or 'no'} bodies there, "
                        f"the layout's wells hold {dict(needed) or 'none'}")
    return [well_junction(node, well, group) for well in wells]


def counted_junctions(devices, stack, hold, wells):
    """Every junction that lifts a gate: on the gate, on each inner node of
    its stack and, where the wells name the hold node's, on the hold node;
    with the devices that drive the hold node from vref."""
    on = on_nets(devices)
    if stack[0] not in on:
        raise HoldError(f"the netlist has no net {stack[0]}")
    own = [device for first, second in zip(stack, stack[1:]) for device in unit_devices(on, first, second)]
    nodes = [(stack[0], "device", "well", wells["gate"], wells.get("gate_pocket", []))]
    nodes += [(net, "inner", "inner", wells["inner"], wells.get("inner_pocket", [])) for net in stack[1:-1]]
    drive = []
    if "hold" in wells:
        drive = unit_devices(on, hold, HOLD_DRIVE_END)
        nodes.append((hold, "hold", "hold", wells["hold"], []))
    # The units' own diffusions are the stack's conduction, so the first
    # unit's junction on the gate counts once, in the stack's resistance.
    # Their nwells' junctions to the substrate count as wells.
    skipped = {id(device) for device in own + drive}

    junctions = []
    for net, device_group, well_group, net_wells, pockets in nodes:
        junctions += [device_junction(device, net, device_group) for device in on.get(net, [])
                      if id(device) not in skipped and faces(device, net)]
        junctions += well_junctions(on, net, net_wells, well_group)
        junctions += [well_junction(net, pocket, well_group) for pocket in pockets]
    if not any(junction.group == "device" for junction in junctions):
        raise HoldError(f"no device junction on {stack[0]}: its switch's gate side must sit there")
    return junctions, drive


def ladder_lift(currents, resistances):
    """The gate's rise when DC currents enter the nodes of a ladder that ends
    on a driven node: currents[k] into node k, resistances[k] from node k to
    node k + 1, node 0 the gate. Each current flows to the driven end through
    the part of the ladder below its node."""
    if len(currents) != len(resistances):
        raise HoldError(f"{len(currents)} node currents for {len(resistances)} stack units")
    below = np.cumsum(resistances[::-1])[::-1]
    return float(np.dot(currents, below))


def write_channel(path, root, header, netlist, columns):
    """Trim, f0, the trimmed state and G_L's pull on vout, then the large
    tone from the held state."""
    lines = ["sustained tone on the channel", f".include {header}", f".include {netlist}"]
    lines += tester.fixture_lines(root, netlist)
    lines += [
        "vsettle settle 0 dc {vdd}",
        "vfrequency frequency 0 1000",
        f"bsignal tone 0 v = {VREF} + {AMPLITUDE_V} * sin(2 * pi * v(frequency) * time)",
        "vsignal signal tone dc 0 ac 1",
        ".control",
        "set num_threads=1",
        f".include {root}/benches/trim.ctl",
        f".include {root}/benches/f0.ctl",
        "alter vfrequency dc=$&f0_hz",
        "let tone_step = 1 / f0_hz / " + str(POINTS_PER_PERIOD),
        f"let tone_stop = {PERIODS} / f0_hz",
        "set tone_step = \"$&tone_step\"",
        "set tone_stop = \"$&tone_stop\"",
        # trimmed state: each gate on its node
        "op",
        "let vout_trim = v(xdut.vout) - v(vref)",
        "let vx_trim = v(xdut.vx) - v(vref)",
        "echo \"vout_trim = $&vout_trim\"",
        "echo \"vx_trim = $&vx_trim\"",
        "set vout_trim = \"$&vout_trim\"",
        "set vx_trim = \"$&vx_trim\"",
        # one gl_trim step moves vx and, through G_H, a little of vout
        "let gl_bit = @vgl0[dc]",
        "set gl_bit = \"$&gl_bit\"",
        "if $gl_bit > 0",
        "  alter vgl0 dc=0",
        "else",
        "  alter vgl0 dc=$supply",
        "end",
        "op",
        "let gl_vout = v(xdut.vout) - v(vref) - $vout_trim",
        "let gl_vx = v(xdut.vx) - v(vref) - $vx_trim",
        "echo \"gl_vout = $&gl_vout\"",
        "echo \"gl_vx = $&gl_vx\"",
        "alter vgl0 dc=$gl_bit",
        # tone from the held state, with the gmin of the levels bench
        "alter vsettle dc=0",
        "option sparse gmin=2e-13",
        "tran $tone_step $tone_stop 0 $tone_step",
        "set wr_singlescale",
        f"wrdata waves.txt {' '.join(columns)}",
        ".endc",
        ".end",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def libs_tech(header):
    """The kit's libs.tech folder, from the header's includes."""
    with open(header) as handle:
        found = re.search(r"(\S*/libs\.tech)/", handle.read())
    if not found:
        raise HoldError(f"{header} includes nothing from the kit's libs.tech")
    return found.group(1)


def write_replay(path, header, libs, time, entries):
    """Junctions alone, settle low, each terminal on a source of its own with
    its net's waveform. The waveforms are replayed a million times slower,
    so that their capacitive currents fall far below the junctions' and only
    the quasi-static current is left. Every source stands VREF below its
    net, which leaves each junction's bias as it is while the nets that the
    junctions sit on stay near 0 V, where a rounding step is far smaller:
    at 0.9 V one step across a fet's 50 ohm body resistor is 2e-18 A. A
    fet's current is read on the net that it sits on, and a diode's on its
    cathode, because the kit's diodes put their series resistance on the
    anode and at -0.9 V (vss) the ps2nw diode's 900 ohm hides 6e-19 A."""
    span = (time[-1] - time[0]) * SLOWER
    step = span / (len(time) * 4)

    def source(name, value):
        if isinstance(value, str):
            return f"v{name} {name} 0 dc {{{value} - {VREF}}}"
        points = " ".join(f"{(t - time[0]) * SLOWER:.9g} {v - VREF:.9g}" for t, v in zip(time, value))
        return f"v{name} {name} 0 pwl({points})"

    lines = ["junctions of a floating gate", f".include {header}"]
    if any(junction.model == PS2NW for junction, _ in entries):
        # the nwell diode is not in the combined library; its two corner
        # factors scale only its capacitance
        lines += [f".param {PS2NW}__ajunction_mult=1 {PS2NW}__pjunction_mult=1",
                  f".include {libs}/ngspice/parasitics/{PS2NW}.model.spice"]
    lines.append(f".option gmin={JUNCTION_GMIN:g} abstol={JUNCTION_GMIN:g}")
    control = [".control", "set num_threads=1", f"tran {step:.6g} {span:.9g} 0 {step:.6g}"]
    for index, (junction, levels) in enumerate(entries):
        terminals, reads = [], []
        for position, net in enumerate(junction.nets):
            if net not in levels:
                raise HoldError(f"no waveform for {net}, which {junction.about} faces")
            terminal = f"j{index}t{position}"
            lines.append(source(terminal, levels[net]))
            terminals.append(terminal)
            if (position == 1) if DIODE.match(junction.model) else (net == junction.node):
                # what enters the net's own sources came from the junction
                control.append(f"meas tran a{terminal} avg i(v{terminal}) from=0 to={span:.9g}")
                reads.append(f"{'+' if net == junction.node else '-'} a{terminal}")
        if not reads:
            raise HoldError(f"{junction.about} has no terminal to read")
        params = " ".join(f"{key}={value}" for key, value in junction.params.items())
        lines.append(f"{junction.element}{index} {' '.join(terminals)} {junction.model} {params}")
        control += [f"let current = 0 {' '.join(reads)}", f"echo \"junction{index} = $&current\""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines + control + [".endc", ".end"]) + "\n")


def replay(folder, name, header, time, entries):
    """Each entry's current into the net that it sits on."""
    deck = os.path.join(folder, f"{name}.sp")
    write_replay(deck, header, libs_tech(header), time, entries)
    lines = simulate(deck, folder)
    return [printed(lines, f"junction{index}") for index in range(len(entries))]


def write_unit(path, header, name, ports, body):
    """One unit's current over its voltage, as a slow ramp from zero outwards
    each way. A DC sweep leaves a saturated unit's middle node to gmin
    stepping and the transient fallback at 0 C, while the ramp carries it
    along; at 45 uV/s its capacitive current stays below 1e-18 A."""
    span = UNIT_SWEEP_V / RAMP_V_PER_S
    lines = ["stack unit", f".include {header}", f".subckt {name} {' '.join(ports)}"] + body
    lines += [".ends", f".option gmin={JUNCTION_GMIN:g} abstol={JUNCTION_GMIN:g}",
              f"va a 0 pwl(0 {VREF} {span:g} {VREF - UNIT_SWEEP_V:g})", f"vb b 0 {VREF}",
              f"xunit a b {name}", ".control", "set num_threads=1",
              f"tran {span / 450:g} {span:g} 0 {span / 450:g}",
              "let current = i(vb)", "let voltage = v(a)", f"wrdata {name}_low.txt voltage current",
              f"alter @va[pwl] = [ 0 {VREF} {span:g} {VREF + UNIT_SWEEP_V:g} ]",
              f"tran {span / 450:g} {span:g} 0 {span / 450:g}",
              "let current = i(vb)", "let voltage = v(a)", f"wrdata {name}_high.txt voltage current",
              ".endc", ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def unit_curve(folder, header, name, ports, body):
    """The unit's DC current over its voltage."""
    deck = os.path.join(folder, f"unit_{name}.sp")
    write_unit(deck, header, name, ports, body)
    simulate(deck, folder)
    low = measure.read_columns(os.path.join(folder, f"{name}_low.txt"), 4)[::-1]
    high = measure.read_columns(os.path.join(folder, f"{name}_high.txt"), 4)[1:]
    data = np.vstack([low, high])
    voltage, current = data[:, 1] - VREF, data[:, 3]
    if np.any(np.diff(voltage) <= 0):
        raise HoldError(f"the {name} unit's ramp does not rise in voltage")
    return voltage, current


def drive_body(drive, hold):
    """The hold node's drive as the lines of a unit from a (hold) to b (vref)."""
    ports = {hold: "a", HOLD_DRIVE_END: "b"}
    lines = []
    for index, device in enumerate(drive):
        nets = [ports.get(net, "n_" + re.sub(r"\W", "_", net)) for net in device.nets]
        params = " ".join(f"{key}={number(device.params, key):.6g}" for key in device.params)
        lines.append(f"x{index} {' '.join(nets)} {device.model} {params}")
    return lines


def unit_resistances(waves, stack, curve):
    """Resistance that a small DC current meets in each unit of a stack that
    carries the tone: the unit's DC current averaged over its own swing,
    stepped by 20 mV either way. The curve's currents carry about 1e-17 A of
    rounding, and the step and the average over the swing take it below a
    W 0.42 unit's 2e-16 S at 0 C."""
    voltage, current = curve
    step = 0.02
    resistances = []
    for top, bottom in zip(stack, stack[1:]):
        swing = waves[top] - waves[bottom]
        swing = swing - swing.mean()
        if np.max(np.abs(swing)) + step > voltage[-1]:
            raise HoldError("a stack unit swings beyond the unit's sweep")
        conductance = (np.mean(np.interp(swing + step, voltage, current))
                       - np.mean(np.interp(swing - step, voltage, current))) / (2 * step)
        if conductance <= 0:
            raise HoldError(f"a stack unit shows no conductance under its swing ({conductance:g} S)")
        resistances.append(1 / conductance)
    return resistances


def summary(shifts):
    """The shift of vout's mean, which sums the gates' shifts with their
    signs, and the largest single gate's."""
    if not shifts:
        raise HoldError("no gate was read")
    return abs(sum(shifts)), max(abs(shift) for shift in shifts)


def main():
    parser = argparse.ArgumentParser(description="Residual current of each gate hold under a 0.5 Vpp tone.")
    parser.add_argument("--root", default=os.getcwd())
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args()
    if not args.header or not args.netlist:
        parser.error("needs the header and netlist (SIGNOFF_* variables)")
    root = os.path.abspath(args.root)

    # find every junction on each gate and the nets that they face
    ports, core = subcircuit(args.netlist, "core")
    extracted = not any(line.split()[-1].lower() == "ota_gh" for line in core)
    gates = {key: (core_name(gate, extracted), core_name(hold, extracted), node,
                   [core_name(net, extracted) for net in stack], unit, wells)
             for key, (gate, hold, node, stack, unit, wells) in GATES.items()}
    devices = core_devices(args.netlist)
    counted = {key: counted_junctions(devices, stack, hold, wells)
               for key, (_, hold, _, stack, _, wells) in gates.items()}
    nodes = {"vout", "vx", "vref"}
    for _, hold, _, stack, _, _ in gates.values():
        nodes.update([hold] + stack)
    far = {net for junctions, _ in counted.values() for junction in junctions for net in junction.nets}
    far -= nodes | set(CONSTANT)
    driven = far & {port.lower() for port in ports}
    if driven:
        raise HoldError(f"junctions face the core's ports {sorted(driven)}, which the bench does not drive")
    nodes = sorted(nodes | far)

    # run the channel
    deck = os.path.join(args.folder, "channel.sp")
    write_channel(deck, root, args.header, args.netlist, [probe(node) for node in nodes])
    print(f"hold: channel with the {'extracted' if extracted else 'schematic'} core, "
          f"{PERIODS} periods at 0.5 Vpp from the held state", flush=True)
    lines = simulate(deck, args.folder)
    f0 = printed(lines, "f0_hz")
    trimmed = {"vref": 0.0, "vout": printed(lines, "vout_trim"), "vx": printed(lines, "vx_trim")}
    pull = printed(lines, "gl_vout") / printed(lines, "gl_vx")

    # keep the last periods, on a uniform grid
    raw = read_vectors(os.path.join(args.folder, "waves.txt"), nodes)
    stop = raw["time"][-1]
    begin = stop - READ_PERIODS / f0
    points = READ_PERIODS * POINTS_PER_PERIOD
    time = begin + (stop - begin) * np.arange(points) / points
    waves = {node: measure.resample(raw["time"], raw[node], begin, stop, points) for node in nodes}

    curves = {}
    shifts = []
    for key, (gate, hold, node, stack, unit, wells) in gates.items():
        junctions, drive = counted[key]
        figures = {}

        # every stack node with its swing and, in DC, the node's trimmed
        # offset from vref; the hold node with its swing on vref
        stack_waves = {net: waves[net] - waves[net].mean() + VREF + trimmed[node] for net in stack[:-1]}
        hold_wave = waves[hold] - waves[hold].mean() + VREF
        faced = {**waves, **CONSTANT, **stack_waves, hold: hold_wave}
        if unit not in curves:
            curves[unit] = unit_curve(args.folder, args.header, unit, *subcircuit(args.netlist, unit))
        resistances = unit_resistances(waves, stack, curves[unit])
        stack_ohm = sum(resistances)

        # the hold node's leakage, and the offset that it leaves across its drive
        offset = 0.0
        if drive:
            on_hold = [junction for junction in junctions if junction.group == "hold"]
            currents = replay(args.folder, f"hold_{key}", args.header, time,
                              [(junction, faced) for junction in on_hold])
            for junction, current in zip(on_hold, currents):
                print(f"hold: {key} hold {junction.about}: {current:.3e} A", flush=True)
            curve = unit_curve(args.folder, args.header, f"{key}_drive", ["a", "b"], drive_body(drive, hold))
            drive_ohm = unit_resistances(waves, [hold, HOLD_DRIVE_END], curve)[0]
            offset = sum(currents) * drive_ohm
            figures.update(hold_fa=1e15 * sum(currents), hold_ohm=drive_ohm, hold_offset_mv=1e3 * offset)
        else:
            print(f"hold: {key} hold node on vref through its switch, no offset counted", flush=True)

        # the junctions on the gate and the inner nodes, and those that face
        # the hold node once more with its offset
        on_stack = [junction for junction in junctions if junction.group != "hold"]
        pulled = [index for index, junction in enumerate(on_stack)
                  if drive and junction.group == "device" and hold in junction.nets]
        entries = [(junction, faced) for junction in on_stack]
        entries += [(on_stack[index], {**faced, hold: hold_wave + offset}) for index in pulled]
        currents = replay(args.folder, f"stack_{key}", args.header, time, entries)
        own, again = currents[:len(on_stack)], currents[len(on_stack):]
        for junction, current in zip(on_stack, own):
            print(f"hold: {key} {junction.group} {junction.about}: {current:.3e} A", flush=True)
        part = {group: sum(current for junction, current in zip(on_stack, own) if junction.group == group)
                for group in ("device", "well", "inner")}
        inner = [0.0] + [sum(current for junction, current in zip(on_stack, own) if junction.node == net)
                         for net in stack[1:-1]]
        pull_current = sum(again) - sum(own[index] for index in pulled)

        # lift of the gate: the gate's own current through the whole stack,
        # each inner node's through the units below it
        lifts = {"device": part["device"] * stack_ohm, "well": part["well"] * stack_ohm,
                 "inner": ladder_lift(inner, resistances)}
        if drive:
            lifts["hold"] = pull_current * stack_ohm
        lift = sum(lifts.values())

        # a gate raised against its node: G_H's loop holds its gates, so vout
        # moves with gp and against gn; G_L's loop moves vx, and vx pulls vout
        # through G_H's output conductance
        effect = {"gh_p": 1.0, "gh_n": -1.0, "gl_p": -pull, "gl_n": pull}[key]
        shift = lift * effect
        shifts.append(shift)
        swing = waves[gate] - waves[hold]
        amplitude = (waves[gate].max() - waves[gate].min()) / 2
        print(f"hold: {key} swings {1e3 * amplitude:.2f} mV, {1e3 * np.abs(swing - swing.mean()).max():.3f} mV "
              f"against its hold node, stack {stack_ohm:.3e} ohm at the swing", flush=True)
        figures.update({f"{group}_fa": 1e15 * current for group, current in part.items()})
        if drive:
            figures["pull_fa"] = 1e15 * pull_current
        figures["residual_fa"] = 1e15 * (part["device"] + part["well"] + pull_current)
        figures["stack_ohm"] = stack_ohm
        figures.update({f"{group}_mv": 1e3 * value for group, value in lifts.items()})
        figures.update(gate_mv=1e3 * lift, vout_mv=1e3 * shift)
        for name, value in figures.items():
            print(f"{key}_{name} = {value:.4g}")

    total, worst = summary(shifts)
    print(f"gl_pull = {pull:.4g}")
    print(f"shift_mv = {1e3 * total:.4g}")
    print(f"worst_gate_mv = {1e3 * worst:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (HoldError, SimulationError, measure.MeasurementError, tester.TesterError) as error:
        print(f"hold: {error}", file=sys.stderr)
        sys.exit(1)
