import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import ld_deck  # noqa: E402
import ld_loops  # noqa: E402
from ldmeas import MeasureError  # noqa: E402
from ldmeas.loop import Break, Sweep, insert_probe, least_margin, margins, measure_loops, read_loop, tian_loop_gain  # noqa: E402
from ldmeas.spice import run_ngspice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TWO_POLE = CASES / "loop_two_pole.spice"
TWO_POLE_BREAK = {"amp": Break("two_pole_loop", ("xamp1",), "in")}
SWEEP = Sweep(1e3, 1e11, 40)


def two_pole_gain(f, gm2):
    """Loop gain of tests/cases/loop_two_pole.spice, with xamp2's input and xamp1's input load on their nodes."""
    s = 2j * np.pi * np.asarray(f)
    mid = 1 / (1 / 1e3 + 1 / 1e12 + s * (159e-12 + 1e-18))
    node_a = 1 / (1 / 2e3 + 1 / 2e3 + s * (1e-12 + 0.75e-12))
    return 10e-3 * mid * gm2 * node_a


def unity_crossing(f, t):
    """Frequency and phase margin at |t| = 1 by a dense search, for a loop whose phase stays within (-180, 0]."""
    index = np.argmin(np.abs(np.abs(t) - 1))
    return f[index], 180 + np.degrees(np.angle(t[index]))


# TIAN'S METHOD
def test_tian_gain_of_loaded_amplifier():
    # An amplifier of gain -A behind Zo drives the cut, whose forward side is loaded by Zi.
    f = np.logspace(3, 9, 50)
    s = 2j * np.pi * f
    gain = 300 / (1 + s / 2e5)
    zi = 1 / (1 / 5e3 + s * 2e-12)
    zo = 800 + s * 1e-7
    forward_voltage = zi / (zi + zo + gain * zi)
    return_current = zi * (1 + gain) / (zo + zi * (1 + gain))
    expected = gain * zi / (zi + zo)
    assert np.allclose(tian_loop_gain(forward_voltage, return_current), expected, rtol=1e-9)


def test_tian_gain_of_lengths_that_differ_fails():
    with pytest.raises(MeasureError):
        tian_loop_gain(np.ones(3), np.ones(4))


# MARGINS
def test_margins_of_two_pole_loop():
    f = np.logspace(2, 10, 321)
    t = 1000 / ((1 + 1j * f / 1e4) * (1 + 1j * f / 5e6))
    dense = np.logspace(6, 8, 400001)
    ugf, pm = unity_crossing(dense, 1000 / ((1 + 1j * dense / 1e4) * (1 + 1j * dense / 5e6)))
    found = margins(f, t)
    assert found.pm_deg == pytest.approx(pm, abs=0.3)
    assert found.ugf_hz == pytest.approx(ugf, rel=0.01)
    assert found.gm_db is None
    assert found.low_gain_db == pytest.approx(60, abs=0.01)


def test_gain_margin_of_three_pole_loop():
    # (1 + s/p)^3 turns by 180 deg at sqrt(3) p, where its magnitude is 8.
    f = np.logspace(3, 9, 241)
    found = margins(f, 20 / (1 + 1j * f / 1e5) ** 3)
    assert found.gm_db == pytest.approx(20 * np.log10(8 / 20), abs=0.05)
    assert found.pm_deg < 0


def test_margins_of_weak_loop_are_absent():
    f = np.logspace(3, 9, 61)
    found = margins(f, 0.5 / (1 + 1j * f / 1e6))
    assert found.pm_deg is None and found.ugf_hz is None
    assert found.peak_gain_db == pytest.approx(20 * np.log10(0.5), abs=0.01)


def test_positive_feedback_fails():
    f = np.logspace(3, 9, 61)
    with pytest.raises(MeasureError):
        margins(f, -100 / (1 + 1j * f / 1e5))


def test_crossover_beyond_sweep_fails():
    f = np.logspace(3, 6, 61)
    with pytest.raises(MeasureError):
        margins(f, 1e4 / (1 + 1j * f / 1e4))


def test_frequencies_out_of_order_fail():
    f = np.logspace(3, 9, 61)[::-1]
    with pytest.raises(MeasureError):
        margins(f, 100 / (1 + 1j * f / 1e5))


# WORST LOOP
@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a")])
def test_least_margin_in_both_orders(order):
    values = {"a": 61.5, "b": None, "c": 48.25}
    loop, margin = least_margin({name: values[name] for name in order})
    assert (loop, margin) == ("c", 48.25)


def test_least_margin_with_no_crossing_fails():
    with pytest.raises(MeasureError):
        least_margin({"a": None, "b": None})


# PROBE
MIRROR = """.subckt ld_stage1 in out iref1 rep1 vcc gnd
XQD2 iref1 iref1 m gnd npn13G2 nx=10
XQF[1] vcc iref1 vb gnd npn13G2 nx=10
XQF[0] vcc iref1 vb gnd npn13G2
+ nx=10
XR1 vb in gnd rppd w=1e-6 l=4e-6 m=1 b=0
.ends ld_stage1
"""


def test_probe_moves_each_follower_base():
    text, probe = insert_probe(MIRROR, "stage1", Break("ld_stage1", ("XQF",), "b"))
    lines = text.splitlines()
    assert "XQF[1] vcc probe_stage1_fwd vb gnd npn13G2 nx=10" in lines
    assert "XQF[0] vcc probe_stage1_fwd vb gnd npn13G2 nx=10" in lines
    assert "XQD2 iref1 iref1 m gnd npn13G2 nx=10" in lines
    assert "vprobe_stage1 probe_stage1_fwd iref1 dc 0 ac 0" in lines
    assert "iprobe_stage1 0 probe_stage1_fwd dc 0 ac 0" in lines
    assert lines.index("iprobe_stage1 0 probe_stage1_fwd dc 0 ac 0") < lines.index(".ends ld_stage1")
    assert probe.head == "iref1"


@pytest.mark.parametrize("where", [
    Break("ld_stage1", ("XQX",), "b"),
    Break("ld_stage2", ("XQF",), "b"),
    Break("ld_stage1", ("XQF",), "g"),
    Break("ld_stage1", ("XQF[1]",), "b"),
    Break("ld_stage1", ("XQF", "XQD2"), "c"),
])
def test_probe_at_bad_break_fails(where):
    # In order: no such instance, no such cell, no such pin, a parallel copy left uncut, pins on two nodes
    with pytest.raises(MeasureError):
        insert_probe(MIRROR, "stage1", where)


EXTRACTED_MIRROR = """.subckt ld_stage1 in out iref1 rep1 vcc gnd
XQD2 iref1 iref1 m gnd npn13g2 nx=10
X120 vcc iref1 vb gnd npn13g2 nx=10
X121 vcc iref1 vb gnd npn13g2 nx=10
X7 iref1 m bref gnd npn13g2 nx=1
.ends ld_stage1
"""
FOLLOWERS = Break("ld_stage1", (), "b", model="npn13g2", on=(("e", "vb"),))


def test_probe_finds_numbered_followers_by_their_emitters():
    text, probe = insert_probe(EXTRACTED_MIRROR, "stage1", FOLLOWERS)
    lines = text.splitlines()
    assert "X120 vcc probe_stage1_fwd vb gnd npn13g2 nx=10" in lines
    assert "X121 vcc probe_stage1_fwd vb gnd npn13g2 nx=10" in lines
    assert "X7 iref1 m bref gnd npn13g2 nx=1" in lines
    assert probe.instances == ("X120", "X121")
    assert probe.head == "iref1"


@pytest.mark.parametrize("where", [
    Break("ld_stage1", (), "b", model="npn13g2", on=(("e", "vbias"),)),
    Break("ld_stage1", (), "b", model="rppd", on=(("e", "vb"),)),
    Break("ld_stage1", (), "b", model="npn13g2", on=(("c", "iref1"),)),
])
def test_probe_by_connections_fails_where_nothing_or_too_much_matches(where):
    # In order: no such net, no such model, two instances whose bases sit on different nodes
    with pytest.raises(MeasureError):
        insert_probe(EXTRACTED_MIRROR, "stage1", where)


# WHOLE MEASUREMENT
def test_two_pole_loop_through_ngspice(tmp_path):
    modes = {"nominal": [], "double": ["alter @g.xloop.xamp2.gout[gain]=-0.02"]}
    results, heads, notes = measure_loops(tmp_path, TWO_POLE.read_text(), TWO_POLE_BREAK, {"amp": "xloop"}, modes, SWEEP,
                                          circuit=["xloop 0 two_pole_loop"])
    assert notes == []
    dense = np.logspace(6, 9, 300001)
    for mode, gm2 in (("nominal", 10e-3), ("double", 20e-3)):
        ugf, pm = unity_crossing(dense, two_pole_gain(dense, gm2))
        assert results["amp", mode].pm_deg == pytest.approx(pm, abs=1.0)
        assert results["amp", mode].ugf_hz == pytest.approx(ugf, rel=0.02)
        assert heads["amp", mode] == pytest.approx(0, abs=1e-9)
    assert results["amp", "nominal"].pm_deg - results["amp", "double"].pm_deg > 10


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(MeasureError, match="ngspice"):
        measure_loops(tmp_path, TWO_POLE.read_text(), TWO_POLE_BREAK, {"amp": "xloop"}, {"nominal": []}, SWEEP,
                      circuit=["xloop 0 no_such_cell"])


def test_wrong_instance_path_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure_loops(tmp_path, TWO_POLE.read_text(), TWO_POLE_BREAK, {"amp": "xother"}, {"nominal": []}, SWEEP,
                      circuit=["xloop 0 two_pole_loop"])


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureError):
        run_ngspice(tmp_path / "absent.sp", tmp_path)


def test_missing_or_garbled_data_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_loop(tmp_path, "amp", "nominal")
    (tmp_path / "amp_nominal_v.dat").write_text("frequency probe_re probe_im\n1e3 0.5 0.0\n2e3 0.5\n")
    (tmp_path / "amp_nominal_i.dat").write_text("frequency probe_re probe_im\n1e3 0.9 0.0\n2e3 0.9 0.0\n")
    with pytest.raises(MeasureError):
        read_loop(tmp_path, "amp", "nominal")


# COMMAND
def test_command_without_signoff_files_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ld_loops.main([]) != 0
    monkeypatch.delenv("SIGNOFF_DIR")
    assert ld_loops.main([]) != 0


def test_command_without_stage_fails(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* empty\n")
    (tmp_path / "cells.spice").write_text(MIRROR)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ld_loops.main([]) != 0


CORE_TOP = """.subckt ld_core a b vcc gnd
xone a b vcc gnd ld_stage1
xtwo b a vcc gnd ld_dac
.ends ld_core
"""


def test_unknown_loop_fails():
    assert ld_loops.main(["stage3"]) != 0


def test_one_loop_is_chosen():
    assert list(ld_loops.chosen_breaks(["stage2"])) == ["stage2"]
    assert list(ld_loops.chosen_breaks([])) == ["stage1", "stage2"]


def test_blocks_missing_from_the_netlist_come_from_their_schematics(tmp_path):
    (tmp_path / "ld_dac.spice").write_text(".subckt ld_dac a b vcc gnd\n.ends\n")
    includes = ld_deck.library_includes(".subckt ld_stage1 a b vcc gnd\n.ends\n", CORE_TOP, tmp_path)
    assert f".include {tmp_path / 'ld_dac.spice'}" in includes
    assert not any("ld_stage1" in line for line in includes)
    assert f".include {ld_deck.COIL}" in includes


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(MeasureError):
        ld_deck.library_includes(".subckt ld_stage1 a b vcc gnd\n.ends\n", CORE_TOP, tmp_path)
