# Behavioural model bench

import argparse
import collections
import math
import os
import re
import sys

import numpy as np
from scipy import optimize, special

from sinh_bandpass import measure, tester
from sinh_bandpass.simulation import SimulationError, finish, printed, read_vectors, simulate, start, subcircuit

VREF = 0.9
# block stimuli: one frequency in the band, well above every attenuator
# corner, and amplitudes that keep each block linear
BLOCK_HZ = 1000.0
BLOCK_RELEASE = 5e-3          # settle falls, as in the product's pulse
BLOCK_START = 5.5e-3          # stimuli start
BLOCK_PERIODS = 10            # periods read, after two that settle
GL_VX_V = 0.1                 # G_L's vx input swings 0.28 V in the channel
GL_VOUT_V = 0.1
GH_VOUT_V = 0.03              # G_H's pair sees it through 1:11
OUTPUT_V = 0.02               # output conductance and capacitance
SINH_V = 0.005
BUFFER_V = 0.02
# the sinh block's DC sweep, and the amplitudes over which UT is fitted
SINH_SWEEP_V = 0.2
FIT_AMPLITUDES_V = np.linspace(0.005, 0.15, 30)
# levels of the compression curve, 5 mVpp to 0.5 Vpp in 5 dB steps
LEVELS_VPP = 0.005 * 10 ** (np.arange(9) * 5 / 20)
TONE_START = 4.5e-3           # before settle falls, as in the release bench
TONE_PERIODS = 20
READ_PERIODS = 10
POINTS_PER_PERIOD = 64
# the channel's levels run in this many ngspice processes, each with its own
# trim and f0
CHANNEL_RUNS = 3
# the pseudo-resistor units of the gates' stacks, each two alike transistors
# in series with their gates on their middle node
STACK_CELLS = ["pseudo_res", "pseudo_res_wide"]
# the largest negative capacitance of a unit's middle node that counts as
# rounding, against its transistors' capacitance
ROUNDING = 1e-3

OSDI = os.path.join("build", "model", "sinh_bandpass.osdi")
class ModelError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# waveforms

def phasor(time, value, frequency, periods):
    """Complex amplitude of the fundamental over the last whole periods."""
    stop = time[-1]
    begin = stop - periods / frequency
    points = periods * 256
    samples = measure.resample(time, value, begin, stop, points)
    phase = 2 * np.pi * frequency * (begin + (stop - begin) * np.arange(points) / points)
    return 2 * np.mean(samples * np.exp(-1j * phase))


# ---------------------------------------------------------------------------
# block simulations

def block_supplies(title, header, netlist):
    """Title, models, cells, supplies, references and fcode 4 of a block deck."""
    return [title, f".include {header}", f".include {netlist}", "vdd vdd 0 {vdd}", "vss vss 0 0",
            f"vref vref 0 {VREF}", "vcode2 fcode2 0 {vdd}", "vspare spare 0 0.9"]


def write_blocks(path, header, netlist):
    """Each block fed from its own copy of the bias mirror at fcode 4, as in
    the channel, with the stimulus that one parameter needs."""
    w = BLOCK_HZ
    sin = lambda amplitude: f"sin({VREF} {amplitude:g} {w:g} {BLOCK_START:g})"
    lines = block_supplies("blocks of sinh_bandpass for the model", header, netlist)
    lines.append(f"vsettle settle 0 pwl(0 {{vdd}} {BLOCK_RELEASE:g} {{vdd}} {BLOCK_RELEASE + 10e-6:g} 0)")
    # one bias mirror for each block under test
    for name in ["gh_in", "gh_out", "glf", "gld", "gl_out", "sinh", "buffer", "buffer_vx"]:
        lines.append(f"biref_{name} vdd iref_{name} i = 20n * (temper + 273.15) / 300.15")
        lines.append(f"xbias_{name} iref_{name} 0 0 fcode2 ib_{name} ib_{name}_l ib_{name}_s ib_{name}_b "
                     f"spare spare vdd vss bias_mirror")
    # which mirror output feeds which block
    feed = {"gh": "ib_{}", "gl": "ib_{}_l", "sinh": "ib_{}_s", "buffer": "ib_{}_b"}
    unused = {"gh": ["_l", "_s", "_b"], "gl": ["", "_s", "_b"], "sinh": ["", "_l", "_b"],
              "buffer": ["", "_l", "_s"]}

    def block(kind, name, text):
        lines.append(text.format(ib=feed[kind].format(name)))
        for suffix in unused[kind]:
            lines.append(f"vtie_{name}{suffix} ib_{name}{suffix} 0 0.9")

    # OTAs: G_H from its vout input and its output branch, G_L from vx, from
    # vout and its output branch
    for name, cell, kind, inp, inn, out in [
            ("gh_in", "ota_gh", "gh", VREF, sin(GH_VOUT_V), VREF),
            ("gh_out", "ota_gh", "gh", VREF, VREF, sin(OUTPUT_V)),
            ("glf", "ota_gl", "gl", sin(GL_VX_V), VREF, VREF),
            ("gld", "ota_gl", "gl", VREF, sin(GL_VOUT_V), VREF),
            ("gl_out", "ota_gl", "gl", VREF, VREF, sin(OUTPUT_V))]:
        for pin, level in (("inp", inp), ("inn", inn), ("out", out)):
            lines.append(f"v{name}_{pin} {name}_{pin} 0 {level}")
        # G_H's gate-side switches open with the rest in a block alone
        phase = " settle" if cell == "ota_gh" else ""
        block(kind, name, f"x{name} {name}_inp {name}_inn {name}_out {{ib}} settle "
                          f"{name}_tp {name}_tn vref vdd vss{phase} {cell}")

    # sinh element: small-signal at vref, and the DC sweep
    lines.append(f"vsinh sinh_out 0 {sin(SINH_V)}")
    block("sinh", "sinh", "xsinh sinh_out vref {ib} vdd vss sinh_gm")
    # buffer with the next channel's 3 pF on each output, from vout and from vx
    for name, vout, vx in [("buffer", sin(BUFFER_V), VREF), ("buffer_vx", VREF, sin(BUFFER_V))]:
        lines.append(f"v{name}_vout {name}_vout 0 {vout}")
        lines.append(f"v{name}_vx {name}_vx 0 {vx}")
        block("buffer", name, f"x{name} {name}_vout {name}_vx 0 0 {{ib}} {name}_o {name}_r vref vdd vss buffer")
        for node in ["o", "r"]:
            lines.append(f"xload_{name}_{node} {name}_{node} vref sky130_fd_pr__cap_mim_m3_1 "
                         f"w=5.244 l=5.244 m=52 mult=52")

    stop = BLOCK_START + (BLOCK_PERIODS + 2) / w
    step = 1 / w / 128
    probes = ["i(vgh_in_out)", "v(xgh_in.gn)", "v(gh_in_inn)",
              "i(vgh_out_out)", "v(gh_out_out)",
              "i(vglf_out)", "v(xglf.gp)", "v(glf_inp)",
              "i(vgld_out)", "v(xgld.gn)", "v(gld_inn)",
              "i(vgl_out_out)", "v(gl_out_out)",
              "i(vsinh)", "v(sinh_out)",
              "v(buffer_o)", "v(buffer_r)", "v(buffer_vout)", "i(vbuffer_vout)",
              "i(vbuffer_vx_vx)", "v(buffer_vx_vx)"]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        # offsets with the gates held on their nodes, as after a settle pulse
        "op",
        "let gh_i0 = i(vgh_in_out)",
        "let gl_i0 = i(vglf_out)",
        "echo \"gh_i0 = $&gh_i0\"",
        "echo \"gl_i0 = $&gl_i0\"",
        "let buffer_offset = v(buffer_o) - v(buffer_r)",
        "let buffer_shift = v(buffer_r) - v(vref)",
        "echo \"buffer_offset = $&buffer_offset\"",
        "echo \"buffer_shift = $&buffer_shift\"",
        # small-signal figures after the release, in the band
        f"tran {step:g} {stop:g} 0 {step:g}",
        f"wrdata blocks.txt {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return probes


def write_sinh(path, header, netlist):
    """The sinh element's current over vout, fed from the bias mirror. It has
    a deck of its own, because a DC sweep of the whole blocks deck steps gmin
    at every point."""
    lines = block_supplies("sinh element of sinh_bandpass for the model", header, netlist) + [
        "biref vdd iref i = 20n * (temper + 273.15) / 300.15",
        "xbias iref 0 0 fcode2 spare spare ib_sinh spare spare spare vdd vss bias_mirror",
        f"vsinh vout 0 {VREF}",
        "xsinh vout vref ib_sinh vdd vss sinh_gm",
        ".control",
        "set num_threads=1",
        f"dc vsinh {VREF - SINH_SWEEP_V:g} {VREF + SINH_SWEEP_V:g} 0.5m",
        "let isinh = -i(vsinh)",
        "wrdata sinh.txt isinh",
        ".endc",
        ".end",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def block_figures(folder, lines, probes):
    """Transconductances, output conductances, capacitances and offsets."""
    waves = read_vectors(os.path.join(folder, "blocks.txt"), probes)
    t = waves["time"]
    p = {name: phasor(t, waves[name], BLOCK_HZ, BLOCK_PERIODS) for name in probes}
    w = 2 * np.pi * BLOCK_HZ
    # an output source's current is what the block drives into the node
    blocks = {}
    # each pair's gm per gate volt, and the lag of its current mirrors
    def gm(y):
        return abs(y), -math.tan(np.angle(y)) / w
    blocks["gm_h"], blocks["tau_h"] = gm(-p["i(vgh_in_out)"] / p["v(xgh_in.gn)"])
    blocks["a_h_block"] = (p["v(xgh_in.gn)"] / p["v(gh_in_inn)"]).real
    y = -p["i(vgh_out_out)"] / p["v(gh_out_out)"]
    blocks["go_h"], blocks["c_out_h"] = y.real, y.imag / w
    blocks["gm_lp"], blocks["tau_lf"] = gm(p["i(vglf_out)"] / p["v(xglf.gp)"])
    blocks["a_lp_block"] = (p["v(xglf.gp)"] / p["v(glf_inp)"]).real
    blocks["gm_ln"], blocks["tau_ld"] = gm(-p["i(vgld_out)"] / p["v(xgld.gn)"])
    blocks["a_ln_block"] = (p["v(xgld.gn)"] / p["v(gld_inn)"]).real
    y = -p["i(vgl_out_out)"] / p["v(gl_out_out)"]
    blocks["go_l"], blocks["c_out_l"] = y.real, y.imag / w
    y = -p["i(vsinh)"] / p["v(sinh_out)"]
    blocks["g_sinh_ac"], blocks["c_sinh"] = y.real, y.imag / w
    blocks["abuf"] = ((p["v(buffer_o)"] - p["v(buffer_r)"]) / p["v(buffer_vout)"]).real
    blocks["c_buffer_vout"] = (-p["i(vbuffer_vout)"] / p["v(buffer_vout)"]).imag / w
    blocks["c_buffer_vx"] = (-p["i(vbuffer_vx_vx)"] / p["v(buffer_vx_vx)"]).imag / w
    # offsets: output current with both inputs on vref, over the pair's gm
    blocks["vos_h"] = printed(lines, "gh_i0") / blocks["gm_h"]
    blocks["vos_l"] = -printed(lines, "gl_i0") / blocks["gm_lp"]
    blocks["vos_buf"] = printed(lines, "buffer_offset")
    blocks["vshift"] = printed(lines, "buffer_shift")
    return blocks


def sinh_fit(folder):
    """Centre, and the IbN and UT whose describing function about vref, where
    the trim holds vout, has the block's slope there and follows the block's
    over the output swing: about vref, IbN sinh((v - centre)/UT) has the
    slope IbN cosh(centre/UT)/UT and the describing function that slope
    times 2 UT I1(A/UT)."""
    data = measure.read_columns(os.path.join(folder, "sinh.txt"), 2)
    v, i = data[:, 0] - VREF, data[:, 1]
    if np.any(np.diff(i) <= 0):
        raise ModelError("the sinh element's current does not rise with vout")
    centre = float(np.interp(0.0, i, v))
    slope = np.gradient(i, v)
    g0 = float(np.interp(0.0, v, slope))

    theta = np.linspace(0, 2 * np.pi, 512, endpoint=False)
    if FIT_AMPLITUDES_V[-1] > v[-1] or -FIT_AMPLITUDES_V[-1] < v[0]:
        raise ModelError("the sinh sweep does not cover the fitted amplitudes")
    block = np.array([2 * np.mean(np.interp(a * np.sin(theta), v, i) * np.sin(theta))
                      for a in FIT_AMPLITUDES_V])

    def model(ut):
        return 2 * g0 * ut * special.iv(1, FIT_AMPLITUDES_V / ut)

    def cost(ut):
        return float(np.sum(np.log(model(ut) / block) ** 2))

    result = optimize.minimize_scalar(cost, bounds=(0.01, 0.08), method="bounded",
                                      options={"xatol": 1e-7})
    ut = float(result.x)
    error = float(np.max(np.abs(model(ut) / block - 1)))
    return {"vcentre": centre, "g0": g0, "ut": ut, "ibn": g0 * ut / math.cosh(centre / ut),
            "sinh_fit_error": error}


# ---------------------------------------------------------------------------
# capacitor networks

def capacitors(body):
    """The capacitor lines of a subcircuit: MIM units and extracted wiring."""
    kept = []
    for line in body:
        words = line.split()
        if words[0][0] in "cC" or (words[0][0] in "xX" and "sky130_fd_pr__cap_mim_m3_1" in words):
            kept.append((line, words[1], words[2]))
    if not kept:
        raise ModelError("no capacitors in the subcircuit")
    return kept


def write_network(path, header, ports, caps, extra, drives, nodes):
    """AC deck of a capacitor network: one port driven at a time, the other
    driven ports held on AC ground by their sources, the remaining ports on
    ground, inner nodes free (1e15 ohm to ground for the operating point).
    Prints the driven port's capacitance, the current into each held port
    per volt on it (c_DRIVEN_HELD), and the nodes' gains. caps and extra are
    (line, node, node) triples."""
    inner = sorted({node for _, a, b in caps + extra for node in (a, b)} - set(ports) - {"0"})
    lines = ["capacitor network", f".include {header}", ".subckt network " + " ".join(ports)]
    lines += [line for line, _, _ in caps + extra]
    lines += [f"rfree{index} {node} 0 1e15" for index, node in enumerate(inner)]
    lines.append(".ends")
    lines.append("xnet " + " ".join(f"d_{port}" if port in drives else "0" for port in ports) + " network")
    lines += [f"v_{port} d_{port} 0 dc 0 ac 0" for port in drives]
    lines += [".control", "set num_threads=1"]
    w = 2 * np.pi * BLOCK_HZ
    for port in drives:
        lines.append(f"alter v_{port} ac = 1")
        lines.append(f"ac lin 1 {BLOCK_HZ:g} {BLOCK_HZ:g}")
        lines.append(f"let c_{port} = -imag(i(v_{port})) / {w:.10g}")
        lines.append(f"echo \"c_{port} = $&c_{port}\"")
        for held in drives:
            if held != port:
                lines.append(f"let c_{port}_{held} = imag(i(v_{held})) / {w:.10g}")
                lines.append(f"echo \"c_{port}_{held} = $&c_{port}_{held}\"")
        for node in nodes:
            lines.append(f"let a_{port}_{node} = real(v(xnet.{node}))")
            lines.append(f"echo \"a_{port}_{node} = $&a_{port}_{node}\"")
        lines.append(f"alter v_{port} ac = 0")
    lines += [".endc", ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# the gates' pseudo-resistor stacks

def mosfets(body):
    """Name, [drain, gate, source, body], model and lower-case parameters of
    each line with four nodes and a model (quoted expressions dropped)."""
    found = []
    for line in body:
        words = re.sub(r"'[^']*'", "''", line).split()
        plain = [word for word in words[1:] if "=" not in word]
        if words[0][0] not in "xXmM" or len(plain) != 5:
            continue
        parameters = {}
        for word in words[1:]:
            key, separator, value = word.partition("=")
            if separator:
                parameters[key.lower()] = value
        found.append((words[0], plain[:4], plain[4].lower(), parameters))
    return found


def number(parameters, key):
    try:
        return float(parameters[key])
    except (KeyError, ValueError):
        return None


def unit_shape(netlist, cell):
    """Model, W and L of a pseudo-resistor unit: two alike transistors
    between its two ports."""
    ports, body = subcircuit(netlist, cell)
    devices = mosfets(body)
    shapes = {(model, number(p, "w"), number(p, "l")) for _, _, model, p in devices}
    if len(ports) != 2 or len(devices) != 2 or len(shapes) != 1 or None in next(iter(shapes)):
        raise ModelError(f"{cell} is not two alike transistors of a given W and L between two ports")
    return shapes.pop()


def flatten(netlist, body, cells):
    """The transistors of a body, each instance of the cells replaced by the
    cell's transistors, their inner nodes named after the instance."""
    found = mosfets(body)
    for line in body:
        words = line.split()
        plain = [word for word in words[1:] if "=" not in word]
        if words[0][0] not in "xX" or not plain or plain[-1] not in cells:
            continue
        ports, cell_body = subcircuit(netlist, plain[-1])
        if len(plain) - 1 != len(ports):
            raise ModelError(f"{words[0]} gives {plain[-1]} {len(plain) - 1} nodes, not {len(ports)}")
        nodes = dict(zip(ports, plain[:-1]))
        for name, terminals, model, parameters in mosfets(cell_body):
            terminals = [nodes.get(node, f"{words[0]}_{node}") for node in terminals]
            found.append((f"{words[0]}_{name}", terminals, model, parameters))
    return found


def stack_devices(devices, shapes):
    """Each transistor of a pseudo-resistor unit among devices, as its cell,
    its middle node (gate on drain) and the end that its source and body sit
    on. Every middle node must carry two of them."""
    found = []
    for _, (drain, gate, source, bulk), model, parameters in devices:
        size = number(parameters, "w"), number(parameters, "l")
        for cell, (shape_model, *shape_size) in shapes.items():
            if model != shape_model or None in size or not all(
                    math.isclose(a, b, rel_tol=1e-3) for a, b in zip(size, shape_size)):
                continue
            if gate == drain and source == bulk:
                found.append((cell, gate, source))
            elif gate == source and drain == bulk:
                found.append((cell, gate, drain))
    counts = collections.Counter(middle for _, middle, _ in found)
    odd = sorted(middle for middle, count in counts.items() if count != 2)
    if odd:
        raise ModelError(f"pseudo-resistor middle nodes without two transistors: {', '.join(odd)}")
    return found


def write_units(path, header, netlist, cells):
    """AC deck of each pseudo-resistor unit alone at vref: one end driven,
    the other held."""
    lines = ["pseudo-resistor units of sinh_bandpass for the model", f".include {header}",
             f".include {netlist}"]
    for cell in cells:
        lines += [f"va_{cell} a_{cell} 0 dc {VREF} ac 1", f"vb_{cell} b_{cell} 0 dc {VREF} ac 0",
                  f"x_{cell} a_{cell} b_{cell} {cell}"]
    w = 2 * np.pi * BLOCK_HZ
    lines += [".control", "set num_threads=1", f"ac lin 1 {BLOCK_HZ:g} {BLOCK_HZ:g}"]
    for cell in cells:
        lines += [f"let c_end_{cell} = -imag(i(va_{cell})) / {w:.10g}",
                  f"let c_across_{cell} = imag(i(vb_{cell})) / {w:.10g}",
                  f"echo \"c_end_{cell} = $&c_end_{cell}\"",
                  f"echo \"c_across_{cell} = $&c_across_{cell}\""]
    lines += [".endc", ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def unit_capacitances(c_end, c_across, cell="unit"):
    """Each transistor's capacitance (middle node to its end) and the middle
    node's to ground, of a unit of two alike transistors in series, from the
    capacitance of one end with the other held and the capacitance across:
    with C each and Cm on the middle, c_end = C (C + Cm) / (2 C + Cm) and
    c_across = C^2 / (2 C + Cm)."""
    device = c_end + c_across
    if not (c_across > 0 and device > 0):
        raise ModelError(f"{cell}: capacitance {c_end:.4g} F at its end, {c_across:.4g} F across")
    middle = device ** 2 / c_across - 2 * device
    if middle < -ROUNDING * device:
        raise ModelError(f"{cell}: its middle node shows {middle:.4g} F to ground")
    return device, max(middle, 0.0)


def stack_capacitors(stack, units):
    """Capacitor triples of the stacks: each transistor's capacitance from
    its middle node to its end, and each middle node's to ground."""
    caps = [(f"cstack{index} {middle} {end} {units[cell][0]:.6g}", middle, end)
            for index, (cell, middle, end) in enumerate(stack)]
    middles = sorted({(middle, cell) for cell, middle, _ in stack})
    caps += [(f"cmiddle{index} {middle} 0 {units[cell][1]:.6g}", middle, "0")
             for index, (middle, cell) in enumerate(middles) if units[cell][1] > 0]
    return caps


def unit_figures(folder, header, netlist):
    """Each unit cell's shape and its transistors' and middle node's
    capacitances at the run's corner."""
    shapes = {cell: unit_shape(netlist, cell) for cell in STACK_CELLS}
    deck = os.path.join(folder, "units.sp")
    write_units(deck, header, netlist, STACK_CELLS)
    lines = simulate(deck, folder)
    units = {cell: unit_capacitances(printed(lines, f"c_end_{cell}"), printed(lines, f"c_across_{cell}"),
                                     cell) for cell in STACK_CELLS}
    return shapes, units


def device_capacitance(coupling, total, gain, where="a gate"):
    """The capacitance to ground that a gate's devices add beyond its
    network, from the gate's simulated gain: gain = coupling / (total + C),
    with coupling the current into the held gate per volt on its input and
    total the held gate's own capacitance."""
    capacitance = coupling / gain - total
    if not capacitance > 0:
        raise ModelError(f"{where}: the devices would add {capacitance:.4g} F to ground")
    return capacitance


def gate_capacitance(folder, header, netlist, cell, gate, port, gain, shapes, units):
    """The capacitance to ground that the devices on a floating gate add to
    its MIM units and its stack, from the block's simulated gate gain."""
    ports, body = subcircuit(netlist, cell)
    stack = stack_devices(flatten(netlist, body, shapes), shapes)
    if gate not in {end for _, _, end in stack}:
        raise ModelError(f"{cell} has no pseudo-resistor on {gate}")
    deck = os.path.join(folder, f"network_{cell}_{gate}.sp")
    write_network(deck, header, ports + [gate], capacitors(body), stack_capacitors(stack, units),
                  [port, gate], [])
    lines = simulate(deck, folder)
    return device_capacitance(printed(lines, f"c_{port}_{gate}"), printed(lines, f"c_{gate}"), gain,
                              f"{cell}'s {gate}")


def core_network(folder, header, netlist, gate_caps, shapes, units):
    """CT, CL and the four gates' gains from vx and vout, in the extracted
    core with its stacks and the gates' device capacitance."""
    ports, body = subcircuit(netlist, "core")
    stack = stack_devices(mosfets(body), shapes)
    missing = sorted(set(gate_caps) - {end for _, _, end in stack})
    if missing:
        raise ModelError(f"no pseudo-resistor on {', '.join(missing)} in the extracted core")
    extra = stack_capacitors(stack, units)
    extra += [(f"cdev_{gate} {gate} 0 {c:.6g}", gate, "0") for gate, c in gate_caps.items()]
    gates = list(gate_caps)
    deck = os.path.join(folder, "network_core.sp")
    write_network(deck, header, ports, capacitors(body), extra, ["vx", "vout"], gates)
    return network_figures(simulate(deck, folder), gates)


def network_figures(lines, gates):
    """CT and CL of the core's network and each gate's gain from vx and vout,
    from its deck's lines."""
    network = {"ct_net": printed(lines, "c_vx"), "cl_net": printed(lines, "c_vout")}
    for port in ["vx", "vout"]:
        for gate in gates:
            network[f"a_{port}_{gate}"] = printed(lines, f"a_{port}_{gate}")
    return network


def c1_of(folder, header, netlist):
    """C1 alone: the capacitance between vx and plate in the extracted core."""
    ports, body = subcircuit(netlist, "core")
    caps = [cap for cap in capacitors(body) if {cap[1], cap[2]} == {"vx", "plate"}]
    deck = os.path.join(folder, "network_c1.sp")
    write_network(deck, header, ports, caps, [], ["plate"], [])
    return printed(simulate(deck, folder), "c_plate")


# ---------------------------------------------------------------------------
# model parameters

def parameters(blocks, sinh, network, c1):
    """The node equations' coefficients. Each OTA's current is its pair's
    gm times the difference of its two gates, and each gate follows vx and
    vout through the extracted capacitor network. G_H's gates see vx through
    the wiring, which the model keeps as that divider (ahx), so goH is G_H's
    own output conductance."""
    n = network
    gh = blocks["gm_h"] * (n["a_vout_xgh_gn"] - n["a_vout_xgh_gp"])
    ahx = n["a_vx_xgh_gp"] - n["a_vx_xgh_gn"]
    glf = blocks["gm_lp"] * n["a_vx_xgl_gp"] - blocks["gm_ln"] * n["a_vx_xgl_gn"]
    gld = blocks["gm_ln"] * n["a_vout_xgl_gn"] - blocks["gm_lp"] * n["a_vout_xgl_gp"]
    values = {
        "c1": c1,
        "ct": n["ct_net"] + blocks["c_out_h"] + blocks["c_buffer_vx"],
        "cl": n["cl_net"] + blocks["c_out_l"] + blocks["c_sinh"] + blocks["c_buffer_vout"],
        "gh": gh, "gmh": blocks["gm_h"], "ahx": ahx, "goh": blocks["go_h"],
        "glf": glf, "gld": gld, "gol": blocks["go_l"],
        "tau_h": blocks["tau_h"], "tau_lf": blocks["tau_lf"], "tau_ld": blocks["tau_ld"],
        "ibn": sinh["ibn"], "ut": sinh["ut"], "vcentre": sinh["vcentre"],
        "vos_h": blocks["vos_h"], "vos_l": blocks["vos_l"],
        "abuf": blocks["abuf"], "vos_buf": blocks["vos_buf"], "vshift": blocks["vshift"],
    }
    for name in ["c1", "ct", "cl"]:
        if not values[name] > 0:
            raise ModelError(f"the fitted {name} is {values[name]:.4g} F")
    return values


# ---------------------------------------------------------------------------
# compression curves

def tone_lines(f0_name, indices):
    """Transient lines for some levels; the steps are set before the first
    transient because the frequency lives in the ac plot."""
    lines = [f"let tone_step = 1 / {f0_name} / {POINTS_PER_PERIOD}",
             f"let tone_stop = {TONE_START:g} + {TONE_PERIODS} / {f0_name}",
             "set tone_step = \"$&tone_step\"",
             "set tone_stop = \"$&tone_stop\""]
    for index in indices:
        lines += [f"alter vamplitude dc={LEVELS_VPP[index] / 2:.6g}",
                  "tran $tone_step $tone_stop 0 $tone_step",
                  "let output = v(out) - v(outref)",
                  f"wrdata level_{index}.txt output"]
    return lines


def write_channel(path, root, header, netlist, indices):
    """The whole channel with the extracted core: trim, f0, then some levels."""
    lines = ["compression curve of the channel", f".include {header}", f".include {netlist}"]
    lines += tester.fixture_lines(root, netlist)
    lines += [
        f"vsettle settle 0 dc {{vdd}} pwl(0 {{vdd}} 5m {{vdd}} 5.0001m 0)",
        "vamplitude amplitude 0 0.0025",
        "vfrequency frequency 0 1000",
        f"bsignal tone 0 v = {VREF} + v(amplitude) * sin(2 * pi * v(frequency) * max(time - {TONE_START:g}, 0))",
        "vsignal signal tone dc 0 ac 1",
        ".control",
        "set num_threads=1",
        f".include {root}/benches/trim.ctl",
        f".include {root}/benches/f0.ctl",
        "alter vfrequency dc=$&f0_hz",
    ]
    lines += tone_lines("f0_hz", indices)
    lines += [".endc", ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_model(path, osdi, values):
    """The model with its fitted parameters: f0 and Q, then each level."""
    card = " ".join(f"{name}={value:.8g}" for name, value in values.items())
    lines = [
        "compression curve of the behavioural model",
        f".model channel sinh_bandpass_model {card}",
        f"vref vref 0 {VREF}",
        "vamplitude amplitude 0 0.0025",
        "vfrequency frequency 0 1000",
        f"bsignal tone 0 v = {VREF} + v(amplitude) * sin(2 * pi * v(frequency) * max(time - {TONE_START:g}, 0))",
        "vsignal vin tone dc 0 ac 1",
        "nchannel vin vref out outref channel",
        ".option abstol=1e-15",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "ac dec 400 100 10k",
        "let gain_db = vdb(out)",
        "meas ac peak_db max gain_db",
        "let edge_db = peak_db - 3",
        "meas ac low_hz when gain_db=edge_db rise=1",
        "meas ac high_hz when gain_db=edge_db fall=1",
        "let f0_hz = sqrt(low_hz * high_hz)",
        "let q = f0_hz / (high_hz - low_hz)",
        "echo \"f0_hz = $&f0_hz\"",
        "echo \"q = $&q\"",
        "echo \"gain_db = $&peak_db\"",
        "alter vfrequency dc=$&f0_hz",
    ]
    lines += tone_lines("f0_hz", range(len(LEVELS_VPP)))
    lines += [".endc", ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def curve(folder, f0):
    """Gain at f0 in dB at each level, from the last whole periods."""
    gains = []
    for index, vpp in enumerate(LEVELS_VPP):
        time, value = measure.read_trace(os.path.join(folder, f"level_{index}.txt"))
        amplitude = measure.harmonics(time, value, f0, READ_PERIODS, count=1)[0]
        gains.append(20 * math.log10(amplitude / (vpp / 2)))
    return np.array(gains)


# ---------------------------------------------------------------------------

def figure(name, value, text):
    print(f"{name} = {value:.6g}")
    print(f"model: {text}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Fits the behavioural model and compares its "
                                     "compression curve with the transistors'.")
    parser.add_argument("--root", default=os.getcwd())
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args()
    if not args.header or not args.netlist:
        parser.error("needs the header and the netlist (SIGNOFF_* variables)")
    root = os.path.abspath(args.root)
    folder = os.path.abspath(args.folder)
    osdi = os.path.join(root, OSDI)
    if not os.path.isfile(osdi):
        raise ModelError(f"{osdi} is missing: build it with 'make model'")

    # the transistors' curve takes longest, so it runs beside the fits
    channel_folder = os.path.join(folder, "channel")
    model_folder = os.path.join(folder, "model")
    for path in (channel_folder, model_folder):
        os.makedirs(path, exist_ok=True)
    channel_runs = []
    for run in range(CHANNEL_RUNS):
        deck = os.path.join(channel_folder, f"channel_{run}.sp")
        write_channel(deck, root, args.header, args.netlist, range(run, len(LEVELS_VPP), CHANNEL_RUNS))
        channel_runs.append(start(deck, channel_folder))
    print(f"model: channel with the extracted core started in {CHANNEL_RUNS} runs", flush=True)

    try:
        deck = os.path.join(folder, "blocks.sp")
        probes = write_blocks(deck, args.header, args.netlist)
        blocks = block_figures(folder, simulate(deck, folder), probes)
        deck = os.path.join(folder, "sinh.sp")
        write_sinh(deck, args.header, args.netlist)
        simulate(deck, folder)
        sinh = sinh_fit(folder)
        print("model: blocks simulated", flush=True)
        shapes, units = unit_figures(folder, args.header, args.netlist)
        gate_caps = {
            "xgh_gp": gate_capacitance(folder, args.header, args.netlist, "ota_gh", "gp", "inp",
                                       blocks["a_h_block"], shapes, units),
            "xgh_gn": gate_capacitance(folder, args.header, args.netlist, "ota_gh", "gn", "inn",
                                       blocks["a_h_block"], shapes, units),
            "xgl_gp": gate_capacitance(folder, args.header, args.netlist, "ota_gl", "gp", "inp",
                                       blocks["a_lp_block"], shapes, units),
            "xgl_gn": gate_capacitance(folder, args.header, args.netlist, "ota_gl", "gn", "inn",
                                       blocks["a_ln_block"], shapes, units),
        }
        network = core_network(folder, args.header, args.netlist, gate_caps, shapes, units)
        c1 = c1_of(folder, args.header, args.netlist)
        values = parameters(blocks, sinh, network, c1)

        # the fitted parameters, for the long records that run on the model
        with open(os.path.join(model_folder, "parameters.txt"), "w") as handle:
            handle.write(f"* model parameters at {os.environ.get('SIGNOFF_CORNER', 'this corner')}, "
                         "fitted by sinh_bandpass/model.py\n")
            for name, value in values.items():
                handle.write(f"{name} = {value:.8g}\n")
        model_deck = os.path.join(model_folder, "model.sp")
        write_model(model_deck, osdi, values)
        model_lines = simulate(model_deck, model_folder)
        model_f0 = printed(model_lines, "f0_hz")
        model_gains = curve(model_folder, model_f0)
    except BaseException:
        # a failed fit ends the channel runs that it started
        for process, log in channel_runs:
            process.kill()
            process.wait()
            log.close()
        raise
    channel_lines = [finish(run) for run in channel_runs]
    # every run trims the same channel, so all find the same f0
    f0s = [printed(lines, "f0_hz") for lines in channel_lines]
    if max(f0s) - min(f0s) > 1e-6 * f0s[0]:
        raise ModelError(f"the channel runs found different f0: {f0s}")
    f0 = f0s[0]
    gains = curve(channel_folder, f0)

    with open(os.path.join(folder, "curves.csv"), "w") as handle:
        handle.write("# compression curves of the model bench, written by sinh_bandpass/model.py\n")
        handle.write("input_vpp,channel_gain_db,model_gain_db\n")
        for vpp, gain, model_gain in zip(LEVELS_VPP, gains, model_gains):
            handle.write(f"{vpp:.6g},{gain:.4f},{model_gain:.4f}\n")
    for vpp, gain, model_gain in zip(LEVELS_VPP, gains, model_gains):
        print(f"model: {1000 * vpp:7.2f} mVpp  channel {gain:7.3f} dB  model {model_gain:7.3f} dB  "
              f"gap {model_gain - gain:+.3f} dB", flush=True)

    figure("ct_pf", values["ct"] * 1e12, "CT, capacitance on vx")
    figure("cl_pf", values["cl"] * 1e12, "CL, capacitance on vout")
    figure("c1_pf", values["c1"] * 1e12, "C1")
    figure("gh_ns", values["gh"] * 1e9, "GH")
    figure("gmh_ns", values["gmh"] * 1e9, "gmH, G_H's pair")
    figure("ahx", values["ahx"], "ahx, vx's divider onto G_H's + gate less its - gate")
    figure("ghx_ns", values["gmh"] * values["ahx"] * 1e9, "gmH ahx, G_H's answer to vx")
    figure("goh_ns", values["goh"] * 1e9, "goH, G_H's own output conductance")
    figure("glf_ns", values["glf"] * 1e9, "GLf")
    figure("gld_ns", values["gld"] * 1e9, "GLd")
    figure("gol_ns", values["gol"] * 1e9, "goL")
    for cell, (device, _) in units.items():
        figure(f"{cell}_device_ff", device * 1e15, f"each {cell} transistor, middle node to its end")
    for gate, capacitance in gate_caps.items():
        figure(f"{gate}_device_ff", capacitance * 1e15, f"{gate}'s devices to ground beyond its stack")
    figure("tau_h_us", values["tau_h"] * 1e6, "G_H's mirror lag")
    figure("tau_lf_us", values["tau_lf"] * 1e6, "G_L's mirror lag from vx")
    figure("tau_ld_us", values["tau_ld"] * 1e6, "G_L's mirror lag from vout")
    figure("ibn_na", values["ibn"] * 1e9, "IbN")
    figure("ut_mv", values["ut"] * 1e3, "UT of the fitted sinh")
    figure("centre_mv", values["vcentre"] * 1e3, "sinh centre above vref")
    figure("sinh_fit_error_pct", 100 * sinh["sinh_fit_error"], "largest error of the fitted describing function")
    figure("vos_h_mv", values["vos_h"] * 1e3, "G_H input offset")
    figure("vos_l_mv", values["vos_l"] * 1e3, "G_L input offset")
    figure("buffer_gain", values["abuf"], "buffer gain")
    figure("buffer_offset_mv", values["vos_buf"] * 1e3, "buffer offset, out - outref")
    figure("model_f0_hz", model_f0, "model's small-signal f0")
    figure("model_q", printed(model_lines, "q"), "model's small-signal Q")
    figure("f0_hz", f0, "channel's small-signal f0")
    figure("f0_gap_pct", 100 * (model_f0 / f0 - 1), "model's f0 above the channel's")
    figure("model_compression_db", model_gains[0] - model_gains[-1], "model's compression")
    figure("compression_db", gains[0] - gains[-1], "channel's compression")
    figure("error_db", float(np.max(np.abs(model_gains - gains))), "largest gap between the curves")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, SimulationError, measure.MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
