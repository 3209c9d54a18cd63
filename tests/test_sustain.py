# Windows of the sustain record against a trace with known answers

import numpy as np
import pytest

from sinh_bandpass import measure, sustain

F0 = 1000.0
RELEASE = 5e-3


def write_trace(path, periods, hd2=0.02, drift_mv_per_s=-50.0):
    """out with a known HD2, vout drifting in a straight line, vx steady."""
    time = np.linspace(0, RELEASE + periods / F0, int((RELEASE * F0 + periods) * 200) + 1)
    output = 0.1 * np.sin(2 * np.pi * F0 * time) + 0.1 * hd2 * np.sin(4 * np.pi * F0 * time + 0.4)
    vout = 0.9 + 1e-3 * drift_mv_per_s * (time - RELEASE) + 0.05 * np.sin(2 * np.pi * F0 * time)
    vx = 0.905 + 0.2 * np.cos(2 * np.pi * F0 * time)
    np.savetxt(path, np.column_stack([time, output, vout, vx]))


def test_windows_read_mean_drift_and_hd2(tmp_path):
    path = tmp_path / "sustain.txt"
    write_trace(path, 40)
    rows = sustain.windows(str(path), F0, RELEASE)
    print(f"{len(rows)} windows, first {rows[0]}, last {rows[-1]}")
    assert len(rows) == 4
    # the mean over a window sits at the window's middle, 5 periods in
    for row in rows:
        middle = row[1] - RELEASE + 5 / F0
        assert row[2] == pytest.approx(-50.0 * middle, abs=1e-4)
        assert row[3] == pytest.approx(5.0, abs=1e-4)
        assert row[4] == pytest.approx(2.0, rel=1e-2)
    assert rows[1][1] - rows[0][1] == pytest.approx(10 / F0)


def test_a_drift_upwards_reads_positive(tmp_path):
    path = tmp_path / "sustain.txt"
    write_trace(path, 20, drift_mv_per_s=80.0)
    rows = sustain.windows(str(path), F0, RELEASE)
    assert rows[1][2] > rows[0][2] > 0


def test_too_short_a_trace_fails(tmp_path):
    path = tmp_path / "sustain.txt"
    write_trace(path, 15)
    with pytest.raises(measure.MeasurementError):
        sustain.windows(str(path), F0, RELEASE)


def test_garbled_trace_fails(tmp_path):
    path = tmp_path / "sustain.txt"
    path.write_text("0 0.1 0.9 0.9\n1e-5 0.1 nonsense 0.9\n")
    with pytest.raises(measure.MeasurementError):
        sustain.windows(str(path), F0, RELEASE)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        sustain.windows(str(tmp_path / "absent.txt"), F0, RELEASE)
