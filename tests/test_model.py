# Fits and netlist reading of the model bench, without a simulator

import numpy as np
import pytest

from sinh_bandpass import measure, model
from sinh_bandpass.simulation import subcircuit


def test_phasor_reads_amplitude_and_phase():
    time = np.linspace(0, 12e-3, 12001)
    value = 0.3 + 0.02 * np.sin(2 * np.pi * 1000 * time - 0.1)
    result = model.phasor(time, value, 1000, 10)
    assert abs(result) == pytest.approx(0.02, rel=1e-4)
    assert np.angle(result) == pytest.approx(-0.1 - np.pi / 2, abs=1e-3)


def test_sinh_fit_recovers_an_ideal_element(tmp_path):
    vout = model.VREF + np.arange(-0.2, 0.2001, 0.0005)
    current = 0.25e-9 * np.sinh((vout - model.VREF - 0.004) / 0.029)
    np.savetxt(tmp_path / "sinh.txt", np.column_stack([vout, current]))
    fit = model.sinh_fit(str(tmp_path))
    assert fit["vcentre"] == pytest.approx(0.004, abs=1e-5)
    assert fit["ut"] == pytest.approx(0.029, rel=1e-3)
    assert fit["ibn"] == pytest.approx(0.25e-9, rel=1e-3)
    assert fit["sinh_fit_error"] < 1e-3


def test_sinh_fit_fails_on_a_current_that_does_not_rise(tmp_path):
    vout = model.VREF + np.arange(-0.2, 0.2001, 0.0005)
    np.savetxt(tmp_path / "sinh.txt", np.column_stack([vout, np.zeros_like(vout)]))
    with pytest.raises(model.ModelError):
        model.sinh_fit(str(tmp_path))


def test_capacitors_of_an_extracted_subcircuit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core vx vout vss\n"
                       "X1 vx gate sky130_fd_pr__cap_mim_m3_1 l=2.24 w=2.24\n"
                       "X2 gate vss sky130_fd_pr__cap_mim_m3_1\n+ l=2.24 w=2.24\n"
                       "X3 vout gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                       "Cw1 vx vout 1e-15\n"
                       ".ends core\n")
    _, body = subcircuit(str(netlist), "core")
    caps = model.capacitors(body)
    assert [(a, b) for _, a, b in caps] == [("vx", "gate"), ("gate", "vss"), ("vx", "vout")]


def test_no_capacitors_fails():
    with pytest.raises(model.ModelError):
        model.capacitors(["X3 vout gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1"])


def test_sinh_fit_takes_the_slope_at_vref_of_an_uneven_element(tmp_path):
    # two halves of different slopes: the model's slope at vref is the block's
    vout = model.VREF + np.arange(-0.2, 0.2001, 0.0005)
    v = vout - model.VREF - 0.006
    current = 0.2e-9 * (np.exp(v / 0.027) - np.exp(-v / 0.030))
    np.savetxt(tmp_path / "sinh.txt", np.column_stack([vout, current]))
    fit = model.sinh_fit(str(tmp_path))
    slope = 0.2e-9 * (np.exp(-0.006 / 0.027) / 0.027 + np.exp(0.006 / 0.030) / 0.030)
    assert fit["vcentre"] == pytest.approx(0.006, abs=1e-5)
    assert fit["ibn"] / fit["ut"] * np.cosh(fit["vcentre"] / fit["ut"]) == pytest.approx(slope, rel=1e-3)
    assert 0.027 < fit["ut"] < 0.030


# ---------------------------------------------------------------------------
# the gates' stacks

UNITS = (".subckt pseudo_res a b\n"
         "XM1 mid mid a a sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'\n"
         "XM2 mid mid b b sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'\n"
         ".ends\n"
         ".subckt pseudo_res_wide a b\n"
         "XM1 mid mid a a sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1\n"
         "XM2 mid mid b b sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1\n"
         ".ends\n")


def shapes_of(tmp_path, text=UNITS):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return str(netlist), {cell: model.unit_shape(str(netlist), cell) for cell in model.STACK_CELLS}


def test_unit_shapes_of_the_pseudo_resistors(tmp_path):
    _, shapes = shapes_of(tmp_path)
    assert shapes == {"pseudo_res": ("sky130_fd_pr__pfet_01v8", 0.42, 1.0),
                      "pseudo_res_wide": ("sky130_fd_pr__pfet_01v8", 8.0, 1.0)}


@pytest.mark.parametrize("text", [
    UNITS.replace("XM2 mid mid b b sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1\n", ""),
    UNITS.replace("L=1 W=8 nf=1\n.ends", "L=1 W=4 nf=1\n.ends"),
    UNITS.replace("W=0.42", "W={wp}")])
def test_a_garbled_unit_fails(tmp_path, text):
    with pytest.raises(model.ModelError):
        shapes_of(tmp_path, text)


def test_stack_devices_of_an_extracted_core(tmp_path):
    _, shapes = shapes_of(tmp_path)
    body = ["X1 xgh_gn xgh_m1 xgh_m1 xgh_gn sky130_fd_pr__pfet_01v8 ad=2.32 w=8 l=1",
            "X2 xgh_m1 xgh_m1 xgh_r1 xgh_r1 sky130_fd_pr__pfet_01v8 w=8 l=1",
            "X3 xgh_r1 xgh_m2 xgh_m2 xgh_r1 sky130_fd_pr__pfet_01v8 w=8 l=1",
            "X4 xgh_m2 xgh_m2 vout vout sky130_fd_pr__pfet_01v8 w=8 l=1",
            "X5 xgl_gn xgl_m1 xgl_m1 xgl_gn sky130_fd_pr__pfet_01v8 w=0.42 l=1",
            "X6 xgl_m1 xgl_m1 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1",
            # a replica with its gate on its drain, of another size, and a gate switch
            "X7 xsinh_vp xsinh_vp vref vref sky130_fd_pr__pfet_01v8 w=25 l=0.5",
            "X8 xgh_gn settle xgh_holdn xgh_gn sky130_fd_pr__nfet_01v8 w=0.42 l=0.5",
            "X9 xgh_gn vss sky130_fd_pr__cap_mim_m3_1 l=5.24 w=5.24",
            "Cw1 xgh_gn vss 1e-15"]
    found = model.stack_devices(model.mosfets(body), shapes)
    assert found == [("pseudo_res_wide", "xgh_m1", "xgh_gn"), ("pseudo_res_wide", "xgh_m1", "xgh_r1"),
                     ("pseudo_res_wide", "xgh_m2", "xgh_r1"), ("pseudo_res_wide", "xgh_m2", "vout"),
                     ("pseudo_res", "xgl_m1", "xgl_gn"), ("pseudo_res", "xgl_m1", "vout")]
    # a unit whose second transistor is missing
    with pytest.raises(model.ModelError):
        model.stack_devices(model.mosfets(body[:3] + body[4:]), shapes)


def test_flatten_names_each_unit_after_its_instance(tmp_path):
    netlist, shapes = shapes_of(tmp_path)
    body = ["XCCN gn inn sky130_fd_pr__cap_mim_m3_1 W=5.244 L=5.244 MF=1 m=1",
            "XRN1 gn rn1 pseudo_res_wide", "XRN2 rn1 inn pseudo_res_wide",
            "XSN gn inn holdn settle gate_switch"]
    found = model.stack_devices(model.flatten(netlist, body, shapes), shapes)
    assert found == [("pseudo_res_wide", "XRN1_mid", "gn"), ("pseudo_res_wide", "XRN1_mid", "rn1"),
                     ("pseudo_res_wide", "XRN2_mid", "rn1"), ("pseudo_res_wide", "XRN2_mid", "inn")]
    with pytest.raises(model.ModelError):
        model.flatten(netlist, ["XRN1 gn pseudo_res_wide"], shapes)


@pytest.mark.parametrize("device, middle", [(30e-15, 2e-15), (30e-15, 0.0)])
def test_unit_capacitances_of_two_devices_in_series(device, middle):
    c_end = device * (device + middle) / (2 * device + middle)
    c_across = device ** 2 / (2 * device + middle)
    result = model.unit_capacitances(c_end, c_across)
    assert result[0] == pytest.approx(device, rel=1e-9)
    assert result[1] == pytest.approx(middle, abs=1e-9 * device)


@pytest.mark.parametrize("c_end, c_across", [(15e-15, -15e-15), (10e-15, 15e-15)])
def test_unit_capacitances_fail_below_zero(c_end, c_across):
    # the second would need a negative capacitance on the middle node
    with pytest.raises(model.ModelError):
        model.unit_capacitances(c_end, c_across)


def test_stack_capacitors_sit_on_the_units_nodes():
    stack = [("pseudo_res_wide", "m1", "gn"), ("pseudo_res_wide", "m1", "rn1"), ("pseudo_res", "m2", "gp"),
             ("pseudo_res", "m2", "vref")]
    caps = model.stack_capacitors(stack, {"pseudo_res_wide": (30e-15, 0.0), "pseudo_res": (1.4e-15, 0.2e-15)})
    assert caps == [("cstack0 m1 gn 3e-14", "m1", "gn"), ("cstack1 m1 rn1 3e-14", "m1", "rn1"),
                    ("cstack2 m2 gp 1.4e-15", "m2", "gp"), ("cstack3 m2 vref 1.4e-15", "m2", "vref"),
                    ("cmiddle1 m2 0 2e-16", "m2", "0")]


def test_device_capacitance_from_a_gate_gain():
    coupling, total, device = 65.6e-15, 705.7e-15, 33.4e-15
    gain = coupling / (total + device)
    assert model.device_capacitance(coupling, total, gain) == pytest.approx(device, rel=1e-9)
    # a gain above what the network gives alone would need a negative capacitance
    with pytest.raises(model.ModelError):
        model.device_capacitance(coupling, total, 1.01 * coupling / total)


def test_network_deck_holds_the_gate_and_frees_the_middle_nodes(tmp_path):
    path = tmp_path / "network.sp"
    caps = [("XCCN gn inn sky130_fd_pr__cap_mim_m3_1", "gn", "inn"),
            ("XCSN gn vss sky130_fd_pr__cap_mim_m3_1", "gn", "vss")]
    extra = [("cstack0 m1 gn 3e-14", "m1", "gn"), ("cstack1 m1 inn 3e-14", "m1", "inn"),
             ("cmiddle0 m1 0 1e-15", "m1", "0")]
    model.write_network(str(path), "header.spice", ["inn", "vss", "gn"], caps, extra, ["inn", "gn"], [])
    deck = path.read_text().splitlines()
    assert ".subckt network inn vss gn" in deck
    assert "xnet d_inn 0 d_gn network" in deck
    assert [line for line in deck if line.startswith("rfree")] == ["rfree0 m1 0 1e15"]
    assert "let c_inn_gn = imag(i(v_gn)) / 6283.185307" in deck
    assert "let c_gn_inn = imag(i(v_inn)) / 6283.185307" in deck


# ---------------------------------------------------------------------------
# parameters

GATES = ["xgh_gp", "xgh_gn", "xgl_gp", "xgl_gn"]
GAINS = {"a_vx_xgh_gp": 1.6e-3, "a_vx_xgh_gn": 0.1e-3, "a_vx_xgl_gp": 8.9e-3, "a_vx_xgl_gn": 4e-6,
         "a_vout_xgh_gp": 0.2e-3, "a_vout_xgh_gn": 86e-3, "a_vout_xgl_gp": 6e-6, "a_vout_xgl_gn": 1.8e-3}


def network_lines(**changes):
    values = {"c_vx": 3.4e-12, "c_vout": 6.7e-12, **GAINS, **changes}
    return [f"{name} = {value}" for name, value in values.items()]


def test_network_figures_read_every_gain():
    network = model.network_figures(network_lines(), GATES)
    assert network == {"ct_net": 3.4e-12, "cl_net": 6.7e-12, **GAINS}


@pytest.mark.parametrize("lines", [
    [line for line in network_lines() if not line.startswith("a_vx_xgh_gp")],
    network_lines(a_vout_xgh_gn="nan"),
    network_lines(c_vx="3.4p,")])
def test_network_figures_fail_on_a_missing_or_garbled_line(lines):
    with pytest.raises(measure.MeasurementError):
        model.network_figures(lines, GATES)


BLOCKS = {"gm_h": 340e-9, "go_h": 0.05e-9, "gm_lp": 3.76e-6, "gm_ln": 3.75e-6, "go_l": 0.55e-9,
          "c_out_h": 7e-15, "c_buffer_vx": 0.5e-15, "c_out_l": 58e-15, "c_sinh": 235e-15, "c_buffer_vout": 149e-15,
          "tau_h": 0.7e-6, "tau_lf": 1.6e-6, "tau_ld": 1.6e-6, "vos_h": -1e-4, "vos_l": 1e-4,
          "abuf": 0.82, "vos_buf": 0.0, "vshift": -0.54}
SINH = {"ibn": 0.24e-9, "ut": 0.0276, "vcentre": 0.0064}


def test_parameters_keep_the_divider_onto_g_h_apart():
    values = model.parameters(BLOCKS, SINH, {"ct_net": 3.4e-12, "cl_net": 6.7e-12, **GAINS}, 3.2e-12)
    assert values["gh"] == pytest.approx(340e-9 * (86e-3 - 0.2e-3))
    assert values["ahx"] == pytest.approx(1.6e-3 - 0.1e-3)
    assert values["gmh"] == 340e-9
    assert values["goh"] == 0.05e-9
    assert values["glf"] == pytest.approx(3.76e-6 * 8.9e-3 - 3.75e-6 * 4e-6)
    assert values["gld"] == pytest.approx(3.75e-6 * 1.8e-3 - 3.76e-6 * 6e-6)
    assert values["ct"] == pytest.approx(3.4e-12 + 7e-15 + 0.5e-15)
    assert values["cl"] == pytest.approx(6.7e-12 + 58e-15 + 235e-15 + 149e-15)


def test_parameters_fail_on_a_capacitance_below_zero():
    with pytest.raises(model.ModelError):
        model.parameters(BLOCKS, SINH, {"ct_net": -0.1e-12, "cl_net": 6.7e-12, **GAINS}, 3.2e-12)
