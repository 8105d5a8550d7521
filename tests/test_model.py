import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import ld_model  # noqa: E402
from ldmeas import MeasureError  # noqa: E402
from ldmeas.fit import fit_am_am, fit_am_pm, rapp_amplitude, saleh_phase  # noqa: E402
from ldmeas.rf import p1db  # noqa: E402
from ldmeas.spice import nodeset_lines  # noqa: E402
from ldmeas.tone import cycle_mean  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F0 = 1.95e9
HIGH = dict(gain=20.0, v_sat=2.4, smooth=1.2, phase=-0.28, phi_sat=-0.15, a_phi=0.1)
LOW = dict(gain=16.0, v_sat=1.3, smooth=0.9, phase=-0.5, phi_sat=0.2, a_phi=0.05)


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
def test_rapp_fit_recovers_its_parameters():
    _, a = input_levels()
    found, rms = fit_am_am(a, rapp_amplitude(a, HIGH["gain"], HIGH["v_sat"], HIGH["smooth"]))
    assert rms < 1e-4
    for name in ("gain", "v_sat", "smooth"):
        assert found[name] == pytest.approx(HIGH[name], rel=1e-3)


def test_rapp_fit_keeps_the_p1db_of_a_noisy_curve():
    pin, a = input_levels()
    out = rapp_amplitude(a, HIGH["gain"], HIGH["v_sat"], HIGH["smooth"])
    noisy = out * 10 ** (np.random.default_rng(7).normal(0, 0.01, len(a)) / 20)
    found, _ = fit_am_am(a, noisy)
    refit = 20 * np.log10(rapp_amplitude(a, **found)) - 20 * np.log10(np.sqrt(2 * 50 * 1e-3))
    true = 20 * np.log10(out) - 20 * np.log10(np.sqrt(2 * 50 * 1e-3))
    assert p1db(pin, refit, 10)[1] == pytest.approx(p1db(pin, true, 10)[1], abs=0.05)


def test_rapp_fit_of_a_linear_curve_fails():
    _, a = input_levels()
    with pytest.raises(MeasureError):
        fit_am_am(a, 20 * a)


@pytest.mark.parametrize("spoil", ["nan", "short", "negative", "shape"])
def test_rapp_fit_of_garbled_readings_fails(spoil):
    _, a = input_levels()
    out = rapp_amplitude(a, HIGH["gain"], HIGH["v_sat"], HIGH["smooth"])
    if spoil == "nan":
        out[40] = np.nan
    elif spoil == "short":
        a, out = a[:10], out[:10]
    elif spoil == "negative":
        out[3] = -out[3]
    else:
        out = out[:-1]
    with pytest.raises(MeasureError):
        fit_am_am(a, out)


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


# EFFICIENCY
def readings_with(pdc1=0.02, pdc2=0.1, inter_db=-4.0, gain2_db=16.0):
    pin = np.linspace(-20, 0, 201)
    pout = pin + 26
    p_out1 = 1e-3 * 10 ** ((pout - gain2_db) / 10)
    return dict(pin_dbm=pin, pout_dbm=pout, phase_rad=np.zeros_like(pin), p_out1_w=p_out1,
                p_in2_w=p_out1 * 10 ** (inter_db / 10), pdc1_w=np.full_like(pin, pdc1), pdc2_w=np.full_like(pin, pdc2),
                pdc_all_w=np.full_like(pin, pdc1 + pdc2 + 0.005))


def test_efficiency_of_known_stages():
    found = ld_model.efficiency(readings_with(), -14.0)
    pout = 1e-3 * 10 ** 1.2
    assert found["e2_pct"] == pytest.approx(100 * pout / 0.1)
    assert found["e1_pct"] == pytest.approx(100 * pout / 10 ** 1.6 / 0.02)
    assert found["g2_db"] == pytest.approx(16.0)
    assert found["etot_pct"] == pytest.approx(100 * pout / 0.12)
    assert found["etot_formula_pct"] == pytest.approx(found["etot_pct"])
    assert found["eff_whole_pct"] == pytest.approx(100 * pout / 0.125)
    assert found["p_out1_dbm"] - found["p_in2_dbm"] == pytest.approx(4.0)


def test_efficiency_tells_the_stages_apart():
    one = ld_model.efficiency(readings_with(pdc1=0.02, pdc2=0.1), -14.0)
    other = ld_model.efficiency(readings_with(pdc1=0.1, pdc2=0.02), -14.0)
    assert other["e2_pct"] == pytest.approx(5 * one["e2_pct"])
    assert other["e1_pct"] == pytest.approx(one["e1_pct"] / 5)


def test_efficiency_with_a_reversed_probe_fails():
    readings = readings_with()
    readings["p_out1_w"] = -readings["p_out1_w"]
    with pytest.raises(MeasureError):
        ld_model.efficiency(readings, -14.0)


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
    expected = rapp_amplitude(a, case["gain"], case["v_sat"], case["smooth"])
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
    gain = rapp_amplitude(a, HIGH["gain"], HIGH["v_sat"], HIGH["smooth"]) / a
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
    assert np.allclose(ld_model.amplitude(swept["pout_dbm"]), rapp_amplitude(a, HIGH["gain"], HIGH["v_sat"], HIGH["smooth"]),
                       rtol=1e-5)
