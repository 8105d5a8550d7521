import numpy as np

from . import MeasureError

LEAST_POINTS = 10


# CURVES
def am_am(a, gain, v_sat, smooth, a_soft, soft):
    """Output amplitude for input amplitude a: a soft compression of the drive, then Rapp's limiter.

        u     = G a (1 + (a / a_soft)^2)^(-q)
        |out| = u / (1 + (u / Vsat)^(2p))^(1/(2p))

    With p of 1 or more and q under 1/2 both terms compress as a^2 at small signal, so the gain is flat there, and
    the output rises monotonically to Vsat."""
    a = np.asarray(a, dtype=float)
    u = gain * a * (1 + (a / a_soft) ** 2) ** (-soft)
    return u / (1 + (u / v_sat) ** (2 * smooth)) ** (1 / (2 * smooth))


def saleh_phase(a, phase, phi_sat, a_phi):
    """Saleh's AM-PM curve: output phase in radians for input amplitude a."""
    r = (np.asarray(a, dtype=float) / a_phi) ** 2
    return phase + phi_sat * r / (1 + r)


# SOLVER
def least_squares(residual, x0, iterations=400, tolerance=1e-12, stationary=1e-9):
    """Levenberg-Marquardt on a residual vector, with a forward-difference Jacobian. Returns the parameters and the
    residual's rms. A trial step whose residual is not finite is rejected like one that costs more. A search that
    runs out of iterations, or that can no longer lower the cost while a Gauss-Newton step still predicts a drop of
    more than `stationary` of the cost, has not converged and raises."""
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        return _least_squares(residual, x0, iterations, tolerance, stationary)


def _jacobian(residual, x, r):
    step_sizes = 1e-7 * np.maximum(np.abs(x), 1e-3)
    return np.column_stack([(residual(x + np.eye(len(x))[k] * step_sizes[k]) - r) / step_sizes[k]
                            for k in range(len(x))])


def _least_squares(residual, x0, iterations, tolerance, stationary):
    x = np.asarray(x0, dtype=float)
    r = residual(x)
    cost = r @ r
    if not np.isfinite(cost):
        raise MeasureError("the fit's starting point gives no finite residual")
    damping = 1e-3
    for _ in range(iterations):
        jacobian = _jacobian(residual, x, r)
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = x + step
            trial_r = residual(trial)
            trial_cost = trial_r @ trial_r
            if np.isfinite(trial_cost) and trial_cost <= cost:
                break
            damping *= 10
            if damping > 1e12:
                # No step lowers the cost: a minimum only if Gauss-Newton predicts no drop either.
                newton = np.linalg.lstsq(jacobian, -r, rcond=None)[0]
                predicted = cost - np.sum((r + jacobian @ newton) ** 2)
                if predicted > stationary * max(cost, 1e-30):
                    raise MeasureError(f"the fit stalled with a predicted drop of {predicted / cost:.2g} of its cost")
                return x, float(np.sqrt(cost / len(r)))
        improvement = cost - trial_cost
        x, r, cost = trial, trial_r, trial_cost
        damping = max(damping / 10, 1e-12)
        if improvement <= tolerance * max(cost, 1e-30):
            return x, float(np.sqrt(cost / len(r)))
    raise MeasureError(f"the fit did not converge in {iterations} iterations")


def best_fit(residual, starts):
    """The lowest-cost converged fit of several starts; fails only if none converges."""
    found, errors = [], []
    for start in starts:
        try:
            found.append(least_squares(residual, start))
        except MeasureError as error:
            errors.append(str(error))
    if not found:
        raise MeasureError(f"no start of the fit converged: {errors[0]}")
    return min(found, key=lambda result: result[1])


def checked(a_in, y, what):
    a_in = np.asarray(a_in, dtype=float)
    y = np.asarray(y, dtype=float)
    if a_in.shape != y.shape or a_in.ndim != 1:
        raise MeasureError(f"the {what} readings and the input amplitudes differ in shape")
    if len(a_in) < LEAST_POINTS:
        raise MeasureError(f"{len(a_in)} readings are too few to fit the {what} curve")
    if not (np.all(np.isfinite(a_in)) and np.all(np.isfinite(y))):
        raise MeasureError(f"a {what} reading is not finite")
    if np.any(a_in <= 0):
        raise MeasureError("an input amplitude is not positive")
    if np.any(np.diff(a_in) <= 0):
        raise MeasureError("the input amplitudes do not rise")
    return a_in, y


# FITS
LEAST_COMPRESSION_DB = 3.0


# The limiter's saturation lies between the largest output read and four times it, and its smoothness between 1
# and 20. Where the readings show no limiter, as in a stage at half its bias, the fit would otherwise drive both
# toward infinity and never settle.
VSAT_SPAN = 4.0
SMOOTH_MAX = 20.0


def _bounded(x, low, high):
    return low + (high - low) / (1 + np.exp(-np.clip(x, -700, 700)))


def _unbounded(value, low, high):
    return np.log((value - low) / (high - value))


def am_am_parameters(x, a_top):
    """The curve's parameters from the solver's free variables, which hold Vsat and p within their bounds and keep q
    between 0 and 1/2. a_top is the largest output amplitude read."""
    return dict(gain=np.exp(x[0]), v_sat=_bounded(x[1], a_top, VSAT_SPAN * a_top), smooth=_bounded(x[2], 1.0, SMOOTH_MAX),
                a_soft=np.exp(x[3]), soft=_bounded(x[4], 0.0, 0.5))


def fit_am_am(a_in, a_out, reference_points=2):
    """The AM-AM curve's gain, saturation, smoothness and soft compression fitted to output amplitudes, in dB.
    Returns them and the rms error in dB. The readings must reach 3 dB of compression, so that saturation is
    fitted rather than extrapolated."""
    a_in, a_out = checked(a_in, a_out, "AM-AM")
    if np.any(a_out <= 0):
        raise MeasureError("an output amplitude is not positive")
    measured_db = 20 * np.log10(a_out)
    gain0 = np.mean(a_out[:reference_points] / a_in[:reference_points])
    compression_db = 20 * np.log10(gain0 * a_in[-1] / a_out[-1])
    if compression_db < LEAST_COMPRESSION_DB:
        raise MeasureError(f"the readings compress by only {compression_db:.2f} dB, under the "
                           f"{LEAST_COMPRESSION_DB:g} dB that a fit of saturation needs")
    a_top = float(np.max(a_out))

    def residual(x):
        return 20 * np.log10(am_am(a_in, **am_am_parameters(x, a_top))) - measured_db

    starts = [np.array([np.log(gain0), _unbounded(a_top * factor, a_top, VSAT_SPAN * a_top),
                        _unbounded(smooth, 1.0, SMOOTH_MAX), np.log(a_in[-1] * knee), _unbounded(soft, 0.0, 0.5)])
              for factor in (1.2, 2.0) for smooth in (1.1, 2.0) for knee, soft in ((0.3, 0.05), (1.0, 0.2))]
    x, rms = best_fit(residual, starts)
    return am_am_parameters(x, a_top), rms


# Saleh's a_phi lies between a hundredth of the largest input read and four times it. Where the phase moves too little
# over the readings to show its turn, the fit would otherwise drive a_phi and phi_sat toward infinity together.
A_PHI_SPAN = (0.01, 4.0)


def fit_am_pm(a_in, phase_rad):
    """Saleh's small-signal phase, phase shift and its amplitude fitted to output phases. Returns them and the rms
    error in radians."""
    a_in, phase_rad = checked(a_in, phase_rad, "AM-PM")
    low, high = (span * a_in[-1] for span in A_PHI_SPAN)

    def residual(x):
        return saleh_phase(a_in, x[0], x[1], _bounded(x[2], low, high)) - phase_rad

    shift = phase_rad[-1] - phase_rad[0]
    starts = [np.array([phase_rad[0], 2 * shift * factor, _unbounded(a_in[-1] * spread, low, high)])
              for factor in (0.5, 1.0, 2.0) for spread in (0.3, 1.0)]
    x, rms = best_fit(residual, starts)
    return dict(phase=x[0], phi_sat=x[1], a_phi=_bounded(x[2], low, high)), rms
