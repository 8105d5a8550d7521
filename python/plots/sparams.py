import argparse
import sys
from pathlib import Path

import numpy as np
from matplotlib.ticker import FormatStrFormatter

from common import NETLIST, ROOT, MeasureError, figure, run, run_label, save, sim_folder

from ld_post import s_parameters
from ldmeas.waveform import read_table

BAND_GHZ = (1.9, 2.0)
SHOWN = (("s21", "|S21|"), ("s11", "|S11|"), ("s22", "|S22|"))


def read_sweep(path):
    table = read_table(path)
    try:
        return s_parameters(table)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def sweep(folder):
    """Wide and band sweeps of one run, merged in order of frequency."""
    wide_f, wide = read_sweep(folder / "sp_wide.dat")
    band_f, band = read_sweep(folder / "sp_band.dat")
    if wide_f[0] > 1.01e8 or wide_f[-1] < 0.99e10:
        raise MeasureError(f"{folder}: the wide sweep does not span 0.1 to 10 GHz")
    frequency = np.concatenate([wide_f, band_f])
    order = np.argsort(frequency, kind="stable")
    return frequency[order], {name: np.concatenate([wide[name], band[name]])[order] for name in wide}


def main():
    parser = argparse.ArgumentParser(description="|S21|, |S11| and |S22| of both modes from runs of sp_high and sp_low")
    parser.add_argument("--high", default=sim_folder("sp_high"), type=Path, help="run folder of sp_high")
    parser.add_argument("--low", default=sim_folder("sp_low"), type=Path, help="run folder of sp_low")
    parser.add_argument("--png", default=ROOT / "doc" / "sparams.png", type=Path)
    arguments = parser.parse_args()

    runs = [(arguments.high, "sp_high", "High mode"), (arguments.low, "sp_low", "Low mode")]
    labels = [run_label(folder, bench) for folder, bench, _ in runs]
    fig = figure()
    axes = fig.subplots(1, 2, sharey=True)
    for axis, (folder, _, title) in zip(axes, runs):
        frequency, s = sweep(folder)
        axis.axvspan(*BAND_GHZ, color="0.75", lw=0, label="1.9 to 2.0 GHz")
        for name, text in SHOWN:
            axis.plot(frequency / 1e9, 20 * np.log10(np.abs(s[name])), label=text)
        axis.set_xscale("log")
        axis.set_xlim(0.1, 10)
        axis.xaxis.set_major_formatter(FormatStrFormatter("%g"))
        axis.set_xlabel("Frequency (GHz)")
        axis.set_title(title, fontsize=10)
        axis.grid(True, which="both", lw=0.3)
    axes[0].set_ylabel("dB")
    axes[0].legend(loc="lower left", fontsize=8)
    fig.suptitle(f"{labels[0]}; {labels[1]}\n{NETLIST}", fontsize=9)
    fig.tight_layout()
    save(fig, arguments.png, "sparams.py", labels)


if __name__ == "__main__":
    sys.exit(run("sparams", main))
