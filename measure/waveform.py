# ------------------------------------------------------------------
# waveform.py  --  ngspice tables, threshold crossings, averages
# ------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------
def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    names = [name.lower() for name in lines[0]]
    if names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path}: the header must start with 'time' and name each vector once")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable sample ({error})") from None
    if rows.shape[1] != len(names) or any(len(line) != len(names) for line in lines[1:]):
        raise MeasureError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a sample is not a finite number")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: rows[:, index] for index, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"no vector {name} in the table (have {', '.join(table)})") from None


# ------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------
def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and value must be equal one-dimensional arrays")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(times, start):
    later = np.asarray(times)[np.asarray(times) > start]
    if later.size == 0:
        raise MeasureError(f"no edge after {start * 1e9:.3f} ns")
    return float(later[0])


# ------------------------------------------------------------------
# Frequency
# ------------------------------------------------------------------
def mean_frequency(edges, start, stop, multiple=1):
    """Mean frequency of the edges inside [start, stop], over a whole multiple of periods from the first edge there.

    A clock whose periods alternate (a divider's first stage loads it differently on odd and even cycles)
    is measured over an even number of periods with multiple=2.
    """
    if multiple < 1:
        raise MeasureError(f"a whole multiple of periods needs multiple of at least 1, not {multiple}")
    inside = np.asarray(edges)[(np.asarray(edges) >= start) & (np.asarray(edges) <= stop)]
    periods = (inside.size - 1) // multiple * multiple
    if periods < 2:
        raise MeasureError(f"fewer than two whole periods between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return periods / (inside[periods] - inside[0])


def cycle_frequencies(edges, reference_edges):
    """Mean frequency of edges inside each interval between consecutive reference edges."""
    edges, reference_edges = np.asarray(edges), np.asarray(reference_edges)
    found = []
    for start, stop in zip(reference_edges[:-1], reference_edges[1:]):
        inside = edges[(edges >= start) & (edges < stop)]
        found.append((inside.size - 1) / (inside[-1] - inside[0]) if inside.size >= 3 else math.nan)
    return np.array(found)


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("largest needs one or more finite values")
    return float(values[np.argmax(np.abs(values))])


def error_ppm(frequency, target):
    if not (target > 0 and math.isfinite(frequency)):
        raise MeasureError("frequency and target must be finite and the target positive")
    return 1e6 * (frequency - target) / target


# ------------------------------------------------------------------
# Averages
# ------------------------------------------------------------------
def mean_between(time, value, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run")
    inner = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inner], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inner], [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def mean_power(time, supply_current, volts, start, stop):
    """Mean power drawn from a supply, given the current flowing out of its positive terminal."""
    return volts * mean_between(time, supply_current, start, stop)
