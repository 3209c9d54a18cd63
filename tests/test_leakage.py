# Wells in the channel's netlist and the sustained tone's figures, with known answers

import os
import subprocess

import numpy as np
import pytest

from sinh_bandpass import hold, leakage, measure
from sinh_bandpass.simulation import SimulationError, subcircuits

F0 = 1000.0

FLAT = """* flat core
.subckt core vout vref vdd vss
r1 xgh_gp vref 1e6
r2 xgh_holdp vref 1e6
.ends core
"""

NESTED = """* core of instances
.subckt ota_gh inp inn vdd vss
r1 gp inp 1e6
.ends
.subckt core vout vref vdd vss
xgh vref vout vdd vss ota_gh
.ends core
"""


def test_every_gate_stack_and_hold_node_carries_its_wells():
    wells = leakage.typed_wells()
    print(f"{len(wells)} wells")
    nets = {net for _, net, _ in wells}
    assert {"xgh.gp", "xgh.rp1", "xgh.holdp", "xgh.gn", "xgh.rn1", "xgh.holdn"} <= nets
    assert {"xgl.gp", "xgl.rp5", "xgl.gn", "xgl.rn2"} <= nets
    # G_H: one nwell and a pocket on each gate, two nwells and a pocket on
    # the inner node, two pockets and an nwell on the hold node; G_L: one
    # nwell and a pocket on each gate and on each inner node
    assert len(wells) == 2 * (2 + 3 + 3) + 2 * (1 + 5) + 2 * (1 + 2)
    pockets = [net for _, net, (model, _, _) in wells if model == hold.PW2DN and "hold" not in net]
    assert sorted(pockets) == sorted(["xgh.gp", "xgh.rp1", "xgh.gn", "xgh.rn1", "xgl.gp", "xgl.gn", "xgl.rn1",
                                      "xgl.rn2"] + [f"xgl.rp{k}" for k in range(1, 6)])


def test_a_net_is_found_in_either_netlist(tmp_path):
    flat, nested = tmp_path / "flat.spice", tmp_path / "nested.spice"
    flat.write_text(FLAT)
    nested.write_text(NESTED)
    assert leakage.place(subcircuits(str(flat)), "xgh.gp") == ("core", "xgh_gp", "xdut.xcore")
    assert leakage.place(subcircuits(str(nested)), "xgh.gp") == ("ota_gh", "gp", "xdut.xcore.xgh")


@pytest.mark.parametrize("net", ["xgh.gq", "xgl.gp", "gp"])
def test_a_net_that_is_not_there_fails(tmp_path, net):
    nested = tmp_path / "nested.spice"
    nested.write_text(NESTED)
    with pytest.raises(leakage.LeakageError):
        leakage.place(subcircuits(str(nested)), net)


def test_a_netlist_without_the_core_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\nr1 a b 1\n.ends\n")
    with pytest.raises(leakage.LeakageError):
        leakage.place(subcircuits(str(path)), "xgh.gp")


def test_sources_pull_the_nets_the_way_their_junctions_do(tmp_path):
    """An nwell draws 1 nA out of gp and a pocket pushes 2 nA into holdp, each
    against 1 Mohm to vref: gp must sit 1 mV below vref and holdp 2 mV above."""
    flat = tmp_path / "flat.spice"
    flat.write_text(FLAT)
    wells = [("gh_p", "xgh.gp", (hold.PS2NW, 29.0, 25.0)), ("gh_p", "xgh.holdp", (hold.PW2DN, 5.0, 9.0))]
    leaky = tmp_path / "leaky.spice"
    names = leakage.leaky_netlist(str(flat), str(leaky), wells, [-1e-9, 2e-9])
    assert names == ["i.xdut.xcore.iwell0", "i.xdut.xcore.iwell1"]
    text = leaky.read_text()
    assert text.index("iwell1") < text.index(".ends core")

    deck = tmp_path / "deck.sp"
    deck.write_text(f"""wells against a known load
.include {leaky}
.subckt channel vout vref vdd vss
xcore vout vref vdd vss core
.ends
vdd vdd 0 1.8
vref vref 0 0.9
xdut vout vref vdd 0 channel
.control
op
print v(xdut.xcore.xgh_gp) v(xdut.xcore.xgh_holdp)
alter @{names[0]}[dc]=0
op
print v(xdut.xcore.xgh_gp)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    values = [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("v(xdut.")]
    print(values)
    assert values == pytest.approx([0.899, 0.902, 0.9], abs=1e-6)


def test_a_subcircuit_that_is_never_closed_fails(tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text(FLAT.replace(".ends core\n", ""))
    wells = [("gh_p", "xgh.gp", (hold.PS2NW, 29.0, 25.0))]
    with pytest.raises((leakage.LeakageError, SimulationError)):
        leakage.leaky_netlist(str(flat), str(tmp_path / "leaky.spice"), wells, [-1e-9])


def test_the_kits_wells_leak_the_way_their_junctions_face(tmp_path):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.param vdd=1.8\n.temp 27\n")
    junctions = [hold.well_junction("g", (hold.PS2NW, 29.1264, 25.6), "well"),
                 hold.well_junction("h", (hold.PW2DN, 5.4366, 9.34), "well")]
    nwell, pocket = leakage.well_currents(str(tmp_path), str(header), junctions)
    print(f"nwell {nwell:.4g} A, pocket {pocket:.4g} A")
    assert -1e-15 < nwell < -1e-17
    assert 1e-17 < pocket < 1e-15


def write_trace(path, periods, hd2, mean, vx, slope=0.0):
    time = np.arange(0, periods / F0 + 1e-12, 1 / F0 / 200)
    phase = 2 * np.pi * F0 * time
    output = 0.3 * (np.sin(phase) + hd2 * np.sin(2 * phase + 0.4))
    vout = leakage.VREF + mean + slope * time + 0.1 * np.sin(phase)
    vx_wave = leakage.VREF + vx + 0.2 * np.cos(phase)
    np.savetxt(path, np.column_stack([time, output, vout, vx_wave]))


def test_figures_of_a_known_tone(tmp_path):
    path = tmp_path / "leaky.txt"
    write_trace(path, 110, 0.021, 0.0012, -0.004, slope=0.01)
    figures = leakage.sustained_figures(str(path), F0)
    print(figures)
    assert figures["hd2_pct"] == pytest.approx(2.1, abs=1e-3)
    # the mean of the last ten periods, with 0.01 V/s of drift over 105 ms on average
    assert figures["mean_mv"] == pytest.approx(1.2 + 10 * 0.105, abs=1e-3)
    assert figures["vx_mv"] == pytest.approx(-4.0, abs=1e-3)
    assert figures["drift_mv"] == pytest.approx(0.05, abs=1e-4)


def test_a_tone_shorter_than_the_read_fails(tmp_path):
    path = tmp_path / "short.txt"
    write_trace(path, 60, 0.02, 0.0, 0.0)
    with pytest.raises(measure.MeasurementError):
        leakage.sustained_figures(str(path), F0)


@pytest.mark.parametrize("text", ["", "0 1 2\n1 2 3\n", "0 1 2 3\n1 2 x 4\n"])
def test_a_missing_or_garbled_trace_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasurementError):
        leakage.sustained_figures(str(path), F0)


def test_the_shift_is_a_magnitude_in_either_order():
    low = {"hd2_pct": 1.8, "mean_mv": 1.0, "vx_mv": 3.0, "drift_mv": 0.0}
    high = {"hd2_pct": 2.2, "mean_mv": 1.5, "vx_mv": 5.0, "drift_mv": 0.0}
    up, down = leakage.compare(high, low), leakage.compare(low, high)
    assert up["shift_mv"] == down["shift_mv"] == pytest.approx(0.5)
    assert up["shift_signed_mv"] == pytest.approx(0.5)
    assert down["shift_signed_mv"] == pytest.approx(-0.5)
    assert up["hd2_share_pct"] == pytest.approx(0.4)
    assert up["bare_hd2_pct"] == 1.8 and up["vx_shift_mv"] == pytest.approx(2.0)


def test_the_tone_lasts_110_periods_and_a_tenth_of_a_second():
    assert leakage.tone_periods(979.0) == 110
    assert leakage.tone_periods(1129.0) == 113
