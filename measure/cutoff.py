"""Cutoff, attenuation and step"""

from collections import namedtuple

import numpy as np

from .errors import MeasurementError, as_finite_1d, frequency_response

DROP_DB = 3.01


def _response(freq, gain_db):
    return frequency_response("gain_db", freq, gain_db, complex_ok=False)


def _gain_at(f, g, at_hz, what):
    """Gain at ``at_hz``; raise outside the sweep"""
    if not (f[0] <= at_hz <= f[-1]):
        raise MeasurementError(f"{what} {at_hz:g} Hz is outside the sweep {f[0]:g} to {f[-1]:g} Hz")

    # Interpolate in log10(f)
    return float(np.interp(np.log10(at_hz), np.log10(f), g))


def cutoff_hz(freq, gain_db, ref_hz=10e3):
    """First frequency above ``ref_hz`` where the gain falls DROP_DB below its value there"""
    # Gain at the reference
    f, g = _response(freq, gain_db)
    g_ref = _gain_at(f, g, ref_hz, "ref_hz")
    target = g_ref - DROP_DB

    # First downward crossing
    above = f > ref_hz
    fs = np.concatenate(([ref_hz], f[above]))
    gs = np.concatenate(([g_ref], g[above]))
    down = (gs[:-1] > target) & (gs[1:] <= target)
    if not down.any():
        raise MeasurementError(
            f"gain never falls {DROP_DB} dB below its {ref_hz:g} Hz value ({g_ref:.3f} dB) "
            f"between {ref_hz:g} and {f[-1]:g} Hz")

    # Interpolate the crossing
    k = int(np.argmax(down))
    x0, x1 = np.log10(fs[k]), np.log10(fs[k + 1])
    frac = (target - gs[k]) / (gs[k + 1] - gs[k])
    return float(10 ** (x0 + frac * (x1 - x0)))


def atten_at_hz(freq, gain_db, f_hz, ref_hz=10e3):
    """Gain at ``ref_hz`` minus gain at ``f_hz``, in dB"""
    f, g = _response(freq, gain_db)
    return _gain_at(f, g, ref_hz, "ref_hz") - _gain_at(f, g, f_hz, "f_hz")


def _by_code(fc_by_code):
    """(codes, fc) from a sequence indexed by code or a mapping {code: fc}, sorted by code"""
    # Mapping or sequence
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

    # Check the cutoffs
    fc = as_finite_1d("fc_by_code", fc, min_len=1)
    if (fc <= 0).any():
        raise MeasurementError(f"fc_by_code: a cutoff is not positive (code {codes[int(np.argmax(fc <= 0))]})")
    return np.array(codes), fc


StepResult = namedtuple("StepResult", "step_pct code monotonic reversals")
StepResult.__doc__ = """Largest adjacent-code step, the lower code of its pair, and where fc fails to rise"""


def step_pct(fc_by_code):
    """Largest 100 |fc[k+1]/fc[k] - 1| over consecutive codes

    A cutoff that does not rise with the code is flagged in the result, never sorted away.
    """
    # Check the codes
    codes, fc = _by_code(fc_by_code)
    if fc.size < 2:
        raise MeasurementError("step_pct: needs at least two codes")
    if (np.diff(codes) != 1).any():
        raise MeasurementError(f"step_pct: codes are not consecutive: {codes.tolist()}")

    # Largest step and reversals
    steps = 100.0 * np.abs(fc[1:] / fc[:-1] - 1.0)
    k = int(np.argmax(steps))
    reversals = tuple(int(c) for c in codes[:-1][fc[1:] <= fc[:-1]])
    return StepResult(float(steps[k]), int(codes[k]), not reversals, reversals)


FcRange = namedtuple("FcRange", "fc_lo code_lo fc_hi code_hi")
FcRange.__doc__ = """Lowest and highest cutoff over the codes, each with its code"""


def fc_range(fc_by_code):
    """Lowest and highest cutoff over all codes; ties go to the lowest code"""
    codes, fc = _by_code(fc_by_code)
    lo, hi = int(np.argmin(fc)), int(np.argmax(fc))
    return FcRange(float(fc[lo]), int(codes[lo]), float(fc[hi]), int(codes[hi]))
