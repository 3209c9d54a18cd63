# Sustained-tone figure of the gate holds

import argparse
import os
import sys

import numpy as np

from sinh_bandpass import measure, tester
from sinh_bandpass.simulation import SimulationError, printed, read_vectors, simulate, subcircuit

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

# each floating gate: its hold node, its input node, its stack from the gate
# to the input node, and the stack's unit
GATES = {
    "gh_p": ("xgh.gp", "xgh.holdp", "vref", ["xgh.gp", "xgh.rp1", "vref"], "pseudo_res_wide"),
    "gh_n": ("xgh.gn", "xgh.holdn", "vout", ["xgh.gn", "xgh.rn1", "vout"], "pseudo_res_wide"),
    "gl_p": ("xgl.gp", "xgl.holdp", "vx",
             ["xgl.gp", "xgl.rp1", "xgl.rp2", "xgl.rp3", "xgl.rp4", "xgl.rp5", "vx"], "pseudo_res"),
    "gl_n": ("xgl.gn", "xgl.holdn", "vout", ["xgl.gn", "xgl.rn1", "xgl.rn2", "vout"], "pseudo_res"),
}
# the gate-side switch of gate_switch, as drawn in its schematic
SWITCH = ("sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='0.42 * 0.29' as='0.42 * 0.29' "
          "pd='2 * (0.42 + 0.29)' ps='2 * (0.42 + 0.29)' nrd='0.29 / 0.42' nrs='0.29 / 0.42' "
          "sa=0 sb=0 sd=0")


class HoldError(RuntimeError):
    pass


def node_name(node, extracted):
    """The simulator's name of a channel node; the extracted core is flat."""
    if node in ("vref",):
        return node
    if node in ("vout", "vx"):
        return f"xdut.{node}"
    return "xdut.xcore." + (node.replace(".", "_") if extracted else node)


def probes(extracted):
    nodes = {"vout", "vx", "vref"}
    for gate, hold, _, stack, _ in GATES.values():
        nodes.update([gate, hold] + stack)
    return {node: f"v({node_name(node, extracted)})" for node in sorted(nodes)}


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


def write_junction(path, header, time, gate, hold):
    """The gate-side switch alone, settle low, its gate side and its hold
    side driven with their waveforms. The waveforms are replayed a million
    times slower, so that their capacitive currents fall far below the
    junction's and only its quasi-static current is left. The current is
    read on the hold side: what leaves the hold node came from the gate,
    and the gate side's own source sums the drain and body terminals, whose
    rounding leaves about 2e-18 A."""
    span = (time[-1] - time[0]) * SLOWER
    def pwl(values):
        return " ".join(f"{(t - time[0]) * SLOWER:.9g} {v:.9g}" for t, v in zip(time, values))
    step = span / (len(time) * 4)
    lines = ["gate-side junction of a gate switch", f".include {header}",
             f".option gmin={JUNCTION_GMIN:g} abstol={JUNCTION_GMIN:g}", "vsettle settle 0 0",
             f"vgate gate 0 pwl({pwl(gate)})", f"vhold hold 0 pwl({pwl(hold)})",
             f"xswitch gate settle hold gate {SWITCH}",
             ".control", "set num_threads=1",
             f"tran {step:.6g} {span:.9g} 0 {step:.6g}",
             f"meas tran average avg i(vhold) from=0 to={span:.9g}",
             "let current = -average", "echo \"current = $&current\"", ".endc", ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_unit(path, header, netlist, unit):
    """One stack unit's current over its voltage, as a slow ramp from zero
    outwards each way. A DC sweep leaves a saturated unit's middle node to
    gmin stepping and the transient fallback at 0 C, while the ramp carries
    it along; at 45 uV/s its capacitive current stays below 1e-18 A."""
    ports, body = subcircuit(netlist, unit)
    span = UNIT_SWEEP_V / RAMP_V_PER_S
    lines = ["stack unit", f".include {header}", f".subckt {unit} {' '.join(ports)}"] + body
    lines += [".ends", f".option gmin={JUNCTION_GMIN:g} abstol={JUNCTION_GMIN:g}",
              f"va a 0 pwl(0 {VREF} {span:g} {VREF - UNIT_SWEEP_V:g})", f"vb b 0 {VREF}",
              f"xunit a b {unit}", ".control", "set num_threads=1",
              f"tran {span / 450:g} {span:g} 0 {span / 450:g}",
              "let current = i(vb)", "let voltage = v(a)", "wrdata unit_low.txt voltage current",
              f"alter @va[pwl] = [ 0 {VREF} {span:g} {VREF + UNIT_SWEEP_V:g} ]",
              f"tran {span / 450:g} {span:g} 0 {span / 450:g}",
              "let current = i(vb)", "let voltage = v(a)", "wrdata unit_high.txt voltage current",
              ".endc", ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def unit_curve(folder, header, netlist, unit):
    """The unit's DC current over its voltage."""
    deck = os.path.join(folder, f"unit_{unit}.sp")
    write_unit(deck, header, netlist, unit)
    simulate(deck, folder)
    low = measure.read_columns(os.path.join(folder, "unit_low.txt"), 4)[::-1]
    high = measure.read_columns(os.path.join(folder, "unit_high.txt"), 4)[1:]
    data = np.vstack([low, high])
    voltage, current = data[:, 1] - VREF, data[:, 3]
    if np.any(np.diff(voltage) <= 0):
        raise HoldError(f"the {unit} unit's ramp does not rise in voltage")
    return voltage, current


def stack_resistance(waves, stack, curve):
    """Resistance that a small DC current meets in a stack that carries the
    tone: each unit's DC current averaged over its own swing, stepped by
    20 mV either way. The curve's currents carry about 1e-17 A of rounding,
    and the step and the average over the swing take it below a W 0.42
    unit's 2e-16 S at 0 C."""
    voltage, current = curve
    step = 0.02
    total = 0.0
    for top, bottom in zip(stack, stack[1:]):
        swing = waves[top] - waves[bottom]
        swing = swing - swing.mean()
        if np.max(np.abs(swing)) + step > voltage[-1]:
            raise HoldError("a stack unit swings beyond the unit's sweep")
        conductance = (np.mean(np.interp(swing + step, voltage, current))
                       - np.mean(np.interp(swing - step, voltage, current))) / (2 * step)
        if conductance <= 0:
            raise HoldError(f"a stack unit shows no conductance under its swing ({conductance:g} S)")
        total += 1 / conductance
    return total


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

    # run the channel
    _, core = subcircuit(args.netlist, "core")
    extracted = not any(line.split()[-1].lower() == "ota_gh" for line in core)
    names = probes(extracted)
    nodes = list(names)
    deck = os.path.join(args.folder, "channel.sp")
    write_channel(deck, root, args.header, args.netlist, [names[node] for node in nodes])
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

    # each gate's residual current and the shift it causes
    curves = {}
    shifts = []
    for gate_key, (gate, hold, node, stack, unit) in GATES.items():
        # hold side as simulated; gate side with its swing, and in DC the
        # node's trimmed offset from vref
        swing = waves[gate] - waves[hold]
        gate_wave = waves[gate] - waves[gate].mean() + VREF + trimmed[node]
        deck = os.path.join(args.folder, f"junction_{gate_key}.sp")
        write_junction(deck, args.header, time, gate_wave, waves[hold])
        current = printed(simulate(deck, args.folder), "current")

        if unit not in curves:
            curves[unit] = unit_curve(args.folder, args.header, args.netlist, unit)
        resistance = stack_resistance(waves, stack, curves[unit])

        # a gate raised against its node: G_H's loop holds its gates, so vout
        # moves with gp and against gn; G_L's loop moves vx, and vx pulls vout
        # through G_H's output conductance
        lift = current * resistance
        effect = {"gh_p": 1.0, "gh_n": -1.0, "gl_p": -pull, "gl_n": pull}[gate_key]
        shift = lift * effect
        shifts.append(shift)
        amplitude = (waves[gate].max() - waves[gate].min()) / 2
        print(f"hold: {gate_key} swings {1e3 * amplitude:.2f} mV, {1e3 * np.abs(swing - swing.mean()).max():.3f} mV "
              f"against its hold node, residual {current:.3e} A, stack {resistance:.3e} ohm at the swing",
              flush=True)
        print(f"{gate_key}_residual_fa = {1e15 * current:.4g}")
        print(f"{gate_key}_stack_ohm = {resistance:.4g}")
        print(f"{gate_key}_gate_mv = {1e3 * lift:.4g}")
        print(f"{gate_key}_vout_mv = {1e3 * shift:.4g}")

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
