import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import ld_model  # noqa: E402
from ldmeas import MeasureError  # noqa: E402
from ldmeas.fit import am_am, fit_am_am, fit_am_pm, least_squares, saleh_phase  # noqa: E402
from ldmeas.rf import p1db  # noqa: E402
from ldmeas.spice import nodeset_lines  # noqa: E402
from ldmeas.tone import cycle_mean  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F0 = 1.95e9
HIGH = dict(gain=20.0, v_sat=2.4, smooth=1.2, a_soft=0.05, soft=0.02, phase=-0.28, phi_sat=-0.15, a_phi=0.1, a_max=0.3)
LOW = dict(gain=16.0, v_sat=1.3, smooth=1.5, a_soft=0.03, soft=0.08, phase=-0.5, phi_sat=0.2, a_phi=0.05, a_max=0.3)
AM_AM = ("gain", "v_sat", "smooth", "a_soft", "soft")


def curve(a, case):
    return am_am(a, **{name: case[name] for name in AM_AM})


def input_levels(start=-27, stop=-5, step=0.1):
    pin = np.arange(start, stop + step / 2, step)
    return pin, ld_model.amplitude(pin)


# CYCLE MEAN
def test_cycle_mean_is_the_dc_part():
    t = np.linspace(0, 10 / F0, 4001)
    v = 0.125 + 0.5 * np.sin(2 * np.pi * F0 * t + 0.3)
    assert cycle_mean(t, v, F0, 2 / F0, 3) == pytest.approx(0.125, abs=1e-4)


def test_cycle_mean_outside_the_waveform_fails():
    t = np.linspace(0, 2 / F0, 401)
    with pytest.raises(MeasureError):
        cycle_mean(t, np.ones_like(t), F0, 1 / F0, 2)


# AM-AM AND AM-PM FITS
@pytest.mark.parametrize("case", [HIGH, LOW], ids=["sharp", "soft"])
def test_am_am_fit_recovers_its_curve(case):
    _, a = input_levels(-40, -3, 0.5)
    found, rms = fit_am_am(a, curve(a, case))
    assert rms < 2e-3
    assert found["gain"] == pytest.approx(case["gain"], rel=1e-3)
    assert found["v_sat"] == pytest.approx(case["v_sat"], rel=0.02)
    assert np.allclose(curve(a, found), curve(a, case), rtol=2e-4)


def test_am_am_is_flat_at_small_signal_and_bounded():
    # A third-order onset: 40 dB under the soft knee the gain lies within 1e-4 dB of its small-signal value, 20 dB
    # under it within 0.01 dB.
    a = np.array([3e-4, 3e-3, 1e3])
    gain_db = 20 * np.log10(curve(a, LOW) / a / LOW["gain"])
    assert abs(gain_db[0]) < 1e-4 and 1e-3 < abs(gain_db[1]) < 1e-2
    assert curve(a, LOW)[2] < LOW["v_sat"]


def test_am_am_smoothness_is_held_at_one_or_more():
    # Rapp's curve with p = 0.57 sits 0.15 dB under its gain where the fit begins, so the fit may not choose it.
    _, a = input_levels(-40, -3, 0.5)
    soft_rapp = 16 * a / (1 + (16 * a / 4.1) ** 1.14) ** (1 / 1.14)
    found, _ = fit_am_am(a, soft_rapp)
    assert found["smooth"] >= 1 and 0 < found["soft"] < 0.5


def test_am_am_fit_keeps_the_p1db_of_a_noisy_curve():
    pin, a = input_levels(-40, -3, 0.5)
    out = curve(a, LOW)
    # 0.01 dB of noise on every reading above the two reference levels
    noise_db = np.concatenate([[0, 0], np.random.default_rng(7).normal(0, 0.01, len(a) - 2)])
    found, _ = fit_am_am(a, out * 10 ** (noise_db / 20))
    refit = 20 * np.log10(curve(a, found)) - 20 * np.log10(np.sqrt(2 * 50 * 1e-3))
    true = 20 * np.log10(out) - 20 * np.log10(np.sqrt(2 * 50 * 1e-3))
    assert p1db(pin, refit, 2)[1] == pytest.approx(p1db(pin, true, 2)[1], abs=0.05)


def test_am_am_fit_short_of_three_db_of_compression_fails():
    _, a = input_levels(-40, -3, 0.5)
    out = curve(a, HIGH)
    keep = 20 * np.log10(HIGH["gain"] * a / out) < 2.5
    with pytest.raises(MeasureError):
        fit_am_am(a[keep], out[keep])


def test_am_am_fit_of_a_linear_curve_fails():
    _, a = input_levels()
    with pytest.raises(MeasureError):
        fit_am_am(a, 20 * a)


@pytest.mark.parametrize("spoil", ["nan", "short", "negative", "shape", "falling"])
def test_am_am_fit_of_garbled_readings_fails(spoil):
    _, a = input_levels(-40, -3, 0.5)
    out = curve(a, HIGH)
    if spoil == "nan":
        out[40] = np.nan
    elif spoil == "short":
        a, out = a[:10], out[:10]
    elif spoil == "negative":
        out[3] = -out[3]
    elif spoil == "shape":
        out = out[:-1]
    else:
        a, out = a[::-1], out[::-1]
    with pytest.raises(MeasureError):
        fit_am_am(a, out)


def test_solver_that_runs_out_of_iterations_fails():
    with pytest.raises(MeasureError):
        least_squares(lambda x: np.array([x[0] - 1e6, x[1] + 1e6]), np.array([0.0, 0.0]), iterations=2)


def test_solver_returns_at_a_true_minimum():
    x, rms = least_squares(lambda x: np.array([x[0] - 3.0, 2 * (x[1] + 1.0), 1.0]), np.array([0.0, 0.0]))
    assert x == pytest.approx([3.0, -1.0], abs=1e-6)
    assert rms == pytest.approx(1 / np.sqrt(3), rel=1e-6)


@pytest.mark.parametrize("case", [HIGH, LOW], ids=["lagging", "leading"])
def test_saleh_fit_recovers_its_parameters_and_sign(case):
    _, a = input_levels(-32, -5)
    found, rms = fit_am_pm(a, saleh_phase(a, case["phase"], case["phi_sat"], case["a_phi"]))
    assert rms < 1e-5
    for name in ("phase", "phi_sat", "a_phi"):
        assert found[name] == pytest.approx(case[name], rel=1e-3)


def test_saleh_fit_of_garbled_readings_fails():
    _, a = input_levels()
    phase = saleh_phase(a, 0.0, -0.1, 0.1)
    phase[5] = np.inf
    with pytest.raises(MeasureError):
        fit_am_pm(a, phase)


# CORE WITH PROBES
TOP = """.subckt ld_core rfin rfout vcc vddl gnd iref atest
+ mode_eff_d mode_sense_d check_ref_d sel0_d sel1_d en_d low_ok high_ok
* rf path
xmatch_in rfin s1_in gnd ld_match_in
xstage1 s1_in s1_out iref1 rep1 vcc gnd ld_stage1
xmatch_inter s1_out s2_in mode_hv vcc gnd ld_match_inter
xstage2 s2_in s2_out iref2 rep2 vcc gnd ld_stage2
xmatch_out s2_out rfout vcc gnd ld_match_out
xdac iref iref1 iref2 ith idet mode_hv mode_hv_b vcc gnd ld_dac
xbuf_mode mode_eff mode_eff_d vddl gnd sg13g2_buf_2
.ends ld_core
"""


def test_probed_core_splits_the_supplies_and_probes_the_inter_stage():
    lines, nets = ld_model.probed_core(TOP)
    assert nets == dict(out1="s1_out", in2="s2_in")
    assert "xstage1 s1_in s1_out iref1 rep1 vcc1 0 ld_stage1" in lines
    assert "xmatch_inter s1_out_probe s2_in mode_hv vcc1 0 ld_match_inter" in lines
    assert "xstage2 s2_in_probe s2_out iref2 rep2 vcc2 0 ld_stage2" in lines
    assert "xmatch_out s2_out rfout vcc2 0 ld_match_out" in lines
    assert "xdac iref iref1 iref2 ith idet mode_hv mode_hv_b vcc 0 ld_dac" in lines
    assert "xbuf_mode mode_eff mode_d vddl 0 sg13g2_buf_2" in lines
    assert "vp_out1 s1_out s1_out_probe 0" in lines
    assert "vp_in2 s2_in s2_in_probe 0" in lines


def test_probed_core_without_the_inter_stage_match_fails():
    with pytest.raises(MeasureError):
        ld_model.probed_core(TOP.replace("xmatch_inter s1_out s2_in mode_hv vcc gnd ld_match_inter\n", ""))


# ENVELOPE FILES
def test_envelope_round_trip(tmp_path):
    samples = np.array([0.1 + 0.2j, -0.3 + 0.05j, 0.0 - 0.4j])
    ld_model.write_envelope(tmp_path / "env.txt", samples)
    assert np.allclose(ld_model.read_envelope(tmp_path / "env.txt", 3), samples)


@pytest.mark.parametrize("text", ["0.1 0.2\n0.3 0.4\n", "0.1 0.2\n0.3 x\n0.5 0.6\n", "0.1\n0.2\n0.3\n", None])
def test_envelope_missing_cut_short_or_garbled_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "env.txt").write_text(text)
    with pytest.raises(MeasureError):
        ld_model.read_envelope(tmp_path / "env.txt", 3)


# THE SYSTEMVERILOG MODEL
@pytest.fixture(scope="module")
def model_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    ld_model.write_parameters(folder / "ld_model_params.sv", "test", {"high": HIGH, "low": LOW})
    return folder, ld_model.compile_model(folder, folder / "ld_model_params.sv")


@pytest.mark.parametrize("mode,case", [("high", HIGH), ("low", LOW)])
def test_model_follows_its_equations_in_each_mode(model_image, mode, case):
    folder, image = model_image
    swept = ld_model.model_sweep(image, folder, mode, -30.0, -4.0)
    assert swept["pin_dbm"][0] == pytest.approx(-30.0) and swept["pin_dbm"][-1] == pytest.approx(-4.0)
    a = ld_model.amplitude(swept["pin_dbm"])
    expected = curve(a, case)
    assert np.allclose(ld_model.amplitude(swept["pout_dbm"]), expected, rtol=1e-5)
    assert np.allclose(swept["phase_rad"], saleh_phase(a, case["phase"], case["phi_sat"], case["a_phi"]), atol=1e-6)


def test_model_envelope_run_keeps_the_input_phase(model_image, tmp_path):
    folder, image = model_image
    samples = ld_model.amplitude(-20.0) * np.exp(1j * np.array([0.0, 1.0, 2.5, -2.0]))
    ld_model.write_envelope(tmp_path / "in.txt", samples)
    ld_model.model_run(image, tmp_path, "envelope", ["+mode=1", f"+envelope={tmp_path / 'in.txt'}",
                                                     f"+out={tmp_path / 'out.txt'}"])
    out = ld_model.read_envelope(tmp_path / "out.txt", 4)
    a = abs(samples[0])
    gain = curve(a, HIGH) / a
    rotation = np.exp(1j * saleh_phase(a, HIGH["phase"], HIGH["phi_sat"], HIGH["a_phi"]))
    assert np.allclose(out, samples * gain * rotation, rtol=1e-6)


def test_model_envelope_run_with_a_garbled_line_fails(model_image, tmp_path):
    folder, image = model_image
    (tmp_path / "in.txt").write_text("0.01 0.0\n0.01 zero\n")
    with pytest.raises(MeasureError):
        ld_model.model_run(image, tmp_path, "envelope", ["+mode=1", f"+envelope={tmp_path / 'in.txt'}",
                                                         f"+out={tmp_path / 'out.txt'}"])


# OPERATING POINT
def test_nodesets_hold_every_node_voltage_and_no_current():
    lines = nodeset_lines(CASES / "op_point.raw")
    assert lines == [".nodeset v(vcc)=1.9", ".nodeset v(xdut.n1)=0.85", ".nodeset v(n.xq1.nq#dt)=2.5"]


@pytest.mark.parametrize("spoil", ["short", "garbled", "empty"])
def test_nodesets_of_a_cut_or_garbled_file_fail(tmp_path, spoil):
    text = (CASES / "op_point.raw").read_text()
    if spoil == "short":
        text = text.rsplit("2.5", 1)[0]
    elif spoil == "garbled":
        text = text.replace("8.500000000000000e-01", "8.5e-01x")
    else:
        text = ""
    (tmp_path / "op.raw").write_text(text)
    with pytest.raises(MeasureError):
        nodeset_lines(tmp_path / "op.raw")


def test_model_with_one_mode_not_fitted_still_runs_the_other(tmp_path):
    ld_model.write_parameters(tmp_path / "ld_model_params.sv", "test", {"high": HIGH})
    assert "NOT FITTED" in (tmp_path / "ld_model_params.sv").read_text()
    image = ld_model.compile_model(tmp_path, tmp_path / "ld_model_params.sv")
    swept = ld_model.model_sweep(image, tmp_path, "high", -30.0, -10.0)
    a = ld_model.amplitude(swept["pin_dbm"])
    assert np.allclose(ld_model.amplitude(swept["pout_dbm"]), curve(a, HIGH),
                       rtol=1e-5)


# ACLR OF THE MODEL
MODEL_PARAMS = Path(__file__).resolve().parents[1] / "model" / "ld_model_params.sv"


def high_line(lines, name):
    found = [k for k, line in enumerate(lines) if line.split("=")[0].split() == ["localparam", "real", f"{name}_HIGH"]]
    assert len(found) == 1, f"{name}_HIGH is not in the params package once"
    return found[0]


def high_value(text, name):
    lines = text.splitlines()
    return float(lines[high_line(lines, name)].split("=")[1].split(";")[0])


def with_high(text, **values):
    """The params package with these high-mode parameters replaced."""
    lines = text.splitlines()
    for name, value in values.items():
        lines[high_line(lines, name)] = f"  localparam real {name}_HIGH = {value!r};"
    return "\n".join(lines) + "\n"


def mean_output_dbm(out):
    return 10 * np.log10(np.mean(np.abs(out) ** 2) / 100 / 1e-3)


def run_model_aclr(folder, params):
    image = ld_model.compile_model(folder, params)
    return ld_model.model_aclr(image, folder, 20 * np.log10(high_value(params.read_text(), "GAIN")))


def record_outputs(folder):
    count = ld_model.ACLR_CHIPS * 16
    return [ld_model.read_envelope(folder / f"aclr_{k}_out.txt", count) for k in range(1, len(ld_model.ACLR_SEEDS) + 1)]


@pytest.fixture(scope="module")
def fitted_aclr(tmp_path_factory):
    folder = tmp_path_factory.mktemp("aclr_fitted")
    return folder, run_model_aclr(folder, MODEL_PARAMS)


def test_model_aclr_settles_every_record_at_the_mean_output(fitted_aclr):
    folder, found = fitted_aclr
    outputs = record_outputs(folder)
    assert len(outputs) == 5
    for out in outputs:
        assert mean_output_dbm(out) == pytest.approx(8.0, abs=0.01)
        # The crest of QPSK puts the peak well above the mean, so a search on the peak would miss here.
        assert 10 * np.log10(np.max(np.abs(out) ** 2) / np.mean(np.abs(out) ** 2)) > 2.0
    assert found["aclr_pout_dbm"] == pytest.approx(8.0, abs=0.01)


def test_model_aclr_is_the_worst_of_the_records(fitted_aclr):
    folder, found = fitted_aclr
    sides = np.array([ld_model.aclr(out, 16 * 3.84e6) for out in record_outputs(folder)])
    assert len(np.unique(np.round(sides, 6), axis=0)) == 5
    assert found["aclr_dbc"] == pytest.approx(np.max(sides), abs=1e-9)
    holder = np.argmax(np.max(sides, axis=1))
    assert (found["aclr_lower_dbc"], found["aclr_upper_dbc"]) == pytest.approx(tuple(sides[holder]), abs=1e-9)


def test_compressed_model_reads_above_a_linear_one(fitted_aclr, tmp_path):
    _, found = fitted_aclr
    # A saturation far above the output, no soft compression and no AM-PM leave the model linear, so it reads the
    # undistorted floor.
    linear = with_high(MODEL_PARAMS.read_text(), VSAT=1e3, SOFT=0.0, PHI_SAT=0.0)
    (tmp_path / "ld_model_params.sv").write_text(linear)
    floor = run_model_aclr(tmp_path, tmp_path / "ld_model_params.sv")
    records = (ld_model.qpsk_envelope(ld_model.ACLR_CHIPS, seed) for seed in ld_model.ACLR_SEEDS)
    undistorted = max(max(ld_model.aclr(*record)) for record in records)
    assert floor["aclr_dbc"] == pytest.approx(undistorted, abs=0.05)
    assert np.isfinite(found["aclr_dbc"])
    assert found["aclr_dbc"] > floor["aclr_dbc"] + 20


@pytest.mark.parametrize("sides, holder", [([(-45.0, -40.0), (-38.0, -44.0)], 1), ([(-38.0, -44.0), (-45.0, -40.0)], 0),
                                           ([(-41.0, -39.5), (-39.8, -42.0)], 0)])
def test_worst_record_in_both_orders(sides, holder):
    assert ld_model.worst_record(sides) == holder


@pytest.mark.parametrize("sides", [[], [(-40.0, np.nan)], [(-40.0, -41.0, -42.0)], [-40.0, -41.0]])
def test_worst_record_of_missing_or_garbled_readings_fails(sides):
    with pytest.raises(MeasureError):
        ld_model.worst_record(sides)


def stand_in(ceiling_dbm):
    """A run of the model replaced by 20 dB of gain into a limiter at ceiling_dbm, or by no output at all."""
    def run(image, folder, name, args):
        stem = name.removeprefix("model_")
        samples = ld_model.read_envelope(folder / f"{stem}_in.txt", 2048)
        if ceiling_dbm is None:
            out = 0 * samples
        else:
            out = 10 * samples / np.sqrt(1 + (10 * np.abs(samples) / ld_model.amplitude(ceiling_dbm)) ** 2)
        ld_model.write_envelope(folder / f"{stem}_out.txt", out)
    return run


def test_level_search_settles_a_compressing_model(tmp_path, monkeypatch):
    monkeypatch.setattr(ld_model, "model_run", stand_in(12.0))
    unit, _ = ld_model.qpsk_envelope(128, 1)
    out, pin_dbm, pout_dbm = ld_model.settled_record(None, tmp_path, "aclr_1", unit, -12.0)
    assert mean_output_dbm(out) == pytest.approx(8.0, abs=0.01)
    assert pout_dbm == pytest.approx(mean_output_dbm(out))
    assert pin_dbm > -12.0


@pytest.mark.parametrize("ceiling_dbm, error", [(5.0, "did not reach"), (None, "no power")],
                         ids=["saturates_below", "silent"])
def test_level_search_that_cannot_reach_the_output_fails(tmp_path, monkeypatch, ceiling_dbm, error):
    monkeypatch.setattr(ld_model, "model_run", stand_in(ceiling_dbm))
    unit, _ = ld_model.qpsk_envelope(128, 1)
    with pytest.raises(MeasureError, match=error):
        ld_model.settled_record(None, tmp_path, "aclr_1", unit, -20.0)


# STEPPED SWEEP
def staircase(schedule, gain_db, step=12.8e-12, phase=0.4):
    """A source and an output that follow a schedule, with the output at gain_db(pin) and a fixed phase."""
    ends = ld_model.level_ends(schedule)
    t = np.arange(0, ends[-1] + step / 2, step)
    index = np.searchsorted(ends, t, side="right").clip(max=len(schedule) - 1)
    pin = np.array([level for level, _ in schedule])[index]
    source = 2 * ld_model.amplitude(pin)
    out = ld_model.amplitude(pin + gain_db(pin))
    table = {"time": t, "src": source * np.sin(2 * np.pi * F0 * t), "out": out * np.sin(2 * np.pi * F0 * t + phase)}
    for name, amps in (("i_vcc1", 0.01), ("i_vcc2", 0.05), ("i_vcc", 0.062), ("i_vddl", 0.001)):
        table[name] = np.full_like(t, amps)
    return table


@pytest.mark.parametrize("mode", ["high", "low"])
def test_schedule_holds_each_level_its_time(mode):
    schedule = ld_model.sweep_schedule(mode)
    levels = np.array([level for level, _ in schedule])
    assert schedule[0][1] == ld_model.T_FIRST and levels[1] == levels[0] + 1
    assert all(hold == ld_model.MODES[mode]["hold"] for _, hold in schedule[1:])
    assert np.all(np.diff(levels) > 0) and np.all(np.diff(levels[2:]) <= 2)
    held = ld_model.hold_schedule(mode, -12.0, -11.0)
    assert held == [(-12.0, 2 * ld_model.MODES[mode]["hold"]), (-11.0, 2 * ld_model.MODES[mode]["hold"])]
    source = "\n".join(ld_model.tone_source([(-30.0, 20e-9), (-29.0, 20e-9), (-20.0, 20e-9)]))
    assert "(time >= 2e-08 ? 1 : 0)" in source and "(time >= 4e-08 ? 9 : 0)" in source


def test_level_readings_of_a_known_staircase():
    schedule = [(-36.0, 20e-9), (-35.0, 20e-9), (-20.0, 20e-9), (-10.0, 20e-9)]
    table = staircase(schedule, lambda pin: 26.0 - np.where(pin > -15, 3.0, 0.0), phase=-0.3)
    found = ld_model.level_readings(table, schedule, 2.0, 1.2)
    assert found["pin_dbm"] == pytest.approx([-36, -35, -20, -10], abs=0.03)
    assert found["pout_dbm"] - found["pin_dbm"] == pytest.approx([26, 26, 26, 23], abs=1e-3)
    assert found["phase_rad"] == pytest.approx(np.full(4, -0.3), abs=1e-3)
    assert found["pdc1_w"] == pytest.approx(np.full(4, 0.02))
    assert found["pdc2_w"] == pytest.approx(np.full(4, 0.1))
    assert found["pdc_all_w"] == pytest.approx(np.full(4, 2.0 * 0.062 + 1.2 * 0.001))


@pytest.mark.parametrize("spoil", ["short", "level"])
def test_level_readings_of_a_cut_or_wrong_staircase_fail(spoil):
    schedule = [(-36.0, 20e-9), (-35.0, 20e-9), (-20.0, 20e-9)]
    table = staircase(schedule, lambda pin: 26.0 + 0 * pin)
    if spoil == "short":
        table = {name: values[: len(values) // 2] for name, values in table.items()}
    else:
        schedule = [(-36.0, 20e-9), (-35.0, 20e-9), (-21.0, 20e-9)]
    with pytest.raises(MeasureError):
        ld_model.level_readings(table, schedule, 2.0, 1.2)


def test_bracket_finds_the_levels_around_the_compression_point():
    pin = np.array([-36.0, -35.0, -20.0, -19.0, -18.0, -17.0])
    assert ld_model.bracket(pin, -18.4) == (3, 4)
    # A point on a level was found between that level and the one below it.
    assert ld_model.bracket(pin, -18.0) == (3, 4)
    with pytest.raises(MeasureError):
        ld_model.bracket(pin, -16.0)


def test_held_readings_move_p1db_by_their_own_change():
    pin = np.concatenate([[-36.0, -35.0], np.arange(-20.0, -3.0, 1.0)])
    gain = np.where(pin <= -10, 20.0, 20.0 - 0.5 * (pin + 10))
    readings = dict(pin_dbm=pin, pout_dbm=pin + gain)
    pin_1db = p1db(pin, pin + gain)[0]
    assert pin_1db == pytest.approx(-8.0)
    # The held readings lie 0.1 dB lower in gain, so the compression point falls from 11.0 to 10.8 dBm out.
    held = dict(pin_dbm=np.array([-9.0, -8.0]), pout_dbm=np.array([10.4, 10.9]))
    assert ld_model.held_p1db(readings, held, pin_1db) == pytest.approx(10.8, abs=1e-6)


@pytest.mark.parametrize("text,step", [(".param vdd=2.0\n", 12.8e-12), (".param tstep=6.4p\n", 6.4e-12),
                                       (".PARAM TSTEP = 25.6p\n", 25.6e-12)])
def test_time_step_comes_from_the_header(tmp_path, text, step):
    (tmp_path / "header.spice").write_text(text)
    assert ld_model.time_step(tmp_path / "header.spice") == pytest.approx(step)


def test_time_step_that_is_not_a_time_fails(tmp_path):
    (tmp_path / "header.spice").write_text(".param tstep=fast\n")
    with pytest.raises(MeasureError):
        ld_model.time_step(tmp_path / "header.spice")


# FITTED RANGE
def test_model_warns_once_beyond_its_fitted_range(model_image):
    folder, image = model_image
    ld_model.model_sweep(image, folder, "high", -30.0, -10.0)
    inside = (folder / "model_high.log").read_text()
    assert "beyond the fitted range" not in inside
    # HIGH's largest fitted input of 0.3 V is -0.46 dBm available.
    ld_model.model_sweep(image, folder, "high", -30.0, 0.0)
    beyond = (folder / "model_high.log").read_text()
    assert beyond.count("beyond the fitted range") == 1


def test_am_am_fit_of_soft_compression_without_a_limiter_settles_within_bounds():
    # A stage at half its bias: 3.8 dB of soft compression and no limiter in sight. The fit holds Vsat and p at
    # their bounds instead of driving them toward infinity.
    _, a = input_levels(-40, -3, 0.5)
    out = 8.3 * a * (1 + (a / 0.12) ** 2) ** -0.26
    found, rms = fit_am_am(a, out)
    assert rms < 0.02
    assert np.max(out) < found["v_sat"] <= 4 * np.max(out) and 1 <= found["smooth"] <= 20
    assert np.all(np.isfinite(list(found.values())))


def test_saleh_fit_of_a_phase_that_barely_turns_settles_within_bounds():
    _, a = input_levels(-36, -2, 1.0)
    phase = -0.75 + 0.05 * (a / a[-1]) ** 2 - 0.006 * (a / a[-1])
    found, rms = fit_am_pm(a, phase)
    assert 0.01 * a[-1] <= found["a_phi"] <= 4 * a[-1]
    assert np.degrees(rms) < 0.5
