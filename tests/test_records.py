# The burst record's envelope and the parameter reader, without a simulator

import numpy as np
import pytest

from sinh_bandpass import records


def test_syllables_repeat_with_their_seed():
    assert records.syllables() == records.syllables()
    assert records.syllables(seed=1) != records.syllables()


def test_syllables_keep_their_lengths_gaps_and_range():
    bursts = records.syllables()
    starts = np.array([start for start, _, _ in bursts])
    stops = np.array([stop for _, stop, _ in bursts])
    levels_db = 20 * np.log10([vpp for _, _, vpp in bursts])
    assert len(bursts) >= 5
    assert np.all((stops - starts >= 0.05) & (stops - starts <= 0.2))
    assert np.all((starts[1:] - stops[:-1] >= 0.02) & (starts[1:] - stops[:-1] <= 0.15))
    assert levels_db.max() - levels_db.min() == pytest.approx(40.0)
    assert levels_db.max() == pytest.approx(20 * np.log10(0.5))
    assert records.DURATION - stops[-1] >= 0.15


def test_envelope_starts_and_ends_on_the_floor_without_jumps():
    times, values = records.envelope_points(records.syllables())
    assert np.all(np.diff(times) > 0)
    assert values[0] == values[-1] == values.min()
    # ramps in small steps: none above a tenth of the top burst's peak volts
    assert np.max(np.abs(np.diff(values))) < 0.25 * 0.1


def test_parameters_fail_on_a_missing_file_or_a_bad_line(tmp_path):
    with pytest.raises(records.RecordError, match="missing"):
        records.read_parameters(str(tmp_path / "parameters.txt"))
    path = tmp_path / "parameters.txt"
    path.write_text("* fitted\nc1 = 3e-12\nct = three\n")
    with pytest.raises(records.RecordError, match="unparsable"):
        records.read_parameters(str(path))
    path.write_text("* fitted\nc1 = 3e-12\n")
    with pytest.raises(records.RecordError, match="missing parameters"):
        records.read_parameters(str(path))
