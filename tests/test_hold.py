# Short form of the hold figure against netlists, stacks and ladders with known answers

import json
import os
import subprocess

import numpy as np
import pytest

from sinh_bandpass import hold
from sinh_bandpass.simulation import SimulationError

UT = 0.0259


def linear_curve(conductance):
    voltage = np.linspace(-0.2, 0.2, 401)
    return voltage, conductance * voltage


def tanh_curve(saturation):
    """Two back-to-back junctions: I = Is tanh(V / 2UT)."""
    voltage = np.linspace(-0.2, 0.2, 4001)
    return voltage, saturation * np.tanh(voltage / (2 * UT))


def waves(swings):
    """Node waveforms of a stack whose units carry the given amplitudes."""
    phase = np.linspace(0, 2 * np.pi, 512, endpoint=False)
    nodes = [np.full_like(phase, 0.9)]
    for swing in reversed(swings):
        nodes.insert(0, nodes[0] + swing * np.sin(phase))
    names = [f"n{index}" for index in range(len(nodes))]
    return dict(zip(names, nodes)), names


def test_linear_units_add_up_whatever_the_swing():
    print("three linear units of 1e-14 S")
    for swings in ([0.0, 0.0, 0.0], [0.05, 0.02, 0.08]):
        nodes, stack = waves(swings)
        assert sum(hold.unit_resistances(nodes, stack, linear_curve(1e-14))) == pytest.approx(3e14, rel=1e-6)


def test_junction_units_at_zero_and_at_swing():
    saturation = 1e-16
    small = 2 * UT / saturation
    print(f"two junction units, {small:.3g} ohm each at zero bias")
    # the 20 mV step of the secant reads tanh's slope 5% low
    nodes, stack = waves([0.001, 0.001])
    assert sum(hold.unit_resistances(nodes, stack, tanh_curve(saturation))) == pytest.approx(2 * small, rel=0.06)

    # a swing of 2UT on each unit: the mean of sech^2 over a sine is below one,
    # so the resistance rises, 1.5 times at this swing
    nodes, stack = waves([2 * UT, 2 * UT])
    theta = np.linspace(0, 2 * np.pi, 100000, endpoint=False)
    mean = np.mean(1 / np.cosh(np.sin(theta)) ** 2)
    expected = 2 * small / mean
    result = sum(hold.unit_resistances(nodes, stack, tanh_curve(saturation)))
    print(f"at 2UT a unit: {result / 2:.3g} ohm, {expected / 2:.3g} expected")
    assert result == pytest.approx(expected, rel=0.02)
    assert result > 1.4 * 2 * small


def test_unequal_units_in_either_order():
    nodes, stack = waves([0.0, 0.0])
    voltage = np.linspace(-0.2, 0.2, 401)
    curve = (voltage, 1e-14 * voltage)
    one = sum(hold.unit_resistances(nodes, stack, curve))
    nodes_swapped = {"n0": nodes["n0"], "n1": nodes["n1"], "n2": nodes["n2"]}
    assert sum(hold.unit_resistances(nodes_swapped, list(reversed(stack)), curve)) == pytest.approx(one)


def test_swing_beyond_the_sweep_fails():
    nodes, stack = waves([0.19])
    with pytest.raises(hold.HoldError):
        hold.unit_resistances(nodes, stack, linear_curve(1e-14))


def test_a_unit_with_no_conductance_fails():
    voltage = np.linspace(-0.2, 0.2, 401)
    nodes, stack = waves([0.01])
    with pytest.raises(hold.HoldError):
        hold.unit_resistances(nodes, stack, (voltage, np.zeros_like(voltage)))


@pytest.mark.parametrize("shifts", [[0.3e-3, -0.1e-3], [-0.1e-3, 0.3e-3]])
def test_summary_sums_with_signs_and_picks_the_largest(shifts):
    total, worst = hold.summary(shifts)
    print(f"shifts {shifts}: total {total:.3g}, worst {worst:.3g}")
    assert total == pytest.approx(0.2e-3)
    assert worst == pytest.approx(0.3e-3)


def test_summary_of_negative_shifts_is_a_magnitude():
    total, worst = hold.summary([-0.4e-3, -0.5e-3])
    assert total == pytest.approx(0.9e-3)
    assert worst == pytest.approx(0.5e-3)


def test_summary_of_nothing_fails():
    with pytest.raises(hold.HoldError):
        hold.summary([])


def test_names_of_both_netlists():
    assert hold.core_name("xgh.gn", extracted=False) == "xgh.gn"
    assert hold.core_name("xgh.gn", extracted=True) == "xgh_gn"
    assert hold.probe("xgh_gn") == "v(xdut.xcore.xgh_gn)"
    assert hold.probe("xgh.xsn.mid") == "v(xdut.xcore.xgh.xsn.mid)"
    assert hold.probe("vout") == "v(xdut.vout)"
    assert hold.probe("vref") == "v(vref)"


# a gate g with a two-unit stack to inp, its switch (MA, MC, MB), an input
# pair on g and a hold node driven from vref by a short pseudo-resistor
FLAT = """* core, extracted by Magic
.subckt core vref inp trim ibias settle settle_gh vdd vss
X1 mid1 mid1 g g sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X2 r1 mid1 mid1 r1 sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X3 mid2 mid2 r1 r1 sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X4 mid2 mid2 inp inp sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X5 g settle_gh hold hold sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X6 hold settle mid hold sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X7 mid settle inp inp sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X8 trim g tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=3
X9 tail ibias vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
X10 g vss sky130_fd_pr__cap_mim_m3_1 l=5.24 w=5.24
X11 qmid qmid hold hold sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X12 qmid qmid vref vref sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X13 hold vss sky130_fd_pr__cap_mim_m3_1 l=5.24 w=5.24
C1 g trim 2.9e-16
C2 mid1 vss 1e-16
.ends
"""

# the same circuit as a schematic: units, switch and expressions of W
FET = ("L={l} W={w} nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
       "pd='2*int((nf+1)/2) * (W/nf + 0.29)'\n+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1")
SCHEMATIC = f"""** sch_path: core.sch
.subckt core vref inp trim ibias settle settle_gh vdd vss
xa g r1 unit
xb r1 inp unit
xsw g inp hold settle settle_gh switch
XMI trim g tail vss sky130_fd_pr__nfet_01v8 {FET.format(l=3, w=1)}
XMT tail ibias vss vss sky130_fd_pr__nfet_01v8 {FET.format(l=4, w=1)}
XC g vss sky130_fd_pr__cap_mim_m3_1 W=5.244 L=5.244 MF=11 m=11
XQA qmid qmid hold hold sky130_fd_pr__pfet_01v8 {FET.format(l=0.15, w=0.42)}
XQB qmid qmid vref vref sky130_fd_pr__pfet_01v8 {FET.format(l=0.15, w=0.42)}
.ends
.subckt unit a b
XM1 mid mid a a sky130_fd_pr__pfet_01v8 {FET.format(l=1, w=8)}
XM2 mid mid b b sky130_fd_pr__pfet_01v8 {FET.format(l=1, w=8)}
.ends
.subckt switch gate node hold settle settle_gate
XMA gate settle_gate hold hold sky130_fd_pr__nfet_01v8 {FET.format(l=0.5, w=0.42)}
XMC hold settle mid hold sky130_fd_pr__nfet_01v8 {FET.format(l=0.5, w=0.42)}
XMB mid settle node node sky130_fd_pr__nfet_01v8 {FET.format(l=0.5, w=0.42)}
.ends
"""

NWELL = (hold.PS2NW, 29.0, 25.0)
POCKET = (hold.PW2DN, 5.0, 9.0)
WELLS = {"gate": [NWELL], "inner": [NWELL, NWELL], "hold": [POCKET, POCKET, (hold.PS2NW, 4.0, 8.0)],
         "gate_pocket": [], "inner_pocket": []}
NFET = "sky130_fd_pr__nfet_01v8"


def counted(tmp_path, text, wells=WELLS, stack=("g", "r1", "inp"), hold_node="hold"):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return hold.counted_junctions(hold.core_devices(str(netlist)), list(stack), hold_node, wells)


def listed(junctions):
    return sorted((junction.group, junction.node, junction.model, tuple(sorted(set(junction.nets) - {junction.node})))
                  for junction in junctions)


@pytest.mark.parametrize("form, mid", [(FLAT, "mid"), (SCHEMATIC, "xsw.mid")])
def test_junctions_of_a_gate_its_stack_and_its_hold_node(tmp_path, form, mid):
    junctions, drive = counted(tmp_path, form)
    for junction in junctions:
        print(junction.group, junction.about)
    # MA on the gate and on the hold node; the stack's own devices, the input
    # pair, MB and the capacitors nowhere
    assert listed(junctions) == sorted([
        ("device", "g", NFET, ("hold", "settle_gh")),
        ("well", "g", hold.PS2NW, ("vss",)),
        ("inner", "r1", hold.PS2NW, ("vss",)),
        ("inner", "r1", hold.PS2NW, ("vss",)),
        ("hold", "hold", NFET, ("g", "settle_gh")),
        ("hold", "hold", NFET, tuple(sorted((mid, "settle")))),
        ("hold", "hold", hold.PW2DN, ("vdd",)),
        ("hold", "hold", hold.PW2DN, ("vdd",)),
        ("hold", "hold", hold.PS2NW, ("vss",)),
    ])
    device = next(junction for junction in junctions if junction.group == "device")
    assert float(device.params["ad"]) == pytest.approx(0.1218)
    assert float(device.params["pd"]) == pytest.approx(1.42)
    assert sorted(set(net for device in drive for net in device.nets)) == ["hold", "qmid", "vref"]


def test_wells_sit_on_their_own_terminals(tmp_path):
    junctions, _ = counted(tmp_path, FLAT)
    pocket = next(junction for junction in junctions if junction.model == hold.PW2DN)
    nwell = next(junction for junction in junctions if junction.model == hold.PS2NW)
    assert (pocket.element, pocket.nets, pocket.params) == ("x", ["hold", "vdd"], {"area": "5", "perim": "9"})
    assert (nwell.element, nwell.nets, nwell.params) == ("d", ["vss", "g"], {"area": "29", "pj": "25"})


def test_a_gate_with_no_stack_fails(tmp_path):
    text = "\n".join(line for line in FLAT.splitlines() if "mid1" not in line and "mid2" not in line)
    with pytest.raises(hold.HoldError, match="no stack unit"):
        counted(tmp_path, text)


def test_a_gate_with_no_switch_fails(tmp_path):
    text = FLAT.replace("X5 g settle_gh", "X5 g2 settle_gh")
    with pytest.raises(hold.HoldError, match="no device junction"):
        counted(tmp_path, text, wells={"gate": [NWELL], "inner": [NWELL, NWELL]})


@pytest.mark.parametrize("wells", [
    {"gate": [], "inner": [NWELL, NWELL]},
    {"gate": [NWELL, NWELL], "inner": [NWELL, NWELL]},
    {"gate": [NWELL], "inner": [NWELL, NWELL, NWELL]},
    {"gate": [NWELL, POCKET], "inner": [NWELL, NWELL]},
    {"gate": [NWELL], "inner": [NWELL, NWELL], "hold": [POCKET, POCKET]},
])
def test_wells_that_do_not_match_the_bodies_fail(tmp_path, wells):
    with pytest.raises(hold.HoldError, match="bodies"):
        counted(tmp_path, FLAT, wells=wells)


def test_a_device_of_unknown_junctions_on_the_gate_fails(tmp_path):
    text = FLAT.replace("C1 g trim", "X20 g vss vdd sky130_fd_pr__res_xhigh_po w=0.35 l=10\nC1 g trim")
    with pytest.raises(hold.HoldError, match="knows no junction"):
        counted(tmp_path, text)


@pytest.mark.parametrize("old, new", [
    ("X5 g settle_gh hold hold", "M5 g settle_gh hold"),
    ("X5 g settle_gh hold hold", "X5 g settle_gh hold"),
    ("ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5\nX6", "ad='0.42 * 0.29 pd=1.42 w=0.42 l=0.5\nX6"),
    ("ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5\nX6", "ad='w * bogus' pd=1.42 as=0.1 ps=1 w=0.42\nX6"),
    (".ends\n", ""),
    ("C2 mid1 vss 1e-16", ".subckt inner a b"),
    ("X1 mid1", "V1 mid1"),
])
def test_a_garbled_netlist_fails(tmp_path, old, new):
    assert old in FLAT
    with pytest.raises((hold.HoldError, SimulationError)) as error:
        counted(tmp_path, FLAT.replace(old, new))
    print(error.value)


def test_ladder_lift_matches_the_nodal_solution():
    resistances = np.array([2e12, 5e12, 1e13])
    currents = np.array([1e-16, -3e-16, 2e-16])
    # nodes 0 to 2 above a driven node at zero
    conductance = np.zeros((3, 3))
    for index, resistance in enumerate(resistances):
        conductance[index, index] += 1 / resistance
        if index + 1 < 3:
            conductance[index + 1, index + 1] += 1 / resistance
            conductance[index, index + 1] -= 1 / resistance
            conductance[index + 1, index] -= 1 / resistance
    voltages = np.linalg.solve(conductance, currents)
    lift = hold.ladder_lift(list(currents), list(resistances))
    print(f"gate {voltages[0]:.6g} V, ladder {lift:.6g} V")
    assert lift == pytest.approx(voltages[0], rel=1e-12)
    # by hand: 1e-16 * 1.7e13 - 3e-16 * 1.5e13 + 2e-16 * 1e13
    assert lift == pytest.approx(-0.8e-3, rel=1e-12)


def test_ladder_of_unequal_lengths_fails():
    with pytest.raises(hold.HoldError):
        hold.ladder_lift([1e-16, 1e-16], [1e12])


# a point inside each well and pocket of each node, in the core's coordinates
# in um, from layout/core.tcl (gl_block at 0 52, gh_block at 156 52, its - side
# mirrored about x = 47 of the block)
WELL_POINTS = {
    "gh_p": {"gate": [(158.0, 59.0)], "inner": [[(162.3, 59.0), (166.6, 59.0)]],
             "hold": [(201.3, 58.1), (197.8, 58.1), (175.5, 62.6)],
             "gate_pocket": [(158.0, 43.0)], "inner_pocket": [[(164.0, 43.0)]]},
    "gh_n": {"gate": [(248.0, 59.0)], "inner": [[(243.7, 59.0), (239.4, 59.0)]],
             "hold": [(204.7, 58.1), (208.2, 58.1), (230.4, 62.6)],
             "gate_pocket": [(248.0, 43.0)], "inner_pocket": [[(242.0, 43.0)]]},
    "gl_p": {"gate": [(45.6, 152.0)], "inner": [[(x, 152.0)] for x in (41.4, 36.6, 31.8, 27.0, 22.2)],
             "gate_pocket": [(46.245, 144.255)],
             "inner_pocket": [[(x, 144.255)] for x in (41.4, 36.3, 31.8, 27.0, 22.2)]},
    "gl_n": {"gate": [(98.0, 152.0)], "inner": [[(x, 152.0)] for x in (102.2, 107.0)],
             "gate_pocket": [(97.355, 144.255)], "inner_pocket": [[(x, 144.255)] for x in (102.2, 107.0)]},
}

GDS_WELLS = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
nwell = db.Region(top.begin_shapes_rec(layout.layer(64, 20))).merged()
pockets = db.Region(top.begin_shapes_rec(layout.layer(64, 18))).merged() - nwell
found = []
for pocket, x, y in json.loads(sys.argv[2]):
    point = db.Point(round(x / layout.dbu), round(y / layout.dbu))
    wells = [poly for poly in (pockets if pocket else nwell).each() if poly.inside(point)]
    found.append([[poly.area() * layout.dbu ** 2, poly.perimeter() * layout.dbu, str(poly.bbox())] for poly in wells])
print(json.dumps(found))
"""


def test_typed_wells_match_the_layout():
    gds = os.path.join(os.path.dirname(__file__), "..", "build", "layout", "core.gds")
    assert os.path.exists(gds), "build/layout/core.gds is missing (make layout)"
    assert os.environ.get("PYTHON_EXE"), "PYTHON_EXE, the Python with KLayout's module, is not set"

    # pair every typed well with its point
    typed = []
    for key, points in WELL_POINTS.items():
        wells, stack = hold.GATES[key][5], hold.GATES[key][3]
        assert set(points) == set(wells), key
        assert len(points["inner"]) == len(points["inner_pocket"]) == len(stack) - 2, key
        for role, groups in points.items():
            for group in (groups if role.startswith("inner") else [groups]):
                assert len(group) == len(wells[role]), (key, role)
                typed += [(key, role, well, point) for well, point in zip(wells[role], group)]

    # read the well around each point
    query = [[well[0] == hold.PW2DN, x, y] for _, _, well, (x, y) in typed]
    result = subprocess.run([os.environ["PYTHON_EXE"], "-c", GDS_WELLS, gds, json.dumps(query)],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    found = json.loads(result.stdout)
    boxes = []
    for (key, role, (model, area, perimeter), point), wells in zip(typed, found):
        print(f"{key} {role} {model.rsplit('_', 1)[-1]} at {point}: {wells}")
        assert len(wells) == 1, (key, role, point)
        assert wells[0][0] == pytest.approx(area, abs=1e-4), (key, role, point)
        assert wells[0][1] == pytest.approx(perimeter, abs=1e-4), (key, role, point)
        boxes.append(wells[0][2])
    assert len(set(boxes)) == len(boxes), "two points sit in one well"


def test_replay_reads_each_junction_with_its_sign(tmp_path):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.param vdd=1.8\n.temp 27\n")
    time = np.linspace(0, 1e-3, 64)

    # a gate at vref with the switch's drain on it, its hold node 1 mV
    # below and 1 mV above, and one well of each kind
    fet = hold.Junction("g", "device", "x", NFET, ["g", "settle_gh", "hold", "hold"],
                        {"ad": "0.1218", "pd": "1.42", "as": "0.1218", "ps": "1.42", "w": "0.42", "l": "0.5"}, "MA")
    nwell = hold.Junction("g", "well", "d", hold.PS2NW, ["vss", "g"], {"area": "29.1264", "pj": "25.6"}, "nwell")
    pocket = hold.Junction("g", "well", "x", hold.PW2DN, ["g", "vdd"], {"area": "5.4366", "perim": "9.34"}, "pocket")
    levels = {**hold.CONSTANT, "g": np.full(64, hold.VREF)}
    entries = [(fet, {**levels, "hold": np.full(64, hold.VREF - 1e-3)}),
               (fet, {**levels, "hold": np.full(64, hold.VREF + 1e-3)}),
               (nwell, levels), (pocket, levels)]
    below, above, into_nwell, into_pocket = hold.replay(str(tmp_path), "replay", str(header), time, entries)
    print(f"MA {below:.4g} A, {above:.4g} A; nwell {into_nwell:.4g} A, pocket {into_pocket:.4g} A")

    # the n+ drain leaks into a p-well below it and takes current from one above
    assert below < 0 < above
    assert above == pytest.approx(-below, rel=0.05)
    # the nwell's reverse current leaves the gate for the substrate, and the
    # pocket's enters from the deep nwell on vdd
    assert -1e-15 < into_nwell < -1e-17
    assert 1e-17 < into_pocket < 1e-15
