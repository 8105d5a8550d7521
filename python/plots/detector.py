import argparse
import sys
from pathlib import Path

from common import NETLIST, ROOT, MeasureError, figure, run, run_label, save, sim_folder

from ld_post import DETECTOR_RANGE_DBM, detector_steps


def main():
    parser = argparse.ArgumentParser(description="detector transfer from a run of the detector bench")
    parser.add_argument("folder", nargs="?", default=sim_folder("detector"), type=Path, help="run folder of detector")
    parser.add_argument("--png", default=ROOT / "doc" / "detector.png", type=Path)
    arguments = parser.parse_args()

    label = run_label(arguments.folder, "detector")
    data = arguments.folder / "detector.dat"
    if not data.is_file():
        raise MeasureError(f"{data}: no such file")
    try:
        steps = detector_steps(arguments.folder)
    except MeasureError as error:
        raise MeasureError(f"{data}: {error}") from None
    pout = [p for p, _ in steps]
    vdet = [1e3 * v for _, v in steps]
    fig = figure()
    axis = fig.subplots()
    axis.axvspan(*DETECTOR_RANGE_DBM, color="0.9", lw=0, label="0 to 10 dBm, range of detector_error")
    axis.plot(pout, vdet, "o-", ms=4, label="vdet at atest, through the mux into 10 pF")
    axis.set_xlabel("Output power into 50 ohm at rfout (dBm)")
    axis.set_ylabel("vdet (mV)")
    axis.grid(True, lw=0.3)
    axis.legend(loc="upper left", fontsize=8)
    axis.set_title(f"Detector transfer, high mode, {label}\n{NETLIST}", fontsize=9)
    fig.tight_layout()
    save(fig, arguments.png, "detector.py", [label])


if __name__ == "__main__":
    sys.exit(run("detector", main))
