import argparse
import os
import sys
from pathlib import Path

import numpy as np

from ldmeas import MeasureError
from ldmeas.rf import available_dbm, dbm, p1db, rollett, worst
from ldmeas.tone import cycle_amplitudes, phasor, segments, settle_time
from ldmeas.waveform import column, edges, read_table, settle_level

F0 = 1.95e9
SETTLED_CYCLES = 40
SETTLE_TOL_DB = 0.5
STEADY_DB = 0.05
STEP_CYCLES = 20
STEP_SETTLE = 8e-9
DETECTOR_CYCLES = 5


def show(name, value):
    print(f"{name} = {value:.9g}")


# S-PARAMETERS
def s_parameters(table):
    s = {}
    for name in ("s11", "s12", "s21", "s22"):
        s[name] = column(table, name + "r") + 1j * column(table, name + "i")
    return column(table, "frequency"), s


def sp(folder):
    band_f, band = s_parameters(read_table(folder / "sp_band.dat"))
    wide_f, wide = s_parameters(read_table(folder / "sp_wide.dat"))
    if not band_f[0] <= F0 <= band_f[-1]:
        raise MeasureError("the band sweep does not hold 1.95 GHz")
    s21 = np.interp(F0, band_f, np.abs(band["s21"]))
    show("s21_db", 20 * np.log10(s21))
    show("s11_max_db", worst(20 * np.log10(np.abs(band["s11"])), "max"))
    s22 = np.interp(F0, band_f, np.abs(band["s22"]))
    show("s22_db", 20 * np.log10(s22))
    show("s22_max_db", worst(20 * np.log10(np.abs(band["s22"])), "max"))
    k, delta = rollett(*(np.concatenate([wide[n], band[n]]) for n in ("s11", "s12", "s21", "s22")))
    show("k_min", worst(k, "min"))
    show("delta_max", worst(delta, "max"))


# MODE STEP
def one_edge(changes, direction, after, what):
    """The single edge of a logic waveform in one direction after a time; any other count is an error."""
    found = [time for time, sense in changes if sense == direction and time > after]
    if len(found) != 1:
        raise MeasureError(f"expected the mode to {what} once, found {len(found)}")
    return found[0]


def gain_db(t, source, out, t_end):
    """Gain over the last SETTLED_CYCLES before t_end; an output that still moves there is an error."""
    start = t_end - SETTLED_CYCLES / F0
    half = SETTLED_CYCLES // 2
    early, late = (abs(phasor(t, out, F0, start + k * half / F0, half)) for k in (0, 1))
    if abs(20 * np.log10(late / early)) > STEADY_DB:
        raise MeasureError(f"the output still moves in the {1e9 * SETTLED_CYCLES / F0:.1f} ns "
                           f"before {1e9 * t_end:.1f} ns")
    return 20 * np.log10(2 * abs(phasor(t, out, F0, start, SETTLED_CYCLES)) / abs(phasor(t, source, F0, start, SETTLED_CYCLES)))


def settle_ns(t, out, t_event, t_end):
    """Settling time after t_event, with the last crossing of the tolerance placed between its two cycles.

    settle_time gives the end of the last cycle outside the tolerance and makes the checks. Then the crossing is
    interpolated on the error of that cycle and the next, so that the figure moves with the waveform by less than a
    cycle, and never reads shorter than the end of that last cycle."""
    ends, amplitudes = cycle_amplitudes(t, out, F0, t_event, t_end)
    coarse = settle_time(ends, amplitudes, t_event, SETTLED_CYCLES, SETTLE_TOL_DB)
    error_db = np.abs(20 * np.log10(amplitudes / np.mean(amplitudes[-SETTLED_CYCLES:])))
    outside = np.nonzero(error_db > SETTLE_TOL_DB)[0]
    if len(outside) == 0 or outside[-1] + 1 >= len(ends) or coarse == 0:
        return 1e9 * coarse
    last = outside[-1]
    fraction = (error_db[last] - SETTLE_TOL_DB) / (error_db[last] - error_db[last + 1])
    return 1e9 * max(ends[last] + fraction * (ends[last + 1] - ends[last]) - t_event, 0.0)


def modestep(folder):
    """Gains and settling of a run that starts in one mode, changes to the other and changes back."""
    table = read_table(folder / "modestep.dat")
    t, source, out, mode = (column(table, n) for n in ("time", "src", "out", "mode"))
    threshold = 0.5 * np.max(mode)
    changes = edges(t, mode, threshold)
    if len(changes) != 2:
        raise MeasureError(f"expected the mode to change twice, found {len(changes)} changes")
    first, second = ("high", "low") if mode[0] > threshold else ("low", "high")
    away = one_edge(changes, -1 if first == "high" else 1, t[0], f"change to {second}")
    back = one_edge(changes, 1 if first == "high" else -1, away, f"change back to {first}")
    show(f"gain_{first}_db", gain_db(t, source, out, away))
    show(f"gain_{second}_db", gain_db(t, source, out, back))
    show(f"gain_{first}_again_db", gain_db(t, source, out, t[-1]))
    show(f"settle_{second}_ns", settle_ns(t, out, away, back))
    show(f"settle_{first}_ns", settle_ns(t, out, back, t[-1]))


# COMPRESSION
def tone_steps(t, source, least):
    """The (start, end) times of each level of a stepped tone, each at least this long."""
    ends, amplitudes = cycle_amplitudes(t, source, F0, t[0], t[-1])
    steps = segments(ends, amplitudes, F0)
    for start, stop in steps:
        if stop - start < least:
            raise MeasureError(f"the step from {start:.4g} s is too short to settle")
    return steps


def compression(folder):
    table = read_table(folder / "p1db.dat")
    t, source, out = (column(table, n) for n in ("time", "src", "out"))
    stress_table = read_table(folder / "stress.dat")
    if len(column(stress_table, "time")) != len(t) or np.any(column(stress_table, "time") != t):
        raise MeasureError("the stress waveforms are not on the tone's time axis")
    pin, pout, stress = [], [], []
    stressed = [name for name in stress_table if name.startswith(("vce_", "vds_"))]
    if not any(name.startswith("vce_") for name in stressed) or not any(name.startswith("vds_") for name in stressed):
        raise MeasureError("the bench saved no vce_ or no vds_ waveform")
    for start, stop in tone_steps(t, source, STEP_CYCLES / F0 + STEP_SETTLE):
        window = stop - STEP_CYCLES / F0
        pin.append(available_dbm(abs(phasor(t, source, F0, window, STEP_CYCLES))))
        pout.append(dbm(abs(phasor(t, out, F0, window, STEP_CYCLES))))
        inside = (t >= start) & (t <= stop)
        stress.append({name: np.max(stress_table[name][inside]) for name in stressed})
    pin_1db, pout_1db = p1db(pin, pout)
    show("gain_ss_db", pout[0] - pin[0])
    show("ip1db_dbm", pin_1db)
    show("op1db_dbm", pout_1db)
    above = next(index for index, level in enumerate(pin) if level >= pin_1db)
    bracket = stress[above - 1:above + 1]
    for kind in ("vce", "vds"):
        show(f"{kind}_peak_v", worst([v for step in bracket for n, v in step.items() if n.startswith(kind + "_")], "max"))


# START-UP
def power(folder):
    table = read_table(folder / "power.dat")
    t, mode = column(table, "time"), column(table, "mode")
    to_low = one_edge(edges(t, mode, 0.5 * np.max(mode)), -1, t[0], "fall after start-up")
    final_from = to_low - 50e-9
    times = [settle_level(t[t < to_low], column(table, name)[t < to_low], 0.0, final_from, 0.02)
             for name in ("i_stage1", "i_stage2")]
    show("startup_ns", 1e9 * worst(times, "max"))


# SELF-TEST
STATE = ("mode_eff", "mode_sense", "check_ref", "sel1", "sel0", "en")
BEFORE_CHANGE = 3e-9
SHORTEST_STEP = 100e-9


def selftest(folder):
    table = read_table(folder / "selftest.dat")
    for name in ("atest", "sense1", "sense2", "tap_08", "tap_12", "ladder_bottom"):
        column(table, name)
    t, vddl = column(table, "time"), column(table, "vddl")
    bits = np.column_stack([column(table, name) > 0.5 * vddl for name in STATE])
    changes = np.nonzero(np.any(bits[1:] != bits[:-1], axis=1))[0] + 1
    starts = np.concatenate([[0], changes])
    stops = np.concatenate([changes, [len(t)]])
    # The buffered outputs do not switch at one instant, so runs shorter than a step are the edges between steps.
    powered = vddl > 0.9 * np.max(vddl)
    steps = [(start, stop) for start, stop in zip(starts, stops)
             if bits[start, STATE.index("en")] and powered[start] and t[stop - 1] - t[start] >= SHORTEST_STEP]
    if not steps:
        raise MeasureError("the sequencer never enabled the test mux")
    margins = []
    for number, (start, stop) in enumerate(steps):
        end = t[stop - 1] - BEFORE_CHANGE if stop < len(t) else t[-1]
        at = max(start, int(np.searchsorted(t, end)) - 1)
        level = {name: column(table, name)[at] for name in table}
        for name in ("sense1", "sense2"):
            show(f"step{number}_{name}_v", level[name])
        if bits[start, STATE.index("check_ref")]:
            show(f"step{number}_bottom_ratio", level["ladder_bottom"] / level["vddl"])
            continue
        drop = level["vddl"] - level["atest"]
        show(f"step{number}_drop_mv", 1e3 * drop)
        if bits[start, STATE.index("sel1")]:
            continue
        low_edge, high_edge = level["vddl"] - level["tap_08"], level["vddl"] - level["tap_12"]
        show(f"step{number}_tap_08_drop_mv", 1e3 * low_edge)
        show(f"step{number}_tap_12_drop_mv", 1e3 * high_edge)
        margins.append(min(drop - low_edge, high_edge - drop))
    if margins:
        show("window_margin_mv", 1e3 * worst(margins, "min"))


# DETECTOR
CURVE = Path(__file__).resolve().parents[1] / "benches" / "detector_curve.txt"
DETECTOR_RANGE_DBM = (0.0, 10.0)


def detector_steps(folder):
    table = read_table(folder / "detector.dat")
    t, source, out, atest = (column(table, n) for n in ("time", "src", "out", "atest"))
    steps = []
    # The windows end a cycle early: a step that falls late in a cycle leaves that cycle with the old level, and
    # the short read of atest would take in the start of the next step.
    for start, stop in tone_steps(t, source, (STEP_CYCLES + 1) / F0 + STEP_SETTLE):
        end = stop - 1 / F0
        pout = dbm(abs(phasor(t, out, F0, end - STEP_CYCLES / F0, STEP_CYCLES)))
        inside = (t >= end - DETECTOR_CYCLES / F0) & (t <= end)
        if np.count_nonzero(inside) < 2 * DETECTOR_CYCLES:
            raise MeasureError(f"too few points to average atest before {1e9 * stop:.1f} ns")
        vdet = np.trapezoid(atest[inside], t[inside]) / (t[inside][-1] - t[inside][0])
        steps.append((float(pout), float(vdet)))
    return steps


def read_curve(path):
    if not Path(path).is_file():
        raise MeasureError(f"{path}: no such file")
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    try:
        curve = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: not a table of numbers") from None
    if curve.ndim != 2 or curve.shape[1] != 2 or len(curve) < 3:
        raise MeasureError(f"{path}: needs three or more rows of output dBm and vdet")
    if np.any(np.diff(curve[:, 1]) <= 0):
        raise MeasureError(f"{path}: vdet does not rise with output power")
    return curve[:, 0], curve[:, 1]


def estimate_dbm(vdet, curve_dbm, curve_v):
    """Output power read back from vdet on the nominal curve, extended straight beyond its ends."""
    if vdet < curve_v[0]:
        return curve_dbm[0] + (vdet - curve_v[0]) * (curve_dbm[1] - curve_dbm[0]) / (curve_v[1] - curve_v[0])
    if vdet > curve_v[-1]:
        return curve_dbm[-1] + (vdet - curve_v[-1]) * (curve_dbm[-1] - curve_dbm[-2]) / (curve_v[-1] - curve_v[-2])
    return float(np.interp(vdet, curve_v, curve_dbm))


def detector(folder):
    """Every level's output and vdet, numbered over the whole sweep so that a level near an end of the range keeps
    its name, and the worst error of the levels inside the range."""
    steps = detector_steps(folder)
    low, high = DETECTOR_RANGE_DBM
    inside = [(pout, vdet) for pout, vdet in steps if low <= pout <= high]
    if not inside or min(p for p, _ in inside) > low + 1 or max(p for p, _ in inside) < high - 1:
        raise MeasureError(f"the steps do not cover {low:g} to {high:g} dBm output")
    curve_dbm, curve_v = read_curve(CURVE)
    for number, (pout, vdet) in enumerate(steps):
        show(f"level{number}_pout_dbm", pout)
        show(f"level{number}_vdet_v", vdet)
    show("error_db", worst([abs(estimate_dbm(vdet, curve_dbm, curve_v) - pout) for pout, vdet in inside], "max"))


def write_curve(folder, path):
    lines = ["# Nominal detector transfer: output dBm and vdet at atest, with the stages extracted.",
             "# Generated by `make detector-curve` (python/ld_post.py detector --write-curve) from the detector bench at tt."]
    lines += [f"{pout:.4f} {vdet:.6f}" for pout, vdet in detector_steps(folder)]
    Path(path).write_text("\n".join(lines) + "\n")


BENCHES = {"sp": sp, "modestep": modestep, "p1db": compression, "power": power, "selftest": selftest,
           "detector": detector}


def main():
    parser = argparse.ArgumentParser(description="bench figures from the files that a deck wrote in its run folder")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="the run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--write-curve", metavar="FILE", help="detector: write the run's transfer as the nominal curve")
    arguments = parser.parse_args()
    if not arguments.folder:
        print("ld_post: no run folder", file=sys.stderr)
        return 2
    try:
        if arguments.write_curve:
            if arguments.bench != "detector":
                raise MeasureError("--write-curve goes with the detector bench")
            write_curve(Path(arguments.folder), arguments.write_curve)
        else:
            BENCHES[arguments.bench](Path(arguments.folder))
    except MeasureError as error:
        print(f"ld_post: {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
