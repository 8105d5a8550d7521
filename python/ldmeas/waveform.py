import math
from pathlib import Path

import numpy as np

from . import MeasureError


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}; have {', '.join(table)}")
    return table[name]


def time_axis(t):
    """Checks a transient's time axis; ngspice repeats a point at some breakpoints, so equal times are merged."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise MeasureError("a waveform needs at least two points")
    step = np.diff(t)
    if np.any(step < 0):
        raise MeasureError(f"time runs backwards at t = {t[1:][step < 0][0]:.4g} s")
    return step > 0


def clean(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape:
        raise MeasureError("time and value have different lengths")
    keep = np.concatenate([time_axis(t), [True]])
    return t[keep], v[keep]


def edges(t, v, threshold):
    """Times where v crosses the threshold, by linear interpolation, each with its direction (+1 rising, -1 falling)."""
    t, v = clean(t, v)
    above = v > threshold
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (threshold - v[index]) / (v[index + 1] - v[index])
        found.append((t[index] + fraction * (t[index + 1] - t[index]), 1 if above[index + 1] else -1))
    return found


def settle_level(t, v, t_event, final_from, tol):
    """Time from t_event until v stays within a relative tol of its mean from final_from to the end."""
    t, v = clean(t, v)
    if final_from <= t_event or final_from >= t[-1]:
        raise MeasureError("the final window must lie after the event and inside the waveform")
    final = np.mean(v[t >= final_from])
    if final == 0:
        raise MeasureError("the final level is zero")
    after = t >= t_event
    outside = np.nonzero(after & (np.abs(v / final - 1) > tol))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if t[last] >= final_from:
        raise MeasureError("the level is still moving in its final window")
    return t[last + 1] - t_event
