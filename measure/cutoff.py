"""Cutoff, stop-band attenuation and code-to-code step of a low-pass response.

Gain is in dB against frequency in Hz; between grid points it is taken as linear in log10(f),
which is how an AC sweep with points per decade is best read.
"""

from collections import namedtuple

import numpy as np

from .errors import MeasurementError, as_finite_1d, frequency_response

DROP_DB = 3.01
"""The cutoff is where the gain is this far below the reference gain (the specification's 3.01 dB)."""


def _response(freq, gain_db):
    return frequency_response("gain_db", freq, gain_db, complex_ok=False)


def _gain_at(f, g, at_hz, what):
    """Gain at ``at_hz``, linear in log f between grid points; raise outside the sweep."""
    if not (f[0] <= at_hz <= f[-1]):
        raise MeasurementError(f"{what} {at_hz:g} Hz is outside the sweep {f[0]:g} to {f[-1]:g} Hz")
    return float(np.interp(np.log10(at_hz), np.log10(f), g))


def cutoff_hz(freq, gain_db, ref_hz=10e3):
    """Frequency where the gain first falls ``DROP_DB`` (3.01 dB) below the gain at ``ref_hz``.

    The reference gain is interpolated (linear in log f) if ``ref_hz`` is not a grid point. The
    search starts at ``ref_hz`` and takes the first downward crossing above it: the first pair of
    neighbouring points with the gain above the target at the lower one and at or below it at the
    upper one; the crossing is interpolated linearly in log10(f) and dB. Raises
    ``MeasurementError`` if the sweep is garbled (unsorted, non-finite, mismatched lengths),
    ``ref_hz`` lies outside it, or the gain never crosses the target above ``ref_hz``.
    """
    f, g = _response(freq, gain_db)
    g_ref = _gain_at(f, g, ref_hz, "ref_hz")
    target = g_ref - DROP_DB
    above = f > ref_hz
    fs = np.concatenate(([ref_hz], f[above]))
    gs = np.concatenate(([g_ref], g[above]))
    down = (gs[:-1] > target) & (gs[1:] <= target)
    if not down.any():
        raise MeasurementError(
            f"gain never falls {DROP_DB} dB below its {ref_hz:g} Hz value ({g_ref:.3f} dB) "
            f"between {ref_hz:g} and {f[-1]:g} Hz")
    k = int(np.argmax(down))
    x0, x1 = np.log10(fs[k]), np.log10(fs[k + 1])
    frac = (target - gs[k]) / (gs[k + 1] - gs[k])
    return float(10 ** (x0 + frac * (x1 - x0)))


def atten_at_hz(freq, gain_db, f_hz, ref_hz=10e3):
    """Attenuation at ``f_hz``: gain at ``ref_hz`` minus gain at ``f_hz``, in dB (positive = lower).

    Both gains are interpolated linearly in log f. Raises ``MeasurementError`` on a garbled sweep
    or if either frequency lies outside it.
    """
    f, g = _response(freq, gain_db)
    return _gain_at(f, g, ref_hz, "ref_hz") - _gain_at(f, g, f_hz, "f_hz")


def _by_code(fc_by_code):
    """(codes, fc) from a sequence indexed by code or a mapping {code: fc}, sorted by code."""
    if isinstance(fc_by_code, dict):
        if not fc_by_code:
            raise MeasurementError("fc_by_code: empty")
        codes = sorted(fc_by_code)
        if any(not isinstance(c, (int, np.integer)) for c in codes):
            raise MeasurementError("fc_by_code: codes must be integers")
        fc = [fc_by_code[c] for c in codes]
    else:
        fc = fc_by_code
        codes = list(range(len(fc)))
    fc = as_finite_1d("fc_by_code", fc, min_len=1)
    if (fc <= 0).any():
        raise MeasurementError(f"fc_by_code: a cutoff is not positive (code {codes[int(np.argmax(fc <= 0))]})")
    return np.array(codes), fc


StepResult = namedtuple("StepResult", "step_pct code monotonic reversals")
StepResult.__doc__ = """Largest adjacent-code step.

step_pct: max over k of 100*|fc[k+1]/fc[k] - 1|, in percent.
code: the lower code k of the pair where it occurs (the lowest such k on a tie).
monotonic: True if fc rises strictly from every code to the next.
reversals: the codes k where fc[k+1] <= fc[k] (empty when monotonic).
"""


def step_pct(fc_by_code):
    """Largest relative step between adjacent codes, in percent: max |fc[k+1]/fc[k] - 1| x 100.

    ``fc_by_code`` is a sequence indexed by code, or a mapping {code: fc}, whose codes must then be
    consecutive. Returns ``StepResult(step_pct, code, monotonic, reversals)``; ``code`` is the lower
    code of the largest step (lowest on a tie). A sequence that does not rise strictly with code is
    flagged (``monotonic`` False, ``reversals`` lists where), never sorted. Raises on fewer than two
    codes, a gap in the codes, or a non-positive or non-finite cutoff.
    """
    codes, fc = _by_code(fc_by_code)
    if fc.size < 2:
        raise MeasurementError("step_pct: needs at least two codes")
    if (np.diff(codes) != 1).any():
        raise MeasurementError(f"step_pct: codes are not consecutive: {codes.tolist()}")
    steps = 100.0 * np.abs(fc[1:] / fc[:-1] - 1.0)
    k = int(np.argmax(steps))
    reversals = tuple(int(c) for c in codes[:-1][fc[1:] <= fc[:-1]])
    return StepResult(float(steps[k]), int(codes[k]), not reversals, reversals)


FcRange = namedtuple("FcRange", "fc_lo code_lo fc_hi code_hi")
FcRange.__doc__ = """Lowest and highest cutoff over the codes, each with its code (lowest code on a tie)."""


def fc_range(fc_by_code):
    """Lowest and highest cutoff over all codes, whatever their order: ``FcRange``.

    ``fc_by_code`` is a sequence indexed by code or a mapping {code: fc}. Ties go to the lowest
    code. Raises on an empty input or a non-positive or non-finite cutoff.
    """
    codes, fc = _by_code(fc_by_code)
    lo, hi = int(np.argmin(fc)), int(np.argmax(fc))
    return FcRange(float(fc[lo]), int(codes[lo]), float(fc[hi]), int(codes[hi]))
