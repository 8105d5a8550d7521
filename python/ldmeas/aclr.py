import numpy as np

from . import MeasureError

CHIP_RATE = 3.84e6
ROLLOFF = 0.22
OFFSET = 5e6
SEGMENT = 1024
LEAST_BINS = 32


# TEST SIGNAL
def rrc_pulse(oversample, rolloff=ROLLOFF, span_chips=32):
    """Root-raised-cosine taps over span_chips chips, unit energy, at oversample samples a chip."""
    if span_chips < 2 or span_chips % 2:
        raise MeasureError(f"the pulse span {span_chips} is not an even number of chips")
    if not 0 < rolloff <= 1:
        raise MeasureError(f"roll-off {rolloff} lies outside (0, 1]")
    t = np.arange(-span_chips * oversample // 2, span_chips * oversample // 2 + 1) / oversample
    beta = rolloff
    # Set the taps at t = 0 and t = 1/(4 beta) from their limits, since the general formula divides by zero there.
    at_zero = np.isclose(t, 0.0)
    at_pole = np.isclose(np.abs(t), 1 / (4 * beta))
    general = ~(at_zero | at_pole)
    tg = t[general]
    taps = np.empty_like(t)
    taps[general] = (np.sin(np.pi * tg * (1 - beta)) + 4 * beta * tg * np.cos(np.pi * tg * (1 + beta))) / (
        np.pi * tg * (1 - (4 * beta * tg) ** 2))
    taps[at_zero] = 1 - beta + 4 * beta / np.pi
    taps[at_pole] = beta / np.sqrt(2) * (
        (1 + 2 / np.pi) * np.sin(np.pi / (4 * beta)) + (1 - 2 / np.pi) * np.cos(np.pi / (4 * beta)))
    return taps / np.sqrt(np.sum(taps ** 2))


def qpsk_envelope(chips, seed, oversample=16, chip_rate=CHIP_RATE, rolloff=ROLLOFF, span_chips=32):
    """Complex baseband of a random QPSK sequence through an RRC pulse; returns the samples and their rate in Hz.

    The record holds chips * oversample samples, all taken where the pulse overlaps symbols on both sides,
    and is scaled to unit mean power."""
    if chips < 1 or oversample < 2:
        raise MeasureError(f"{chips} chips at {oversample} samples a chip give no envelope")
    rng = np.random.default_rng(seed)
    bits = rng.integers(0, 2, size=(chips + span_chips, 2))
    symbols = ((2 * bits[:, 0] - 1) + 1j * (2 * bits[:, 1] - 1)) / np.sqrt(2)
    upsampled = np.zeros(len(symbols) * oversample, dtype=complex)
    upsampled[::oversample] = symbols
    # Keep only the fully overlapped part of the convolution, so neither filter transient reaches the record.
    samples = np.convolve(upsampled, rrc_pulse(oversample, rolloff, span_chips), mode="valid")[:chips * oversample]
    samples /= np.sqrt(np.mean(np.abs(samples) ** 2))
    return samples, chip_rate * oversample


# SPECTRUM
def _checked(samples, sample_rate, segment):
    # Refuse a real record rather than cast it, since its spectrum mirrors one side onto the other.
    if not np.iscomplexobj(samples):
        raise MeasureError("the record is real, not a complex envelope, so its two sides cannot be told apart")
    samples = np.asarray(samples, dtype=complex)
    if samples.ndim != 1:
        raise MeasureError(f"the record has shape {samples.shape}, not one row of samples")
    if not sample_rate > 0:
        raise MeasureError(f"sample rate {sample_rate} Hz is not positive")
    if len(samples) < segment:
        raise MeasureError(f"{len(samples)} samples are fewer than one segment of {segment}")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("the record holds a value that is not finite")
    return samples


def spectrum(samples, sample_rate, segment=SEGMENT):
    """Welch power density in units squared per Hz, over frequencies from -fs/2 upwards.

    Segments of fixed length overlap by half, and trailing samples that do not fill a segment are left out."""
    samples = _checked(samples, sample_rate, segment)
    n = np.arange(segment)
    # 4-term Blackman-Harris, sidelobes near -92 dB
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * n / segment) + 0.14128 * np.cos(4 * np.pi * n / segment)
              - 0.01168 * np.cos(6 * np.pi * n / segment))
    step = segment // 2
    starts = np.arange(0, len(samples) - segment + 1, step)
    frames = samples[starts[:, None] + n] * window
    density = np.mean(np.abs(np.fft.fft(frames, axis=1)) ** 2, axis=0) / (sample_rate * np.sum(window ** 2))
    freqs = np.fft.fftfreq(segment, 1 / sample_rate)
    return np.fft.fftshift(freqs), np.fft.fftshift(density)


def band_power(freqs, density, low, high):
    """Power between low and high in Hz; an edge bin counts by the fraction of its width inside the band."""
    width = freqs[1] - freqs[0]
    overlap = np.minimum(freqs + width / 2, high) - np.maximum(freqs - width / 2, low)
    return float(np.sum(density * np.clip(overlap, 0, width)))


# CHANNEL FILTER
# The UTRA FDD specifications read each channel through a root-raised-cosine filter at the chip rate, so a
# channel's power is the density weighted by the filter's power response, a raised cosine.
def _flat_and_width(chip_rate, rolloff):
    if not chip_rate > 0:
        raise MeasureError(f"chip rate {chip_rate} Hz is not positive")
    if not 0 < rolloff <= 1:
        raise MeasureError(f"roll-off {rolloff} lies outside (0, 1]")
    return (1 - rolloff) * chip_rate / 2, rolloff * chip_rate


def rrc_energy(f, chip_rate=CHIP_RATE, rolloff=ROLLOFF):
    """Integral of the power response |H|^2 from the centre to f Hz, odd in f; it tends to half the chip rate.

    |H|^2 is 1 up to (1 - rolloff) chip_rate / 2 and falls as cos^2 over rolloff chip_rate from there."""
    flat, width = _flat_and_width(chip_rate, rolloff)
    f = np.asarray(f, dtype=float)
    x = np.clip((np.abs(f) - flat) / width, 0, 1)
    return np.sign(f) * (np.minimum(np.abs(f), flat) + width * (x / 2 + np.sin(np.pi * x) / (2 * np.pi)))


def channel_power(freqs, density, centre, chip_rate=CHIP_RATE, rolloff=ROLLOFF):
    """Power through the filter centred at centre Hz; each bin counts by the response's integral over its width."""
    width = freqs[1] - freqs[0]
    weight = (rrc_energy(freqs + width / 2 - centre, chip_rate, rolloff)
              - rrc_energy(freqs - width / 2 - centre, chip_rate, rolloff))
    return float(np.sum(density * weight))


# ADJACENT CHANNEL
def channel_powers(samples, sample_rate, chip_rate=CHIP_RATE, rolloff=ROLLOFF, offset=OFFSET, segment=SEGMENT):
    """Power of the lower adjacent, main and upper adjacent channels through the filter, in units squared.

    The upper channel lies at positive frequency in numpy's FFT of the complex envelope."""
    if not sample_rate > 0:
        raise MeasureError(f"sample rate {sample_rate} Hz is not positive")
    flat, width = _flat_and_width(chip_rate, rolloff)
    edge = offset + flat + width
    if edge >= sample_rate / 2:
        raise MeasureError(
            f"the adjacent channel's filter reaches {edge / 1e6:.4g} MHz, "
            f"not below half the sample rate {sample_rate / 2e6:.4g} MHz")
    if chip_rate * segment / sample_rate < LEAST_BINS:
        raise MeasureError(
            f"a segment of {segment} samples at {sample_rate / 1e6:.4g} MHz "
            f"resolves a channel in fewer than {LEAST_BINS} bins")
    freqs, density = spectrum(samples, sample_rate, segment)
    lower, main, upper = (channel_power(freqs, density, centre, chip_rate, rolloff)
                          for centre in (-offset, 0.0, offset))
    if not main > 0:
        raise MeasureError("the main channel holds no power")
    return lower, main, upper


def aclr(samples, sample_rate, chip_rate=CHIP_RATE, rolloff=ROLLOFF, offset=OFFSET, segment=SEGMENT):
    """Lower and upper adjacent channel power against the main channel, each through the filter, in dBc."""
    lower, main, upper = channel_powers(samples, sample_rate, chip_rate, rolloff, offset, segment)
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(lower / main)), float(10 * np.log10(upper / main))
