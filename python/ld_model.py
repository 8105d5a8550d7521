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
from ldmeas.spice import (instance_nodes, logical_lines, nodeset_lines, run_ngspice, spice_number, subckt_span,
                          write_deck)
from ldmeas.tone import cycle_mean, phasor
from ldmeas.waveform import column, read_table

F0 = 1.95e9
Z0 = 50.0

# STEPPED TONE
# Two reference levels deep in small signal, then steps of 1 dB over the range where any corner reaches 1 dB of
# compression and of 2 dB outside it, up to 3 dB of compression or more at every corner, and in high mode with stage
# 2 at half its current. The first level lasts T_FIRST, while the matches ring up, and every later level the mode's
# hold, and each is read over the READ_CYCLES at its end. After a step the gain settles within about 10 ns in high
# mode, while the low mode's bias rings for about 20 ns. A second, short run holds the two levels around P1dB for
# twice as long, and the change of P1dB that it gives shows that the sweep is settled.
T_FIRST = 16e-9
READ_CYCLES = 10
REFERENCE_LEVELS = 2


def plan(reference, *runs):
    """Input levels in dBm: two reference levels, then each run of (first, last, step)."""
    return np.concatenate([[reference, reference + 1.0], *(np.arange(first, last + step / 2, step) for first, last, step in runs)])


MODES = {
    "high": dict(level=1, hold=14e-9, levels=plan(-36.0, (-20.0, -18.0, 2.0), (-17.0, -8.0, 1.0), (-6.0, -2.0, 2.0))),
    "low": dict(level=0, hold=20e-9, levels=plan(-40.0, (-26.0, -22.0, 2.0), (-21.0, -12.0, 1.0), (-10.0, -4.0, 2.0))),
}
TSTEP = 12.8e-12

# KLU, which the sweep needs for its speed, does not find the operating point at full supply in every corner, mode
# and planted fault with any one setting. The point is therefore solved first with ngspice's default solver, which
# found it in every case tried, and given to KLU through .nodeset. Where KLU still fails, the sweep is tried again
# with KLU alone under each setting in turn. Only an operating point's failure leads to the next try. The shunt at
# every node draws at most 2 pA at 1 Tohm and 2 nA at 1 Gohm.
OP_SOLVER = ".option rshunt=1e12"
SWEEP_SOLVERS = ((True, ".option klu rshunt=1e12"), (False, ".option klu rshunt=1e12"), (False, ".option klu"),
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


def levels(mode):
    """The available input power of each level of a mode's stepped tone, in dBm."""
    return MODES[mode]["levels"]


def sweep_schedule(mode):
    """Each level of the sweep with its hold."""
    pin = levels(mode)
    return [(float(pin[0]), T_FIRST)] + [(float(level), MODES[mode]["hold"]) for level in pin[1:]]


def hold_schedule(mode, below, above):
    """The two levels around P1dB, each held twice as long, straight from the operating point."""
    return [(below, 2 * MODES[mode]["hold"]), (above, 2 * MODES[mode]["hold"])]


def level_ends(schedule):
    return np.cumsum([hold for _, hold in schedule])


def tone_source(schedule):
    """A behavioural source that holds each level for its time: a chain of steps in dB from the first level."""
    ends = level_ends(schedule)
    terms = [f"(time >= {ends[k - 1]:.6g} ? {schedule[k][0] - schedule[k - 1][0]:g} : 0)" for k in range(1, len(schedule))]
    lines = [f"bsrc src 0 v = {{sqrt(8*50*1e-3)}} * pow(10, ({schedule[0][0]:g}"]
    lines += [f"+ + {term}" for term in terms]
    lines += ["+ )/20) * sin(2*3.14159265358979*1.95e9*time)"]
    return lines


def circuit(mode, core, schedule):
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
        "* STEPPED TONE",
        *tone_source(schedule),
        "rsrc src rfin 50",
        "rload rfout 0 50",
        "* CORE",
        *core,
    ]


# Trapezoidal integration, because Gear's damping at 40 points a cycle lowers the gain and moves compression. The
# sweeps take a relative tolerance of 1e-3 in place of the configuration's 1e-4, which cuts their time by a quarter
# and moved no level's gain by more than 0.008 dB in the high-mode sweep at tt (design notes).
SWEEP_TOLERANCE = ".option method=trap reltol=1e-3"


def sweep_analysis(stop, nodesets, solver, step):
    return [
        "* SOLVER",
        *nodesets,
        solver,
        SWEEP_TOLERANCE,
        f".tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        ".save v(src) v(rfout) i(vvcc1) i(vvcc2) i(vvcc) i(vvddl)",
    ]


def op_control(mode):
    return ["op", "set filetype=ascii", f"write op_{mode}.raw"]


def sweep_control(name):
    return [
        "run",
        "let src = v(src)", "let out = v(rfout)",
        "let i_vcc1 = -i(vvcc1)", "let i_vcc2 = -i(vvcc2)", "let i_vcc = -i(vvcc) - i(vvcc1) - i(vvcc2)",
        "let i_vddl = -i(vvddl)",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {name}.dat src out i_vcc1 i_vcc2 i_vcc i_vddl",
    ]


# LEVEL READINGS
def level_readings(table, schedule, vdd, vlogic):
    """Each level of a stepped tone, read over the READ_CYCLES at its end: available input power, output power and
    phase, and the DC power of each stage and of the whole part."""
    t = column(table, "time")
    names = ("src", "out", "i_vcc1", "i_vcc2", "i_vcc", "i_vddl")
    src, out, i_vcc1, i_vcc2, i_vcc, i_vddl = (column(table, name) for name in names)
    ends = level_ends(schedule)
    if t[-1] < ends[-1] * (1 - 1e-9):
        raise MeasureError(f"the sweep ends at {1e9 * t[-1]:.1f} ns, before its last level")
    rows = []
    for (level, hold), end in zip(schedule, ends):
        # The read ends a quarter cycle early, so that no time point of the next level is interpolated into it.
        start = end - (READ_CYCLES + 0.25) / F0
        if (READ_CYCLES + 0.25) / F0 > hold:
            raise MeasureError(f"a read of {READ_CYCLES} cycles does not fit in a hold of {1e9 * hold:.1f} ns")
        a_src, a_out = phasor(t, src, F0, start, READ_CYCLES), phasor(t, out, F0, start, READ_CYCLES)
        found = available_dbm(abs(a_src))
        # Linear interpolation between time points reads a sine 0.02 dB low at 40 points a cycle.
        if abs(found - level) > 0.1:
            raise MeasureError(f"the level at {1e9 * end:.1f} ns reads {found:.3f} dBm at the source where {level:g} dBm was set")
        rows.append((found, dbm(abs(a_out)), np.angle(a_out / a_src),
                     vdd * cycle_mean(t, i_vcc1, F0, start, READ_CYCLES), vdd * cycle_mean(t, i_vcc2, F0, start, READ_CYCLES),
                     vdd * cycle_mean(t, i_vcc, F0, start, READ_CYCLES) + vlogic * cycle_mean(t, i_vddl, F0, start, READ_CYCLES)))
    data = np.array(rows)
    readings = dict(zip(("pin_dbm", "pout_dbm", "phase_rad", "pdc1_w", "pdc2_w", "pdc_all_w"), data.T))
    readings["phase_rad"] = np.unwrap(readings["phase_rad"])
    return readings


def bracket(pin, pin_1db):
    """The indices of the two levels around the compression point."""
    above = int(np.searchsorted(pin, pin_1db, side="left"))
    if not 0 < above < len(pin):
        raise MeasureError(f"P1dB at {pin_1db:.2f} dBm in lies outside the sweep")
    return above - 1, above


def held_p1db(readings, held, pin_1db):
    """P1dB with the two levels around it replaced by their readings after twice the hold."""
    below, above = bracket(readings["pin_dbm"], pin_1db)
    pin, pout = readings["pin_dbm"].copy(), readings["pout_dbm"].copy()
    pin[[below, above]], pout[[below, above]] = held["pin_dbm"], held["pout_dbm"]
    return p1db(pin, pout, REFERENCE_LEVELS)[1]


# FIT
def amplitude(power_dbm):
    """Peak amplitude of a sine of this power in Z0."""
    return np.sqrt(2 * Z0 * 1e-3 * 10 ** (np.asarray(power_dbm) / 10))


# The fit takes the readings up to the first that is compressed by FIT_COMPRESSION_DB or more. Further into
# saturation the low mode's phase turns back, which Saleh's curve cannot follow, and no use of the model drives it there.
FIT_COMPRESSION_DB = 3.0


def fit_range(readings):
    """How many readings, from the first, the fit takes."""
    gain = readings["pout_dbm"] - readings["pin_dbm"]
    compressed = np.nonzero(np.mean(gain[:REFERENCE_LEVELS]) - gain >= FIT_COMPRESSION_DB)[0]
    if len(compressed) == 0:
        raise MeasureError(f"the sweep ends short of {FIT_COMPRESSION_DB:g} dB of compression, so saturation cannot be fitted")
    return int(compressed[0]) + 1


def fitted(readings):
    """The model's parameters of one mode, fitted to the transistors' settled readings up to 3 dB of compression,
    and the fits' rms errors."""
    count = fit_range(readings)
    a_in, a_out = amplitude(readings["pin_dbm"][:count]), amplitude(readings["pout_dbm"][:count])
    am, am_rms = fit_am_am(a_in, a_out, REFERENCE_LEVELS)
    pm, pm_rms = fit_am_pm(a_in, readings["phase_rad"][:count])
    return {**am, **pm, "a_max": float(a_in[-1])}, am_rms, pm_rms


PARAMETERS = (("GAIN", "gain", "small-signal voltage gain"), ("VSAT", "v_sat", "V, output saturation"),
              ("SMOOTH", "smooth", "Rapp's smoothness, 1 or more"), ("A_SOFT", "a_soft", "V, input where soft compression starts"),
              ("SOFT", "soft", "exponent of the soft compression, under 1/2"), ("PHASE", "phase", "rad, small-signal phase"),
              ("PHI_SAT", "phi_sat", "rad, AM-PM toward saturation"), ("A_PHI", "a_phi", "V, input at half of it"),
              ("A_MAX", "a_max", "V, largest input fitted"))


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
# Five QPSK records at 3.84 Mchip/s from fixed seeds, RRC filtered, each driven in high mode at 8 dBm of mean output.
# The figure is the worst adjacent channel of all the records, each channel read through the RRC filter.
ACLR_CHIPS = 4096
ACLR_SEEDS = (20261221, 20261222, 20261223, 20261224, 20261225)
ACLR_POUT_DBM = 8.0
ACLR_TOLERANCE_DB = 0.01
ACLR_TRIES = 6
ACLR_LEAST_SLOPE = 0.25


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


def mean_dbm(samples):
    """Mean power of a record of peak voltages across Z0."""
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(np.mean(np.abs(samples) ** 2) / (2 * Z0) / 1e-3))


def settled_record(image, folder, name, unit, pin_dbm):
    """The model's output for a record of unit mean power, at the input level whose mean output lies within
    ACLR_TOLERANCE_DB of ACLR_POUT_DBM, with that level and the mean output. The search starts at pin_dbm and steps
    by the error over the slope between the last two runs, or by the error itself after the first run. The slope
    is taken as no less than ACLR_LEAST_SLOPE, so a model that saturates under the output runs out of tries."""
    last = None
    for _ in range(ACLR_TRIES):
        write_envelope(folder / f"{name}_in.txt", amplitude(pin_dbm) * unit)
        model_run(image, folder, f"model_{name}", ["+mode=1", f"+envelope={folder / f'{name}_in.txt'}",
                                                   f"+out={folder / f'{name}_out.txt'}"])
        out = read_envelope(folder / f"{name}_out.txt", len(unit))
        pout_dbm = mean_dbm(out)
        if not np.isfinite(pout_dbm):
            raise MeasureError(f"the model's output for {name} holds no power at {pin_dbm:.2f} dBm in")
        if abs(pout_dbm - ACLR_POUT_DBM) < ACLR_TOLERANCE_DB:
            return out, pin_dbm, pout_dbm
        slope = 1.0
        if last is not None and pin_dbm != last[0]:
            secant = (pout_dbm - last[1]) / (pin_dbm - last[0])
            slope = max(secant, ACLR_LEAST_SLOPE)
        last = (pin_dbm, pout_dbm)
        pin_dbm += (ACLR_POUT_DBM - pout_dbm) / slope
    raise MeasureError(f"the mean output of {name} did not reach {ACLR_POUT_DBM} dBm in {ACLR_TRIES} runs")


def worst_record(sides):
    """Index of the record that holds the worst adjacent channel, from each record's lower and upper in dBc."""
    sides = np.asarray(sides, dtype=float)
    if sides.ndim != 2 or sides.shape[1] != 2:
        raise MeasureError(f"ACLR readings of shape {sides.shape} are not a lower and an upper a record")
    if sides.size == 0 or not np.all(np.isfinite(sides)):
        raise MeasureError("an ACLR reading is missing or not finite")
    return int(np.argmax(np.max(sides, axis=1)))


def model_aclr(image, folder, small_signal_db):
    """The worst adjacent channel of the records in dBc, and that record's two sides, input level and mean output.
    Each record's output is left in aclr_<k>_out.txt, k counting the seeds from 1."""
    pin_dbm = ACLR_POUT_DBM - small_signal_db
    records = []
    for k, seed in enumerate(ACLR_SEEDS, 1):
        unit, rate = qpsk_envelope(ACLR_CHIPS, seed)
        # Start from the level that the record before settled at, since the records differ only slightly.
        out, pin_dbm, pout_dbm = settled_record(image, folder, f"aclr_{k}", unit, pin_dbm)
        lower, upper = aclr(out, rate)
        records.append(dict(aclr_lower_dbc=lower, aclr_upper_dbc=upper, aclr_pin_dbm=pin_dbm, aclr_pout_dbm=pout_dbm))
    sides = [(record["aclr_lower_dbc"], record["aclr_upper_dbc"]) for record in records]
    return dict(aclr_dbc=worst(np.ravel(sides), "max"), **records[worst_record(sides)])


# BENCH
def corner_value(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise MeasureError(f"$SIGNOFF_{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"$SIGNOFF_{name} = {value} is not a number") from None


def time_step(header):
    """The transient's step: TSTEP, or the header's tstep where `signoff sim --at tstep=...` sets one."""
    for line in Path(header).read_text().splitlines():
        words = line.lower().replace("=", " ").split()
        if len(words) == 3 and words[:2] == [".param", "tstep"]:
            try:
                return spice_number(words[2])
            except MeasureError as error:
                raise MeasureError(f"{header}: tstep: {error}") from None
    return TSTEP


class Transistors:
    """The analog core on the transistors under a stepped tone, one mode at a time, each run from the operating point
    that ngspice's default solver finds."""

    def __init__(self, folder, header, netlist_path):
        self.folder, self.netlist_path = folder, netlist_path
        self.step = time_step(header)
        self.top = top_text()
        self.core, _ = probed_core(self.top)
        self.before, self.includes = [f".include {header}"], library_includes(netlist_path.read_text(), self.top)
        self.vdd, self.vlogic = corner_value("VDD"), corner_value("VLOGIC")
        self.nodesets = {}

    def deck(self, path, title, lines, control):
        write_deck(path, title, self.before, self.netlist_path, [*self.includes, *lines], control)

    def run(self, name, mode, schedule):
        title = f"* ledge-drive compression sweep, {mode} mode"
        circuit_lines = circuit(mode, self.core, schedule)
        if mode not in self.nodesets:
            self.deck(self.folder / f"op_{mode}.sp", title, [*circuit_lines, OP_SOLVER], op_control(mode))
            run_ngspice(self.folder / f"op_{mode}.sp", self.folder)
            self.nodesets[mode] = nodeset_lines(self.folder / f"op_{mode}.raw")
        deck = self.folder / f"{name}.sp"
        for index, (given, solver) in enumerate(SWEEP_SOLVERS):
            analysis = sweep_analysis(level_ends(schedule)[-1], self.nodesets[mode] if given else [], solver, self.step)
            self.deck(deck, title, [*circuit_lines, *analysis], sweep_control(name))
            try:
                run_ngspice(deck, self.folder)
                break
            except MeasureError as error:
                if index == len(SWEEP_SOLVERS) - 1 or not any(text in str(error).lower() for text in OP_FAILED):
                    raise
                print(f"note: {name}: KLU found no operating point with try {index + 1} of {len(SWEEP_SOLVERS)}")
        readings = level_readings(read_table(self.folder / f"{name}.dat"), schedule, self.vdd, self.vlogic)
        write_columns(self.folder / f"transistors_{name}.dat", readings)
        return readings


def write_columns(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), fmt="%.9g", header=" ".join(names), comments="")


def measure(folder, header, netlist_path, corner):
    """The bench's figures, and what kept any mode from being measured. A mode whose sweep gives no P1dB or no fit
    leaves its figures out, so its rows fail as not measured while the other mode's are still judged."""
    transistors = Transistors(folder, header, netlist_path)
    readings, figures, parameters, misses = {}, {}, {}, []
    figures["tstep_ps"] = 1e12 * transistors.step
    for mode in MODES:
        readings[mode] = settled = transistors.run(f"sweep_{mode}", mode, sweep_schedule(mode))
        try:
            pin_1db, pout_1db = p1db(settled["pin_dbm"], settled["pout_dbm"], REFERENCE_LEVELS)
            pin = settled["pin_dbm"]
            below, above = bracket(pin, pin_1db)
            held = transistors.run(f"hold_{mode}", mode, hold_schedule(mode, levels(mode)[below], levels(mode)[above]))
            pout_held = held_p1db(settled, held, pin_1db)
            parameters[mode], am_rms, pm_rms = fitted(settled)
        except MeasureError as error:
            misses.append(f"{mode} mode: {error}")
            continue
        figures[f"op1db_transistors_{mode}_dbm"] = pout_1db
        figures[f"ip1db_transistors_{mode}_dbm"] = pin_1db
        figures[f"hold_error_{mode}_db"] = abs(pout_1db - pout_held)
        figures[f"gain_transistors_{mode}_db"] = float(np.mean((settled["pout_dbm"] - settled["pin_dbm"])[:REFERENCE_LEVELS]))
        top = fit_range(settled) - 1
        figures[f"fit_top_{mode}_dbm"] = float(settled["pin_dbm"][top])
        figures[f"fit_top_compression_{mode}_db"] = figures[f"gain_transistors_{mode}_db"] - float(
            settled["pout_dbm"][top] - settled["pin_dbm"][top])
        figures[f"fit_rms_{mode}_db"] = am_rms
        figures[f"fit_phase_rms_{mode}_deg"] = np.degrees(pm_rms)
        at = {name: float(np.interp(pin_1db, settled["pin_dbm"], settled[name])) for name in ("pdc1_w", "pdc2_w", "pdc_all_w")}
        figures[f"pdc1_p1db_{mode}_mw"] = 1e3 * at["pdc1_w"]
        figures[f"pdc2_p1db_{mode}_mw"] = 1e3 * at["pdc2_w"]
        figures[f"pdc_p1db_{mode}_mw"] = 1e3 * at["pdc_all_w"]
    if not parameters:
        raise MeasureError("; ".join(misses))
    write_parameters(folder / "ld_model_params.sv", corner, parameters)
    image = compile_model(folder, folder / "ld_model_params.sv")
    for mode, p in parameters.items():
        pin = readings[mode]["pin_dbm"]
        swept = model_sweep(image, folder, mode, pin[0], pin[-1])
        # The model's reference spans the same input range as the transistors' reference levels.
        reference = int(np.count_nonzero(swept["pin_dbm"] <= pin[REFERENCE_LEVELS - 1] + 1e-6))
        _, pout_1db = p1db(swept["pin_dbm"], swept["pout_dbm"], reference)
        figures[f"op1db_{mode}_dbm"] = pout_1db
        figures[f"p1db_error_{mode}_db"] = abs(pout_1db - figures[f"op1db_transistors_{mode}_dbm"])
        figures[f"gain_error_{mode}_db"] = abs(float(np.mean((swept["pout_dbm"] - swept["pin_dbm"])[:reference]))
                                               - figures[f"gain_transistors_{mode}_db"])
        figures[f"gain_{mode}_db"] = 20 * np.log10(p["gain"])
        figures[f"vsat_{mode}_v"] = p["v_sat"]
        figures[f"smooth_{mode}"] = p["smooth"]
        figures[f"a_soft_{mode}_mv"] = 1e3 * p["a_soft"]
        figures[f"soft_{mode}"] = p["soft"]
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
