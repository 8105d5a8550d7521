import numpy as np

from . import MeasureError
from .waveform import clean

SAMPLES_PER_CYCLE = 64


def phasor(t, v, f0, t0, cycles, per_cycle=SAMPLES_PER_CYCLE):
    """Complex amplitude A e^(j phi) of v = A cos(2 pi f0 t + phi) over whole cycles from t0."""
    t, v = clean(t, v)
    if cycles < 1 or int(cycles) != cycles:
        raise MeasureError(f"{cycles} is not a whole number of cycles")
    count = int(cycles) * per_cycle
    grid = t0 + np.arange(count) / (per_cycle * f0)
    if grid[0] < t[0] or grid[-1] + 1 / (per_cycle * f0) > t[-1] * (1 + 1e-12):
        raise MeasureError(f"window {t0:.4g} s + {cycles} cycles lies outside the waveform ({t[0]:.4g} to {t[-1]:.4g} s)")
    samples = np.interp(grid, t, v)
    return 2.0 / count * np.sum(samples * np.exp(-2j * np.pi * f0 * grid))


def cycle_mean(t, v, f0, t0, cycles, per_cycle=SAMPLES_PER_CYCLE):
    """Mean of v over whole cycles from t0, which is its DC part."""
    t, v = clean(t, v)
    if cycles < 1 or int(cycles) != cycles:
        raise MeasureError(f"{cycles} is not a whole number of cycles")
    count = int(cycles) * per_cycle
    grid = t0 + (np.arange(count) + 0.5) / (per_cycle * f0)
    if t0 < t[0] or t0 + cycles / f0 > t[-1] * (1 + 1e-12):
        raise MeasureError(f"window {t0:.4g} s + {cycles} cycles lies outside the waveform ({t[0]:.4g} to {t[-1]:.4g} s)")
    return float(np.mean(np.interp(grid, t, v)))


def cycle_amplitudes(t, v, f0, t0, t1, per_cycle=SAMPLES_PER_CYCLE):
    """The fundamental's amplitude over each whole cycle from t0 to t1; returns the end time of each cycle and its amplitude."""
    cycles = int(np.floor((t1 - t0) * f0 + 1e-9))
    if cycles < 1:
        raise MeasureError(f"no whole cycle between {t0:.4g} and {t1:.4g} s")
    ends = t0 + np.arange(1, cycles + 1) / f0
    amplitudes = np.array([abs(phasor(t, v, f0, end - 1 / f0, 1, per_cycle)) for end in ends])
    return ends, amplitudes


def settle_time(ends, amplitudes, t_event, final_cycles, tol_db):
    """Time from t_event until the cycle amplitude stays within tol_db of its mean over the last final_cycles."""
    ends = np.asarray(ends, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if len(amplitudes) <= final_cycles:
        raise MeasureError("the segment is not longer than its final window")
    if np.any(amplitudes <= 0):
        raise MeasureError("a cycle has no output")
    tail = amplitudes[-final_cycles:]
    half = final_cycles // 2
    if abs(20 * np.log10(np.mean(tail[half:]) / np.mean(tail[:half]))) > tol_db / 5:
        raise MeasureError("the amplitude is still moving in its final window")
    final = np.mean(tail)
    error_db = np.abs(20 * np.log10(amplitudes / final))
    outside = np.nonzero(error_db > tol_db)[0]
    if len(outside) == 0:
        return 0.0
    return max(ends[outside[-1]] - t_event, 0.0)


def segments(ends, amplitudes, f0, step_db=0.2, least_cycles=4):
    """Splits a staircase of tone amplitudes into runs of steady cycles; returns (start, end) times of each.

    A cycle that straddles a step reads between the two levels, so runs shorter than least_cycles are dropped."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if np.any(amplitudes <= 0):
        raise MeasureError("a source cycle has no tone")
    jumps = np.nonzero(np.abs(np.diff(20 * np.log10(amplitudes))) > step_db)[0] + 1
    starts = np.concatenate([[0], jumps])
    stops = np.concatenate([jumps, [len(amplitudes)]])
    return [(ends[start] - 1 / f0, ends[stop - 1]) for start, stop in zip(starts, stops) if stop - start >= least_cycles]
