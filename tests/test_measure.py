import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import ld_post  # noqa: E402
from ldmeas import MeasureError  # noqa: E402
from ldmeas.rf import available_dbm, dbm, p1db, rollett, worst  # noqa: E402
from ldmeas.tone import cycle_amplitudes, phasor, segments, settle_time  # noqa: E402
from ldmeas.waveform import edges, read_table, settle_level  # noqa: E402

F0 = 1.95e9


def uneven_time(stop, points_per_cycle=40, seed=3):
    """A transient-like time axis with uneven steps, as ngspice gives."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, int(stop * F0 * points_per_cycle)) / (F0 * points_per_cycle)
    return np.concatenate([[0.0], np.cumsum(steps)])


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# TONE
def test_phasor_amplitude_and_phase():
    t = uneven_time(20e-9)
    v = 0.3 * np.cos(2 * np.pi * F0 * t + 0.7) + 0.05
    value = phasor(t, v, F0, 5e-9, 20)
    assert abs(value) == pytest.approx(0.3, rel=5e-3)
    assert np.angle(value) == pytest.approx(0.7, abs=1e-2)


def test_phasor_ignores_harmonics():
    t = uneven_time(20e-9)
    v = 0.2 * np.sin(2 * np.pi * F0 * t) + 0.1 * np.cos(2 * np.pi * 2 * F0 * t)
    value = phasor(t, v, F0, 2e-9, 30)
    assert abs(value) == pytest.approx(0.2, rel=5e-3)
    assert np.angle(value) == pytest.approx(-np.pi / 2, abs=1e-2)


def test_phasor_window_outside_waveform_fails():
    t = uneven_time(5e-9)
    with pytest.raises(MeasureError):
        phasor(t, np.cos(2 * np.pi * F0 * t), F0, 4e-9, 10)


def test_phasor_time_running_backwards_fails():
    t = uneven_time(5e-9)
    t[100] = t[98]
    with pytest.raises(MeasureError):
        phasor(t, np.cos(2 * np.pi * F0 * t), F0, 0, 5)


def step_response(t, before, after, t_event, tau):
    envelope = np.where(t < t_event, before, after + (before - after) * np.exp(-(t - t_event) / tau))
    return envelope * np.cos(2 * np.pi * F0 * t)


def expected_settle(before, after, tau, tol_db=0.5):
    times = np.linspace(0, 20 * tau, 200001)
    envelope = after + (before - after) * np.exp(-times / tau)
    outside = np.nonzero(np.abs(20 * np.log10(envelope / after)) > tol_db)[0]
    return times[outside[-1]]


@pytest.mark.parametrize("before, after", [(1.0, 2.0), (2.0, 0.8)])
def test_settle_time_of_exponential_step(before, after):
    t = uneven_time(300e-9)
    tau = 20e-9
    v = step_response(t, before, after, 50e-9, tau)
    ends, amplitudes = cycle_amplitudes(t, v, F0, 50e-9, 299e-9)
    measured = settle_time(ends, amplitudes, 50e-9, 40, 0.5)
    assert measured == pytest.approx(expected_settle(before, after, tau), abs=1.2e-9)


def test_settle_time_still_moving_fails():
    t = uneven_time(100e-9)
    v = step_response(t, 1.0, 2.0, 10e-9, 200e-9)
    ends, amplitudes = cycle_amplitudes(t, v, F0, 10e-9, 99e-9)
    with pytest.raises(MeasureError):
        settle_time(ends, amplitudes, 10e-9, 40, 0.5)


def test_segments_of_staircase():
    t = uneven_time(60e-9)
    levels = np.where(t < 20e-9, 0.1, np.where(t < 40e-9, 0.2, 0.4))
    ends, amplitudes = cycle_amplitudes(t, levels * np.cos(2 * np.pi * F0 * t), F0, 0, t[-1])
    found = segments(ends, amplitudes, F0)
    assert len(found) == 3
    assert found[1][0] == pytest.approx(20e-9, abs=1 / F0)
    assert found[2][0] == pytest.approx(40e-9, abs=1 / F0)


# POWER AND COMPRESSION
def test_dbm_of_known_sine():
    assert dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert available_dbm(2.0) == pytest.approx(10.0, abs=1e-9)


def test_p1db_of_known_curve():
    pin = np.arange(-20.0, -3.0, 1.0)
    gain = np.where(pin <= -10, 20.0, 20.0 - 0.5 * (pin + 10))
    pin_1db, pout_1db = p1db(pin, pin + gain)
    assert pin_1db == pytest.approx(-8.0, abs=1e-9)
    assert pout_1db == pytest.approx(11.0, abs=1e-9)


def test_p1db_without_compression_fails():
    pin = np.arange(-20.0, -10.0, 1.0)
    with pytest.raises(MeasureError):
        p1db(pin, pin + 20)


def test_p1db_skips_levels_below_compression():
    pin = np.concatenate([[-26.0, -25.0], np.arange(-20.0, -3.0, 1.0)])
    gain = np.where(pin <= -10, 20.0, 20.0 - 0.5 * (pin + 10))
    pin_1db, pout_1db = p1db(pin, pin + gain)
    assert pin_1db == pytest.approx(-8.0, abs=1e-9)
    assert pout_1db == pytest.approx(11.0, abs=1e-9)


def test_p1db_coarse_across_compression_fails():
    pin = np.array([-26.0, -25.0, -14.0, -4.0])
    gain = np.where(pin <= -10, 20.0, 20.0 - 0.5 * (pin + 10))
    with pytest.raises(MeasureError):
        p1db(pin, pin + gain)


def test_p1db_with_falling_input_fails():
    pin = np.arange(-4.0, -21.0, -1.0)
    with pytest.raises(MeasureError):
        p1db(pin, pin + 20)


def test_p1db_refuses_a_reference_that_is_already_compressing():
    # Gain falls 0.02 dB a dB from the first level on, twice the small-signal bound.
    pin = np.arange(-30.0, -3.0, 1.0)
    gain = 20.0 - 0.02 * (pin + 30) - np.where(pin > -10, 0.5 * (pin + 10), 0.0)
    with pytest.raises(MeasureError):
        p1db(pin, pin + gain)


def test_p1db_takes_a_flat_reference():
    # 0.005 dB a dB across the reference, under the bound, and the same curve as the known one above it.
    pin = np.concatenate([[-30.0, -29.0], np.arange(-20.0, -3.0, 1.0)])
    gain = np.where(pin <= -10, 20.0, 20.0 - 0.5 * (pin + 10)) + np.where(pin == -30.0, 0.005, 0.0)
    pin_1db, pout_1db = p1db(pin, pin + gain)
    assert pin_1db == pytest.approx(-8.0, abs=0.01)
    assert pout_1db == pytest.approx(11.0, abs=0.01)


def test_p1db_refuses_a_rising_reference():
    pin = np.concatenate([[-30.0, -29.0], np.arange(-20.0, -3.0, 1.0)])
    gain = np.where(pin <= -10, 20.0, 20.0 - 0.5 * (pin + 10)) - np.where(pin == -30.0, 0.05, 0.0)
    with pytest.raises(MeasureError):
        p1db(pin, pin + gain)


def test_rollett_of_matched_attenuator():
    k, delta = rollett([0], [0.5], [0.5], [0])
    assert k[0] == pytest.approx(2.125)
    assert delta[0] == pytest.approx(0.25)


def test_rollett_of_amplifier_with_feedback():
    k, delta = rollett([0.0], [0.2], [10.0], [0.0])
    assert k[0] == pytest.approx(1.25)
    assert delta[0] == pytest.approx(2.0)


@pytest.mark.parametrize("values", [[3.0, -1.0, 7.0], [7.0, -1.0, 3.0]])
def test_worst_in_both_orders(values):
    assert worst(values, "max") == 7.0
    assert worst(values, "min") == -1.0


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst([], "max")
    with pytest.raises(MeasureError):
        worst([1.0, float("nan")], "min")


# WAVEFORMS
def test_edges_of_square_wave():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where((t > 2e-9) & (t < 6e-9), 1.2, 0.0)
    found = edges(t, v, 0.6)
    assert [direction for _, direction in found] == [1, -1]
    assert found[0][0] == pytest.approx(2e-9, abs=2e-11)


def test_settle_level_of_exponential():
    t = np.linspace(0, 1e-6, 10001)
    v = 50e-3 * (1 - np.exp(-t / 100e-9))
    assert settle_level(t, v, 0.0, 0.9e-6, 0.02) == pytest.approx(100e-9 * np.log(50), rel=2e-3)


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.dat")


def test_read_table_garbled_line_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("time out\n0 1\n1e-9 x\n")
    with pytest.raises(MeasureError):
        read_table(path)


def test_read_table_short_line_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("time out\n0 1\n1e-9\n")
    with pytest.raises(MeasureError):
        read_table(path)


def test_read_table_nan_fails(tmp_path):
    path = tmp_path / "nan.dat"
    path.write_text("time out\n0 1\n1e-9 nan\n")
    with pytest.raises(MeasureError):
        read_table(path)


# BENCH FIGURES
def modestep_table(path, gain_high, gain_low, tau):
    t = uneven_time(900e-9)
    to_low, to_high = 300e-9, 600e-9
    source = 0.035 * np.cos(2 * np.pi * F0 * t)
    high = 0.0175 * 10 ** (gain_high / 20)
    low = 0.0175 * 10 ** (gain_low / 20)
    envelope = np.where(t < to_low, high, np.where(
        t < to_high, low + (high - low) * np.exp(-(t - to_low) / tau),
        high + (low - high) * np.exp(-(t - to_high) / tau)))
    mode = np.where((t > to_low) & (t < to_high), 0.0, 1.2)
    write_table(path / "modestep.dat", {"time": t, "src": source, "out": envelope * np.cos(2 * np.pi * F0 * t + 1.0), "mode": mode})
    return high, low


def test_modestep_figures(tmp_path, capsys, monkeypatch):
    high, low = modestep_table(tmp_path, 23.0, 20.0, 15e-9)
    monkeypatch.setattr(sys, "argv", ["ld_post", "modestep", "--folder", str(tmp_path)])
    assert ld_post.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["gain_high_db"]) == pytest.approx(23.0, abs=0.02)
    assert float(figures["gain_low_db"]) == pytest.approx(20.0, abs=0.02)
    assert float(figures["settle_low_ns"]) == pytest.approx(1e9 * expected_settle(high, low, 15e-9), abs=1.2)
    assert float(figures["settle_high_ns"]) == pytest.approx(1e9 * expected_settle(low, high, 15e-9), abs=1.2)


def test_modestep_figures_of_a_run_that_starts_low(tmp_path, capsys, monkeypatch):
    # The deck starts in low mode, changes to high and back; the figures keep their names.
    modestep_table(tmp_path, 20.0, 23.0, 15e-9)
    table = read_table(tmp_path / "modestep.dat")
    write_table(tmp_path / "modestep.dat", {**table, "mode": 1.2 - table["mode"]})
    monkeypatch.setattr(sys, "argv", ["ld_post", "modestep", "--folder", str(tmp_path)])
    assert ld_post.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["gain_low_db"]) == pytest.approx(20.0, abs=0.02)
    assert float(figures["gain_high_db"]) == pytest.approx(23.0, abs=0.02)
    assert float(figures["gain_low_again_db"]) == pytest.approx(20.0, abs=0.02)
    high, low = 0.0175 * 10 ** (23.0 / 20), 0.0175 * 10 ** (20.0 / 20)
    assert float(figures["settle_high_ns"]) == pytest.approx(1e9 * expected_settle(low, high, 15e-9), abs=1.2)
    assert float(figures["settle_low_ns"]) == pytest.approx(1e9 * expected_settle(high, low, 15e-9), abs=1.2)


def test_modestep_moving_before_first_change_fails(tmp_path, monkeypatch):
    modestep_table(tmp_path, 23.0, 20.0, 15e-9)
    table = read_table(tmp_path / "modestep.dat")
    t = table["time"]
    drift = np.where(t < 300e-9, 1 + 0.3 * t / 300e-9, 1.0)
    write_table(tmp_path / "modestep.dat", {**table, "out": table["out"] * drift})
    monkeypatch.setattr(sys, "argv", ["ld_post", "modestep", "--folder", str(tmp_path)])
    assert ld_post.main() == 1


def test_modestep_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["ld_post", "modestep", "--folder", str(tmp_path)])
    assert ld_post.main() == 1


def compression_table(path, step, pins):
    t = uneven_time(step * len(pins))
    index = np.minimum((t // step).astype(int), len(pins) - 1)
    gain = np.where(pins <= -10, 20.0, 20.0 - 0.4 * (pins + 10))
    source = 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (pins / 10))
    out = np.sqrt(2 * 50 * 1e-3 * 10 ** ((pins + gain) / 10))
    vce = 0.8 + 0.05 * index
    write_table(path / "p1db.dat", {
        "time": t, "src": source[index] * np.cos(2 * np.pi * F0 * t), "out": -out[index] * np.cos(2 * np.pi * F0 * t)})
    write_table(path / "stress.dat", {"time": t, "vce_q1": vce, "vce_q2": vce - 0.1, "vds_m1": 2 * vce})


def test_compression_figures(tmp_path, capsys, monkeypatch):
    compression_table(tmp_path, 60e-9, np.arange(-20.0, -3.0, 1.0))
    monkeypatch.setattr(sys, "argv", ["ld_post", "p1db", "--folder", str(tmp_path)])
    assert ld_post.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["op1db_dbm"]) == pytest.approx(11.5, abs=0.05)
    assert float(figures["ip1db_dbm"]) == pytest.approx(-7.5, abs=0.05)
    assert float(figures["vce_peak_v"]) == pytest.approx(0.8 + 0.05 * 13)
    assert float(figures["vds_peak_v"]) == pytest.approx(2 * (0.8 + 0.05 * 13))


def test_compression_of_short_steps_with_reference(tmp_path, capsys, monkeypatch):
    pins = np.concatenate([[-26.0, -25.0], np.arange(-16.0, -3.0, 1.0)])
    compression_table(tmp_path, 20e-9, pins)
    monkeypatch.setattr(sys, "argv", ["ld_post", "p1db", "--folder", str(tmp_path)])
    assert ld_post.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["gain_ss_db"]) == pytest.approx(20.0, abs=0.02)
    assert float(figures["op1db_dbm"]) == pytest.approx(11.5, abs=0.05)
    assert float(figures["ip1db_dbm"]) == pytest.approx(-7.5, abs=0.05)
    assert float(figures["vce_peak_v"]) == pytest.approx(0.8 + 0.05 * 11)
    assert float(figures["vds_peak_v"]) == pytest.approx(2 * (0.8 + 0.05 * 11))


def test_compression_of_too_short_steps_fails(tmp_path, monkeypatch):
    compression_table(tmp_path, 12e-9, np.arange(-20.0, -3.0, 1.0))
    monkeypatch.setattr(sys, "argv", ["ld_post", "p1db", "--folder", str(tmp_path)])
    assert ld_post.main() == 1


def test_sp_figures(tmp_path, capsys, monkeypatch):
    for name, frequency in (("sp_band.dat", np.linspace(1.9e9, 2.0e9, 11)), ("sp_wide.dat", np.geomspace(1e8, 1e10, 9))):
        count = len(frequency)
        s11 = np.full(count, 0.2 + 0.1j)
        s11[3] = 0.3
        write_table(tmp_path / name, {
            "frequency": frequency, "s11r": s11.real, "s11i": s11.imag,
            "s12r": np.full(count, 0.01), "s12i": np.zeros(count),
            "s21r": np.full(count, -10.0), "s21i": np.zeros(count),
            "s22r": np.full(count, 0.1), "s22i": np.zeros(count)})
    monkeypatch.setattr(sys, "argv", ["ld_post", "sp", "--folder", str(tmp_path)])
    assert ld_post.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["s21_db"]) == pytest.approx(20.0, abs=1e-6)
    assert float(figures["s11_max_db"]) == pytest.approx(20 * np.log10(0.3), abs=1e-6)
    k, delta = rollett([0.3], [0.01], [-10.0], [0.1])
    assert float(figures["k_min"]) == pytest.approx(k[0], rel=1e-5)
    assert float(figures["delta_max"]) == pytest.approx(delta[0], rel=1e-5)


def sp_tables_with_s22(path, band_s22, wide_s22, drop=None):
    for name, frequency, s22 in (("sp_band.dat", np.linspace(1.9e9, 2.0e9, 11), band_s22),
                                 ("sp_wide.dat", np.geomspace(1e8, 1e10, 9), wide_s22)):
        count = len(frequency)
        columns = {
            "frequency": frequency, "s11r": np.full(count, 0.2), "s11i": np.zeros(count),
            "s12r": np.full(count, 0.01), "s12i": np.zeros(count),
            "s21r": np.full(count, -10.0), "s21i": np.zeros(count),
            "s22r": s22.real, "s22i": s22.imag}
        columns.pop(drop, None)
        write_table(path / name, columns)


def test_sp_s22_at_f0_and_worst_in_band(tmp_path, capsys, monkeypatch):
    band = np.full(11, 0.4 + 0j)
    band[5] = -0.3 + 0.4j
    band[9] = 0.8j
    # The wide sweep's larger S22 lies outside the band and must not be read.
    wide = np.full(9, 0.95 + 0j)
    sp_tables_with_s22(tmp_path, band, wide)
    monkeypatch.setattr(sys, "argv", ["ld_post", "sp", "--folder", str(tmp_path)])
    assert ld_post.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["s22_db"]) == pytest.approx(20 * np.log10(0.5), abs=1e-6)
    assert float(figures["s22_max_db"]) == pytest.approx(20 * np.log10(0.8), abs=1e-6)


def test_sp_without_s22_fails(tmp_path, monkeypatch):
    sp_tables_with_s22(tmp_path, np.full(11, 0.4 + 0j), np.full(9, 0.4 + 0j), drop="s22i")
    monkeypatch.setattr(sys, "argv", ["ld_post", "sp", "--folder", str(tmp_path)])
    assert ld_post.main() == 1


def selftest_table(path, drops, drop_columns=True):
    t = np.arange(0, 4000e-9, 1e-9)
    vddl = np.full(len(t), 1.2)
    step = np.clip(((t - 500e-9) // 600e-9).astype(int) + 1, 0, 6)
    states = {  # mode_eff mode_sense check_ref sel1 sel0 en
        0: (1, 1, 0, 0, 0, 0), 1: (1, 1, 1, 0, 0, 1), 2: (1, 1, 0, 0, 0, 1), 3: (1, 1, 0, 0, 1, 1),
        4: (0, 0, 0, 0, 0, 1), 5: (0, 0, 0, 0, 1, 1), 6: (1, 1, 0, 1, 0, 1)}
    bits = np.array([states[s] for s in step], dtype=float) * 1.2
    atest = 1.2 - np.array([0.0, 0.0, *drops, 0.1])[step]
    columns = {"time": t, "vddl": vddl, "atest": atest}
    columns.update({name: bits[:, index] for index, name in enumerate(ld_post.STATE)})
    columns.update({"sense1": atest, "sense2": atest, "ladder_bottom": np.full(len(t), 0.72)})
    if drop_columns:
        columns.update({"tap_08": np.full(len(t), 0.96), "tap_12": np.full(len(t), 0.84)})
    write_table(path / "selftest.dat", columns)


@pytest.mark.parametrize("drops, margin", [((0.30, 0.29, 0.31, 0.33), 30.0), ((0.33, 0.31, 0.29, 0.25), 10.0)])
def test_selftest_figures(tmp_path, capsys, monkeypatch, drops, margin):
    selftest_table(tmp_path, drops)
    monkeypatch.setattr(sys, "argv", ["ld_post", "selftest", "--folder", str(tmp_path)])
    assert ld_post.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["step0_bottom_ratio"]) == pytest.approx(0.6)
    assert float(figures["step3_drop_mv"]) == pytest.approx(1e3 * drops[2])
    assert float(figures["step1_tap_08_drop_mv"]) == pytest.approx(240.0)
    assert float(figures["window_margin_mv"]) == pytest.approx(margin)


def test_selftest_without_taps_fails(tmp_path, monkeypatch):
    selftest_table(tmp_path, (0.30, 0.30, 0.30, 0.30), drop_columns=False)
    monkeypatch.setattr(sys, "argv", ["ld_post", "selftest", "--folder", str(tmp_path)])
    assert ld_post.main() == 1


def detector_table(path, slope=0.03, step=60e-9):
    pouts = np.arange(-1.0, 12.0, 1.0)
    t = uneven_time(step * len(pouts))
    index = np.minimum((t // step).astype(int), len(pouts) - 1)
    out = np.sqrt(2 * 50 * 1e-3 * 10 ** (pouts / 10))
    write_table(path / "detector.dat", {
        "time": t, "src": (1 + 0.5 * index) * np.cos(2 * np.pi * F0 * t),
        "out": out[index] * np.cos(2 * np.pi * F0 * t), "atest": 0.2 + slope * pouts[index]})


@pytest.mark.parametrize("offset_v, error", [(0.0, 0.0), (0.03, 1.0), (-0.06, 2.0)])
def test_detector_error_against_curve(tmp_path, capsys, monkeypatch, offset_v, error):
    detector_table(tmp_path)
    curve = tmp_path / "curve.txt"
    powers = np.arange(0.0, 11.0, 2.0)
    curve.write_text("# test curve\n" + "".join(f"{p} {0.2 + 0.03 * p + offset_v}\n" for p in powers))
    monkeypatch.setattr(ld_post, "CURVE", curve)
    monkeypatch.setattr(sys, "argv", ["ld_post", "detector", "--folder", str(tmp_path)])
    assert ld_post.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["error_db"]) == pytest.approx(error, abs=0.03)


@pytest.mark.parametrize("offset_v, error", [(0.03, 1.0), (-0.06, 2.0)])
def test_detector_error_of_short_steps(tmp_path, capsys, monkeypatch, offset_v, error):
    detector_table(tmp_path, step=20e-9)
    curve = tmp_path / "curve.txt"
    powers = np.arange(0.0, 11.0, 2.0)
    curve.write_text("".join(f"{p} {0.2 + 0.03 * p + offset_v}\n" for p in powers))
    monkeypatch.setattr(ld_post, "CURVE", curve)
    monkeypatch.setattr(sys, "argv", ["ld_post", "detector", "--folder", str(tmp_path)])
    assert ld_post.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["level3_pout_dbm"]) == pytest.approx(2.0, abs=0.03)
    assert float(figures["level3_vdet_v"]) == pytest.approx(0.26, abs=1e-4)
    assert float(figures["error_db"]) == pytest.approx(error, abs=0.03)


def test_detector_reads_through_ripple(tmp_path, capsys, monkeypatch):
    detector_table(tmp_path, step=25e-9)
    table = read_table(tmp_path / "detector.dat")
    ripple = 0.003 * np.sin(2 * np.pi * F0 * table["time"] + 0.3)
    write_table(tmp_path / "detector.dat", {**table, "atest": table["atest"] + ripple})
    curve = tmp_path / "curve.txt"
    curve.write_text("".join(f"{p} {0.2 + 0.03 * p}\n" for p in np.arange(0.0, 11.0, 2.0)))
    monkeypatch.setattr(ld_post, "CURVE", curve)
    monkeypatch.setattr(sys, "argv", ["ld_post", "detector", "--folder", str(tmp_path)])
    assert ld_post.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["level3_vdet_v"]) == pytest.approx(0.26, abs=2e-4)
    assert float(figures["error_db"]) == pytest.approx(0.0, abs=0.03)


def test_detector_of_too_short_steps_fails(tmp_path, monkeypatch):
    detector_table(tmp_path, step=12e-9)
    monkeypatch.setattr(sys, "argv", ["ld_post", "detector", "--folder", str(tmp_path)])
    assert ld_post.main() == 1


def test_detector_without_curve_fails(tmp_path, monkeypatch):
    detector_table(tmp_path)
    monkeypatch.setattr(ld_post, "CURVE", tmp_path / "absent.txt")
    monkeypatch.setattr(sys, "argv", ["ld_post", "detector", "--folder", str(tmp_path)])
    assert ld_post.main() == 1


def test_detector_curve_round_trip(tmp_path, capsys, monkeypatch):
    detector_table(tmp_path)
    curve = tmp_path / "curve.txt"
    monkeypatch.setattr(sys, "argv", ["ld_post", "detector", "--folder", str(tmp_path), "--write-curve", str(curve)])
    assert ld_post.main() == 0
    assert curve.read_text().startswith("# Nominal detector transfer")
    monkeypatch.setattr(ld_post, "CURVE", curve)
    monkeypatch.setattr(sys, "argv", ["ld_post", "detector", "--folder", str(tmp_path)])
    assert ld_post.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["error_db"]) == pytest.approx(0.0, abs=0.01)


# OPERATING POINT AND CONVERGENCE SCRIPTS
def script(name):
    from importlib.machinery import SourceFileLoader
    from importlib.util import module_from_spec, spec_from_loader
    loader = SourceFileLoader(name, str(Path(__file__).resolve().parents[1] / "scripts" / name))
    module = module_from_spec(spec_from_loader(name, loader))
    loader.exec_module(module)
    return module


op_nodesets = script("op_nodesets")
convergence = script("convergence")

OP_RAW = """Title: * run at tt
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(xdut.xcore.s1_out)\tvoltage
\t1\tv(n.xdut.xq1.nnpn13g2#bi)\tvoltage
\t2\tv(iref)\tvoltage
\t3\tvvcc#branch\tcurrent
Values:
 0\t1.986
\t0.91
\t0.78
\t-0.025
"""


def test_klu_deck_sets_circuit_nodes_only(tmp_path):
    (tmp_path / "op.raw").write_text(OP_RAW)
    deck = tmp_path / "run.sp"
    deck.write_text("* run\n.control\nif $?ld_klu_pass\nelse\n  set ld_klu_pass\nend\n.endc\n")
    (tmp_path / "other.sp").write_text("* another deck\n")
    running = op_nodesets.running_deck(tmp_path, tmp_path / "klu.sp")
    text = op_nodesets.klu_deck(running, op_nodesets.circuit_nodesets(tmp_path / "op.raw"))
    lines = text.splitlines()
    assert lines[1] == f".include {deck.resolve()}"
    assert ".nodeset v(xdut.xcore.s1_out)=1.986" in lines and ".nodeset v(iref)=0.78" in lines
    assert not any("#" in line for line in lines)
    assert lines[-2:] == [".option klu", ".end"]


def test_klu_deck_needs_one_running_deck(tmp_path):
    with pytest.raises(MeasureError, match="found 0"):
        op_nodesets.running_deck(tmp_path, tmp_path / "klu.sp")
    for name in ("a.sp", "b.sp"):
        (tmp_path / name).write_text(".control\nset ld_klu_pass\n.endc\n")
    with pytest.raises(MeasureError, match="found 2"):
        op_nodesets.running_deck(tmp_path, tmp_path / "klu.sp")
    # The deck it writes is never taken for the running one.
    (tmp_path / "b.sp").rename(tmp_path / "klu.sp")
    assert op_nodesets.running_deck(tmp_path, tmp_path / "klu.sp") == tmp_path / "a.sp"


def test_klu_deck_of_garbled_operating_point_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.sp").write_text(".control\nset ld_klu_pass\n.endc\n")
    (tmp_path / "op.raw").write_text(OP_RAW.replace("\t0.78\n", ""))
    monkeypatch.setattr(sys, "argv", ["op_nodesets", str(tmp_path / "op.raw"), str(tmp_path / "klu.sp")])
    assert op_nodesets.main() == 1
    assert "Error: op_nodesets" in capsys.readouterr().err
    assert not (tmp_path / "klu.sp").exists()
    with pytest.raises(MeasureError):
        op_nodesets.circuit_nodesets(tmp_path / "absent.raw")


def test_convergence_reads_the_step_that_a_deck_sets_last():
    deck = ".param t_first=30n\n.param mode_level=0 tstep=12.8p\n.tran {tstep} {t_stop} 0 {tstep}\n"
    assert convergence.deck_step(deck, "deck") == pytest.approx(12.8e-12)
    assert convergence.deck_step(deck + ".param tstep=6.4e-12\n", "run.sp") == pytest.approx(6.4e-12)
    assert convergence.spice_number("25.6ps") == pytest.approx(25.6e-12)
    with pytest.raises(convergence.ConvergenceError):
        convergence.deck_step(".tran 12.8p 100n\n", "deck")
    with pytest.raises(convergence.ConvergenceError):
        convergence.spice_number("fast")


def test_convergence_figures_of_echo_meas_and_post_lines():
    log = "\n".join(["vds_run             =  1.082363e+00 at=  5.437461e-08", "vce_run_peak_v = 1.15899",
                     "No. of Data Rows : 5633", "peak = 0.6", "peak = 0.7", "Note: gmin = 1e-12 stepping",
                     "op1db_dbm = 6.96561"])
    assert convergence.figures_of(log) == {"vds_run": pytest.approx(1.082363), "vce_run_peak_v": pytest.approx(1.15899),
                                           "peak": pytest.approx(0.7), "op1db_dbm": pytest.approx(6.96561)}


def test_convergence_limits_in_db_and_in_percent():
    base = {"op1db_dbm": 6.20, "gain_ss_db": 20.04, "settle_low_ns": 34.0, "vce_peak_v": 1.000}
    for half, over in (({"op1db_dbm": 6.26, "gain_ss_db": 20.00, "settle_low_ns": 34.3, "vce_peak_v": 1.005}, {"op1db_dbm"}),
                       ({"op1db_dbm": 6.16, "gain_ss_db": 20.04, "settle_low_ns": 33.5, "vce_peak_v": 0.98},
                        {"settle_low_ns", "vce_peak_v"})):
        for first, second in ((base, half), (half, base)):
            rows = convergence.compare(first, second)
            assert {row[0] for row in rows if row[5]} == over
    moves = {row[0]: row[3] for row in convergence.compare(base, {**base, "op1db_dbm": 6.24, "vce_peak_v": 1.02})}
    assert moves["op1db_dbm"] == pytest.approx(0.04) and moves["vce_peak_v"] == pytest.approx(0.02)


def test_convergence_of_missing_figures_fails(tmp_path):
    with pytest.raises(convergence.ConvergenceError, match="only one"):
        convergence.compare({"gain_ss_db": 20.0, "op1db_dbm": 6.2}, {"gain_ss_db": 20.0})
    with pytest.raises(convergence.ConvergenceError, match="no figure"):
        convergence.compare({}, {})
    with pytest.raises(convergence.ConvergenceError, match="found 0"):
        convergence.run_folder(tmp_path, "p1db_low")


def test_convergence_refuses_a_run_at_another_step(tmp_path):
    (tmp_path / "run.sp").write_text(".param tstep=12.8p\n.tran {tstep} 1n\n.param tstep=6.4e-12\n")
    (tmp_path / "run.log").write_text("gain_ss_db = 20.04\n")
    (tmp_path / "post.log").write_text("op1db_dbm = 6.2\n")
    assert convergence.run_figures(tmp_path, 6.4e-12) == {"gain_ss_db": 20.04, "op1db_dbm": 6.2}
    with pytest.raises(convergence.ConvergenceError, match="not 1.28e-11"):
        convergence.run_figures(tmp_path, 12.8e-12)


# MODE STEP FROM LOW MODE AND DETECTOR LEVELS
def modestep_table_from_low(path, gain_low, gain_high, tau_high, tau_low, first=40e-9, window=110e-9):
    t = uneven_time(first + 2 * window)
    to_high, to_low = first, first + window
    source = 0.035 * np.cos(2 * np.pi * F0 * t)
    high = 0.0175 * 10 ** (gain_high / 20)
    low = 0.0175 * 10 ** (gain_low / 20)
    envelope = np.where(t < to_high, low, np.where(
        t < to_low, high + (low - high) * np.exp(-(t - to_high) / tau_high),
        low + (high - low) * np.exp(-(t - to_low) / tau_low)))
    mode = np.where((t > to_high) & (t < to_low), 1.08, 0.0)
    write_table(path / "modestep.dat", {"time": t, "src": source, "out": envelope * np.cos(2 * np.pi * F0 * t + 1.0), "mode": mode})
    return high, low


@pytest.mark.parametrize("gain_low, gain_high", [(20.0, 23.0), (23.0, 20.0)])
def test_modestep_figures_of_a_run_from_low_mode(tmp_path, capsys, monkeypatch, gain_low, gain_high):
    high, low = modestep_table_from_low(tmp_path, gain_low, gain_high, 8e-9, 15e-9)
    monkeypatch.setattr(sys, "argv", ["ld_post", "modestep", "--folder", str(tmp_path)])
    assert ld_post.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(figures) == {"gain_low_db", "gain_high_db", "gain_low_again_db", "settle_high_ns", "settle_low_ns"}
    assert float(figures["gain_low_db"]) == pytest.approx(gain_low, abs=0.02)
    assert float(figures["gain_high_db"]) == pytest.approx(gain_high, abs=0.02)
    assert float(figures["gain_low_again_db"]) == pytest.approx(gain_low, abs=0.02)
    assert float(figures["settle_high_ns"]) == pytest.approx(1e9 * expected_settle(low, high, 8e-9), abs=1.2)
    assert float(figures["settle_low_ns"]) == pytest.approx(1e9 * expected_settle(high, low, 15e-9), abs=1.2)


def test_modestep_with_a_third_change_fails(tmp_path, monkeypatch):
    modestep_table_from_low(tmp_path, 20.0, 23.0, 8e-9, 15e-9)
    table = read_table(tmp_path / "modestep.dat")
    mode = np.where(table["time"] > 250e-9, 1.08, table["mode"])
    write_table(tmp_path / "modestep.dat", {**table, "mode": mode})
    monkeypatch.setattr(sys, "argv", ["ld_post", "modestep", "--folder", str(tmp_path)])
    assert ld_post.main() == 1


def test_modestep_moving_before_the_change_to_high_fails(tmp_path, monkeypatch):
    modestep_table_from_low(tmp_path, 20.0, 23.0, 8e-9, 15e-9)
    table = read_table(tmp_path / "modestep.dat")
    drift = np.where(table["time"] < 40e-9, 1 + 0.3 * table["time"] / 40e-9, 1.0)
    write_table(tmp_path / "modestep.dat", {**table, "out": table["out"] * drift})
    monkeypatch.setattr(sys, "argv", ["ld_post", "modestep", "--folder", str(tmp_path)])
    assert ld_post.main() == 1


@pytest.mark.parametrize("before, after, tau", [(1.0, 2.0, 12e-9), (2.0, 0.8, 7e-9), (1.0, 1.3, 20e-9)])
def test_modestep_settling_is_placed_between_cycles(before, after, tau):
    t = uneven_time(300e-9)
    envelope = np.where(t < 50e-9, before, after + (before - after) * np.exp(-np.maximum(t - 50e-9, 0) / tau))
    out = envelope * np.cos(2 * np.pi * F0 * t + 0.3)
    fine = ld_post.settle_ns(t, out, 50e-9, t[-1])
    ends, amplitudes = cycle_amplitudes(t, out, F0, 50e-9, t[-1])
    coarse = 1e9 * settle_time(ends, amplitudes, 50e-9, ld_post.SETTLED_CYCLES, ld_post.SETTLE_TOL_DB)
    assert fine == pytest.approx(1e9 * expected_settle(before, after, tau), abs=0.3)
    assert coarse <= fine < coarse + 1e9 / F0


def test_modestep_settling_still_moving_fails():
    t = uneven_time(200e-9)
    out = (1 + t / 200e-9) * np.cos(2 * np.pi * F0 * t)
    with pytest.raises(MeasureError):
        ld_post.settle_ns(t, out, 20e-9, t[-1])


@pytest.mark.parametrize("shift", [-0.03, 0.03])
def test_detector_names_every_level_wherever_the_range_ends(tmp_path, capsys, monkeypatch, shift):
    pouts = np.arange(-1.0, 12.0, 1.0) + shift
    t = uneven_time(25e-9 * len(pouts))
    index = np.minimum((t // 25e-9).astype(int), len(pouts) - 1)
    out = np.sqrt(2 * 50 * 1e-3 * 10 ** (pouts / 10))
    write_table(tmp_path / "detector.dat", {
        "time": t, "src": (1 + 0.5 * index) * np.cos(2 * np.pi * F0 * t),
        "out": out[index] * np.cos(2 * np.pi * F0 * t), "atest": 0.2 + 0.03 * pouts[index]})
    curve = tmp_path / "curve.txt"
    curve.write_text("".join(f"{p} {0.2 + 0.03 * p + 0.03}\n" for p in np.arange(-2.0, 13.0, 2.0)))
    monkeypatch.setattr(ld_post, "CURVE", curve)
    monkeypatch.setattr(sys, "argv", ["ld_post", "detector", "--folder", str(tmp_path)])
    assert ld_post.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(figures) == {f"level{k}_{name}" for k in range(13) for name in ("pout_dbm", "vdet_v")} | {"error_db"}
    assert float(figures["level11_pout_dbm"]) == pytest.approx(10.0 + shift, abs=0.03)
    assert float(figures["error_db"]) == pytest.approx(1.0, abs=0.03)
