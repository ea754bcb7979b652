"""ngspice waveform files and tone extraction."""

from pathlib import Path

import numpy as np

from ._checks import finite_array, finite_scalar

CYCLE_TOLERANCE = 1e-6


def read_wrdata(path, columns, paired=True):
    """Read `columns` vectors from an ngspice wrdata file.

    wrdata writes the scale in front of every vector (t v1 t v2 ...), which is
    the default layout. Use paired=False for a plain t v1 v2 ... table.
    Returns (t, values) with values of shape (columns, len(t)).
    """
    if isinstance(columns, bool) or not isinstance(columns, (int, np.integer)) or columns < 1:
        raise ValueError(f"columns must be a positive integer, got {columns!r}")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    width = 2 * columns if paired else columns + 1

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: expected {width} numbers, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite value in the data")
    data = _drop_repeated_stop(data)

    if paired:
        scales = data[:, 0::2]
        if np.any(scales != scales[:, :1]):
            raise ValueError(f"{path}: the vectors do not share one time scale")
        values = data[:, 1::2].T
    else:
        values = data[:, 1:].T
    t = data[:, 0]
    check_time(t, str(path))
    return t, values


def check_time(t, name="t"):
    if t.size < 2:
        raise ValueError(f"{name}: need at least two time points")
    step = np.diff(t)
    if np.any(step <= 0):
        index = int(np.argmax(step <= 0)) + 1
        raise ValueError(f"{name}: time is not strictly increasing at point {index}")


def first_rise(t, v, threshold, t_start):
    """First time at or after t_start at which v rises through threshold, interpolated
    between samples. A signal already above threshold at t_start has not risen: it must
    go below first. Raises ValueError when it never rises."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape:
        raise ValueError(f"time and signal differ in length: {t.size} and {v.size}")
    check_time(t)
    if not np.all(np.isfinite(v)):
        raise ValueError("signal holds a value that is not a number")
    threshold = finite_scalar(threshold, "threshold")
    t_start = finite_scalar(t_start, "t_start")
    after = np.flatnonzero(t >= t_start)
    below = after[v[after] <= threshold]
    if below.size == 0:
        raise ValueError(f"signal never falls to {threshold:g} after {t_start:g} s")
    below = below[below + 1 < t.size]
    rising = below[v[below + 1] > threshold]
    if rising.size == 0:
        raise ValueError(f"signal does not rise through {threshold:g} between {t_start:g} and {t[-1]:g} s")
    i = rising[0]
    fraction = (threshold - v[i]) / (v[i + 1] - v[i])
    return float(t[i] + fraction * (t[i + 1] - t[i]))


def whole_periods(freq, t_start, t_stop):
    """Number of periods of freq in [t_start, t_stop), which must be whole."""
    freq = finite_scalar(freq, "freq")
    span = finite_scalar(t_stop, "t_stop") - finite_scalar(t_start, "t_start")
    if freq <= 0:
        raise ValueError(f"freq must be positive, got {freq}")
    if span <= 0:
        raise ValueError(f"empty window [{t_start}, {t_stop})")
    cycles = freq * span
    count = round(cycles)
    if count < 1 or abs(cycles - count) > CYCLE_TOLERANCE * cycles:
        raise ValueError(f"window of {span:g} s holds {cycles:.9g} periods of {freq:g} Hz, not a whole number")
    return count


def resample_window(t, v, t_start, t_stop, points=None):
    """Linear resampling of v on a uniform grid over [t_start, t_stop).

    Without points, the grid gets as many points as the record has in the window.
    """
    t = finite_array(t, "t", ndim=1)
    v = finite_array(v, "v", ndim=1)
    if v.shape != t.shape:
        raise ValueError(f"t and v differ in length ({t.size} and {v.size})")
    check_time(t)
    t_start = finite_scalar(t_start, "t_start")
    t_stop = finite_scalar(t_stop, "t_stop")
    if t_stop <= t_start:
        raise ValueError(f"empty window [{t_start}, {t_stop})")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window [{t_start:g}, {t_stop:g}) is not covered by t [{t[0]:g}, {t[-1]:g}]")

    if points is None:
        points = int(np.count_nonzero((t >= t_start) & (t < t_stop)))
    if isinstance(points, bool) or not isinstance(points, (int, np.integer)) or points < 2:
        raise ValueError(f"points must be an integer of at least 2, got {points!r}")

    grid = t_start + (t_stop - t_start) * np.arange(points) / points
    return grid, np.interp(grid, t, v)


def tones(t, v, freqs, t_start, t_stop, points=None):
    """Complex peak amplitudes of v at freqs, phase referred to t = 0.

    A frequency of 0 gives the mean. The window must hold whole periods of
    every other frequency.
    """
    freqs = finite_array(freqs, "freqs", ndim=1)
    if np.any(freqs < 0):
        raise ValueError("freqs must not be negative")
    cycles = max((whole_periods(freq, t_start, t_stop) for freq in freqs if freq > 0), default=0)
    if points is None:
        t = finite_array(t, "t", ndim=1)
        inside = np.count_nonzero((t >= t_start) & (t < t_stop))
        points = max(int(inside), 16 * cycles, 64)
    if points <= 2 * cycles:
        raise ValueError(f"{points} points cannot resolve {cycles} periods")

    grid, samples = resample_window(t, v, t_start, t_stop, points)
    phasors = np.exp(-2j * np.pi * np.outer(freqs, grid)) @ samples / points
    return np.where(freqs > 0, 2 * phasors, phasors)


def tone(t, v, freq, t_start, t_stop, points=None):
    """Complex peak amplitude of v at freq over [t_start, t_stop)."""
    return complex(tones(t, v, [freq], t_start, t_stop, points)[0])


def read_named_table(path):
    """Read a wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict from vector name to array. The first column is the scale
    and is returned as "time"; a repeated scale column must equal the first.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no data")
    names = lines[0].split()
    if _is_number(names[0]):
        raise ValueError(f"{path}: no header line of vector names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: expected {len(names)} numbers, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite value in the data")
    data = _drop_repeated_stop(data)

    table = {"time": data[:, 0]}
    for column, name in enumerate(names[1:], start=1):
        if name == names[0]:
            if np.any(data[:, column] != data[:, 0]):
                raise ValueError(f"{path}: repeated scale column {name} differs from the first")
            continue
        if name in table:
            raise ValueError(f"{path}: vector {name} appears twice")
        table[name] = data[:, column]
    check_time(table["time"], str(path))
    return table


def _drop_repeated_stop(data):
    """ngspice sometimes writes its stop time twice, after a step that it cut short.
    The later row is its final point, so the earlier one is dropped. A repeat anywhere
    else is left for check_time to refuse."""
    if len(data) > 2 and data[-1, 0] == data[-2, 0]:
        return np.delete(data, -2, axis=0)
    return data


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
