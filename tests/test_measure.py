# Measurement code against signals with known answers

import os

import numpy as np
import pytest

from sinh_bandpass import measure

CASES = os.path.join(os.path.dirname(__file__), "cases")
F0 = 970.0


def tone(amplitudes, periods=12, jitter=True, offset=0.9):
    """A tone at F0 with given harmonic amplitudes on an uneven time grid."""
    rng = np.random.default_rng(7)
    count = periods * 300
    steps = np.full(count, periods / F0 / count)
    if jitter:
        steps *= rng.uniform(0.5, 1.5, count)
        steps *= periods / F0 / steps.sum()
    time = np.concatenate([[0.0], np.cumsum(steps)])
    value = np.full_like(time, offset)
    for order, amplitude in enumerate(amplitudes, 1):
        value += amplitude * np.sin(2 * np.pi * order * F0 * time + 0.3 * order)
    return time, value


def test_harmonics_of_known_tone():
    print("harmonics of a tone with 2% HD2 and 5% HD3")
    amplitudes = measure.harmonics(*tone([0.1, 0.002, 0.005]), F0, 10)
    assert amplitudes[0] == pytest.approx(0.1, rel=1e-3)
    assert measure.hd2(amplitudes) == pytest.approx(0.02, rel=1e-2)
    assert measure.thd(amplitudes) == pytest.approx(np.hypot(0.02, 0.05), rel=1e-2)


def test_hd2_is_not_hd3():
    amplitudes = measure.harmonics(*tone([0.1, 0.0, 0.005]), F0, 10)
    assert measure.hd2(amplitudes) < 1e-4
    assert measure.thd(amplitudes) == pytest.approx(0.05, rel=1e-2)


def test_harmonics_need_the_whole_window():
    with pytest.raises(measure.MeasurementError):
        measure.harmonics(*tone([0.1], periods=5), F0, 10)


def test_compression_from_two_levels():
    # gain 2 at 2.5 mV, gain 0.5 at 250 mV
    assert measure.compression_db(0.0025, 0.005, 0.25, 0.125) == pytest.approx(12.041, abs=1e-3)
    # levels given the other way round
    assert measure.compression_db(0.25, 0.125, 0.0025, 0.005) == pytest.approx(-12.041, abs=1e-3)
    with pytest.raises(measure.MeasurementError):
        measure.compression_db(0.0025, 0.0, 0.25, 0.125)


def stepped(before, after, tau_periods, step_period=10, periods=30):
    """A tone whose amplitude moves exponentially from before to after."""
    time = np.linspace(0, periods / F0, periods * 400 + 1)
    since = np.maximum(time * F0 - step_period, 0)
    amplitude = np.where(time * F0 < step_period, before,
                         after + (before - after) * np.exp(-since / tau_periods))
    return time, 0.9 + amplitude * np.sin(2 * np.pi * F0 * time), step_period / F0, periods / F0


@pytest.mark.parametrize("before, after", [(0.01, 0.1), (0.1, 0.01)])
def test_settling_of_exponential_envelope(before, after):
    # within 10% once |before - after| exp(-t / tau) < 0.1 after
    tau = 1.0
    expected = tau * np.log(abs(before - after) / (0.1 * after))
    time, value, step, stop = stepped(before, after, tau)
    periods = measure.settling_periods(time, value, F0, step, stop)
    print(f"step {before} to {after}: {periods:.2f} periods, {expected:.2f} expected")
    assert periods == pytest.approx(expected, abs=0.35)


def test_settling_fails_when_not_settled():
    time, value, step, stop = stepped(0.1, 0.01, 20.0)
    with pytest.raises(measure.MeasurementError):
        measure.settling_periods(time, value, F0, step, stop)


def test_settling_counts_from_the_step():
    time, value, step, stop = stepped(0.01, 0.1, 1.0)
    late = measure.settling_periods(time, value, F0, step + 2 / F0, stop)
    early = measure.settling_periods(time, value, F0, step, stop)
    assert early - late == pytest.approx(2.0, abs=0.35)


@pytest.mark.parametrize("values", [[3.1, 4.7], [4.7, 3.1]])
def test_worst_in_both_orders(values):
    assert measure.worst(values) == 4.7


def test_worst_rejects_nan():
    with pytest.raises(measure.MeasurementError):
        measure.worst([1.0, float("nan")])


@pytest.mark.parametrize("name", ["garbled_trace.txt", "three_columns.txt", "empty_trace.txt",
                                  "no_such_file.txt", "time_goes_back.txt"])
def test_bad_traces_fail(name):
    with pytest.raises(measure.MeasurementError):
        measure.read_trace(os.path.join(CASES, name))


def test_repeated_time_keeps_the_last_sample():
    time, value = measure.read_trace(os.path.join(CASES, "repeated_time.txt"))
    assert list(time) == [0.0, 1e-05, 2e-05]
    assert list(value) == [0.9, 0.902, 0.903]


@pytest.mark.parametrize("name", ["two_f0.log", "failed_f0.log", "no_such_file.log"])
def test_bad_logs_fail(name):
    with pytest.raises(measure.MeasurementError):
        measure.figure_from_log(os.path.join(CASES, name), "f0_hz")


def test_figure_from_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("peak_db = 7.1\nf0_hz = 9.712e+02\nq = 3.0\n")
    assert measure.figure_from_log(str(log), "f0_hz") == pytest.approx(971.2)
