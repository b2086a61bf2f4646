"""Gyrator port fit"""

import numpy as np
import pytest

from measure.admittance import gyrator_port
from measure.errors import MeasurementError

FREQ = np.linspace(100e3, 2e6, 20)


def port(g_a, c_a, g_x, c_x, gm):
    s = 2j * np.pi * FREQ
    return g_a + s * c_a + gm * gm / (g_x + s * c_x)


# Recover known values
@pytest.mark.parametrize("g_a, c_a, g_x, c_x", [
    (3e-6, 0.9e-12, 6e-6, 1.8e-12),
    (6e-6, 1.8e-12, 3e-6, 0.9e-12),
])
def test_known_port(g_a, c_a, g_x, c_x):
    fit = gyrator_port(FREQ, port(g_a, c_a, g_x, c_x, 18e-6), 18e-6)
    assert fit.c_port == pytest.approx(c_a, rel=1e-3)
    assert fit.c_x == pytest.approx(c_x, rel=1e-3)
    assert fit.g_port == pytest.approx(g_a, rel=1e-2)
    assert fit.g_x == pytest.approx(g_x, rel=1e-2)


# A wrong G scales the inner node's capacitance by its square
def test_gm_scales_inner_node():
    y = port(3e-6, 0.9e-12, 6e-6, 1.8e-12, 18e-6)
    fit = gyrator_port(FREQ, y, 36e-6)
    assert fit.c_x == pytest.approx(4 * 1.8e-12, rel=1e-3)
    assert fit.c_port == pytest.approx(0.9e-12, rel=1e-3)


# Fail on bad input or a shape the model cannot follow
def test_garbled():
    y = port(3e-6, 0.9e-12, 6e-6, 1.8e-12, 18e-6)
    with pytest.raises(MeasurementError):
        gyrator_port(FREQ[:-1], y, 18e-6)
    with pytest.raises(MeasurementError):
        gyrator_port(FREQ, np.where(FREQ > 1e6, np.nan, y), 18e-6)
    with pytest.raises(MeasurementError):
        gyrator_port(FREQ, y, 0.0)


def test_not_a_gyrator():
    s = 2j * np.pi * FREQ
    y = 1e-6 + s * 1e-12 + 1 / (1e6 + s * 1e-3) + s ** 2 * 1e-19
    with pytest.raises(MeasurementError, match="misses"):
        gyrator_port(FREQ, y, 18e-6)
