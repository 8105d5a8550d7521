import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import ld_efficiency as eff  # noqa: E402
from ldmeas import MeasureError  # noqa: E402
from ldmeas.rf import available_dbm  # noqa: E402
from ldmeas.spice import run_ngspice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F0 = eff.F0
W = 2 * np.pi * F0
NETS = dict(out1="s1_out", in2="s2_in")


def time_axis(cycles, points_per_cycle=200, seed=5):
    """A transient-like time axis with uneven steps."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, int(cycles * points_per_cycle)) / (F0 * points_per_cycle)
    return np.concatenate([[0.0], np.cumsum(steps)])


def parallel(r, c):
    return 1 / (1 / r + 1j * W * c)


# IMPEDANCES
def test_shunt_load_gives_back_a_known_resistor_and_capacitor():
    element = eff.shunt_load(parallel(700.0, 3.8e-12))
    assert element["r"] == pytest.approx(700.0, rel=1e-9)
    assert element["c"] == pytest.approx(3.8e-12, rel=1e-9)
    assert "l" not in element


def test_series_source_gives_back_a_known_resistor_and_capacitor():
    element = eff.series_source(16.0 + 1 / (1j * W * 0.26e-12))
    assert element["r"] == pytest.approx(16.0, rel=1e-9)
    assert element["c"] == pytest.approx(0.26e-12, rel=1e-9)
    assert "l" not in element


def test_inductive_impedances_take_an_inductor():
    z = 5.0 + 30.0j
    source = eff.series_source(z)
    assert source["c"] == pytest.approx(100e-12)
    assert eff.element_impedance(source, "series") == pytest.approx(z, rel=1e-9)
    load = eff.shunt_load(z)
    assert "c" not in load
    assert eff.element_impedance(load, "shunt") == pytest.approx(z, rel=1e-9)


@pytest.mark.parametrize("z", [0.64 - 21.3j, 16.3 - 308.0j, 2.4 - 19.6j])
def test_realised_terminations_give_the_impedance_back(z):
    assert eff.element_impedance(eff.shunt_load(z), "shunt") == pytest.approx(z, rel=1e-9)
    assert eff.element_impedance(eff.series_source(z), "series") == pytest.approx(z, rel=1e-9)


def test_termination_lines():
    assert eff.load_lines("x", {"r": 700.0, "c": 3.8e-12}) == ["rterm x 0 700", "cterm x 0 3.8e-12"]
    assert eff.load_lines("x", {"r": 10.0, "l": 1e-9}) == ["rterm x 0 10", "lterm x 0 1e-09"]
    lines = eff.source_lines("s1_out", {"r": 16.0, "c": 2.6e-13}, "0")
    assert lines == ["bdrv drv 0 v = 0", "rdrv drv drv_r 16", "cdrv drv_r s1_out 2.6e-13"]


def test_stage_impedances_of_known_networks_through_ngspice(tmp_path):
    """A resistor and capacitor in parallel stand for stage 2's input and another pair for stage 1's output, each
    behind its probe as in the core."""
    deck = tmp_path / "known.sp"
    circuit = ["* known networks", "vsrc src 0 dc 0 ac 1", "rsrc src s2_in 50", "vp_in2 s2_in s2_in_probe 0",
               "rin2 s2_in_probe 0 700", "cin2 s2_in_probe 0 3.8p", "iinj 0 s1_out_probe dc 0 ac 0",
               "vp_out1 s1_out s1_out_probe 0", "rout1 s1_out 0 5.8k", "cout1 s1_out 0 0.26p"]
    control = eff.small_signal_control("known", NETS)
    deck.write_text("\n".join([*circuit, ".control", *control, ".endc", ".end"]) + "\n")
    run_ngspice(deck, tmp_path)
    found = eff.stage_impedances(eff.ac_phasors(tmp_path / "ac0_known.dat"), eff.ac_phasors(tmp_path / "ac1_known.dat"))
    assert found["zin2"] == pytest.approx(parallel(700.0, 3.8e-12), rel=1e-6)
    assert found["zout1"] == pytest.approx(parallel(5.8e3, 0.26e-12), rel=1e-6)
    load = eff.shunt_load(found["zin2"])
    assert load["r"] == pytest.approx(700.0, rel=1e-6) and load["c"] == pytest.approx(3.8e-12, rel=1e-6)


def test_probe_current_the_wrong_way_fails():
    forward = dict(v_in2=1.0 + 0j, i_in2=-0.01 + 0j, v_out1=1.0 + 0j, i_out1=-0.001 + 0j)
    found = eff.stage_impedances(forward, forward)
    with pytest.raises(MeasureError):
        eff.shunt_load(found["zin2"])
    assert found["zout1"].real == pytest.approx(1000.0)


@pytest.mark.parametrize("v, i", [(1.0, 0.0), (0.0, 1.0), (np.nan, 1.0), (1.0, np.inf)])
def test_impedance_without_a_reading_fails(v, i):
    with pytest.raises(MeasureError):
        eff.impedance(v, i)


@pytest.mark.parametrize("z", [-5 - 20j, 0 - 20j, complex(np.nan, 1)])
def test_active_or_missing_impedance_fails(z):
    with pytest.raises(MeasureError):
        eff.shunt_load(z)
    with pytest.raises(MeasureError):
        eff.series_source(z)


def test_ac_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        eff.ac_phasors(tmp_path / "absent.dat")
    names = " ".join(f"{v}_re {v}_im" for v in eff.AC_VECTORS)
    (tmp_path / "garbled.dat").write_text(f"frequency {names}\n1.95e9 1 0 0.1 0 1 0 0.1 nan_here\n")
    with pytest.raises(MeasureError):
        eff.ac_phasors(tmp_path / "garbled.dat")
    (tmp_path / "two.dat").write_text(f"frequency {names}\n" + "1.95e9 1 0 0.1 0 1 0 0.1 0\n" * 2)
    with pytest.raises(MeasureError):
        eff.ac_phasors(tmp_path / "two.dat")
    (tmp_path / "short.dat").write_text("frequency v_out1_re v_out1_im\n1.95e9 1 0\n")
    with pytest.raises(MeasureError):
        eff.ac_phasors(tmp_path / "short.dat")


def test_operating_point_voltages():
    found = eff.op_voltages(CASES / "op_point.raw")
    assert found["vcc"] == pytest.approx(1.9)
    assert found["xdut.n1"] == pytest.approx(0.85)
    with pytest.raises(MeasureError):
        eff.op_voltages(CASES / "absent.raw")


# POWER READINGS
def test_tone_power_of_known_voltage_and_current():
    t = time_axis(30)
    v = 2.0 * np.cos(W * t + 0.3) + 1.9
    i = 0.05 * np.cos(W * t + 0.3 - 0.7) + 0.02
    assert eff.tone_power(t, v, i, 5 / F0, 20) == pytest.approx(0.5 * 2.0 * 0.05 * np.cos(0.7), rel=1e-3)
    assert eff.tone_power(t, v, -i, 5 / F0, 20) == pytest.approx(-0.5 * 2.0 * 0.05 * np.cos(0.7), rel=1e-3)


def test_load_power_of_a_known_sine():
    t = time_axis(30)
    v = 1.5 * np.sin(W * t) + 0.2 * np.sin(2 * W * t)
    assert eff.load_power(t, v, 3 / F0, 20) == pytest.approx(1.5 ** 2 / 100, rel=1e-3)
    assert eff.load_power(t, v, 3 / F0, 20, r=25) == pytest.approx(1.5 ** 2 / 50, rel=1e-3)


def stage_table(cycles=40, i_vcc1=9.3e-3, i_vcc2=53.7e-3, creep=0.0):
    t = time_axis(cycles)
    return {"time": t, "out": 1.2 * np.sin(W * t + 0.5) * (1 + creep * t * F0 / cycles),
            "v_out1": 0.4 * np.cos(W * t), "i_out1": 6e-3 * np.cos(W * t - 0.9),
            "i_vcc1": i_vcc1 + 2e-3 * np.sin(W * t), "i_vcc2": i_vcc2 + 5e-3 * np.sin(2 * W * t),
            "src": 0.8 * np.sin(W * t)}


def test_window_readings_of_known_signals():
    readings, drifts = eff.window_readings(stage_table(), 10 / F0, 20, 2.0)
    assert readings["pout_w"] == pytest.approx(1.2 ** 2 / 100, rel=1e-3)
    assert readings["p_out1_w"] == pytest.approx(0.5 * 0.4 * 6e-3 * np.cos(0.9), rel=1e-3)
    assert readings["pdc1_w"] == pytest.approx(2.0 * 9.3e-3, rel=1e-3)
    assert readings["pdc2_w"] == pytest.approx(2.0 * 53.7e-3, rel=1e-3)
    assert abs(readings["v_out1"]) == pytest.approx(0.4, rel=1e-3)
    assert max(drifts.values()) < 1e-4


def test_window_readings_keep_the_stages_apart():
    readings, _ = eff.window_readings(stage_table(i_vcc1=53.7e-3, i_vcc2=9.3e-3), 10 / F0, 20, 2.0)
    assert readings["pdc1_w"] == pytest.approx(2.0 * 53.7e-3, rel=1e-3)
    assert readings["pdc2_w"] == pytest.approx(2.0 * 9.3e-3, rel=1e-3)


def test_unsettled_window_fails():
    with pytest.raises(MeasureError, match="output power"):
        eff.window_readings(stage_table(creep=0.05), 10 / F0, 20, 2.0)
    table = stage_table()
    table["i_vcc2"] = table["i_vcc2"] * (1 + 0.01 * table["time"] * F0 / 40)
    with pytest.raises(MeasureError, match="stage 2"):
        eff.window_readings(table, 10 / F0, 20, 2.0)


def test_window_readings_missing_or_garbled_fail():
    table = stage_table()
    del table["i_out1"]
    with pytest.raises(MeasureError):
        eff.window_readings(table, 10 / F0, 20, 2.0)
    with pytest.raises(MeasureError):
        eff.window_readings(stage_table(), 10 / F0, 21, 2.0)
    with pytest.raises(MeasureError):
        eff.window_readings({"time": stage_table()["time"]}, 10 / F0, 20, 2.0)
    with pytest.raises(MeasureError):
        eff.window_readings(stage_table(i_vcc1=-9.3e-3), 10 / F0, 20, 2.0)
    with pytest.raises(MeasureError):
        eff.window_readings(stage_table(), 35 / F0, 20, 2.0)


@pytest.mark.parametrize("first, second", [(1.0, -1.0), (0.0, 1.0), (np.nan, 1.0)])
def test_settled_needs_positive_readings(first, second):
    with pytest.raises(MeasureError):
        eff.settled(first, second, 1e-3, "a power")


def test_settled_in_both_orders():
    assert eff.settled(1.0, 1.0005, 1e-3, "a power")[0] == pytest.approx(1.00025)
    for pair in ((1.0, 1.002), (1.002, 1.0)):
        with pytest.raises(MeasureError):
            eff.settled(*pair, 1e-3, "a power")
    assert eff.settled(1.0, 1.002, 0.01, "a power", in_db=True)[1] == pytest.approx(10 * np.log10(1.002))


def stepped(levels_dbm, gains_db, hold, creep_db=0.0):
    """A stepped tone at the source and a stage's output with a known gain for each level."""
    t = time_axis(hold * len(levels_dbm) + 1)
    level = np.minimum((t * F0 // hold).astype(int), len(levels_dbm) - 1)
    amplitude = eff.source_amplitude(np.asarray(levels_dbm))[level]
    gain = 10 ** (np.asarray(gains_db)[level] / 20)
    # The output creeps up through the last level's hold.
    gain = gain * np.where(level == len(levels_dbm) - 1, 10 ** (creep_db * (t * F0 % hold) / hold / 20), 1)
    return {"time": t, "src": amplitude * np.sin(W * t), "out": gain * amplitude / 2 * np.sin(W * t)}


def test_sweep_readings_of_a_known_compression():
    levels, gains = [-36, -35, -14, -13, -12], [26.1, 26.1, 25.4, 25.1, 24.9]
    table = stepped(levels, gains, 40)
    found, pout, drift = eff.sweep_readings(table, eff.source_amplitude(levels), 40)
    assert found == pytest.approx(levels, abs=2e-3)
    assert np.subtract(pout, found) == pytest.approx(gains, abs=2e-3)
    assert drift < 1e-3


def test_sweep_readings_unsettled_or_wrong_level_fail():
    levels, gains = [-36, -35, -14], [26.1, 26.1, 25.4]
    with pytest.raises(MeasureError, match="gain of level 2"):
        eff.sweep_readings(stepped(levels, gains, 40, creep_db=0.2), eff.source_amplitude(levels), 40)
    with pytest.raises(MeasureError, match="level 1"):
        eff.sweep_readings(stepped(levels, gains, 40), eff.source_amplitude([-36, -35.1, -14]), 40)


# EFFICIENCY FORMULA
def test_cascade_formula_with_unequal_stages_in_both_orders():
    assert eff.cascade_efficiency(0.02, 0.16, 45.0) == pytest.approx(1 / (1 / 0.16 + 1 / (45 * 0.02)), rel=1e-12)
    assert eff.cascade_efficiency(0.02, 0.16, 45.0) == pytest.approx(0.1358490566, rel=1e-9)
    assert eff.cascade_efficiency(0.16, 0.02, 45.0) == pytest.approx(0.01994459834, rel=1e-9)


WHOLE = dict(pout_w=16e-3, pdc1_w=18e-3, pdc2_w=107e-3)
STAGE1 = dict(p_out1_w=0.35e-3, pdc1_w=18e-3)
STAGE2 = dict(p_out1_w=0.35e-3, pout_w=16e-3, pdc2_w=107e-3)


def test_stages_that_match_the_core_give_no_error():
    figures = eff.stage_figures(WHOLE, STAGE1, STAGE2)
    assert figures["etot_whole_pct"] == pytest.approx(12.8, rel=1e-12)
    assert figures["etot_formula_pct"] == pytest.approx(12.8, rel=1e-12)
    assert figures["etot_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["e1_pct"] == pytest.approx(100 * 0.35 / 18)
    assert figures["e2_pct"] == pytest.approx(100 * 16 / 107)
    assert figures["g2_db"] == pytest.approx(10 * np.log10(16 / 0.35))


def test_a_stage_off_the_core_gives_its_error_in_either_stage():
    # Stage 1 alone delivers 20% more: 1/Etot = 107/16 + 18 * 0.35 / (16 * 0.42) = 7.625
    figures = eff.stage_figures(WHOLE, dict(STAGE1, p_out1_w=0.42e-3), STAGE2)
    assert figures["etot_formula_pct"] == pytest.approx(100 / 7.625, rel=1e-9)
    assert figures["etot_error_pct"] == pytest.approx(100 * (100 / 7.625 / 12.8 - 1), rel=1e-9)
    # Stage 2 alone draws 10% less: 1/Etot = 96.3/16 + 18/16 = 7.14375
    figures = eff.stage_figures(WHOLE, STAGE1, dict(STAGE2, pdc2_w=96.3e-3))
    assert figures["etot_formula_pct"] == pytest.approx(100 / 7.14375, rel=1e-9)
    assert figures["etot_error_pct"] == pytest.approx(100 * (100 / 7.14375 / 12.8 - 1), rel=1e-9)


def test_error_is_symmetric_in_sign():
    assert eff.error_pct(1.05, 1.0) == pytest.approx(5.0)
    assert eff.error_pct(0.95, 1.0) == pytest.approx(5.0)
    assert eff.error_pct(1.0, 1.05) == pytest.approx(100 * (1 - 1 / 1.05))


@pytest.mark.parametrize("values", [(0, 0.16, 45), (0.02, -0.16, 45), (0.02, 0.16, np.nan), (1.2, 0.16, 45),
                                    (0.02, 1.5, 45)])
def test_cascade_formula_rejects_bad_inputs(values):
    with pytest.raises(MeasureError):
        eff.cascade_efficiency(*values)


def test_missing_or_bad_stage_readings_fail():
    for readings in (dict(WHOLE, pdc2_w=-1e-3), {k: v for k, v in WHOLE.items() if k != "pout_w"}):
        with pytest.raises(MeasureError):
            eff.stage_figures(readings, STAGE1, STAGE2)
    with pytest.raises(MeasureError):
        eff.stage_figures(WHOLE, {"p_out1_w": 0.35e-3}, STAGE2)
    with pytest.raises(MeasureError):
        eff.stage_figures(WHOLE, STAGE1, dict(STAGE2, p_out1_w=0.0))
    with pytest.raises(MeasureError):
        eff.error_pct(np.nan, 0.1)


# STAGE 2 DRIVE
LEVELS = [dict(p_out1_w=1.0e-4, pout_w=4.0e-3, pdc2_w=0.100), dict(p_out1_w=1.2e-4, pout_w=4.6e-3, pdc2_w=0.104)]


@pytest.mark.parametrize("levels", [LEVELS, LEVELS[::-1]])
def test_delivered_power_interpolation_in_both_orders(levels):
    found = eff.at_delivered(levels, 1.1e-4)
    share = np.log(1.1) / np.log(1.2)
    assert found["pout_w"] == pytest.approx(4.0e-3 * (4.6 / 4.0) ** share, rel=1e-12)
    assert found["pdc2_w"] == pytest.approx(0.100 * 1.04 ** share, rel=1e-12)
    assert found["p_out1_w"] == 1.1e-4


def test_delivered_power_outside_or_bad_levels_fail():
    for target in (0.9e-4, 1.3e-4, 0.0, np.nan):
        with pytest.raises(MeasureError):
            eff.at_delivered(LEVELS, target)
    with pytest.raises(MeasureError):
        eff.at_delivered(LEVELS[:1], 1.0e-4)
    with pytest.raises(MeasureError):
        eff.at_delivered([dict(LEVELS[0]), dict(LEVELS[0])], 1.0e-4)
    with pytest.raises(MeasureError):
        eff.at_delivered([LEVELS[0], {"p_out1_w": 1.2e-4, "pout_w": 4.6e-3}], 1.1e-4)
    with pytest.raises(MeasureError):
        eff.at_delivered([LEVELS[0], {"pout_w": 4.6e-3, "pdc2_w": 0.1}], 1.1e-4)


def test_corrected_drive():
    # One dB of delivered power a dB of drive, 0.1 dB short at the centre
    assert eff.corrected_drive(1.0, -10.25, -9.75, -9.9) == pytest.approx(10 ** (0.1 / 20))
    # Two dB a dB, 0.2 dB over
    assert eff.corrected_drive(2.0, -10.5, -9.5, -10.2) == pytest.approx(2.0 * 10 ** (-0.1 / 20))
    with pytest.raises(MeasureError):
        eff.corrected_drive(1.0, -9.75, -10.25, -9.9)


def test_predicted_drive():
    whole = dict(v_out1=1.0 + 0j, i_out1=0.01j)
    assert eff.predicted_drive(whole, 10 - 300j) == pytest.approx(abs(4.0 + 0.1j))


# DECKS
def amplitude_at(expression, time):
    """The amplitude of a tone() expression at a time, evaluated in Python."""
    body = expression.split(") * sin(")[0].lstrip("(")
    body = re.sub(r"\(time >= (\S+) \? (\S+) : 0\)", r"(\2 if time >= \1 else 0)", body)
    return eval(body, {"time": time})


def test_tone_holds_each_level():
    levels = [0.01, 0.02, 0.05]
    expression = eff.tone(levels, 59, 39)
    for time, wanted in ((1e-9, 0.01), (58.5 / F0, 0.01), (59.5 / F0, 0.02), (97.5 / F0, 0.02), (98.5 / F0, 0.05)):
        assert amplitude_at(expression, time) == pytest.approx(wanted, rel=1e-6)
    assert eff.tone([0.3], 98, 0) == f"(0.3) * sin({2 * np.pi * F0:.12g}*time)"


def test_source_amplitude_is_the_available_power():
    assert float(available_dbm(eff.source_amplitude(-12.5))) == pytest.approx(-12.5, abs=1e-9)
    assert eff.source_amplitude(0.0) == pytest.approx(2 * np.sqrt(2 * 50 * 1e-3))


def test_check_level():
    eff.check_level(1.0, 1.0 * 10 ** (0.02 / 20), "a source")
    with pytest.raises(MeasureError):
        eff.check_level(1.0, 10 ** (0.05 / 20), "a source")


CORE = [("xstage1", ["s1_in", "s1_out", "iref1", "rep1", "vcc1", "0"], "ld_stage1", "xstage1 ..."),
        ("xmatch_in", ["rfin", "s1_in", "0"], "ld_match_in", "xmatch_in ..."),
        ("xmatch_inter", ["s1_out_probe", "s2_in", "mode_hv", "vcc1", "0"], "ld_match_inter", "xmatch_inter ..."),
        ("xstage2", ["s2_in_probe", "s2_out", "iref2", "rep2", "vcc2", "0"], "ld_stage2", "xstage2 ..."),
        ("xmatch_out", ["s2_out", "rfout", "vcc2", "0"], "ld_match_out", "xmatch_out ..."),
        ("xdac", ["iref", "iref1", "iref2", "ith", "idet", "mode_hv", "mode_hv_b", "vcc", "0"], "ld_dac", "xdac ..."),
        ("xsense", ["rep1", "rep2", "mode_sense", "sense1", "sense2", "vddl", "0"], "ld_sense", "xsense ..."),
        ("xdetector", ["rfout", "vdet", "idet", "vddl", "0"], "ld_detector", "xdetector ...")]


def test_each_stage_alone_holds_the_nets_it_shared_with_the_bias():
    kept, shared = eff.without(CORE, {"ld_stage2", "ld_match_out"}, {"s2_in_probe", "rfout"})
    assert [name for name, *_ in kept] == ["xstage1", "xmatch_in", "xmatch_inter", "xdac", "xsense", "xdetector"]
    assert shared == ["iref2", "rep2"]
    kept, shared = eff.without(CORE, {"ld_stage1", "ld_match_in"}, {"s1_out", "rfin"})
    assert shared == ["iref1", "rep1"]
    assert eff.holds(shared, {"iref1": 1.55, "rep1": 0.868}) == ["vhold_iref1 iref1 0 1.55", "vhold_rep1 rep1 0 0.868"]


def test_a_missing_cell_or_voltage_fails():
    with pytest.raises(MeasureError):
        eff.without(CORE, {"ld_stage3"}, set())
    with pytest.raises(MeasureError):
        eff.holds(["iref2"], {"iref1": 1.55})


def test_the_core_splits_into_its_stages():
    probes, instances, nets = eff.core_instances(eff.top_text())
    cells = [cell for _, _, cell, _ in instances]
    for cell in ("ld_stage1", "ld_stage2", "ld_match_in", "ld_match_inter", "ld_match_out", "ld_dac"):
        assert cells.count(cell) == 1
    assert [line.split()[0] for line in probes] == ["vp_out1", "vp_in2"]
    _, shared = eff.without(instances, {"ld_stage2", "ld_match_out"}, {f"{nets['in2']}_probe", "rfout"})
    assert shared == ["iref2", "rep2"]


def test_figure_names_put_the_mode_before_the_unit():
    assert eff.figure_name("etot_error_pct", "high") == "etot_error_high_pct"
    assert eff.figure_name("g2_db", "low") == "g2_low_db"
