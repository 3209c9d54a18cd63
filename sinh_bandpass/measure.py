# Waveform measurements

import numpy as np


class MeasurementError(ValueError):
    pass


def read_columns(path, columns):
    """Reads an ngspice wrdata file as an array of shape (rows, columns)."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error

    data = np.array(rows)
    if len(data) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite value")
    return data


def read_trace(path):
    """Reads 'time value' pairs (ngspice wrdata of one vector).

    Steps shorter than the printed precision repeat a time stamp; only the
    last sample of such a run is kept. A time that goes back fails.
    """
    data = read_columns(path, 2)
    time, value = data[:, 0], data[:, 1]
    steps = np.diff(time)
    if np.any(steps < 0):
        raise MeasurementError(f"{path}: time does not increase")
    keep = np.append(steps > 0, True)
    if keep.sum() < 2:
        raise MeasurementError(f"{path}: fewer than two distinct times")
    return time[keep], value[keep]


def resample(time, value, start, stop, points):
    """Samples a trace uniformly on [start, stop) by linear interpolation."""
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s is outside the trace "
                               f"({time[0]:g} to {time[-1]:g} s)")
    grid = start + (stop - start) * np.arange(points) / points
    return np.interp(grid, time, value)


def harmonics(time, value, frequency, periods, count=9, points_per_period=256):
    """Amplitudes of harmonics 1..count over the last whole periods of a trace."""
    stop = time[-1]
    start = stop - periods / frequency
    samples = resample(time, value, start, stop, periods * points_per_period)
    spectrum = np.fft.rfft(samples) / len(samples) * 2
    return np.abs(spectrum[periods:periods * (count + 1):periods])


def thd(amplitudes):
    """Total harmonic distortion (ratio) from harmonic amplitudes 1..N."""
    if amplitudes[0] <= 0:
        raise MeasurementError("no fundamental")
    return float(np.sqrt(np.sum(np.square(amplitudes[1:]))) / amplitudes[0])


def hd2(amplitudes):
    """Second harmonic over the fundamental (ratio)."""
    if amplitudes[0] <= 0:
        raise MeasurementError("no fundamental")
    return float(amplitudes[1] / amplitudes[0])


def compression_db(small_in, small_out, large_in, large_out):
    """Gain at the small level over gain at the large level, in dB."""
    if min(small_in, small_out, large_in, large_out) <= 0:
        raise MeasurementError("compression needs positive amplitudes")
    return float(20 * np.log10((small_out / small_in) / (large_out / large_in)))


def envelope(time, value, frequency, start, stop, steps_per_period=16):
    """Fundamental amplitude in a one-period window sliding from start to stop.

    Returns the centre time of each window and its amplitude.
    """
    period = 1 / frequency
    count = int(np.floor((stop - start) / period * steps_per_period + 1e-6)) - steps_per_period + 1
    if count < 1:
        raise MeasurementError("envelope window is shorter than one period")
    points = 128
    phase = 2 * np.pi * np.arange(points) / points
    centres = np.empty(count)
    amplitudes = np.empty(count)
    for index in range(count):
        begin = start + index * period / steps_per_period
        samples = resample(time, value, begin, begin + period, points)
        amplitudes[index] = 2 * abs(np.mean(samples * np.exp(-1j * phase)))
        centres[index] = begin + period / 2
    return centres, amplitudes


def settling_periods(time, value, frequency, step_time, stop, tolerance=0.1, final_periods=3):
    """Periods from step_time until the envelope stays within tolerance of its final value.

    The final value is the mean envelope over the last final_periods periods
    before stop. The envelope is taken over one-period windows, so the
    shortest settling that can be told apart is half a period.
    """
    centres, amplitudes = envelope(time, value, frequency, step_time, stop)
    tail = centres > stop - final_periods / frequency
    if tail.all() or not tail.any():
        raise MeasurementError("too few periods after the step")
    final = np.mean(amplitudes[tail])
    if np.ptp(amplitudes[tail]) > tolerance / 2 * final:
        raise MeasurementError("envelope still moves at the end of the record")
    outside = np.abs(amplitudes - final) > tolerance * final
    late = np.nonzero(outside)[0]
    settled = centres[late[-1] + 1] if len(late) else centres[0]
    return float((settled - step_time) * frequency)


def worst(values):
    """Largest of several figures; each must be a finite number."""
    values = [float(value) for value in values]
    if not values or not np.all(np.isfinite(values)):
        raise MeasurementError("worst of no or non-finite values")
    return max(values)


def figure_from_lines(lines, name, source):
    """The one value printed as 'name = number' among a simulator's lines."""
    values = []
    for line in lines:
        key, separator, text = line.partition("=")
        if separator and key.strip() == name:
            try:
                values.append(float(text.split()[0]))
            except (ValueError, IndexError) as error:
                raise MeasurementError(f"{source}: unreadable {name}: {line!r}") from error
    if len(values) != 1:
        raise MeasurementError(f"{source}: {len(values)} values of {name}, expected one")
    if not np.isfinite(values[0]):
        raise MeasurementError(f"{source}: {name} is not finite")
    return values[0]


def figure_from_log(path, name):
    """The one value printed as 'name = number' in a simulator log."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    return figure_from_lines(lines, name, path)
