"""Two-tone IIP3 against known polynomials"""

import numpy as np
import pytest

from measure import MeasurementError
from measure.intermod import two_tone

N = 8192
FS = 25.6e6
F1 = FS * 31 / N          # about 96.9 kHz
F2 = FS * 37 / N          # about 115.6 kHz


def record(a_in, a1=2.0, a3=-0.5, a2=0.0):
    t = np.arange(N) / FS
    x = a_in * (np.sin(2 * np.pi * F1 * t) + np.sin(2 * np.pi * F2 * t + 0.4))
    return a1 * x + a2 * x * x + a3 * x ** 3


def test_iip3_of_known_cubic():
    print("intermod: cubic a1 = 2, a3 = -0.5, 10 mV tones")
    result = two_tone(record(0.01), FS, F1, F2, 0.01)
    assert result.iip3 == pytest.approx(np.sqrt(4 / 3 * 2.0 / 0.5), rel=1e-3)
    assert result.bins == (31, 37, 25, 43)
    assert result.fund_amp[0] == pytest.approx(2 * 0.01, rel=1e-3)


def test_iip3_scales_with_the_cubic():
    print("intermod: a3 four times larger halves the IIP3")
    weak = two_tone(record(0.01, a3=-0.5), FS, F1, F2, 0.01).iip3
    strong = two_tone(record(0.01, a3=-2.0), FS, F1, F2, 0.01).iip3
    assert weak / strong == pytest.approx(2.0, rel=1e-3)


def test_even_order_adds_no_third_order_product():
    print("intermod: a second-order term leaves the IIP3 alone")
    plain = two_tone(record(0.01), FS, F1, F2, 0.01).iip3
    with_even = two_tone(record(0.01, a2=0.3), FS, F1, F2, 0.01).iip3
    assert with_even == pytest.approx(plain, rel=1e-6)


def test_worse_side_is_reported_in_either_order():
    print("intermod: an extra product on either side is the one reported")
    t = np.arange(N) / FS
    base = record(0.01)
    for extra in (2 * F1 - F2, 2 * F2 - F1):
        v = base + 1e-5 * np.sin(2 * np.pi * extra * t)
        result = two_tone(v, FS, F1, F2, 0.01)
        lone = two_tone(base, FS, F1, F2, 0.01)
        assert result.iip3 < lone.iip3


def test_bad_records_raise():
    print("intermod: incoherent, linear, swapped and garbled records raise")
    with pytest.raises(MeasurementError, match="not coherent"):
        two_tone(record(0.01), FS, F1 * 1.001, F2, 0.01)
    with pytest.raises(MeasurementError, match="no finite IIP3"):
        two_tone(record(0.01, a3=0.0), FS, F1, F2, 0.01)
    with pytest.raises(MeasurementError, match="below f2"):
        two_tone(record(0.01), FS, F2, F1, 0.01)
    with pytest.raises(MeasurementError):
        two_tone([0.0, np.nan] * 8, FS, F1, F2, 0.01)
    with pytest.raises(MeasurementError):
        two_tone([], FS, F1, F2, 0.01)
