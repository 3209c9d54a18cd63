# Figures of the levels bench from traces with known answers

import numpy as np
import pytest

from sinh_bandpass import levels, measure

F0 = 1000.0


def write_trace(path, time, output, vout):
    np.savetxt(path, np.column_stack([time, output, vout]))


def tone(time, amplitude, hd2=0.0, start=0.0):
    phase = 2 * np.pi * F0 * (time - start)
    return amplitude * (np.sin(phase) + hd2 * np.sin(2 * phase - 0.3))


def held_traces(folder, small_gain, large_gain, hd2, mean):
    time = np.arange(0, levels.SMALL_PERIODS / F0, 1 / F0 / 200)
    write_trace(folder / "small.txt", time, tone(time, small_gain * levels.SMALL_VPP / 2), 0.9 + 0 * time)
    time = np.arange(0, levels.LARGE_PERIODS / F0, 1 / F0 / 200)
    vout = levels.VREF + mean + 0.1 * np.sin(2 * np.pi * F0 * time)
    write_trace(folder / "large.txt", time, tone(time, large_gain * levels.LARGE_VPP / 2, hd2), vout)


def test_held_figures_read_gain_distortion_and_mean(tmp_path):
    held_traces(tmp_path, 1.6, 0.4, 0.012, 0.0015)
    figures = levels.held_figures(str(tmp_path), F0)
    print(figures)
    assert figures["compression_db"] == pytest.approx(20 * np.log10(4), abs=1e-3)
    assert figures["hd2_pct"] == pytest.approx(1.2, abs=1e-3)
    assert figures["thd_pct"] == pytest.approx(1.2, abs=1e-3)
    assert figures["held_mv"] == pytest.approx(1.5, abs=1e-3)
    assert figures["drift_mv"] == pytest.approx(0.0, abs=1e-3)


def test_held_figures_see_a_drifting_mean(tmp_path):
    held_traces(tmp_path, 1.6, 0.4, 0.0, 0.0)
    data = np.loadtxt(tmp_path / "large.txt")
    data[:, 2] += 0.001 * data[:, 0] * F0 / levels.LARGE_PERIODS
    np.savetxt(tmp_path / "large.txt", data)
    figures = levels.held_figures(str(tmp_path), F0)
    # the mean rises by 1 mV over the tone, and the two halves of the read sit
    # half a read apart
    half = levels.READ_PERIODS // 2
    assert figures["drift_mv"] == pytest.approx(half / levels.LARGE_PERIODS, abs=1e-3)


def test_release_figures_read_periods_ten_to_twenty(tmp_path):
    falls = levels.TONE_LEAD
    time = np.arange(0, falls + levels.RELEASE_READ[1] / F0 + 1e-6, 1 / F0 / 200)
    # a second harmonic that is present only before period 10 must not count
    early = time < falls + levels.RELEASE_READ[0] / F0
    output = tone(time, 0.1, 0.03) * early + tone(time, 0.1, 0.005) * ~early
    vout = levels.VREF + np.where(early, 0.004, 0.0007)
    write_trace(tmp_path / "release.txt", time, output, vout)
    figures = levels.release_figures(str(tmp_path), F0, falls)
    assert figures["release_hd2_pct"] == pytest.approx(0.5, abs=2e-3)
    assert figures["release_mv"] == pytest.approx(0.7, abs=2e-3)
    assert figures["trimmed_mv"] == pytest.approx(4.0, abs=2e-3)


def test_release_figures_fail_on_a_short_trace(tmp_path):
    time = np.arange(0, 15 / F0, 1 / F0 / 200)
    write_trace(tmp_path / "release.txt", time, tone(time, 0.1), 0.9 + 0 * time)
    with pytest.raises(measure.MeasurementError):
        levels.release_figures(str(tmp_path), F0, levels.TONE_LEAD)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        levels.held_figures(str(tmp_path), F0)


def test_garbled_trace_fails(tmp_path):
    held_traces(tmp_path, 1.6, 0.4, 0.0, 0.0)
    with open(tmp_path / "large.txt", "a") as handle:
        handle.write("0.02 nan-ish 0.9\n")
    with pytest.raises(measure.MeasurementError):
        levels.held_figures(str(tmp_path), F0)
