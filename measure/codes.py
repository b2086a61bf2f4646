"""Code selection"""

from collections import namedtuple

import numpy as np

from .cutoff import _by_code
from .errors import MeasurementError, as_finite_1d

NearestCode = namedtuple("NearestCode", "target_hz code fc_hz ratio_db")
NearestCode.__doc__ = """Code nearest a target cutoff, with ratio_db = 20 log10(fc_hz / target_hz)"""

_TIE_REL = 1e-12


def nearest_codes(fc_by_code, targets=(1.0e6, 2.0e6)):
    """For each target, the code with the least |ln(fc / target)|

    ``fc_by_code`` is a sequence indexed by code or a mapping {code: fc}, monotonic or not.
    Distances equal within a relative 1e-12 are a tie, which the lowest code wins.
    """
    # Check the targets
    codes, fc = _by_code(fc_by_code)
    targets = as_finite_1d("targets", list(targets), min_len=1)
    if (targets <= 0).any():
        raise MeasurementError("targets: must be positive")

    # Nearest code, ties to lowest
    out = []
    for target in targets:
        dist = np.abs(np.log(fc / target))
        best = dist.min()
        k = int(np.flatnonzero(dist <= best * (1 + _TIE_REL) + 1e-300)[0])
        out.append(NearestCode(float(target), int(codes[k]), float(fc[k]),
                               float(20 * np.log10(fc[k] / target))))
    return out


def worst_of_codes(value_by_code, worst):
    """(code, value) of the worst value, ``worst`` being "min" or "max"; ties go to the lowest code"""
    if worst not in ("min", "max"):
        raise MeasurementError(f"worst must be 'min' or 'max', not {worst!r}")

    # Values in code order
    if isinstance(value_by_code, dict):
        if not value_by_code:
            raise MeasurementError("value_by_code: empty")
        codes = sorted(value_by_code)
        values = as_finite_1d("value_by_code", [value_by_code[c] for c in codes])
    else:
        values = as_finite_1d("value_by_code", value_by_code)
        codes = list(range(values.size))

    # Pick the worst
    k = int(np.argmin(values) if worst == "min" else np.argmax(values))
    return int(codes[k]), float(values[k])
