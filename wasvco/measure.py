"""Cycle-by-cycle measurements on ngspice wrdata output."""

import numpy as np


def read_table(path):
    """Header and numbers of a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not rows:
        raise ValueError(f"{path}: no data")
    if any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: ragged rows")
    return header, np.array(rows, dtype=float)


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    header, data = read_table(path)
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    return [columns[name.lower()] for name in names]


def rising_crossings(time, signal, level):
    """Times at which signal rises through level, linearly interpolated."""
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_average(time, signal, starts, ends):
    """Time average of signal over each interval [start, end]."""
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5 * (signal[1:] + signal[:-1]))))
    at_start = np.interp(starts, time, integral)
    at_end = np.interp(ends, time, integral)
    return (at_end - at_start) / (ends - starts)


def cycles(time, clock, control, level):
    """Start, frequency and averaged control voltage of each clock cycle."""
    edges = rising_crossings(time, clock, level)
    if len(edges) < 3:
        raise ValueError("fewer than three clock edges")
    starts, ends = edges[:-1], edges[1:]
    return starts, 1.0 / (ends - starts), cycle_average(time, control, starts, ends)


def ratio_deviation_pct(frequency, volts):
    """Largest deviation of f/V from its mean, in percent of the mean."""
    ratio = np.asarray(frequency) / np.asarray(volts)
    if ratio.size == 0:
        raise ValueError("no cycles in range")
    mean = ratio.mean()
    return 100.0 * np.max(np.abs(ratio - mean)) / mean
