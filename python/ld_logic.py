import os
import subprocess
import sys
from pathlib import Path

from ldmeas import MeasureError
from ldmeas.counts import read_counts

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"

MODEL = ROOT / "model" / "ld_bias.sv"
BENCH = ROOT / "tests" / "logic" / "ld_seq_tb.sv"
RESET_BENCH = ROOT / "tests" / "logic" / "ld_seq_reset_tb.sv"

# DESIGNS
# The RTL, and the routed netlist of the flow with the kit's cell models.
GATE_NETLIST = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "ld_seq" / "base" / "6_final.v"
DESIGNS = {
    "rtl": [ROOT / "rtl" / "ld_seq.sv"],
    "gate": [GATE_NETLIST, CELL_MODELS / "sg13g2_stdcell.v", CELL_MODELS / "sg13g2_udp.v"],
}

# RESET RUNS
RESET_RUNS = {
    "no clock, mode 0": ["+mode=0"],
    "no clock, mode 1": ["+mode=1"],
    "clock, mode 0": ["+clock", "+mode=0"],
    "clock, mode 1": ["+clock", "+mode=1"],
}


def run(command, log):
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def compile_bench(name, sources, work):
    for source in sources:
        if not Path(source).is_file():
            raise MeasureError(f"missing {source}")
    image = work / f"{name}.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", image, *sources], work / f"{name}.compile.log")
    return image


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    # The flow is incremental and runs under a lock, so this brings the netlist up to date with the RTL and waits
    # for a flow that another bench started.
    run([ROOT / "flow" / "run"], work / "flow.log")
    figures = {}
    for design, sources in DESIGNS.items():
        image = compile_bench(f"bench_{design}", [MODEL, *sources, BENCH], work)
        counts = read_counts(run(["vvp", "-n", image], work / f"bench_{design}.log"), ["checks", "failures"])
        if counts["checks"] == 0:
            raise MeasureError(f"the {design} bench made no checks")
        figures[f"failures_{design}"] = counts["failures"]
        figures[f"checks_{design}"] = counts["checks"]

        image = compile_bench(f"reset_{design}", [*sources, RESET_BENCH], work)
        unknowns = 0
        for index, (what, args) in enumerate(RESET_RUNS.items()):
            text = run(["vvp", "-n", image, *args], work / f"reset_{design}_{index}.log")
            count = read_counts(text, ["reset_unknowns"])["reset_unknowns"]
            if count:
                print(f"{design} reset, {what}: {count} unknown output bits")
            unknowns += count
        figures[f"reset_unknowns_{design}"] = unknowns

    for name in ("failures", "reset_unknowns"):
        figures[name] = sum(figures[f"{name}_{design}"] for design in DESIGNS)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
