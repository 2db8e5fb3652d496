import numpy as np
from scipy.optimize import least_squares

from bpsdm.records import RecordError

MIN_SAMPLES = 16


def damped_basis(theta, r, count):
    k = np.arange(count)
    envelope = r**k
    return np.column_stack([np.ones(count), envelope * np.cos(theta * k), envelope * np.sin(theta * k)])


def predicted_pole(x):
    # differences remove c and obey d[k] = 2 r cos(theta) d[k-1] - r^2 d[k-2]
    d = np.diff(x)
    (a1, a2), *_ = np.linalg.lstsq(np.column_stack([d[1:-1], d[:-2]]), d[2:], rcond=None)
    r = np.sqrt(-a2) if a2 < 0 else 1.0
    theta = np.arccos(np.clip(a1 / (2 * r), -1, 1))
    return theta, r


def fit_ringing(x):
    x = np.asarray(x, dtype=float)
    if len(x) < MIN_SAMPLES:
        raise RecordError(f"ringing record has {len(x)} samples, at least {MIN_SAMPLES} are needed")
    scale = np.max(np.abs(x - np.mean(x)))
    if scale == 0:
        raise RecordError("ringing record is constant")

    def residual(pole):
        basis = damped_basis(pole[0], pole[1], len(x))
        coefficients, *_ = np.linalg.lstsq(basis, x, rcond=None)
        return (basis @ coefficients - x) / scale

    # seed from linear prediction and from fs/4, keep the better fit
    lower, upper = [0.01, 0.5], [np.pi - 0.01, 1.5]
    seeds = [np.clip(predicted_pole(x), lower, upper), [np.pi / 2, 1.0]]
    fits = [least_squares(residual, seed, bounds=(lower, upper), xtol=1e-14, ftol=1e-14, gtol=1e-14) for seed in seeds]
    best = min(fits, key=lambda fit: fit.cost)
    if best.status < 1:
        raise RecordError(f"ringing fit did not converge ({best.message})")
    theta, r = best.x
    return theta, r


def notch_frequency(theta, fs):
    return theta * fs / (2 * np.pi)


def notch_error_pct(frequency, fs):
    return 100 * (frequency - fs / 4) / (fs / 4)


def worst_notch_pct(errors):
    return max(abs(error) for error in errors)


def worst_pole_radius(radii):
    return min(radii)
