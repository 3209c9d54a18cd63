# Fits and netlist reading of the model bench, without a simulator

import numpy as np
import pytest

from sinh_bandpass import model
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
