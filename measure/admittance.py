"""Port admittance of a gyrator"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from .errors import MeasurementError, frequency_response


@dataclass(frozen=True)
class GyratorPort:
    """Y = g_port + s c_port + G^2 / (g_x + s c_x), the far port held at AC ground"""

    g_port: float
    c_port: float
    g_x: float
    c_x: float
    worst_error: float      # largest |Y fit - Y| / |Y| over the points


def gyrator_port(freq, admittance, gm):
    """Fit the driven port's own conductance and capacitance and the inner node's, given G

    ``admittance`` is the complex admittance a side into one port of the gyrator with its other
    port at AC ground, over ``freq`` (Hz); ``gm`` is the transconductance of one core side (S).
    Raises ``MeasurementError`` on garbled input or a fit that misses the points by over 1%.
    """
    # Check the inputs
    f, y = frequency_response("admittance", freq, admittance, min_len=4)
    if not np.isfinite(gm) or gm <= 0:
        raise MeasurementError(f"gm: {gm!r} is not a positive transconductance")
    s = 2j * np.pi * f
    k = gm * gm

    # Start from the top frequency for the port, the bottom one for the inner node
    c_port0 = max(y[-1].imag / (2 * np.pi * f[-1]), 1e-15)
    inner = k / (y[0] - 1j * 2 * np.pi * f[0] * c_port0)
    scale = np.array([gm, 1e-12, gm, 1e-12])
    start = np.array([max(y[0].real, 0.0), c_port0, max(inner.real, 0.0), max(inner.imag / (2 * np.pi * f[0]), 1e-15)])

    # Relative residual
    def residual(p):
        g_a, c_a, g_x, c_x = p * scale
        err = (g_a + s * c_a + k / (g_x + s * c_x) - y) / np.abs(y)
        return np.concatenate([err.real, err.imag])

    # Fit and check
    fit = least_squares(residual, start / scale, x_scale="jac", xtol=1e-12, ftol=1e-12, gtol=1e-12,
                        max_nfev=2000)
    g_a, c_a, g_x, c_x = fit.x * scale
    worst = float(np.max(np.abs(residual(fit.x))))
    if not fit.success or worst > 0.01:
        raise MeasurementError(f"the gyrator model misses the admittance by {100 * worst:.2f}%")
    return GyratorPort(float(g_a), float(c_a), float(g_x), float(c_x), worst)
