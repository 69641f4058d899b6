"""Edge and period measurements on ngspice waveforms written by wrdata."""
import math

import numpy as np


def _numeric_rows(path, lines, width, first_number):
    """Rows of `width` finite numbers, in time order; any other line is an error."""
    rows = []
    for number, line in enumerate(lines, first_number):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: expected {width} numbers, got {len(fields)}")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite sample")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return data


def read_wrdata(path, columns):
    """Read a wrdata file of `columns` vectors; returns time and a list of value arrays.

    wrdata writes a time column before every vector, so a row has 2*columns numbers.
    """
    with open(path) as handle:
        data = _numeric_rows(path, handle, 2 * columns, 1)
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def crossings(time, value, level, edge):
    """Times at which `value` crosses `level`, rising or falling, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal arrays of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("non-finite sample")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def duty_cycles(rises, falls):
    """High time over period for each full period that starts at a rising edge."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.size < 2:
        raise ValueError("need two rising edges or more")
    result = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise ValueError(f"period starting at {start:.4e} s holds {inside.size} falling edges")
        result.append((inside[0] - start) / (stop - start))
    return np.array(result)


def frequency(rises):
    """Mean frequency from rising-edge times, first to last edge."""
    rises = np.asarray(rises, dtype=float)
    if rises.size < 2 or not math.isfinite(rises[-1] - rises[0]) or rises[-1] <= rises[0]:
        raise ValueError("need two distinct rising edges or more")
    return (rises.size - 1) / (rises[-1] - rises[0])


def read_table(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    The header must name time and then exactly `names`; returns time and one array a name.
    """
    with open(path) as handle:
        header = handle.readline().split()
        expected = ["time"] + [name.lower() for name in names]
        if [field.lower() for field in header] != expected:
            raise ValueError(f"{path}: header {header} is not {expected}")
        data = _numeric_rows(path, handle, len(expected), 2)
    return data[:, 0], [data[:, index + 1] for index in range(len(names))]


def sample_at(time, value, instants):
    """Values of a waveform at given instants, linearly interpolated; instants must lie inside it."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("an instant lies outside the waveform")
    return np.interp(instants, time, value)
