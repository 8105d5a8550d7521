import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ldmeas import MeasureError  # noqa: E402
from ldmeas.aclr import aclr, band_power, channel_powers, qpsk_envelope, rrc_pulse, spectrum  # noqa: E402
from ldmeas.rf import worst  # noqa: E402

FS = 61.44e6
LENGTH = 32768
CHIP_RATE = 3.84e6


def raised_cosine(f, rolloff=0.22):
    """The RRC filter's power response from the textbook formula, unit at the centre."""
    flat, edge = (1 - rolloff) * CHIP_RATE / 2, (1 + rolloff) * CHIP_RATE / 2
    if abs(f) <= flat:
        return 1.0
    if abs(f) >= edge:
        return 0.0
    return 0.5 * (1 + np.cos(np.pi / (rolloff * CHIP_RATE) * (abs(f) - flat)))


def tones(*pairs, length=LENGTH, fs=FS):
    """Complex tones, each given as (frequency in Hz, level in dB against unit power)."""
    t = np.arange(length) / fs
    return sum(10 ** (level / 20) * np.exp(2j * np.pi * freq * t) for freq, level in pairs)


def noise(length, seed):
    rng = np.random.default_rng(seed)
    return (rng.standard_normal(length) + 1j * rng.standard_normal(length)) / np.sqrt(2)


# TONES
def test_tone_power_in_main_channel():
    lower, main, upper = channel_powers(tones((0.3e6, 0.0)), FS)
    assert main == pytest.approx(1.0, rel=0.01)


def test_weak_tone_above_is_upper_channel():
    lower, upper = aclr(tones((0.3e6, 0.0), (5e6, -30.0)), FS)
    assert upper == pytest.approx(-30.0, abs=0.2)
    assert lower < upper - 20


def test_weak_tone_below_is_lower_channel():
    lower, upper = aclr(tones((0.3e6, 0.0), (-5e6, -30.0)), FS)
    assert lower == pytest.approx(-30.0, abs=0.2)
    assert upper < lower - 20


@pytest.mark.parametrize("level_below, level_above", [(-25.0, -35.0), (-35.0, -25.0)])
def test_unequal_tones_each_side_and_worst(level_below, level_above):
    lower, upper = aclr(tones((0.3e6, 0.0), (-5e6, level_below), (5e6, level_above)), FS)
    assert lower == pytest.approx(level_below, abs=0.2)
    assert upper == pytest.approx(level_above, abs=0.2)
    assert worst([lower, upper], "max") == pytest.approx(-25.0, abs=0.2)


def test_amplitude_scale_keeps_aclr():
    signal = tones((0.3e6, 0.0), (-5e6, -25.0), (5e6, -35.0))
    assert aclr(2 * signal, FS) == pytest.approx(aclr(signal, FS), abs=1e-9)
    assert channel_powers(2 * signal, FS)[1] == pytest.approx(4 * channel_powers(signal, FS)[1], rel=1e-9)


def test_half_sample_rate_moves_tone_out_of_channel():
    signal = tones((0.3e6, 0.0), (5e6, -30.0))
    assert aclr(signal, FS)[1] == pytest.approx(-30.0, abs=0.2)
    assert aclr(signal, FS / 2)[1] < -50


# CHANNEL FILTER
# A tone 2 MHz from a channel's centre lies 0.59 of the way into the roll-off, where the response is -4.52 dB.
# A roll-off of 0.20 or 0.25 reads 0.18 or 0.21 dB away, and a rectangular 3.84 MHz channel misses the tone.
ROLL_OFF_TONE = 2e6


def test_rolled_off_response_is_the_formula():
    assert 10 * np.log10(raised_cosine(ROLL_OFF_TONE)) == pytest.approx(-4.517, abs=0.001)
    assert 10 * np.log10(raised_cosine(ROLL_OFF_TONE, 0.20)) == pytest.approx(-4.694, abs=0.001)


@pytest.mark.parametrize("side", [-1, 1], ids=["lower", "upper"])
def test_tone_in_adjacent_roll_off_follows_the_filter(side):
    lower, upper = aclr(tones((0.3e6, 0.0), (side * (5e6 + ROLL_OFF_TONE), -20.0)), FS)
    near, far = (lower, upper) if side < 0 else (upper, lower)
    assert near == pytest.approx(-20.0 + 10 * np.log10(raised_cosine(ROLL_OFF_TONE)), abs=0.06)
    assert far < -100


@pytest.mark.parametrize("main", [-ROLL_OFF_TONE, ROLL_OFF_TONE])
def test_main_channel_tone_in_roll_off_follows_the_filter(main):
    lower, upper = aclr(tones((main, 0.0), (-5e6, -30.0), (5e6, -35.0)), FS)
    loss = 10 * np.log10(raised_cosine(ROLL_OFF_TONE))
    assert lower == pytest.approx(-30.0 - loss, abs=0.06)
    assert upper == pytest.approx(-35.0 - loss, abs=0.06)


def test_channel_noise_bandwidth_is_the_chip_rate():
    assert channel_powers(noise(2 ** 17, 8), FS)[1] == pytest.approx(CHIP_RATE / FS, rel=0.03)


def test_edge_bins_count_by_fraction():
    freqs = np.arange(-4.0, 4.0)
    assert band_power(freqs, np.ones(8), 0.25, 2.75) == pytest.approx(2.5)


# NOISE
def test_white_noise_gives_zero_dbc():
    lower, upper = aclr(noise(2 ** 17, 5), FS)
    assert lower == pytest.approx(0.0, abs=0.5)
    assert upper == pytest.approx(0.0, abs=0.5)


def test_brick_wall_noise_upper_twenty_db_down():
    length = 2 ** 17
    freqs = np.fft.fftfreq(length, 1 / FS)
    gain = np.where(np.abs(freqs) < 1.92e6, 1.0, 0.0) + np.where(np.abs(freqs - 5e6) < 1.92e6, 0.1, 0.0)
    lower, upper = aclr(np.fft.ifft(np.fft.fft(noise(length, 6)) * gain), FS)
    assert upper == pytest.approx(-20.0, abs=0.5)
    assert lower < -60


# QPSK ENVELOPE
def test_rrc_pulse_through_matched_filter_has_no_isi():
    # At 0.25 roll-off and 4 samples a chip, taps fall on t = 0 and t = 1/(4 beta).
    pulse = rrc_pulse(4, 0.25, 32)
    raised = np.convolve(pulse, pulse)
    centre = len(raised) // 2
    assert raised[centre] == pytest.approx(1.0, abs=1e-9)
    assert np.max(np.abs(raised[centre + 4::4])) < 3e-4


def test_qpsk_envelope_power_and_seed():
    samples, fs = qpsk_envelope(4096, 1)
    assert fs == 61.44e6
    assert len(samples) == 4096 * 16
    assert np.mean(np.abs(samples) ** 2) == pytest.approx(1.0, rel=0.02)
    assert np.mean(np.abs(samples[:256]) ** 2) == pytest.approx(1.0, rel=0.1)
    assert np.mean(np.abs(samples[-256:]) ** 2) == pytest.approx(1.0, rel=0.1)
    assert np.array_equal(samples, qpsk_envelope(4096, 1)[0])
    assert not np.allclose(samples, qpsk_envelope(4096, 2)[0])


def test_qpsk_envelope_floor_and_occupied_bandwidth():
    samples, fs = qpsk_envelope(4096, 1)
    lower, upper = aclr(samples, fs)
    assert lower < -55
    assert upper < -55
    freqs, density = spectrum(samples, fs)
    edge = (1 + 0.22) * 3.84e6 / 2
    assert band_power(freqs, density, -edge, edge) > 0.99 * band_power(freqs, density, -fs / 2, fs / 2)


# FAILURES
def test_real_record_fails():
    with pytest.raises(MeasureError):
        aclr(tones((0.3e6, 0.0), (5e6, -30.0)).real, FS)


@pytest.mark.parametrize("chip_rate, rolloff", [(CHIP_RATE, 0.0), (CHIP_RATE, 1.5), (0.0, 0.22)])
def test_filter_out_of_range_fails(chip_rate, rolloff):
    with pytest.raises(MeasureError):
        aclr(tones((0.3e6, 0.0)), FS, chip_rate=chip_rate, rolloff=rolloff)


def test_empty_record_fails():
    with pytest.raises(MeasureError):
        aclr(np.array([], dtype=complex), FS)


def test_nan_in_record_fails():
    signal = tones((0.3e6, 0.0))
    signal[1000] = np.nan
    with pytest.raises(MeasureError):
        aclr(signal, FS)


def test_record_shorter_than_segment_fails():
    with pytest.raises(MeasureError):
        aclr(tones((0.3e6, 0.0), length=1000), FS)


def test_sample_rate_below_adjacent_edge_fails():
    with pytest.raises(MeasureError):
        aclr(tones((0.3e6, 0.0), fs=12e6), 12e6)


@pytest.mark.parametrize("rate", [0.0, -FS])
def test_sample_rate_not_positive_fails(rate):
    with pytest.raises(MeasureError):
        aclr(tones((0.3e6, 0.0)), rate)


def test_coarse_resolution_fails():
    with pytest.raises(MeasureError):
        aclr(tones((0.3e6, 0.0), fs=4 * FS), 4 * FS)


def test_all_zero_record_fails():
    with pytest.raises(MeasureError):
        aclr(np.zeros(LENGTH, dtype=complex), FS)
