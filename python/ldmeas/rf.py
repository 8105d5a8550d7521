import numpy as np

from . import MeasureError

Z0 = 50.0


def dbm(amplitude, resistance=Z0):
    """Power of a sine of this peak amplitude across the resistance, in dBm."""
    amplitude = np.asarray(amplitude, dtype=float)
    if np.any(amplitude <= 0):
        raise MeasureError("no signal")
    return 10 * np.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def available_dbm(source_amplitude, resistance=Z0):
    """Available power of a source of this open-circuit peak amplitude behind the resistance."""
    return dbm(source_amplitude / 2, resistance)


MAX_REFERENCE_SLOPE = 0.01


def p1db(pin_dbm, pout_dbm, reference_points=2, max_step_db=1.5):
    """Input and output 1 dB compression points of a sweep with rising input; the gain of the first points is the reference.

    The reference must be small-signal: its gain may change by at most MAX_REFERENCE_SLOPE dB a dB of input across
    the reference points. The sweep may skip levels well below compression, but the two levels around the
    compression point must lie within max_step_db, so that the straight line between them holds."""
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.shape != pout.shape or len(pin) <= reference_points:
        raise MeasureError("a compression sweep needs more points than its reference")
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("the input power does not rise through the sweep")
    gain = pout - pin
    small_signal = np.mean(gain[:reference_points])
    if reference_points < 2:
        raise MeasureError("a reference needs two points or more to show that its gain is flat")
    slope = (gain[reference_points - 1] - gain[0]) / (pin[reference_points - 1] - pin[0])
    if abs(slope) > MAX_REFERENCE_SLOPE or np.ptp(gain[:reference_points]) > MAX_REFERENCE_SLOPE * np.ptp(pin[:reference_points]):
        raise MeasureError(f"the reference's gain moves {slope:.4f} dB a dB, more than {MAX_REFERENCE_SLOPE} of small signal")
    below = np.nonzero(gain <= small_signal - 1)[0]
    if len(below) == 0:
        raise MeasureError(f"the sweep ends at {pin[-1]:.1f} dBm in before 1 dB of compression")
    index = below[0]
    if pin[index] - pin[index - 1] > max_step_db:
        raise MeasureError(f"the sweep steps {pin[index] - pin[index - 1]:.1f} dB across the compression point")
    drop_before = small_signal - gain[index - 1]
    drop_after = small_signal - gain[index]
    fraction = (1 - drop_before) / (drop_after - drop_before)
    pin_1db = pin[index - 1] + fraction * (pin[index] - pin[index - 1])
    return pin_1db, pin_1db + small_signal - 1


def rollett(s11, s12, s21, s22):
    """Rollett K and |Delta| of a two-port at each frequency."""
    s11, s12, s21, s22 = (np.asarray(s, dtype=complex) for s in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasureError("S12 S21 is zero, so K is unbounded")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    return k, np.abs(delta)


def worst(values, sense):
    """The worst of several figures: the largest where a limit is a maximum, the smallest where it is a minimum."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite value to pick from")
    if sense == "max":
        return float(np.max(values))
    if sense == "min":
        return float(np.min(values))
    raise MeasureError(f"unknown sense {sense}")
