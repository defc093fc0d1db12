import math

import numpy as np

TRIM_LOW_C = 0.0
TRIM_HIGH_C = 70.0
MID_LOW_C = 30.0
MID_HIGH_C = 45.0
READ_C = 35.0

# windows of each conversion length
WINDOWS = {"default": 1024, "fast": 128, "fine": 8192}

# Nominal transfer T = a code + b, from the two-point trim of the 1024-clock model at
# tt without mismatch (model_trim at tt, codes 488 at 0 C and 596 at 70 C).
NOMINAL_GAIN_C = 70.0 / (596 - 488)
NOMINAL_OFFSET_C = -NOMINAL_GAIN_C * 488


# The ones density extrapolates to zero at -TI, not at 0 K, because IX carries the resistor's tempco.
# TI and the second-order term come from the fine mode of the typical model without mismatch
# (model_trim at tt prints ti_fit_c and curvature_fit_per_c2).
ONE_POINT_TI_C = 318.6
CURVATURE_PER_C2 = -1.765e-4


def density(code, windows):
    """Ones density of a code of a conversion of the given length."""
    if windows not in WINDOWS.values():
        raise ValueError(f"no conversion length of {windows} windows")
    code = np.asarray(code, dtype=float)
    if not np.all(np.isfinite(code)) or (code < 0).any() or (code > windows - 1).any():
        raise ValueError(f"a code of {windows} windows lies between 0 and {windows - 1}")
    return code / windows


def nominal(code, windows):
    """Untrimmed reading of a code of any length, through the nominal transfer of the default length."""
    return reading(density(code, windows) * WINDOWS["default"], NOMINAL_GAIN_C, NOMINAL_OFFSET_C)


def one_point(code, windows, c0, c0_windows, t0=READ_C, ti=ONE_POINT_TI_C):
    """Reading after the one-point trim, T = (T0 + TI) mu / mu0 - TI, with mu0 the density of c0 at T0."""
    mu0 = float(density(c0, c0_windows))
    if not mu0 > 0:
        raise ValueError("the trim code c0 is zero")
    return (t0 + ti) * density(code, windows) / mu0 - ti


def corrected(value, per_c2=CURVATURE_PER_C2, low_c=TRIM_LOW_C, high_c=TRIM_HIGH_C):
    """A trimmed reading less the second-order term, which is zero at both trim temperatures."""
    value = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(value)):
        raise ValueError("a reading is not finite")
    return value - per_c2 * (value - low_c) * (value - high_c)


def intercept(temps, codes, windows):
    """TI of a sweep: the two-point line through 0 and 70 C of the density reaches zero at -TI."""
    low = float(density(code_at(temps, codes, TRIM_LOW_C), windows))
    high = float(density(code_at(temps, codes, TRIM_HIGH_C), windows))
    _, offset = two_point(low, high)
    return -offset


def curvature_fit(temps, errors, low_c=TRIM_LOW_C, high_c=TRIM_HIGH_C):
    """Least-squares second-order term of the errors after the two-point trim."""
    temps = np.asarray(temps, dtype=float)
    errors = np.asarray(errors, dtype=float)
    inside = (temps >= low_c - 1e-9) & (temps <= high_c + 1e-9)
    shape = (temps[inside] - low_c) * (temps[inside] - high_c)
    if len(shape) < 3 or not np.all(np.isfinite(errors[inside])):
        raise ValueError("the fit needs three finite errors between the trim temperatures")
    return float(np.dot(shape, errors[inside]) / np.dot(shape, shape))


def two_point(code_low, code_high, low_c=TRIM_LOW_C, high_c=TRIM_HIGH_C):
    if code_high == code_low:
        raise ValueError(f"trim codes are equal ({code_low}), so the gain is undefined")
    gain = (high_c - low_c) / (code_high - code_low)
    return gain, low_c - gain * code_low


def reading(code, gain, offset):
    return gain * np.asarray(code, dtype=float) + offset


def code_at(temps, codes, temp_c):
    temps = np.asarray(temps, dtype=float)
    hits = np.flatnonzero(np.isclose(temps, temp_c, atol=1e-6))
    if len(hits) != 1:
        raise ValueError(f"no single conversion at {temp_c} C")
    return int(codes[hits[0]])


def trimmed_readings(temps, codes):
    gain, offset = two_point(code_at(temps, codes, TRIM_LOW_C), code_at(temps, codes, TRIM_HIGH_C))
    return reading(codes, gain, offset)


def trimmed_errors(temps, codes):
    return trimmed_readings(temps, codes) - np.asarray(temps, dtype=float)


def max_abs_between(temps, errors, low_c, high_c):
    temps = np.asarray(temps, dtype=float)
    inside = (temps >= low_c - 1e-9) & (temps <= high_c + 1e-9)
    if not inside.any():
        raise ValueError(f"no temperature between {low_c} and {high_c} C")
    return float(np.max(np.abs(np.asarray(errors, dtype=float)[inside])))


def ratio(ix, is_):
    """Ones density of a conversion: the mean of IX/IS over its equal quarters."""
    ix = np.asarray(ix, dtype=float)
    is_ = np.asarray(is_, dtype=float)
    return np.mean(ix / is_, axis=-1)


def curvature(temps, mu, low_c=TRIM_LOW_C, high_c=TRIM_HIGH_C):
    """Largest distance of mu(T) from its chord through low_c and high_c, in C. A ratio that falls is
    measured through its own slope as well, so that a broken circuit gives its figure."""
    temps = np.asarray(temps, dtype=float)
    mu = np.asarray(mu, dtype=float)
    mu_low = np.interp(low_c, temps, mu)
    mu_high = np.interp(high_c, temps, mu)
    slope = (mu_high - mu_low) / (high_c - low_c)
    if not abs(slope) > 0:
        raise ValueError(f"mu is the same at {low_c} and {high_c} C")
    inside = (temps >= low_c - 1e-9) & (temps <= high_c + 1e-9)
    chord = mu_low + slope * (temps[inside] - low_c)
    return float(np.max(np.abs(mu[inside] - chord)) / abs(slope))


def resample(temps, values, grid):
    """Linear interpolation of each column of values (one row a temperature) onto grid."""
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if np.any(np.diff(temps) <= 0):
        raise ValueError("temperatures do not rise")
    if grid.min() < temps[0] - 1e-9 or grid.max() > temps[-1] + 1e-9:
        raise ValueError("grid reaches past the simulated temperatures")
    return np.column_stack([np.interp(grid, temps, column) for column in values.T])


def finite(name, value):
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value
