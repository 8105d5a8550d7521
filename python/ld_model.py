import os
import sys
from pathlib import Path

import numpy as np

from ld_deck import CORE, ROOT, library_includes, required_file, show, top_text
from ld_logic import compile_bench, run
from ldmeas import MeasureError
from ldmeas.aclr import aclr, qpsk_envelope
from ldmeas.fit import fit_am_am, fit_am_pm
from ldmeas.rf import available_dbm, dbm, p1db, worst
from ldmeas.spice import instance_nodes, logical_lines, nodeset_lines, run_ngspice, subckt_span, write_deck
from ldmeas.tone import cycle_mean, phasor
from ldmeas.waveform import column, read_table

F0 = 1.95e9
Z0 = 50.0
REFERENCE_CYCLES = 10

# RAMPED TONE
# The tone starts at once and rises dB-linearly for 185 ns. The first 10 ns, while the matches ring up, are not read.
# Each mode's readings start 12 dB or more under the lowest input compression of the corners and end 2 dB or more
# over the highest, so the reference is small-signal and the compression point lies inside at every corner.
T_RAMP = 185e-9
T_SETTLE = 10e-9
MODES = {
    "high": dict(level=1, pin_first=-28.0, pin_stop=-7.0),
    "low": dict(level=0, pin_first=-33.0, pin_stop=-9.0),
}

# KLU, which the ramp needs for its speed, does not find the operating point at full supply in every corner, mode
# and planted fault with any one setting. The point is therefore solved first with ngspice's default solver, which
# found it in every case tried, and given to KLU through .nodeset. Where KLU still fails, the ramp is tried again
# with KLU alone under each setting in turn. Only an operating point's failure leads to the next try. The shunt at
# every node draws at most 2 pA at 1 Tohm and 2 nA at 1 Gohm.
OP_SOLVER = ".option rshunt=1e12"
RAMP_SOLVERS = ((True, ".option klu rshunt=1e12"), (False, ".option klu rshunt=1e12"), (False, ".option klu"),
                (False, ".option klu rshunt=1e9"))
OP_FAILED = ("operating point could not be simulated", "transient op failed")

# CORE WITH PROBES
# Each stage's supply is its collector choke in the next match and its own vcc pin, which feed the array, the
# cascode's gate network and the mirror. Each stage has a supply source of its own, because a 0 V probe in series
# with vcc stopped the operating point from converging.
STAGE_SUPPLIES = {"vcc1": ("ld_stage1", "ld_match_inter"), "vcc2": ("ld_stage2", "ld_match_out")}
STATIC_PORTS = {"gnd": "0", "mode_eff_d": "mode_d", "mode_sense_d": "mode_d", "check_ref_d": "low_d", "sel0_d": "low_d",
                "sel1_d": "low_d", "en_d": "low_d"}


def shared_net(first, second):
    """The one signal net two instances share."""
    nets = (set(first) & set(second)) - {"vcc", "gnd", "0"}
    if len(nets) != 1:
        raise MeasureError(f"expected one net between two blocks of {CORE}, found {sorted(nets) or 'none'}")
    return nets.pop()


def probed_core(top):
    """ld_core's instances, flattened into the deck, with each stage on its own supply branch and a current probe at
    each side of the inter-stage match. Returns the lines and the probes' nets."""
    lines = logical_lines(top)
    start, end = subckt_span(lines, CORE)
    header = lines[start].split()
    ports = [word.lower() for word in header[2:] if "=" not in word]
    rename = {port: STATIC_PORTS.get(port, port) for port in ports}
    instances = []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0].lower() != "x":
            raise MeasureError(f"{CORE} holds {words[0]}, which the model bench cannot flatten")
        nodes, cell = instance_nodes(words)
        instances.append([words[0].lower(), [rename.get(node.lower(), node.lower()) for node in nodes], cell.lower(),
                          words[len(nodes) + 2:]])
    by_cell = {}
    for instance in instances:
        by_cell.setdefault(instance[2], []).append(instance)
    for cell in ("ld_stage1", "ld_match_inter", "ld_stage2", "ld_match_out"):
        if len(by_cell.get(cell, [])) != 1:
            raise MeasureError(f"{CORE} holds {len(by_cell.get(cell, []))} instances of {cell}, where the bench expects one")
    stage1, inter, stage2 = (by_cell[cell][0] for cell in ("ld_stage1", "ld_match_inter", "ld_stage2"))
    out1, in2 = shared_net(stage1[1], inter[1]), shared_net(inter[1], stage2[1])
    inter[1] = [f"{out1}_probe" if node == out1 else node for node in inter[1]]
    stage2[1] = [f"{in2}_probe" if node == in2 else node for node in stage2[1]]
    for supply, cells in STAGE_SUPPLIES.items():
        for cell in cells:
            instance = by_cell[cell][0]
            instance[1] = [supply if node == "vcc" else node for node in instance[1]]
    text = [" ".join([name, *nodes, cell, *rest]) for name, nodes, cell, rest in instances]
    probes = [f"vp_out1 {out1} {out1}_probe 0", f"vp_in2 {in2} {in2}_probe 0"]
    return probes + text, dict(out1=out1, in2=in2)


def circuit(mode, core):
    setting = MODES[mode]
    return [
        "* SUPPLIES AND STATIC LOGIC",
        "vvcc vcc 0 {vdd}",
        "vvcc1 vcc1 0 {vdd}",
        "vvcc2 vcc2 0 {vdd}",
        "vvddl vddl 0 {vlogic}",
        "iiref 0 iref 50u",
        f"vmode mode_d 0 {{{setting['level']}*vlogic}}",
        "vlow low_d 0 0",
        "catest atest 0 10p",
        "* RAMPED TONE",
        f".param pin_first={setting['pin_first']} pin_stop={setting['pin_stop']} t_ramp={T_RAMP}",
        "bsrc src 0 v = {sqrt(8*50*1e-3)} * pow(10, (pin_first + (pin_stop - pin_first)*time/t_ramp)/20)",
        "+ * sin(2*3.14159265358979*1.95e9*time)",
        "rsrc src rfin 50",
        "rload rfout 0 50",
        "* CORE",
        *core,
    ]


def ramp_analysis(nets, nodesets, solver):
    return [
        "* SOLVER",
        *nodesets,
        solver,
        f".tran 12.8p {T_RAMP:.6g} 0 12.8p",
        f".save v(src) v(rfout) v({nets['out1']}) v({nets['in2']}) i(vp_out1) i(vp_in2) i(vvcc1) i(vvcc2) i(vvcc)"
        " i(vvddl)",
    ]


def op_control(mode):
    return ["op", "set filetype=ascii", f"write op_{mode}.raw"]


def ramp_control(mode, nets):
    return [
        "run",
        "let src = v(src)", "let out = v(rfout)",
        f"let v_out1 = v({nets['out1']})", "let i_out1 = i(vp_out1)",
        f"let v_in2 = v({nets['in2']})", "let i_in2 = i(vp_in2)",
        "let i_vcc1 = -i(vvcc1)", "let i_vcc2 = -i(vvcc2)", "let i_vcc = -i(vvcc) - i(vvcc1) - i(vvcc2)",
        "let i_vddl = -i(vvddl)",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata ramp_{mode}.dat src out v_out1 i_out1 v_in2 i_in2 i_vcc1 i_vcc2 i_vcc i_vddl",
    ]


# CYCLE READINGS
def fundamental_power(t, v, i, start):
    """Power of the fundamental that flows with i across v, over one cycle from start."""
    return 0.5 * np.real(phasor(t, v, F0, start, 1) * np.conj(phasor(t, i, F0, start, 1)))


def cycle_readings(table, vdd, vlogic):
    """Every whole cycle of the ramp: available input power, output power and phase, the power into and out of the
    inter-stage match, and the DC power of each stage and of the whole part."""
    t = column(table, "time")
    names = ("src", "out", "v_out1", "i_out1", "v_in2", "i_in2", "i_vcc1", "i_vcc2", "i_vcc", "i_vddl")
    src, out, v_out1, i_out1, v_in2, i_in2, i_vcc1, i_vcc2, i_vcc, i_vddl = (column(table, name) for name in names)
    count = int(np.floor((t[-1] - T_SETTLE) * F0 + 1e-6))
    if count < 100:
        raise MeasureError(f"the ramp holds only {count} cycles")
    rows = []
    for k in range(count):
        start = T_SETTLE + k / F0
        a_src, a_out = phasor(t, src, F0, start, 1), phasor(t, out, F0, start, 1)
        rows.append((available_dbm(abs(a_src)), dbm(abs(a_out)), np.angle(a_out / a_src),
                     fundamental_power(t, v_out1, i_out1, start), fundamental_power(t, v_in2, i_in2, start),
                     vdd * cycle_mean(t, i_vcc1, F0, start, 1), vdd * cycle_mean(t, i_vcc2, F0, start, 1),
                     vdd * cycle_mean(t, i_vcc, F0, start, 1) + vlogic * cycle_mean(t, i_vddl, F0, start, 1)))
    data = np.array(rows)
    readings = dict(zip(("pin_dbm", "pout_dbm", "phase_rad", "p_out1_w", "p_in2_w", "pdc1_w", "pdc2_w", "pdc_all_w"),
                        data.T))
    readings["phase_rad"] = np.unwrap(readings["phase_rad"])
    return readings


# FIT
def amplitude(power_dbm):
    """Peak amplitude of a sine of this power in Z0."""
    return np.sqrt(2 * Z0 * 1e-3 * 10 ** (np.asarray(power_dbm) / 10))


def fitted(readings):
    """The model's parameters of one mode, fitted to the transistors' cycle readings, and the fits' rms errors."""
    a_in, a_out = amplitude(readings["pin_dbm"]), amplitude(readings["pout_dbm"])
    am, am_rms = fit_am_am(a_in, a_out, REFERENCE_CYCLES)
    pm, pm_rms = fit_am_pm(a_in, readings["phase_rad"])
    return {**am, **pm}, am_rms, pm_rms


PARAMETERS = (("GAIN", "gain", "small-signal voltage gain"), ("VSAT", "v_sat", "V, output saturation"),
              ("SMOOTH", "smooth", "Rapp's smoothness"), ("PHASE", "phase", "rad, small-signal phase"),
              ("PHI_SAT", "phi_sat", "rad, AM-PM toward saturation"), ("A_PHI", "a_phi", "V, input at half of it"))


def write_parameters(path, corner, parameters):
    lines = [f"// Generated by the model bench (python/ld_model.py) from the transistors at corner {corner}.",
             "// `make model-params` copies the typical corner's file into model/. Do not edit.",
             "package ld_model_params;"]
    for mode in MODES:
        # A mode that could not be fitted takes the other mode's parameters, so the model still runs in that one.
        given = mode if mode in parameters else next(iter(parameters))
        lines.append(f"  // {mode.upper()} MODE" + ("" if given == mode else f", NOT FITTED: {given.upper()} MODE'S"))
        for name, key, unit in PARAMETERS:
            lines.append(f"  localparam real {name}_{mode.upper()} = {parameters[given][key]:.9g};  // {unit}")
    lines.append("endpackage")
    Path(path).write_text("\n".join(lines) + "\n")


# MODEL RUNS
MODEL_SOURCES = [ROOT / "rtl" / "ld_seq.sv", ROOT / "model" / "ld_bias.sv", ROOT / "model" / "ld_rf.sv",
                 ROOT / "model" / "ledge_drive_model.sv", ROOT / "benches" / "model" / "ld_model_tb.sv"]
MODEL_STEP_DB = 0.05


def compile_model(folder, parameters):
    return compile_bench("model", [parameters, *MODEL_SOURCES], folder)


def model_run(image, folder, name, args):
    """One run of the model's testbench; a run that does not reach its end fails."""
    text = run(["vvp", "-n", image, *args], folder / f"{name}.log")
    if "model run done" not in text:
        raise MeasureError(f"the model's run {name} did not finish, see {folder / name}.log")


def model_sweep(image, folder, mode, pin_start, pin_stop):
    """The model's output over input levels from pin_start to pin_stop, which are those that the transistors were read at."""
    path = folder / f"model_{mode}.dat"
    model_run(image, folder, f"model_{mode}", [f"+mode={MODES[mode]['level']}", f"+out={path}", f"+pin_start={pin_start:.4f}",
                                               f"+pin_stop={pin_stop:.4f}", f"+pin_step={MODEL_STEP_DB}"])
    table = read_table(path)
    return {name: column(table, name) for name in ("pin_dbm", "pout_dbm", "phase_rad")}


# ACLR
# A 3.84 Mchip/s QPSK envelope, RRC filtered, at 8 dBm of mean output in high mode. The input level is found by
# rerunning the model until the mean output lies within 0.01 dB.
ACLR_CHIPS = 4096
ACLR_SEED = 20261221
ACLR_POUT_DBM = 8.0
ACLR_TRIES = 6


def write_envelope(path, samples):
    np.savetxt(path, np.column_stack([samples.real, samples.imag]), fmt="%.9e")


def read_envelope(path, count):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape != (count, 2):
        raise MeasureError(f"{path}: {data.shape[0]} samples of {data.shape[1]} columns where {count} of 2 were sent")
    return data[:, 0] + 1j * data[:, 1]


def model_aclr(image, folder, small_signal_db):
    unit, rate = qpsk_envelope(ACLR_CHIPS, ACLR_SEED)
    pin_dbm = ACLR_POUT_DBM - small_signal_db
    for _ in range(ACLR_TRIES):
        write_envelope(folder / "aclr_in.txt", amplitude(pin_dbm) * unit)
        model_run(image, folder, "model_aclr", ["+mode=1", f"+envelope={folder / 'aclr_in.txt'}",
                                                 f"+out={folder / 'aclr_out.txt'}"])
        out = read_envelope(folder / "aclr_out.txt", len(unit))
        pout_dbm = 10 * np.log10(np.mean(np.abs(out) ** 2) / (2 * Z0) / 1e-3)
        if abs(pout_dbm - ACLR_POUT_DBM) < 0.01:
            lower, upper = aclr(out, rate)
            return dict(aclr_dbc=worst([lower, upper], "max"), aclr_lower_dbc=lower, aclr_upper_dbc=upper,
                        aclr_pin_dbm=pin_dbm, aclr_pout_dbm=pout_dbm)
        pin_dbm += ACLR_POUT_DBM - pout_dbm
    raise MeasureError(f"the mean output did not reach {ACLR_POUT_DBM} dBm in {ACLR_TRIES} runs")


# EFFICIENCY
def efficiency(readings, pin_1db):
    """Each stage's efficiency and stage 2's gain at the compression point, and the total from the cascade formula
    against the output power over both stages' DC power. Stage 1 ends, and stage 2 begins, at stage 1's output."""
    at = {name: float(np.interp(pin_1db, readings["pin_dbm"], values)) for name, values in readings.items()}
    if min(at["p_out1_w"], at["p_in2_w"], at["pdc1_w"], at["pdc2_w"], at["pdc_all_w"]) <= 0:
        raise MeasureError("a stage's RF or DC power at P1dB is not positive, so the probes read a wrong sign")
    pout = 1e-3 * 10 ** (at["pout_dbm"] / 10)
    e1 = at["p_out1_w"] / at["pdc1_w"]
    e2 = pout / at["pdc2_w"]
    g2 = pout / at["p_out1_w"]
    etot_formula = 1 / (1 / e2 + 1 / (g2 * e1))
    etot = pout / (at["pdc1_w"] + at["pdc2_w"])
    return dict(e1_pct=100 * e1, e2_pct=100 * e2, g2_db=10 * np.log10(g2), etot_formula_pct=100 * etot_formula,
                etot_pct=100 * etot, etot_error_pct=round(100 * abs(etot_formula / etot - 1), 6),
                eff_whole_pct=100 * pout / at["pdc_all_w"], pdc1_mw=1e3 * at["pdc1_w"], pdc2_mw=1e3 * at["pdc2_w"],
                p_out1_dbm=10 * np.log10(at["p_out1_w"] / 1e-3), p_in2_dbm=10 * np.log10(at["p_in2_w"] / 1e-3))


# BENCH
def corner_value(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise MeasureError(f"$SIGNOFF_{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"$SIGNOFF_{name} = {value} is not a number") from None


def transistor_ramps(folder, header, netlist_path):
    top = top_text()
    core, nets = probed_core(top)
    before, includes = [f".include {header}"], library_includes(netlist_path.read_text(), top)
    vdd, vlogic = corner_value("VDD"), corner_value("VLOGIC")
    readings = {}
    for mode in MODES:
        deck = folder / f"ramp_{mode}.sp"
        title = f"* ledge-drive compression ramp, {mode} mode"
        write_deck(folder / f"op_{mode}.sp", title, before, netlist_path, [*includes, *circuit(mode, core), OP_SOLVER],
                   op_control(mode))
        run_ngspice(folder / f"op_{mode}.sp", folder)
        nodesets = nodeset_lines(folder / f"op_{mode}.raw")
        for index, (given, solver) in enumerate(RAMP_SOLVERS):
            analysis = ramp_analysis(nets, nodesets if given else [], solver)
            write_deck(deck, title, before, netlist_path, [*includes, *circuit(mode, core), *analysis],
                       ramp_control(mode, nets))
            try:
                run_ngspice(deck, folder)
                break
            except MeasureError as error:
                if index == len(RAMP_SOLVERS) - 1 or not any(text in str(error).lower() for text in OP_FAILED):
                    raise
                print(f"note: {mode} mode: KLU found no operating point with try {index + 1} of {len(RAMP_SOLVERS)}")
        readings[mode] = cycle_readings(read_table(folder / f"ramp_{mode}.dat"), vdd, vlogic)
        write_columns(folder / f"transistors_{mode}.dat", readings[mode])
    return readings


def write_columns(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), fmt="%.9g", header=" ".join(names), comments="")


def measure(folder, header, netlist_path, corner):
    """The bench's figures, and what kept any mode from being measured. A mode whose sweep gives no P1dB or no fit
    leaves its figures out, so its rows fail as not measured while the other mode's are still judged."""
    readings = transistor_ramps(folder, header, netlist_path)
    figures, parameters, misses = {}, {}, []
    for mode, found in readings.items():
        try:
            pin_1db, pout_1db = p1db(found["pin_dbm"], found["pout_dbm"], REFERENCE_CYCLES)
            parameters[mode], am_rms, pm_rms = fitted(found)
            stages = efficiency(found, pin_1db)
        except MeasureError as error:
            misses.append(f"{mode} mode: {error}")
            continue
        figures[f"op1db_transistors_{mode}_dbm"] = pout_1db
        figures[f"ip1db_transistors_{mode}_dbm"] = pin_1db
        figures[f"fit_rms_{mode}_db"] = am_rms
        figures[f"fit_phase_rms_{mode}_deg"] = np.degrees(pm_rms)
        for name, value in stages.items():
            stem, unit = name.rsplit("_", 1)
            figures[f"{stem}_{mode}_{unit}"] = value
    if not parameters:
        raise MeasureError("; ".join(misses))
    write_parameters(folder / "ld_model_params.sv", corner, parameters)
    image = compile_model(folder, folder / "ld_model_params.sv")
    for mode, p in parameters.items():
        found = readings[mode]
        swept = model_sweep(image, folder, mode, found["pin_dbm"][0], found["pin_dbm"][-1])
        _, pout_1db = p1db(swept["pin_dbm"], swept["pout_dbm"], REFERENCE_CYCLES)
        figures[f"op1db_{mode}_dbm"] = pout_1db
        figures[f"p1db_error_{mode}_db"] = abs(pout_1db - figures[f"op1db_transistors_{mode}_dbm"])
        figures[f"gain_{mode}_db"] = 20 * np.log10(p["gain"])
        figures[f"vsat_{mode}_v"] = p["v_sat"]
        figures[f"smooth_{mode}"] = p["smooth"]
        figures[f"phase_{mode}_deg"] = np.degrees(p["phase"])
        figures[f"phi_sat_{mode}_deg"] = np.degrees(p["phi_sat"])
        figures[f"a_phi_{mode}_mv"] = 1e3 * p["a_phi"]
    if "high" in parameters:
        figures.update(model_aclr(image, folder, figures["gain_high_db"]))
    return figures, misses


def main():
    try:
        header = required_file("SIGNOFF_HEADER")
        netlist_path = required_file("SIGNOFF_NETLIST")
        folder = required_file("SIGNOFF_DIR")
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if not corner:
            raise MeasureError("$SIGNOFF_CORNER is not set")
        figures, misses = measure(folder, header, netlist_path, corner)
    except MeasureError as error:
        print(f"ld_model: {error}", file=sys.stderr)
        return 1
    for miss in misses:
        print(f"ld_model: {miss}; this mode's figures are not printed, so its rows fail")
    for name, value in figures.items():
        show(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
