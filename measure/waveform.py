import math

import numpy as np

from measure import MeasureError

MIN_SAMPLES_PER_CYCLE = 10
GRID_PER_CYCLE = 32


def read(path, columns=()):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}")

    if not lines or not lines[0].strip():
        raise MeasureError(f"{path} is empty or has no header")
    names = lines[0].split()
    if names[0] != "time":
        raise MeasureError(f"{path}: header starts with {names[0]!r}, not time")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: header repeats a column name")
    if len(lines) < 2:
        raise MeasureError(f"{path} holds a header and no data")

    # rows against the header
    rows = [line.split() for line in lines[1:]]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise MeasureError(
                f"{path} line {number}: {len(row)} fields against {len(names)} names")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for number, row in enumerate(rows, start=2):
            for field in row:
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(f"{path} line {number}: {field!r} is not a number")
        raise MeasureError(f"{path}: a field is not a number")

    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        number = int(np.argmin(finite)) + 2
        raise MeasureError(f"{path} line {number}: value is not finite")
    steps = np.diff(data[:, 0])
    if (steps < 0).any():
        number = int(np.argmax(steps < 0)) + 3
        raise MeasureError(f"{path} line {number}: time goes backwards")

    # ngspice can print several points of a breakpoint with one rounded time, so keep the last
    data = data[np.append(steps > 0, True)]

    record = {name: data[:, index].copy() for index, name in enumerate(names)}
    missing = [name for name in columns if name not in record]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    return record


def write(path, record):
    names = list(record)
    data = np.column_stack([record[name] for name in names])
    header = " ".join(f"{name:<16}" for name in names)
    np.savetxt(path, data, fmt="%.10e", delimiter="  ", header=header, comments=" ")


def check_window(time, start, stop):
    if not stop > start:
        raise MeasureError(f"empty window from {start:.6g} s to {stop:.6g} s")

    # a window ending on the last sample can overshoot it by rounding
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(
            f"window {start:.6g} s to {stop:.6g} s lies outside the record "
            f"({time[0]:.6g} s to {time[-1]:.6g} s)")


def resample(time, values, start, stop, points):
    check_window(time, start, stop)

    # the grid leaves out stop, so whole cycles tile exactly
    grid = start + (stop - start) * np.arange(points) / points

    first = max(int(np.searchsorted(time, start, side="right")) - 2, 0)
    last = min(int(np.searchsorted(time, stop, side="left")) + 2, len(time))
    time, values = time[first:last], values[first:last]

    # cubic hermite between samples, because straight lines take about
    # 0.1 dB off a tone sampled 20 times a cycle
    step = np.diff(time)
    chord = np.diff(values) / step
    slope = np.empty_like(values)
    slope[0], slope[-1] = chord[0], chord[-1]
    slope[1:-1] = (step[1:] * chord[:-1] + step[:-1] * chord[1:]) / (step[:-1] + step[1:])

    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, len(time) - 2)
    width = step[index]
    u = (grid - time[index]) / width
    square, cube = u * u, u * u * u
    return grid, ((2 * cube - 3 * square + 1) * values[index]
                  + (cube - 2 * square + u) * slope[index] * width
                  + (3 * square - 2 * cube) * values[index + 1]
                  + (cube - square) * slope[index + 1] * width)


def crossings(time, values, level, direction):
    high = values > level
    change = np.flatnonzero(high[1:] != high[:-1])
    if direction == "rise":
        change = change[high[change + 1]]
    elif direction == "fall":
        change = change[~high[change + 1]]
    elif direction != "both":
        raise ValueError(f"direction {direction!r} is not rise, fall or both")

    t0, t1 = time[change], time[change + 1]
    v0, v1 = values[change], values[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def check_density(time, start, stop, freq):
    inside = np.count_nonzero((time >= start) & (time <= stop))
    cycles = (stop - start) * freq
    if inside < MIN_SAMPLES_PER_CYCLE * cycles:
        raise MeasureError(
            f"record too coarse for {freq:.6g} Hz: {inside} samples over "
            f"{cycles:.4g} cycles from {start:.6g} s")
    return inside


def tone_amplitudes(time, values, freqs, start, stop):
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    ordered = np.sort(freqs)
    span = stop - start
    check_window(time, start, stop)
    if ordered[0] <= 0:
        raise MeasureError("tone frequencies must be positive")
    if ordered[0] * span < 1 or (np.diff(ordered) * span < 1).any():
        raise MeasureError(
            f"window of {span:.6g} s is too short to separate tones at "
            f"{', '.join(f'{freq:.6g}' for freq in freqs)} Hz")
    inside = check_density(time, start, stop, ordered[-1])

    points = max(inside, math.ceil(GRID_PER_CYCLE * span * ordered[-1]))
    grid, samples = resample(time, values, start, stop, points)
    phase = 2 * np.pi * np.outer(grid - start, freqs)
    basis = np.column_stack([np.ones(points), np.cos(phase), np.sin(phase)])
    coefficients = np.linalg.lstsq(basis, samples, rcond=None)[0]

    count = len(freqs)
    return np.hypot(coefficients[1:count + 1], coefficients[count + 1:])


def cycle_amplitudes(time, values, freq, start, count):
    if count < 1:
        raise MeasureError(f"no whole cycle of {freq:.6g} Hz after {start:.6g} s")
    stop = start + count / freq
    inside = check_density(time, start, stop, freq)

    # one fit per period, all at once, because every window has the same basis
    per_cycle = max(GRID_PER_CYCLE, math.ceil(inside / count))
    _, samples = resample(time, values, start, stop, count * per_cycle)
    phase = 2 * np.pi * np.arange(per_cycle) / per_cycle
    basis = np.column_stack([np.ones(per_cycle), np.cos(phase), np.sin(phase)])
    coefficients = samples.reshape(count, per_cycle) @ np.linalg.pinv(basis).T
    return np.hypot(coefficients[:, 1], coefficients[:, 2])
