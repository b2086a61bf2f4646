"""Gyrator port fit"""

import numpy as np
import pytest

from measure.admittance import gyrator_port
from measure.errors import MeasurementError

FREQ = np.linspace(100e3, 2e6, 20)


def port(g_a, c_a, g_x, c_x, gm):
    s = 2j * np.pi * FREQ
    return g_a + s * c_a + gm * gm / (g_x + s * c_x)


@pytest.mark.parametrize("g_a, c_a, g_x, c_x", [
    (3e-6, 0.9e-12, 6e-6, 1.8e-12),
    (6e-6, 1.8e-12, 3e-6, 0.9e-12),
])
def test_known_port(g_a, c_a, g_x, c_x):
    print("admittance: known port and inner node recovered")
    fit = gyrator_port(FREQ, port(g_a, c_a, g_x, c_x, 18e-6), 18e-6)
    assert fit.c_port == pytest.approx(c_a, rel=1e-3)
    assert fit.c_x == pytest.approx(c_x, rel=1e-3)
    assert fit.g_port == pytest.approx(g_a, rel=1e-2)
    assert fit.g_x == pytest.approx(g_x, rel=1e-2)


def test_gm_scales_inner_node():
    print("admittance: a wrong G scales the inner node by its square")
    y = port(3e-6, 0.9e-12, 6e-6, 1.8e-12, 18e-6)
    fit = gyrator_port(FREQ, y, 36e-6)
    assert fit.c_x == pytest.approx(4 * 1.8e-12, rel=1e-3)
    assert fit.c_port == pytest.approx(0.9e-12, rel=1e-3)


def test_garbled():
    print("admittance: garbled admittance or G raises")
    y = port(3e-6, 0.9e-12, 6e-6, 1.8e-12, 18e-6)
    with pytest.raises(MeasurementError):
        gyrator_port(FREQ[:-1], y, 18e-6)
    with pytest.raises(MeasurementError):
        gyrator_port(FREQ, np.where(FREQ > 1e6, np.nan, y), 18e-6)
    with pytest.raises(MeasurementError):
        gyrator_port(FREQ, y, 0.0)


def test_not_a_gyrator():
    print("admittance: a response the model cannot follow raises")
    s = 2j * np.pi * FREQ
    y = 1e-6 + s * 1e-12 + 1 / (1e6 + s * 1e-3) + s ** 2 * 1e-19
    with pytest.raises(MeasurementError, match="misses"):
        gyrator_port(FREQ, y, 18e-6)
