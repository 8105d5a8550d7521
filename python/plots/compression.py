import argparse
import sys
from pathlib import Path

import numpy as np

from common import NETLIST, ROOT, MeasureError, figure, run, run_label, save, sim_folder

from ldmeas.waveform import column, read_table

CORNERS = ("tt", "slow_hot")
MODES = (("high", "High mode"), ("low", "Low mode"))


def curves(path):
    table = read_table(path)
    try:
        pin, pout, phase = (column(table, name) for name in ("pin_dbm", "pout_dbm", "phase_rad"))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return pin, pout - pin, np.degrees(phase - phase[0])


def main():
    parser = argparse.ArgumentParser(description="Gain and AM-PM against input power, transistors and model, from runs "
                                                 "of the model bench")
    for corner in CORNERS:
        parser.add_argument(f"--{corner.replace('_', '-')}", default=sim_folder("model", corner), type=Path,
                            help=f"run folder of the model bench at {corner}")
    parser.add_argument("--png", default=ROOT / "doc" / "compression.png", type=Path)
    arguments = parser.parse_args()

    folders = {corner: getattr(arguments, corner) for corner in CORNERS}
    labels = [run_label(folder, "model") for folder in folders.values()]
    fig = figure()
    axes = fig.subplots(2, 2, sharex="col")
    for column_index, (mode, title) in enumerate(MODES):
        gain_axis, phase_axis = axes[0, column_index], axes[1, column_index]
        for corner, folder in folders.items():
            pin, gain, phase = curves(folder / f"transistors_sweep_{mode}.dat")
            model_pin, model_gain, model_phase = curves(folder / f"model_{mode}.dat")
            line, = gain_axis.plot(pin, gain, lw=1.5, label=f"{corner}, transistors")
            gain_axis.plot(model_pin, model_gain, "--", color=line.get_color(), lw=1, label=f"{corner}, model")
            phase_axis.plot(pin, phase, lw=1.5, color=line.get_color())
            phase_axis.plot(model_pin, model_phase, "--", color=line.get_color(), lw=1)
        gain_axis.set_title(title, fontsize=10)
        gain_axis.set_ylabel("Gain (dB)")
        phase_axis.set_ylabel("AM-PM (deg)")
        phase_axis.set_xlabel("Available input power (dBm)")
        for axis in (gain_axis, phase_axis):
            axis.grid(True, lw=0.3)
    axes[0, 0].legend(loc="lower left", fontsize=7)
    fig.suptitle(f"{labels[0]}; {labels[1]}\ntransistors: {NETLIST}, stepped tone, settled; model: fitted, in Icarus",
                 fontsize=9)
    fig.tight_layout()
    save(fig, arguments.png, "compression.py", labels)


if __name__ == "__main__":
    sys.exit(run("compression", main))
