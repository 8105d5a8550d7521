import numpy as np

from . import MeasureError

LEAST_POINTS = 20


# CURVES
def rapp_amplitude(a, gain, v_sat, smooth):
    """Rapp's AM-AM curve: output amplitude for input amplitude a."""
    a = np.asarray(a, dtype=float)
    return gain * a / (1 + (gain * a / v_sat) ** (2 * smooth)) ** (1 / (2 * smooth))


def saleh_phase(a, phase, phi_sat, a_phi):
    """Saleh's AM-PM curve: output phase in radians for input amplitude a."""
    r = (np.asarray(a, dtype=float) / a_phi) ** 2
    return phase + phi_sat * r / (1 + r)


# SOLVER
def least_squares(residual, x0, iterations=200, tolerance=1e-12):
    """Levenberg-Marquardt on a residual vector, with a forward-difference Jacobian. Returns the parameters and the
    residual's rms. A trial step whose residual is not finite is rejected like one that costs more."""
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        return _least_squares(residual, x0, iterations, tolerance)


def _least_squares(residual, x0, iterations, tolerance):
    x = np.asarray(x0, dtype=float)
    r = residual(x)
    cost = r @ r
    damping = 1e-3
    for _ in range(iterations):
        step_sizes = 1e-7 * np.maximum(np.abs(x), 1e-3)
        jacobian = np.column_stack([(residual(x + np.eye(len(x))[k] * step_sizes[k]) - r) / step_sizes[k]
                                    for k in range(len(x))])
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
                return x, float(np.sqrt(cost / len(r)))
        improvement = cost - trial_cost
        x, r, cost = trial, trial_r, trial_cost
        damping = max(damping / 10, 1e-12)
        if improvement <= tolerance * max(cost, 1e-30):
            break
    return x, float(np.sqrt(cost / len(r)))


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
    return a_in, y


# FITS
def fit_am_am(a_in, a_out, reference_points=10):
    """Rapp's gain, saturation and smoothness fitted to output amplitudes, in dB. Returns them and the rms error in dB."""
    a_in, a_out = checked(a_in, a_out, "AM-AM")
    if np.any(a_out <= 0):
        raise MeasureError("an output amplitude is not positive")
    measured_db = 20 * np.log10(a_out)
    gain0 = np.mean(a_out[:reference_points] / a_in[:reference_points])
    compression_db = 20 * np.log10(gain0 * a_in[-1] / a_out[-1])
    if compression_db < 1:
        raise MeasureError(f"the readings compress by only {compression_db:.2f} dB, too little to fit saturation")

    def residual(x):
        gain, v_sat, smooth = np.exp(x)
        return 20 * np.log10(rapp_amplitude(a_in, gain, v_sat, smooth)) - measured_db

    starts = [np.log([gain0, np.max(a_out) * factor, smooth]) for factor in (1.0, 1.5) for smooth in (0.7, 2.0)]
    x, rms = min((least_squares(residual, start) for start in starts), key=lambda found: found[1])
    gain, v_sat, smooth = np.exp(x)
    return dict(gain=gain, v_sat=v_sat, smooth=smooth), rms


def fit_am_pm(a_in, phase_rad):
    """Saleh's small-signal phase, phase shift and its amplitude fitted to output phases. Returns them and the rms
    error in radians."""
    a_in, phase_rad = checked(a_in, phase_rad, "AM-PM")

    def residual(x):
        return saleh_phase(a_in, x[0], x[1], np.exp(x[2])) - phase_rad

    shift = phase_rad[-1] - phase_rad[0]
    starts = [np.array([phase_rad[0], 2 * shift * factor, np.log(a_in[-1] * spread)])
              for factor in (0.5, 1.0, 2.0) for spread in (0.3, 1.0)]
    x, rms = min((least_squares(residual, start) for start in starts), key=lambda found: found[1])
    return dict(phase=x[0], phi_sat=x[1], a_phi=np.exp(x[2])), rms
