import dataclasses
import re
from pathlib import Path

import numpy as np

from . import MeasureError
from .spice import instance_nodes, is_instance, logical_lines, printed, run_ngspice, subckt_ports, subckt_span, write_deck
from .waveform import column, read_table

# Port order of the kit's devices, for a break at one of their pins
KIT_PORTS = {"npn13g2": ("c", "b", "e", "bn")}

@dataclasses.dataclass(frozen=True)
class Break:
    """Where a loop is cut: the pin of one or more instances in a cell, on the loop's forward side.

    The instances are named, or, where on is given, they are every instance of model whose pins sit on those nets
    ((pin, net) pairs). An extracted netlist numbers its devices, so there only the connections find them."""

    cell: str
    instances: tuple
    pin: str
    model: str = ""
    on: tuple = ()

    def chooses(self, name, model, nodes, ports):
        if not self.on:
            return any(is_instance(name, wanted) for wanted in self.instances)
        if model.lower() != self.model.lower():
            return False
        order = ports.get(model.lower()) or KIT_PORTS.get(model.lower())
        if order is None or len(order) != len(nodes):
            return False
        return all(pin in order and nodes[order.index(pin)].lower() == net.lower() for pin, net in self.on)

    def described(self):
        if not self.on:
            return "instance " + " or ".join(self.instances)
        return f"{self.model} with " + " and ".join(f"{pin} on {net}" for pin, net in self.on)


@dataclasses.dataclass(frozen=True)
class Probe:
    """The probe that insert_probe placed: a series source from the head node to the forward node, and a shunt source."""

    loop: str
    cell: str
    head: str
    forward: str
    series: str
    shunt: str
    instances: tuple


@dataclasses.dataclass(frozen=True)
class Sweep:
    start_hz: float
    stop_hz: float
    points_per_decade: int


@dataclasses.dataclass(frozen=True)
class Margins:
    """Margins of one loop. pm_deg and ugf_hz are None where the loop gain never reaches 1, and gm_db is None where the
    phase never reaches -180 deg."""

    pm_deg: float
    ugf_hz: float
    gm_db: float
    low_gain_db: float
    peak_gain_db: float


# NETLIST
def insert_probe(netlist, loop, where):
    """The netlist with a Tian probe at a break, and the probe.

    Every instance named in the break has its pin moved to a new forward node. A series voltage source runs from the
    forward node to the node that the pin was on (the head), and a shunt current source feeds the forward node. Both are
    zero at DC and in AC until an analysis turns one on."""
    lines = logical_lines(netlist)
    start, end = subckt_span(lines, where.cell)
    ports = subckt_ports(lines)
    forward, series, shunt = f"probe_{loop}_fwd", f"vprobe_{loop}", f"iprobe_{loop}"
    body = "\n".join(lines[start:end])
    if any(re.search(rf"(?im)(^|\s){name}(\s|$)", body) for name in (forward, series, shunt)):
        raise MeasureError(f"{where.cell} already has a node or element named as the probe of loop {loop}")
    found, heads, others, found_connections = [], set(), {}, set()
    for index in range(start + 1, end):
        words = lines[index].split()
        if not words or words[0][0].lower() != "x":
            continue
        nodes, model = instance_nodes(words)
        connections = tuple(word.lower() for word in [*nodes, model])
        if not where.chooses(words[0], model, nodes, ports):
            others.setdefault(connections, []).append(words[0])
            continue
        found_connections.add(connections)
        order = ports.get(model.lower()) or KIT_PORTS.get(model.lower())
        if order is None:
            raise MeasureError(f"{where.cell}: {words[0]} is a {model}, whose ports are not known")
        if len(order) != len(nodes):
            raise MeasureError(f"{where.cell}: {words[0]} has {len(nodes)} nodes where {model} has {len(order)} ports")
        if where.pin.lower() not in order:
            raise MeasureError(f"{where.cell}: {model} has no pin {where.pin}")
        position = 1 + order.index(where.pin.lower())
        heads.add(words[position])
        words[position] = forward
        lines[index] = " ".join(words)
        found.append(words[0])
    if not found:
        raise MeasureError(f"{where.cell} has no {where.described()}")
    # A copy in parallel with a cut instance would carry the loop past the probe.
    if parallel := [name for connections in found_connections for name in others.get(connections, [])]:
        raise MeasureError(f"{where.cell}: {', '.join(parallel)} in parallel with {', '.join(found)} must be cut too")
    if len({head.lower() for head in heads}) != 1:
        raise MeasureError(f"{where.cell}: the {where.pin} pins of {', '.join(found)} sit on different nodes")
    head = heads.pop()
    lines[end:end] = [f"{series} {forward} {head} dc 0 ac 0", f"{shunt} 0 {forward} dc 0 ac 0"]
    return "\n".join(lines) + "\n", Probe(loop, where.cell, head, forward, series, shunt, tuple(found))


# DECK
def analysis_lines(probes, paths, modes, sweep):
    """Control lines that run, for each mode and loop, an operating point and the two AC analyses of Tian's method.

    probes and paths are keyed by loop; a path is the instance path of the probed cell in the deck. modes maps each mode,
    in order, to the control lines that set it from the previous one."""
    sweep_line = f"ac dec {sweep.points_per_decade} {sweep.start_hz:g} {sweep.stop_hz:g}"
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for mode, setting in modes.items():
        lines += [*setting, "op"]
        for loop, probe in probes.items():
            lines += [f"let head_{loop}_{mode}_v = v({paths[loop]}.{probe.forward})", f"print head_{loop}_{mode}_v"]
        lines.append("destroy all")
        for loop, probe in probes.items():
            series, shunt = f"v.{paths[loop]}.{probe.series}", f"i.{paths[loop]}.{probe.shunt}"
            lines += [
                f"alter @{series}[acmag]=1", sweep_line,
                f"let probe_re = real(v({paths[loop]}.{probe.forward}))",
                f"let probe_im = imag(v({paths[loop]}.{probe.forward}))",
                f"wrdata {loop}_{mode}_v.dat probe_re probe_im",
                f"alter @{series}[acmag]=0", "destroy all",
                f"alter @{shunt}[acmag]=1", sweep_line,
                f"let probe_re = real(i({series}))",
                f"let probe_im = imag(i({series}))",
                f"wrdata {loop}_{mode}_i.dat probe_re probe_im",
                f"alter @{shunt}[acmag]=0", "destroy all",
            ]
    return lines


# LOOP GAIN
def tian_loop_gain(forward_voltage, return_current):
    """Loop gain T from the two analyses at one break, with T positive at low frequency for negative feedback.

    forward_voltage is the forward node's voltage with 1 V in the series source, return_current the series source's
    current toward the head with 1 A of shunt current into the forward node. With the series source's own relations
    folded in, Middlebrook's (Tv Ti - 1) / (Tv + Ti + 2) reduces to (b - a) / (1 + a - b)."""
    a = np.asarray(forward_voltage, dtype=complex)
    b = np.asarray(return_current, dtype=complex)
    if a.shape != b.shape:
        raise MeasureError("the two injections have different lengths")
    denominator = 1 + a - b
    if np.any(denominator == 0) or np.any(a == 0):
        raise MeasureError("the break is shorted or open at some frequency, so the loop gain is unbounded")
    return (b - a) / denominator


def read_injection(path):
    table = read_table(path)
    return column(table, "frequency"), column(table, "probe_re") + 1j * column(table, "probe_im")


def read_loop(folder, loop, mode):
    """Frequencies and loop gain of one loop in one mode, from the files that analysis_lines has ngspice write."""
    f_voltage, forward_voltage = read_injection(Path(folder, f"{loop}_{mode}_v.dat"))
    f_current, return_current = read_injection(Path(folder, f"{loop}_{mode}_i.dat"))
    if f_voltage.shape != f_current.shape or np.any(f_voltage != f_current):
        raise MeasureError(f"the two analyses of {loop} in {mode} mode have different frequencies")
    return f_voltage, tian_loop_gain(forward_voltage, return_current)


def crossing(y, level, index):
    """Where y crosses the level between index and index + 1, as a share of the step."""
    return (level - y[index]) / (y[index + 1] - y[index])


def margins(f, t):
    """Phase margin, unity-gain frequency and gain margin of a loop gain t sampled at rising frequencies f.

    The phase is unwrapped from the lowest frequency. Where the gain crosses 1 more than once, the least margin is kept."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or len(f) < 3:
        raise MeasureError("a loop gain needs at least three frequencies")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(t)):
        raise MeasureError("the loop gain is not finite")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasureError("the frequencies do not rise from above zero")
    if np.any(t == 0):
        raise MeasureError("the loop gain is zero at some frequency, so the break does not close a loop")
    gain_db = 20 * np.log10(np.abs(t))
    phase_deg = np.degrees(np.unwrap(np.angle(t)))
    log_f = np.log10(f)
    if gain_db[-1] >= 0:
        raise MeasureError(f"the loop gain is still {gain_db[-1]:.1f} dB at {f[-1]:.3g} Hz, the end of the sweep")

    above = gain_db > 0
    steps = np.nonzero(above[1:] != above[:-1])[0]
    pm_deg = ugf_hz = None
    if len(steps):
        if t[0].real < 0:
            raise MeasureError(f"the loop gain lies more than 90 deg from 0 at {f[0]:.3g} Hz: the loop feeds back positively, "
                               "or the sweep starts above its poles")
        for index in steps:
            share = crossing(gain_db, 0.0, index)
            margin = 180 + phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
            if pm_deg is None or margin < pm_deg:
                pm_deg, ugf_hz = margin, 10 ** (log_f[index] + share * (log_f[index + 1] - log_f[index]))

    gm_db = None
    behind = phase_deg <= -180
    for index in np.nonzero(behind[1:] != behind[:-1])[0]:
        share = crossing(phase_deg, -180.0, index)
        margin = -(gain_db[index] + share * (gain_db[index + 1] - gain_db[index]))
        gm_db = margin if gm_db is None else min(gm_db, margin)
    pm_deg, ugf_hz, gm_db = (None if value is None else float(value) for value in (pm_deg, ugf_hz, gm_db))
    return Margins(pm_deg, ugf_hz, gm_db, float(gain_db[0]), float(np.max(gain_db)))


def least_margin(phase_margins):
    """The loop of least phase margin, and that margin, over {loop: margin}. A loop whose gain never reaches 1 has None and is
    passed over: it cannot oscillate, and has no margin to compare."""
    measured = {loop: margin for loop, margin in phase_margins.items() if margin is not None}
    if not measured:
        raise MeasureError("no loop gain reaches 1, so there is no phase margin to report")
    if not all(np.isfinite(margin) for margin in measured.values()):
        raise MeasureError("a phase margin is not finite")
    loop = min(measured, key=measured.get)
    return loop, measured[loop]


# WHOLE MEASUREMENT
def measure_loops(folder, netlist, breaks, paths, modes, sweep, before=(), circuit=(), title="* loop gain, Tian probes"):
    """Probe every break in the netlist and run the deck in the folder. Returns {(loop, mode): Margins}, the head node's DC
    voltage as {(loop, mode): volts}, and notes on the run."""
    folder = Path(folder)
    probes = {}
    for loop, where in breaks.items():
        netlist, probes[loop] = insert_probe(netlist, loop, where)
    (folder / "cells_probed.spice").write_text(netlist)
    write_deck(folder / "loops.sp", title, before, "cells_probed.spice", circuit, analysis_lines(probes, paths, modes, sweep))
    log = run_ngspice(folder / "loops.sp", folder)
    results, heads = {}, {}
    for mode in modes:
        for loop in breaks:
            results[loop, mode] = margins(*read_loop(folder, loop, mode))
            heads[loop, mode] = printed(log, f"head_{loop}_{mode}_v")
    notes = []
    if "transient op finished" in log.lower():
        notes.append("an operating point converged only through ngspice's transient fallback, so a node may be unsettled")
    return results, heads, notes
