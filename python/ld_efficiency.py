import re
import sys

import numpy as np

from ld_deck import library_includes, required_file, show, top_text
from ld_model import STAGE_SUPPLIES, corner_value, probed_core
from ldmeas import MeasureError
from ldmeas.rf import available_dbm, p1db
from ldmeas.spice import instance_nodes, nodeset_lines, run_ngspice, write_deck
from ldmeas.tone import cycle_mean, phasor
from ldmeas.waveform import column, read_table

F0 = 1.95e9
Z0 = 50.0
TSTEP = 12.8e-12

# STEPPED TONE
# Two small-signal reference levels, then 1 dB steps from one level below the compression point at tt to one above
# it, since the bench runs at tt alone. The gain of both modes already falls 0.01 dB a dB at -26 dBm in, so the
# references sit lower.
MODES = {
    "high": dict(level=1, reference=-36.0, first=-14.0, last=-11.0),
    "low": dict(level=0, reference=-40.0, first=-18.0, last=-15.0),
}
REFERENCE_LEVELS = 2
STEP_CYCLES = 59
READ_CYCLES = 20

# HELD TONE
# From the operating point the core and each stage alone come within 0.1% of their final DC and RF power in 80
# cycles, and after stage 2's 0.5 dB step within 0.03% in 40. Each window's two halves must agree within these
# bounds.
HOLD_CYCLES = 98
STEP_UP_CYCLES = 59
SETTLED_DC = 1e-3
SETTLED_RF_DB = 0.01

# STAGE 2 DRIVE
# The source is set from the core's voltage and current at stage 1's output, then stepped BRACKET_DB either side,
# so that the figures are interpolated at the delivered power itself. A missed bracket is tried once more about
# the level that the first one points to.
BRACKET_DB = 0.25
BRACKET_TRIES = 2

# The DFT reads a sine 0.018 dB low from 40 points a cycle, at the source and the output alike.
SOURCE_CHECK_DB = 0.03

OP_SOLVER = ".option rshunt=1e12"
TRAN_SOLVER = ".option klu rshunt=1e12"
SUPPLY_NETS = {"0", "vcc", "vcc1", "vcc2", "vddl"}


# IMPEDANCES
# Each stage alone sees the other stage's small-signal impedance at 1.95 GHz, made of a resistor and a capacitor.
# The inter-stage match stays whole in both decks, so its coil still feeds stage 1's drain from vcc1 and its series
# capacitor keeps both terminations off the DC.
def impedance(v, i):
    """V/I of a port from the phasors of its voltage and of the current into it."""
    v, i = complex(v), complex(i)
    if not (np.isfinite(v) and np.isfinite(i)) or i == 0 or v == 0:
        raise MeasureError(f"no impedance from v = {v:.4g} and i = {i:.4g}")
    return v / i


def passive(z, what):
    z = complex(z)
    if not np.isfinite(z) or z.real <= 0:
        raise MeasureError(f"{what} is {z.real:.4g}{z.imag:+.4g}j ohm, which no passive network gives")
    return z


def shunt_load(z, f=F0):
    """A resistor in parallel with a capacitor, or an inductor, that gives z at f."""
    y = 1 / passive(z, "the load")
    w = 2 * np.pi * f
    if y.imag >= 0:
        return {"r": 1 / y.real, "c": y.imag / w}
    return {"r": 1 / y.real, "l": -1 / (w * y.imag)}


def series_source(z, f=F0, block=100e-12):
    """A resistor in series with a capacitor that gives z at f. An inductive z takes an inductor and a DC block
    whose reactance the inductor makes up."""
    z = passive(z, "the source")
    w = 2 * np.pi * f
    if z.imag < 0:
        return {"r": z.real, "c": -1 / (w * z.imag)}
    return {"r": z.real, "l": (z.imag + 1 / (w * block)) / w, "c": block}


def element_impedance(element, form, f=F0):
    """The impedance at f of shunt_load's elements in parallel (form "shunt") or series_source's in series."""
    w = 2 * np.pi * f
    parts = [element["r"]]
    if "l" in element:
        parts.append(1j * w * element["l"])
    if "c" in element:
        parts.append(1 / (1j * w * element["c"]))
    return 1 / sum(1 / part for part in parts) if form == "shunt" else sum(parts)


def load_lines(node, element):
    """Stage 2's input impedance as stage 1's load. The inter-stage match's series capacitor keeps it off the DC
    feed."""
    lines = [f"rterm {node} 0 {element['r']:.9g}"]
    if "c" in element:
        return lines + [f"cterm {node} 0 {element['c']:.9g}"]
    return lines + [f"lterm {node} 0 {element['l']:.9g}"]


def source_lines(node, element, tone):
    """A tone behind stage 1's output impedance as stage 2's drive. Its capacitor blocks the DC that the inter-stage
    coil still feeds to this node from vcc1."""
    lines = [f"bdrv drv 0 v = {tone}", f"rdrv drv drv_r {element['r']:.9g}"]
    if "l" in element:
        return lines + [f"ldrv drv_r drv_l {element['l']:.9g}", f"cdrv drv_l {node} {element['c']:.9g}"]
    return lines + [f"cdrv drv_r {node} {element['c']:.9g}"]


# SMALL SIGNAL
AC_VECTORS = ("v_out1", "i_out1", "v_in2", "i_in2")


def small_signal_control(name, nets):
    """The operating point, then an AC run driven at rfin, where stage 2's input is read, and one driven by a current
    into the inter-stage match, where stage 1's output is read."""
    sources = [f"v({nets['out1']})", "i(vp_out1)", f"v({nets['in2']})", "i(vp_in2)"]
    lines = ["op", "set filetype=ascii", f"write op_{name}.raw", "set wr_singlescale", "set wr_vecnames"]
    for run, (drive, quiet) in enumerate((("vsrc", "iinj"), ("iinj", "vsrc"))):
        lines += [f"alter {drive} acmag=1", f"alter {quiet} acmag=0", f"ac lin 1 {F0:.6g} {F0:.6g}"]
        for vector, source in zip(AC_VECTORS, sources):
            lines += [f"let {vector}_re = real({source})", f"let {vector}_im = imag({source})"]
        lines.append(f"wrdata ac{run}_{name}.dat " + " ".join(f"{vector}_re {vector}_im" for vector in AC_VECTORS))
    return lines


def ac_phasors(path):
    table = read_table(path)
    found = {}
    for vector in AC_VECTORS:
        real, imag = column(table, f"{vector}_re"), column(table, f"{vector}_im")
        if len(real) != 1:
            raise MeasureError(f"{path}: {len(real)} frequencies where one was run")
        found[vector] = complex(real[0], imag[0])
    return found


def stage_impedances(forward, backward):
    """Stage 2's input impedance from the run driven at rfin, and stage 1's output impedance from the run driven into
    the match. vp_out1 carries current from stage 1 into the match, vp_in2 from the match into stage 2."""
    return dict(zin2=impedance(forward["v_in2"], forward["i_in2"]),
                zout1=impedance(backward["v_out1"], -backward["i_out1"]))


# CYCLE READINGS
def tone_power(t, v, i, start, cycles):
    """Power of the fundamental that flows with i across v, over whole cycles from start."""
    return 0.5 * float(np.real(phasor(t, v, F0, start, cycles) * np.conj(phasor(t, i, F0, start, cycles))))


def load_power(t, v, start, cycles, r=Z0):
    """Power of the fundamental of v into a resistor."""
    return abs(phasor(t, v, F0, start, cycles)) ** 2 / (2 * r)


def settled(first, second, tolerance, what, in_db=False):
    """The mean of a positive reading over the two halves of a window, which must agree within a relative tolerance,
    or within tolerance dB."""
    first, second = float(first), float(second)
    if not (np.isfinite(first) and np.isfinite(second)) or first <= 0 or second <= 0:
        raise MeasureError(f"{what} reads {first:.4g} and {second:.4g} where a positive power was expected")
    drift = abs(10 * np.log10(second / first)) if in_db else abs(second / first - 1)
    if drift > tolerance:
        unit = " dB" if in_db else ""
        raise MeasureError(f"{what} moves {drift:.3g}{unit} between the halves of its window, "
                           f"more than {tolerance:g}{unit}")
    return (first + second) / 2, drift


def window_readings(table, start, cycles, vdd):
    """Each power that the table's columns give over a window: the output power, the power into the inter-stage
    match, and each stage's DC power as its supply current times vdd. Each is checked settled, and each drift is
    returned with it."""
    if cycles < 2 or cycles % 2:
        raise MeasureError(f"a window of {cycles} cycles does not split in two")
    t = column(table, "time")
    half = cycles // 2
    halves = (start, start + half / F0)
    readings, drifts = {}, {}

    def keep(name, values, tolerance, what, in_db):
        readings[name], drifts[name] = settled(*values, tolerance, what, in_db)

    if "out" in table:
        keep("pout_w", [load_power(t, table["out"], at, half) for at in halves], SETTLED_RF_DB, "the output power",
             True)
    if "v_out1" in table:
        v, i = table["v_out1"], column(table, "i_out1")
        keep("p_out1_w", [tone_power(t, v, i, at, half) for at in halves], SETTLED_RF_DB,
             "the power into the inter-stage match", True)
        readings["v_out1"], readings["i_out1"] = phasor(t, v, F0, start, cycles), phasor(t, i, F0, start, cycles)
    for stage in ("1", "2"):
        if f"i_vcc{stage}" in table:
            current = table[f"i_vcc{stage}"]
            keep(f"pdc{stage}_w", [vdd * cycle_mean(t, current, F0, at, half) for at in halves], SETTLED_DC,
                 f"stage {stage}'s DC power", False)
    if not readings:
        raise MeasureError("the table holds none of the columns read")
    return readings, drifts


def sweep_readings(table, amplitudes, hold_cycles):
    """Available input and output power of each level of a stepped tone, read over its last READ_CYCLES, and the
    largest change of gain between the two halves of a read, which must stay within SETTLED_RF_DB."""
    t, out = column(table, "time"), column(table, "out")
    half = READ_CYCLES // 2
    found, pout, drifts = [], [], []
    for k, amplitude in enumerate(amplitudes):
        start = (hold_cycles * (k + 1) - READ_CYCLES) / F0
        source = source_level(table, "src", start, READ_CYCLES)
        check_level(source, amplitude, f"level {k} of the sweep")
        gains = [load_power(t, out, at, half) / source_level(table, "src", at, half) ** 2
                 for at in (start, start + half / F0)]
        drifts.append(settled(*gains, SETTLED_RF_DB, f"the gain of level {k}", True)[1])
        found.append(float(available_dbm(source)))
        pout.append(float(10 * np.log10(load_power(t, out, start, READ_CYCLES) / 1e-3)))
    return found, pout, max(drifts)


def source_level(table, name, start, cycles):
    """Open-circuit peak of a source's tone over a window."""
    return abs(phasor(column(table, "time"), column(table, name), F0, start, cycles))


def check_level(found, wanted, what):
    if abs(20 * np.log10(found / wanted)) > SOURCE_CHECK_DB:
        raise MeasureError(f"{what} reads {found:.5g} V where {wanted:.5g} V was set")


# EFFICIENCY
def cascade_efficiency(e1, e2, g2):
    """Total efficiency from 1/Etot = 1/E2 + 1/(G2 E1), all as ratios."""
    values = np.array([e1, e2, g2], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"E1 = {e1}, E2 = {e2} and G2 = {g2} must all be positive")
    if e1 > 1 or e2 > 1:
        raise MeasureError(f"E1 = {e1:.4g} or E2 = {e2:.4g} lies above 1, so a reading is wrong")
    return 1 / (1 / e2 + 1 / (g2 * e1))


def whole_efficiency(pout, pdc1, pdc2):
    """Output power over both stages' DC power."""
    values = np.array([pout, pdc1, pdc2], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"Pout = {pout}, Pdc1 = {pdc1} and Pdc2 = {pdc2} must all be positive")
    return pout / (pdc1 + pdc2)


def error_pct(formula, whole):
    if not (np.isfinite(formula) and np.isfinite(whole)) or formula <= 0 or whole <= 0:
        raise MeasureError(f"cannot compare Etot {formula} with {whole}")
    return 100 * abs(formula / whole - 1)


def at_delivered(levels, target):
    """Stage 2's output and DC power at the delivered power target, interpolated in dB between drive levels that
    bracket it."""
    delivered = np.array([level.get("p_out1_w", np.nan) for level in levels], dtype=float)
    if len(delivered) < 2 or not np.all(np.isfinite(delivered)) or np.any(delivered <= 0):
        raise MeasureError("stage 2's drive levels read no positive delivered power")
    if not np.isfinite(target) or target <= 0:
        raise MeasureError(f"the delivered power to reach, {target}, is not positive")
    order = np.argsort(delivered)
    delivered = delivered[order]
    if np.any(np.diff(delivered) <= 0):
        raise MeasureError("stage 2's delivered power does not rise with its drive")
    if not delivered[0] <= target <= delivered[-1]:
        raise MeasureError(f"stage 2's drive delivers {1e3 * delivered[0]:.5g} to {1e3 * delivered[-1]:.5g} mW, "
                           f"which misses {1e3 * target:.5g} mW")
    x = np.log10(delivered)
    found = {"p_out1_w": float(target)}
    for name in ("pout_w", "pdc2_w"):
        y = np.array([levels[k].get(name, np.nan) for k in order], dtype=float)
        if not np.all(np.isfinite(y)) or np.any(y <= 0):
            raise MeasureError(f"stage 2's drive levels read no positive {name}")
        found[name] = float(10 ** np.interp(np.log10(target), x, np.log10(y)))
    return found


def stage_figures(whole, stage1, stage2):
    """E1, E2 and G2 from the stages alone, Etot from the formula and from the whole core, and their error."""
    for name, readings, keys in (("the core", whole, ("pout_w", "pdc1_w", "pdc2_w")),
                                 ("stage 1", stage1, ("p_out1_w", "pdc1_w")),
                                 ("stage 2", stage2, ("p_out1_w", "pout_w", "pdc2_w"))):
        missing = [key for key in keys if key not in readings]
        if missing:
            raise MeasureError(f"{name} gave no {', '.join(missing)}")
    if stage1["pdc1_w"] <= 0 or stage2["pdc2_w"] <= 0 or stage2["p_out1_w"] <= 0:
        raise MeasureError("a stage's DC power or delivered power is not positive")
    e1 = stage1["p_out1_w"] / stage1["pdc1_w"]
    e2 = stage2["pout_w"] / stage2["pdc2_w"]
    g2 = stage2["pout_w"] / stage2["p_out1_w"]
    formula = cascade_efficiency(e1, e2, g2)
    etot = whole_efficiency(whole["pout_w"], whole["pdc1_w"], whole["pdc2_w"])
    return dict(e1_pct=100 * e1, e2_pct=100 * e2, g2_db=10 * np.log10(g2), etot_formula_pct=100 * formula,
                etot_whole_pct=100 * etot, etot_error_pct=error_pct(formula, etot))


def corrected_drive(drive, low_dbm, high_dbm, wanted_dbm):
    """The drive about which a new bracket is centred, where delivered power in dB goes straight with the drive in dB
    between the two levels read at drive -/+ BRACKET_DB."""
    slope = (high_dbm - low_dbm) / (2 * BRACKET_DB)
    if not np.isfinite(slope) or slope <= 0:
        raise MeasureError("stage 2's delivered power does not rise with its drive")
    return drive * 10 ** ((wanted_dbm - (low_dbm + high_dbm) / 2) / slope / 20)


def predicted_drive(whole, zout1):
    """Open-circuit peak of a source behind stage 1's output impedance that gives the core's voltage and current at
    stage 1's output."""
    return abs(whole["v_out1"] + whole["i_out1"] * zout1)


# DECKS
def tone(amplitudes, first_cycles, step_cycles):
    """A tone that holds each open-circuit peak for its cycles. The steps fall on zero crossings."""
    terms = [f"{amplitudes[0]:.9g}"]
    for k in range(1, len(amplitudes)):
        at = (first_cycles + step_cycles * (k - 1)) / F0
        terms.append(f"(time >= {at:.9g} ? {amplitudes[k] - amplitudes[k - 1]:.9g} : 0)")
    return f"({' + '.join(terms)}) * sin({2 * np.pi * F0:.12g}*time)"


def source_amplitude(pin_dbm):
    """Open-circuit peak of a 50 ohm source of this available power."""
    return 2 * np.sqrt(2 * Z0 * 1e-3 * 10 ** (np.asarray(pin_dbm, dtype=float) / 10))


def sweep_levels(mode):
    setting = MODES[mode]
    steps = np.arange(setting["first"], setting["last"] + 0.5, 1.0)
    return np.concatenate([setting["reference"] + np.arange(REFERENCE_LEVELS), steps])


def core_instances(top):
    """The flattened core with its probes: the probe lines, each instance as (name, nodes, cell, line), and the
    probes' nets."""
    lines, nets = probed_core(top)
    probes, instances = [], []
    for line in lines:
        words = line.split()
        if words[0].lower().startswith("vp_"):
            probes.append(line)
            continue
        nodes, cell = instance_nodes(words)
        instances.append((words[0].lower(), [node.lower() for node in nodes], cell.lower(), line))
    return probes, instances, nets


def without(instances, removed, handled):
    """The instances left when the removed cells are taken out, and the nets that those shared with the rest, less
    the supplies and the nets that the deck handles itself."""
    missing = set(removed) - {cell for _, _, cell, _ in instances}
    if missing:
        raise MeasureError(f"the core has no {', '.join(sorted(missing))}")
    kept = [item for item in instances if item[2] not in removed]
    kept_nets = {node for _, nodes, _, _ in kept for node in nodes}
    shared = {node for _, nodes, cell, _ in instances if cell in removed for node in nodes} & kept_nets
    return kept, sorted(shared - SUPPLY_NETS - set(handled))


def holds(nets, voltages):
    """Each net that a removed stage shared with the bias blocks, held at the core's operating point, so that the
    DAC's other output and the sense inputs see the voltage that they see in the core."""
    lines = []
    for net in nets:
        if net not in voltages:
            raise MeasureError(f"the operating point holds no v({net})")
        lines.append(f"vhold_{net} {net} 0 {voltages[net]:.9g}")
    return lines


def supplies(mode, used):
    lines = ["vvcc vcc 0 {vdd}", *(f"v{supply} {supply} 0 {{vdd}}" for supply in STAGE_SUPPLIES if supply in used)]
    return lines + ["vvddl vddl 0 {vlogic}", "iiref 0 iref 50u", f"vmode mode_d 0 {{{MODES[mode]['level']}*vlogic}}",
                    "vlow low_d 0 0", "catest atest 0 10p"]


def op_voltages(path):
    """Node voltages of an operating point, from its .nodeset lines."""
    found = {}
    for line in nodeset_lines(path):
        match = re.fullmatch(r"\.nodeset v\((.+)\)=(\S+)", line)
        if match is None:
            raise MeasureError(f"{path}: cannot read {line}")
        found[match.group(1).lower()] = float(match.group(2))
    return found


def vectors(nets):
    """Each column that a transient writes: what the deck saves and how the column is made of it."""
    return {"src": ("v(src)", "v(src)"), "drv": ("v(drv)", "v(drv)"), "out": ("v(rfout)", "v(rfout)"),
            "v_out1": (f"v({nets['out1']})", f"v({nets['out1']})"), "i_out1": ("i(vp_out1)", "i(vp_out1)"),
            "i_vcc1": ("i(vvcc1)", "-i(vvcc1)"), "i_vcc2": ("i(vvcc2)", "-i(vvcc2)")}


class Bench:
    """One corner's decks: the whole core, and each stage alone between fixed terminations."""

    def __init__(self, folder, header, netlist_path):
        self.folder = folder
        top = top_text()
        self.probes, self.instances, self.nets = core_instances(top)
        self.before = [f".include {header}"]
        self.netlist = netlist_path
        self.includes = library_includes(netlist_path.read_text(), top)
        self.vdd = corner_value("VDD")

    def run(self, name, circuit, analysis, control):
        deck = self.folder / f"{name}.sp"
        write_deck(deck, f"* ledge-drive efficiency, {name}", self.before, self.netlist,
                   [*self.includes, *circuit, *analysis], control)
        run_ngspice(deck, self.folder)

    def transient(self, name, circuit, cycles, columns):
        """The operating point on ngspice's default solver, then the transient on KLU from it through .nodeset, with
        trapezoidal integration, which does not damp the tone."""
        self.run(f"op_{name}", circuit, [OP_SOLVER], ["op", "set filetype=ascii", f"write op_{name}.raw"])
        nodesets = nodeset_lines(self.folder / f"op_{name}.raw")
        made = vectors(self.nets)
        analysis = [*nodesets, TRAN_SOLVER, ".option method=trap",
                    f".tran {TSTEP:.6g} {(cycles + 1) / F0:.9g} 0 {TSTEP:.6g}",
                    ".save " + " ".join(made[vector][0] for vector in columns)]
        control = ["run", *(f"let {vector} = {made[vector][1]}" for vector in columns), "set wr_singlescale",
                   "set wr_vecnames", f"wrdata {name}.dat {' '.join(columns)}"]
        self.run(name, circuit, analysis, control)
        return read_table(self.folder / f"{name}.dat")

    # WHOLE CORE
    def whole(self, mode, source):
        return [*supplies(mode, STAGE_SUPPLIES), *source, "rsrc src rfin 50", "rload rfout 0 50", *self.probes,
                *(line for _, _, _, line in self.instances)]

    def small_signal(self, mode):
        """Stage 2's input and stage 1's output impedance at 1.95 GHz, and the node voltages of the operating point."""
        source = ["vsrc src 0 dc 0 ac 1", f"iinj 0 {self.nets['out1']}_probe dc 0 ac 0"]
        self.run(f"small_signal_{mode}", self.whole(mode, source), [OP_SOLVER],
                 small_signal_control(mode, self.nets))
        forward, backward = (ac_phasors(self.folder / f"ac{run}_{mode}.dat") for run in (0, 1))
        return stage_impedances(forward, backward), op_voltages(self.folder / f"op_{mode}.raw")

    def sweep(self, mode):
        """Input and output P1dB and the small-signal gain of the stepped tone. Each level's gain must agree between
        the two halves of its read."""
        pin = sweep_levels(mode)
        amplitudes = source_amplitude(pin)
        source = [f"bsrc src 0 v = {tone(amplitudes, STEP_CYCLES, STEP_CYCLES)}"]
        table = self.transient(f"sweep_{mode}", self.whole(mode, source), STEP_CYCLES * len(pin), ("src", "out"))
        found, pout, drift = sweep_readings(table, amplitudes, STEP_CYCLES)
        pin_1db, pout_1db = p1db(found, pout, REFERENCE_LEVELS)
        gain = float(np.mean(np.subtract(pout, found)[:REFERENCE_LEVELS]))
        return pin_1db, pout_1db, gain, drift

    def whole_held(self, mode, pin_dbm):
        amplitude = source_amplitude(pin_dbm)
        source = [f"bsrc src 0 v = {tone([amplitude], HOLD_CYCLES, 0)}"]
        table = self.transient(f"whole_{mode}", self.whole(mode, source), HOLD_CYCLES,
                               ("src", "out", "v_out1", "i_out1", "i_vcc1", "i_vcc2"))
        start = (HOLD_CYCLES - READ_CYCLES) / F0
        check_level(source_level(table, "src", start, READ_CYCLES), amplitude, "the core's source")
        readings, drifts = window_readings(table, start, READ_CYCLES, self.vdd)
        readings["pin_dbm"] = float(available_dbm(source_level(table, "src", start, READ_CYCLES)))
        return readings, drifts

    # STAGES ALONE
    def stage1(self, mode, pin_dbm, zin2, voltages):
        """Stage 1 behind ld_match_in from the 50 ohm source, loaded by the inter-stage match ended in stage 2's input
        impedance."""
        end = f"{self.nets['in2']}_probe"
        kept, shared = without(self.instances, {"ld_stage2", "ld_match_out"}, {end, "rfout"})
        amplitude = source_amplitude(pin_dbm)
        circuit = [*supplies(mode, {node for _, nodes, _, _ in kept for node in nodes}),
                   f"bsrc src 0 v = {tone([amplitude], HOLD_CYCLES, 0)}", "rsrc src rfin 50", "rload rfout 0 50",
                   *self.probes, *load_lines(end, shunt_load(zin2)), *holds(shared, voltages),
                   *(line for _, _, _, line in kept)]
        table = self.transient(f"stage1_{mode}", circuit, HOLD_CYCLES, ("src", "v_out1", "i_out1", "i_vcc1"))
        start = (HOLD_CYCLES - READ_CYCLES) / F0
        check_level(source_level(table, "src", start, READ_CYCLES), amplitude, "stage 1's source")
        return window_readings(table, start, READ_CYCLES, self.vdd)

    def stage2(self, mode, drive, zout1, voltages, name):
        """Stage 2 behind the inter-stage match, driven from stage 1's output impedance and loaded by ld_match_out and
        50 ohm, at two drives BRACKET_DB either side of the one given."""
        out1 = self.nets["out1"]
        kept, shared = without(self.instances, {"ld_stage1", "ld_match_in"}, {out1, "rfin"})
        amplitudes = drive * 10 ** (np.array([-BRACKET_DB, BRACKET_DB]) / 20)
        circuit = [*supplies(mode, {node for _, nodes, _, _ in kept for node in nodes}),
                   *source_lines(out1, series_source(zout1), tone(amplitudes, HOLD_CYCLES, STEP_UP_CYCLES)),
                   "rload rfout 0 50", *self.probes, *holds(shared, voltages), *(line for _, _, _, line in kept)]
        ends = (HOLD_CYCLES, HOLD_CYCLES + STEP_UP_CYCLES)
        table = self.transient(name, circuit, ends[-1], ("drv", "out", "v_out1", "i_out1", "i_vcc2"))
        levels = []
        for end, amplitude in zip(ends, amplitudes):
            start = (end - READ_CYCLES) / F0
            check_level(source_level(table, "drv", start, READ_CYCLES), amplitude, "stage 2's source")
            levels.append(window_readings(table, start, READ_CYCLES, self.vdd))
        return levels

    def stage2_at(self, mode, whole, zout1, voltages):
        """Stage 2's readings at the drive that delivers stage 1's output power in the core."""
        target = whole["p_out1_w"]
        drive = predicted_drive(whole, zout1)
        for attempt in range(BRACKET_TRIES):
            levels = self.stage2(mode, drive, zout1, voltages, f"stage2_{mode}" + (f"_{attempt}" if attempt else ""))
            readings = [level for level, _ in levels]
            low, high = (10 * np.log10(level["p_out1_w"]) for level in readings)
            wanted = 10 * np.log10(target)
            if low <= wanted <= high or attempt == BRACKET_TRIES - 1:
                return at_delivered(readings, target), [drift for _, drift in levels], drive
            drive = corrected_drive(drive, low, high, wanted)
            print(f"note: {mode} mode: stage 2's drive missed the delivered power by "
                  f"{wanted - (low + high) / 2:.3f} dB and was tried again")


def measure_mode(bench, mode):
    impedances, voltages = bench.small_signal(mode)
    pin_1db, pout_1db, gain, sweep_drift = bench.sweep(mode)
    whole, whole_drift = bench.whole_held(mode, pin_1db)
    stage1, stage1_drift = bench.stage1(mode, pin_1db, impedances["zin2"], voltages)
    stage2, stage2_drifts, drive = bench.stage2_at(mode, whole, impedances["zout1"], voltages)
    figures = stage_figures(whole, stage1, stage2)
    drifts = [(name, value) for drift in (whole_drift, stage1_drift, *stage2_drifts) for name, value in drift.items()]
    dc = [value for name, value in drifts if name.startswith("pdc")]
    rf = [value for name, value in drifts if not name.startswith("pdc")]
    figures.update(
        ip1db_dbm=pin_1db, op1db_dbm=pout_1db, gain_ss_db=gain,
        compression_db=gain - (10 * np.log10(whole["pout_w"] / 1e-3) - whole["pin_dbm"]),
        pout_dbm=10 * np.log10(whole["pout_w"] / 1e-3), p_out1_dbm=10 * np.log10(whole["p_out1_w"] / 1e-3),
        stage1_p_out1_dbm=10 * np.log10(stage1["p_out1_w"] / 1e-3),
        stage2_pout_dbm=10 * np.log10(stage2["pout_w"] / 1e-3),
        pdc1_mw=1e3 * whole["pdc1_w"], pdc2_mw=1e3 * whole["pdc2_w"], stage1_pdc1_mw=1e3 * stage1["pdc1_w"],
        stage2_pdc2_mw=1e3 * stage2["pdc2_w"], stage2_drive_v=drive,
        zin2_re_ohm=impedances["zin2"].real, zin2_im_ohm=impedances["zin2"].imag,
        zout1_re_ohm=impedances["zout1"].real, zout1_im_ohm=impedances["zout1"].imag,
        sweep_drift_db=sweep_drift, rf_drift_db=max(rf), dc_drift_pct=100 * max(dc))
    return figures


def figure_name(name, mode):
    """The mode goes before the unit: etot_error_pct in high mode is etot_error_high_pct."""
    stem, unit = name.rsplit("_", 1)
    return f"{stem}_{mode}_{unit}"


def main():
    try:
        bench = Bench(required_file("SIGNOFF_DIR"), required_file("SIGNOFF_HEADER"), required_file("SIGNOFF_NETLIST"))
    except MeasureError as error:
        print(f"ld_efficiency: {error}", file=sys.stderr)
        return 1
    failed = False
    for mode in MODES:
        try:
            figures = measure_mode(bench, mode)
        except MeasureError as error:
            print(f"ld_efficiency: {mode} mode: {error}", file=sys.stderr)
            failed = True
            continue
        for name, value in figures.items():
            show(figure_name(name, mode), value)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
