"""Two-tone intermodulation"""

from collections import namedtuple

import numpy as np

from .errors import MeasurementError, as_finite_1d
from .spectrum import COHERENCE_TOL

TwoTone = namedtuple("TwoTone", "iip3 fund_amp im3_amp im3_dbc bins")
TwoTone.__doc__ = """Result of two_tone.

iip3: input amplitude (peak, a tone, in the unit of a_in) where the extrapolated third-order
products would equal the fundamentals, from the worse of the two products.
fund_amp: output amplitude of the two tones (f1, f2), peak.
im3_amp: output amplitude at 2 f1 - f2 and 2 f2 - f1, peak.
im3_dbc: the larger product against the smaller tone, in dB.
bins: FFT bins of f1, f2, 2 f1 - f2 and 2 f2 - f1.
"""


def _bin(f, n, fs):
    cycles = f * n / fs
    k = int(round(cycles))
    if k < 1 or abs(cycles - k) > COHERENCE_TOL:
        raise MeasurementError(f"{f:g} Hz is not coherent in the record ({cycles:.9g} cycles)")
    if 2 * k >= n:
        raise MeasurementError(f"{f:g} Hz is at or above Nyquist (n={n})")
    return k


def two_tone(v, fs, f1, f2, a_in):
    """IIP3 of a coherent two-tone record ``v`` sampled at ``fs``, each input tone ``a_in`` peak

    Both tones and both third-order products must fall on exact bins below Nyquist; the amplitude
    of bin k is 2 |X_k| / n (rectangular window). IIP3 = a_in sqrt(A_tone / A_im3), the tone and
    product taken on the same side, and the lower of the two sides is returned.
    """
    # Check the inputs
    v = as_finite_1d("v", v, min_len=8)
    n = v.size
    for name, value in (("fs", fs), ("f1", f1), ("f2", f2), ("a_in", a_in)):
        if not (np.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} must be positive, not {value!r}")
    if f1 >= f2:
        raise MeasurementError(f"f1 ({f1:g} Hz) must lie below f2 ({f2:g} Hz)")
    if 2 * f1 - f2 <= 0:
        raise MeasurementError(f"2 f1 - f2 ({2 * f1 - f2:g} Hz) is not a positive frequency")

    # Tone and product amplitudes
    bins = tuple(_bin(f, n, fs) for f in (f1, f2, 2 * f1 - f2, 2 * f2 - f1))
    amp = 2.0 * np.abs(np.fft.rfft(v)) / n
    tones, products = amp[list(bins[:2])], amp[list(bins[2:])]
    if (tones == 0).any():
        raise MeasurementError("a tone has zero amplitude at the output")
    # A product under 1e-9 of the tones is taken as rounding, so that a linear record has no IIP3.
    if (products < 1e-9 * np.min(tones)).any():
        raise MeasurementError("a third-order product is lost in rounding: no finite IIP3")

    # IIP3 from the worse side
    iip3 = float(np.min(a_in * np.sqrt(tones / products)))
    im3 = float(20 * np.log10(np.max(products) / np.min(tones)))
    return TwoTone(iip3, tuple(map(float, tones)), tuple(map(float, products)), im3, bins)
