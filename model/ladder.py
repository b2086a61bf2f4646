"""Ideal ladder and its capacitance predistortion"""
import numpy as np
from scipy.optimize import least_squares

BUILT = dict(nin=3, n1=5, nx=2, n3=2)


def denominator(G, C1, Cx, C3, A, n1=5, nx=2, n3=2):
    """Coefficients of D(s), highest power first."""
    go = G / A
    y1, yx, y3 = [C1, G + n1 * go], [Cx, nx * go], [C3, G + n3 * go]
    d = np.polymul(np.polymul(y1, yx), y3)
    return np.polyadd(d, G * G * np.array([C1 + C3, 2 * G + (n1 + n3) * go]))


def response(f, G, C1, Cx, C3, A, nin=3, n1=5, nx=2, n3=2):
    """Complex v3/vin at the frequencies f (Hz)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return nin * G ** 3 / np.polyval(denominator(G, C1, Cx, C3, A, n1, nx, n3), s)


def predistort(G, A, fc, n1=5, nx=2, n3=2):
    """(C1, Cx, C3) whose D(s) is closest to Butterworth's at cutoff fc (Hz), in log ratio.

    Returns the capacitances and the largest remaining log-ratio error of the three monic
    coefficients (0 when the match is exact, as it is for lossless cores).
    """
    wc = 2 * np.pi * fc
    target = np.array([2 * wc, 2 * wc ** 2, wc ** 3])

    def err(x):
        c = np.exp(x) * G / wc
        d = denominator(G, *c, A, n1, nx, n3)
        return np.log(d[1:] / d[0] / target)

    x0 = np.log([1.0, 2.0, 1.0])
    sol = least_squares(err, x0, xtol=1e-14, ftol=1e-14, gtol=1e-14)
    return tuple(np.exp(sol.x) * G / wc), float(np.max(np.abs(err(sol.x))))
