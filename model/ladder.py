"""The Gm-C ladder's small-signal equations, per side, and the predistortion of its capacitances.

Nodes 1, x, 3 each have a capacitance to ground C1, Cx, C3 and a conductance: node 1 carries Rs
(G) and the outputs of n1 cores, node x the outputs of nx cores, node 3 RL (G) and n3 core
outputs, each core output a conductance go = G / A (A: the core's body gm x ro with its load).
Gm_in (nin cores) drives node 1; the gyrator's four cores couple the nodes (signs as built:
Gm_a1 crossed, Gm_a3 straight, Gm_b1 straight, Gm_b3 crossed, DR-1):

    Y1 v1 = nin G vin - G vx        Y1 = G + n1 go + s C1
    Yx vx = G v1 - G v3             Yx = nx go + s Cx
    Y3 v3 = G vx                    Y3 = G + n3 go + s C3

so that H = v3 / vin = nin G^3 / D with D(s) = Y1 Yx Y3 + G^2 (Y1 + Y3), a cubic in s.

Predistortion: for a given G, A and cutoff wc, choose C1, Cx, C3 so that D's monic coefficients
equal Butterworth's, s^3 + 2 wc s^2 + 2 wc^2 s + wc^3. With A infinite this gives the textbook
C1 = C3 = G / wc, Cx = 2 G / wc; with lossy cores it moves capacitance from node x to nodes 1
and 3. The built counts are nin = 3, n1 = 5, nx = 2, n3 = 2 (tcf_core).
"""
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
