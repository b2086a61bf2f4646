"""Coherent spectrum and THD"""

from collections import namedtuple

import numpy as np

from .errors import MeasurementError, as_finite_1d, check_increasing

# Allowed non-integer cycles
COHERENCE_TOL = 1e-6


def resample_uniform(t, v, t0, n, fs):
    """Values of ``v(t)`` at t0 + k / fs, k = 0 .. n-1, by linear interpolation, never extrapolated"""
    # Check the inputs
    t = as_finite_1d("t", t, min_len=2)
    v = as_finite_1d("v", v, min_len=2)
    if t.shape != v.shape:
        raise MeasurementError(f"t has {t.size} points but v {v.size}")
    check_increasing("t", t)
    if int(n) != n or n < 2:
        raise MeasurementError(f"n must be an integer of at least 2, not {n!r}")
    if not (np.isfinite(fs) and fs > 0):
        raise MeasurementError(f"fs must be positive, not {fs!r}")
    grid = t0 + np.arange(int(n)) / fs

    # Let a grid end pass the record's end by the rounding of the printed time
    slack = 1e-9 * (t[-1] - t[0])
    if grid[0] < t[0] - slack or grid[-1] > t[-1] + slack:
        raise MeasurementError(
            f"grid {grid[0]:.6g} to {grid[-1]:.6g} s leaves the record {t[0]:.6g} to {t[-1]:.6g} s")
    return np.interp(grid, t, v)


ThdResult = namedtuple("ThdResult", "thd_dbc fund_amp harmonics_dbc excluded cycles")
ThdResult.__doc__ = """THD and levels in dBc, fundamental amplitude (peak), harmonics left out above Nyquist"""


def thd_dbc(v, fs, f0, nharm=9):
    """THD of a coherent record, rectangular window, harmonics 2 to nharm on exact bins

    Harmonics at or above Nyquist are left out and listed, never folded back. A record that does
    not hold a whole number of cycles raises, because a rectangular window would leak.
    """
    # Check the inputs
    v = as_finite_1d("v", v, min_len=4)
    n = v.size
    if not (np.isfinite(fs) and fs > 0 and np.isfinite(f0) and f0 > 0):
        raise MeasurementError(f"fs and f0 must be positive, got fs={fs!r}, f0={f0!r}")
    if int(nharm) != nharm or nharm < 2:
        raise MeasurementError(f"nharm must be an integer of at least 2, not {nharm!r}")

    # Coherence and Nyquist
    cycles = f0 * n / fs
    m = int(round(cycles))
    if m < 1 or abs(cycles - m) > COHERENCE_TOL:
        raise MeasurementError(
            f"record is not coherent: f0*n/fs = {cycles:.9g} cycles, not an integer "
            f"(n={n}, fs={fs:g}, f0={f0:g})")
    if 2 * m >= n:
        raise MeasurementError(f"fundamental bin {m} is at or above Nyquist (n={n})")

    # Bin amplitudes 2|X_k|/n
    spectrum = np.fft.rfft(v)
    amp = 2.0 * np.abs(spectrum) / n
    a1 = amp[m]
    if a1 == 0:
        raise MeasurementError("fundamental amplitude is zero")

    # Harmonics below Nyquist
    harmonics, excluded = {}, []
    for h in range(2, int(nharm) + 1):
        if 2 * h * m >= n:
            excluded.append(h)
        else:
            harmonics[h] = amp[h * m]
    if not harmonics:
        raise MeasurementError(f"no harmonic below Nyquist (n={n}, fundamental bin {m})")

    # THD and levels
    power = sum(a ** 2 for a in harmonics.values())
    with np.errstate(divide="ignore"):
        thd = 10 * np.log10(power / a1 ** 2)
        levels = {h: float(20 * np.log10(a / a1)) for h, a in harmonics.items()}
    return ThdResult(float(thd), float(a1), levels, tuple(excluded), m)
