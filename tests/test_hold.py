# Short form of the hold figure against stacks with known answers

import numpy as np
import pytest

from sinh_bandpass import hold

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
        assert hold.stack_resistance(nodes, stack, linear_curve(1e-14)) == pytest.approx(3e14, rel=1e-6)


def test_junction_units_at_zero_and_at_swing():
    saturation = 1e-16
    small = 2 * UT / saturation
    print(f"two junction units, {small:.3g} ohm each at zero bias")
    # the 20 mV step of the secant reads tanh's slope 5% low
    nodes, stack = waves([0.001, 0.001])
    assert hold.stack_resistance(nodes, stack, tanh_curve(saturation)) == pytest.approx(2 * small, rel=0.06)

    # a swing of 2UT on each unit: the mean of sech^2 over a sine is below one,
    # so the resistance rises, 1.5 times at this swing
    nodes, stack = waves([2 * UT, 2 * UT])
    theta = np.linspace(0, 2 * np.pi, 100000, endpoint=False)
    mean = np.mean(1 / np.cosh(np.sin(theta)) ** 2)
    expected = 2 * small / mean
    result = hold.stack_resistance(nodes, stack, tanh_curve(saturation))
    print(f"at 2UT a unit: {result / 2:.3g} ohm, {expected / 2:.3g} expected")
    assert result == pytest.approx(expected, rel=0.02)
    assert result > 1.4 * 2 * small


def test_unequal_units_in_either_order():
    nodes, stack = waves([0.0, 0.0])
    voltage = np.linspace(-0.2, 0.2, 401)
    curve = (voltage, 1e-14 * voltage)
    one = hold.stack_resistance(nodes, stack, curve)
    nodes_swapped = {"n0": nodes["n0"], "n1": nodes["n1"], "n2": nodes["n2"]}
    assert hold.stack_resistance(nodes_swapped, list(reversed(stack)), curve) == pytest.approx(one)


def test_swing_beyond_the_sweep_fails():
    nodes, stack = waves([0.19])
    with pytest.raises(hold.HoldError):
        hold.stack_resistance(nodes, stack, linear_curve(1e-14))


def test_a_unit_with_no_conductance_fails():
    voltage = np.linspace(-0.2, 0.2, 401)
    nodes, stack = waves([0.01])
    with pytest.raises(hold.HoldError):
        hold.stack_resistance(nodes, stack, (voltage, np.zeros_like(voltage)))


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


def test_node_names_of_both_netlists():
    assert hold.node_name("xgh.gn", extracted=False) == "xdut.xcore.xgh.gn"
    assert hold.node_name("xgh.gn", extracted=True) == "xdut.xcore.xgh_gn"
    assert hold.node_name("vout", extracted=True) == "xdut.vout"
    assert hold.node_name("vref", extracted=False) == "vref"
