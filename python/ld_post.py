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
    k, delta = rollett(*(np.concatenate([wide[n], band[n]]) for n in ("s11", "s12", "s21", "s22")))
    show("k_min", worst(k, "min"))
    show("delta_max", worst(delta, "max"))


# MODE STEP
def gain_db(t, source, out, t_end):
    start = t_end - SETTLED_CYCLES / F0
    return 20 * np.log10(2 * abs(phasor(t, out, F0, start, SETTLED_CYCLES)) / abs(phasor(t, source, F0, start, SETTLED_CYCLES)))


def modestep(folder):
    table = read_table(folder / "modestep.dat")
    t, source, out, mode = (column(table, n) for n in ("time", "src", "out", "mode"))
    changes = edges(t, mode, 0.5 * np.max(mode))
    if [direction for _, direction in changes] != [-1, 1]:
        raise MeasureError(f"expected the mode to fall once and rise once, found {changes}")
    (to_low, _), (to_high, _) = changes
    show("gain_high_db", gain_db(t, source, out, to_low))
    show("gain_low_db", gain_db(t, source, out, to_high))
    show("gain_high_again_db", gain_db(t, source, out, t[-1]))
    ends, amplitudes = cycle_amplitudes(t, out, F0, to_low, to_high)
    show("settle_low_ns", 1e9 * settle_time(ends, amplitudes, to_low, SETTLED_CYCLES, SETTLE_TOL_DB))
    ends, amplitudes = cycle_amplitudes(t, out, F0, to_high, t[-1])
    show("settle_high_ns", 1e9 * settle_time(ends, amplitudes, to_high, SETTLED_CYCLES, SETTLE_TOL_DB))


# COMPRESSION
def compression(folder):
    table = read_table(folder / "p1db.dat")
    t, source, out = (column(table, n) for n in ("time", "src", "out"))
    ends, amplitudes = cycle_amplitudes(t, source, F0, t[0], t[-1])
    steps = segments(ends, amplitudes, F0)
    pin, pout, stress = [], [], []
    stressed = [name for name in table if name.startswith(("vce_", "vds_"))]
    if not any(name.startswith("vce_") for name in stressed) or not any(name.startswith("vds_") for name in stressed):
        raise MeasureError("the bench saved no vce_ or no vds_ waveform")
    for start, stop in steps:
        if stop - start < 2 * SETTLED_CYCLES / F0:
            raise MeasureError(f"the step from {start:.4g} s is too short to settle")
        window = stop - SETTLED_CYCLES / F0
        pin.append(available_dbm(abs(phasor(t, source, F0, window, SETTLED_CYCLES))))
        pout.append(dbm(abs(phasor(t, out, F0, window, SETTLED_CYCLES))))
        inside = (t >= start) & (t <= stop)
        stress.append({name: np.max(table[name][inside]) for name in stressed})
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
    changes = edges(t, mode, 0.5 * np.max(mode))
    if not changes or changes[0][1] != -1:
        raise MeasureError("expected the mode to fall after start-up")
    to_low = changes[0][0]
    final_from = to_low - 50e-9
    ramp = column(table, "ramp_start")[0]
    times = [settle_level(t[t < to_low], column(table, name)[t < to_low], ramp, final_from, 0.02)
             for name in ("i_stage1", "i_stage2")]
    show("startup_ns", 1e9 * worst(times, "max"))


BENCHES = {"sp": sp, "modestep": modestep, "p1db": compression, "power": power}


def main():
    parser = argparse.ArgumentParser(description="bench figures from the files that a deck wrote in its run folder")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="the run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    if not arguments.folder:
        print("ld_post: no run folder", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments.bench](Path(arguments.folder))
    except MeasureError as error:
        print(f"ld_post: {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
