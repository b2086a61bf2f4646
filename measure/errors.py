"""Measurement errors and input checks"""

import numpy as np


class MeasurementError(ValueError):
    """An input that cannot be measured: missing, garbled, non-finite, or with no answer"""


def as_finite_1d(name, values, *, complex_ok=False, min_len=1):
    """``values`` as a 1-D float (or complex) array; raise if short or non-finite"""
    # Read as an array
    try:
        arr = np.asarray(values)
    except Exception as exc:  # ragged or otherwise unconvertible input
        raise MeasurementError(f"{name}: cannot be read as an array ({exc})") from None

    # Check shape, length and type
    if arr.ndim != 1:
        raise MeasurementError(f"{name}: expected a 1-D array, got shape {arr.shape}")
    if arr.size < min_len:
        raise MeasurementError(f"{name}: needs at least {min_len} values, got {arr.size}")
    kind = arr.dtype.kind
    if kind == "c" and not complex_ok:
        raise MeasurementError(f"{name}: complex values where real ones are expected")
    if kind not in "biufc":
        raise MeasurementError(f"{name}: non-numeric values (dtype {arr.dtype})")
    arr = arr.astype(complex if kind == "c" else float)

    # Check for non-finite values
    bad = ~np.isfinite(arr)
    if bad.any():
        raise MeasurementError(f"{name}: non-finite value at index {int(np.argmax(bad))}")
    return arr


def check_increasing(name, x):
    """Raise unless ``x`` is strictly increasing"""
    steps = np.diff(x)
    if (steps <= 0).any():
        k = int(np.argmax(steps <= 0))
        raise MeasurementError(
            f"{name}: not strictly increasing at index {k + 1} ({x[k]!r} then {x[k + 1]!r})")


def frequency_response(name, freq, values, *, min_len=2, complex_ok=True):
    """A sweep's frequencies and values, checked for length, sign and order"""
    # Check lengths and order
    f = as_finite_1d("freq", freq, min_len=min_len)
    y = as_finite_1d(name, values, complex_ok=complex_ok, min_len=min_len)
    if complex_ok:
        y = y.astype(complex)
    if f.shape != y.shape:
        raise MeasurementError(f"freq has {f.size} points but {name} {y.size}")
    if (f <= 0).any():
        raise MeasurementError("freq: frequencies must be positive")
    check_increasing("freq", f)
    return f, y
