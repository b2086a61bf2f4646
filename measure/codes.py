"""Picking codes: the one whose cutoff is nearest a target, and the worst of a figure over codes."""

from collections import namedtuple

import numpy as np

from .cutoff import _by_code
from .errors import MeasurementError, as_finite_1d

NearestCode = namedtuple("NearestCode", "target_hz code fc_hz ratio_db")
NearestCode.__doc__ = """The code nearest a target cutoff.

target_hz: the target; code and fc_hz: the chosen code and its cutoff;
ratio_db: 20 log10(fc_hz / target_hz), signed (positive = above the target).
"""

_TIE_REL = 1e-12


def nearest_codes(fc_by_code, targets=(1.0e6, 2.0e6)):
    """For each target, the code whose cutoff is nearest in ratio: least |ln(fc / target)|.

    ``fc_by_code`` is a sequence indexed by code, or a mapping {code: fc}; it need not be
    monotonic, and the codes are compared whatever their order. Tie rule: distances equal within a
    relative 1e-12 count as a tie, and the lowest code wins. Returns a list of ``NearestCode``, one
    a target, in the order of ``targets``. Raises on an empty input, a non-positive or non-finite
    cutoff or target.
    """
    codes, fc = _by_code(fc_by_code)
    targets = as_finite_1d("targets", list(targets), min_len=1)
    if (targets <= 0).any():
        raise MeasurementError("targets: must be positive")
    out = []
    for target in targets:
        dist = np.abs(np.log(fc / target))
        best = dist.min()
        k = int(np.flatnonzero(dist <= best * (1 + _TIE_REL) + 1e-300)[0])
        out.append(NearestCode(float(target), int(codes[k]), float(fc[k]),
                               float(20 * np.log10(fc[k] / target))))
    return out


def worst_of_codes(value_by_code, worst):
    """The code with the worst value and that value: ``(code, value)``.

    ``worst`` is ``"min"`` when the lowest value is the worst (attenuation, phase margin) or
    ``"max"`` when the highest is (THD, noise, power). ``value_by_code`` is a sequence indexed by
    code or a mapping {code: value}; values may be negative (dB). Ties go to the lowest code.
    Raises on an empty input, a non-finite value or an unknown ``worst``.
    """
    if worst not in ("min", "max"):
        raise MeasurementError(f"worst must be 'min' or 'max', not {worst!r}")
    if isinstance(value_by_code, dict):
        if not value_by_code:
            raise MeasurementError("value_by_code: empty")
        codes = sorted(value_by_code)
        values = as_finite_1d("value_by_code", [value_by_code[c] for c in codes])
    else:
        values = as_finite_1d("value_by_code", value_by_code)
        codes = list(range(values.size))
    k = int(np.argmin(values) if worst == "min" else np.argmax(values))
    return int(codes[k]), float(values[k])
