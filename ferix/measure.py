"""Waveform figures for the FERIX benches."""

import math
from pathlib import Path

import numpy as np


def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if np.isnan(array).any():
        raise ValueError(f"{name} contains NaN")
    if not np.isfinite(array).all():
        raise ValueError(f"{name} contains an infinite value")
    return array


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be positive and finite, got {number}")
    return number


def fourier_amplitude(time, values, frequency, periods=2):
    """Peak amplitude of the component at frequency over the last whole periods."""
    time = _vector(time, "time")
    values = _vector(values, "values")
    if time.size != values.size:
        raise ValueError(f"time has {time.size} points but values has {values.size}")
    if time.size < 2:
        raise ValueError("the record needs at least two points")
    if not (np.diff(time) > 0).all():
        raise ValueError("time must be strictly increasing")
    frequency = _positive(frequency, "frequency")
    if isinstance(periods, bool) or int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a positive whole number, got {periods!r}")

    window = periods / frequency
    start = time[-1] - window
    # Allow for the rounding of a stop time that was meant to fit exactly.
    if start < time[0] - 1e-9 * window:
        raise ValueError(
            f"the record spans {time[-1] - time[0]:.6g} s, shorter than "
            f"{periods} periods ({window:.6g} s)"
        )
    start = max(start, time[0])

    # Resample at least 4 times finer than the raw points in the window, so
    # that residues far above the IF (the RF and LO at 24 GHz) do not alias.
    raw_points = np.count_nonzero(time >= start)
    count = max(256 * int(periods), 4 * raw_points)
    grid = start + window * np.arange(count) / count
    resampled = np.interp(grid, time, values)

    phasor = np.exp(-2j * np.pi * frequency * grid)
    return float(2.0 * abs(np.dot(resampled, phasor)) / count)


def read_wrdata(path, count):
    """Read an ngspice wrdata file holding count vectors.

    Returns (time, values), time with one entry a row and values of shape
    (count, rows). Every vector's time column must match the first one.
    """
    if isinstance(count, bool) or int(count) != count or count < 1:
        raise ValueError(f"count must be a positive whole number, got {count!r}")
    count = int(count)
    path = Path(path)
    columns = 2 * count
    rows = []

    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                row = [float(field) for field in fields]
            except ValueError:
                # wr_vecnames puts one header line of names on top
                if not rows and number == 1 and len(fields) == columns:
                    continue
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if len(row) != columns:
                raise ValueError(
                    f"{path}:{number}: {len(row)} columns, expected {columns} for {count} vectors"
                )
            if not all(math.isfinite(value) for value in row):
                raise ValueError(f"{path}:{number}: non-finite value in {line.strip()!r}")
            rows.append(row)

    if not rows:
        raise ValueError(f"{path}: no data rows")

    table = np.array(rows)
    time = table[:, 0]
    for vector in range(1, count):
        if not np.array_equal(table[:, 2 * vector], time):
            raise ValueError(f"{path}: time column of vector {vector + 1} differs from the first")
    return time, table[:, 1::2].T.copy()


def square_law_crossing(levels, differences, name="levels"):
    """Level at which a square-law difference crosses zero.

    The difference is interpolated linearly against the level squared,
    because both detector cells are square law.
    """
    levels = _vector(levels, name)
    differences = _vector(differences, "differences")
    if levels.size != differences.size:
        raise ValueError(
            f"{name} has {levels.size} points but differences has {differences.size}"
        )
    if levels.size < 2:
        raise ValueError("the sweep needs at least two points")
    if (levels < 0).any():
        raise ValueError(f"{name} must not be negative")

    order = np.argsort(levels, kind="stable")
    levels = levels[order]
    differences = differences[order]
    if (np.diff(levels) == 0).any():
        raise ValueError(f"{name} must not repeat")

    squares = levels**2
    crossings = set(levels[differences == 0])
    for index in np.flatnonzero(differences[:-1] * differences[1:] < 0):
        low, high = differences[index], differences[index + 1]
        square = squares[index] - low * (squares[index + 1] - squares[index]) / (high - low)
        crossings.add(math.sqrt(square))

    if not crossings:
        raise ValueError("the difference does not change sign over the sweep")
    if len(crossings) > 1:
        values = ", ".join(f"{value:.6g}" for value in sorted(crossings))
        raise ValueError(f"the difference crosses zero more than once ({name} {values})")
    return crossings.pop()


def balance_amplitude(vtargets, differences, ratio=10.0):
    """IF peak amplitude at which the detector balances its replica, from a vtarget sweep."""
    ratio = _positive(ratio, "ratio")
    return math.sqrt(2.0) * square_law_crossing(vtargets, differences, "vtargets") / ratio


def gain_db(if_amplitude, available_amplitude):
    """20 log10 of the IF amplitude over the available amplitude."""
    output = _positive(if_amplitude, "if_amplitude")
    source = _positive(available_amplitude, "available_amplitude")
    return 20.0 * math.log10(output / source)


def window_mean(time, values, start, stop):
    """Time-weighted mean of a nonuniformly sampled waveform over [start, stop]."""
    time = _vector(time, "time")
    values = _vector(values, "values")
    if time.size != values.size:
        raise ValueError(f"time has {time.size} samples and values {values.size}")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start} to {stop} s is outside the record {time[0]} to {time[-1]} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    sampled = np.interp(grid, time, values)
    return float(np.sum(0.5 * (sampled[1:] + sampled[:-1]) * np.diff(grid)) / (stop - start))
