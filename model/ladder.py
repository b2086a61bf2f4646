"""Ideal ladder and its capacitance predistortion"""
import numpy as np
from scipy.optimize import least_squares

from .filter import Core, Ladder
from .topology import GYRATOR_CORES, INDEX, TOPOLOGY, counts

BUILT = counts()


def butterworth(G, fc):
    """(C1, Cx, C3) of the lossless third-order Butterworth ladder at cutoff fc (Hz)"""
    wc = 2 * np.pi * fc
    return G / wc, 2 * G / wc, G / wc


def denominator(G, C1, Cx, C3, A, n1=BUILT["n1"], nx=BUILT["nx"], n3=BUILT["n3"]):
    """Coefficients of D(s), highest power first."""
    go = G / A
    y1, yx, y3 = [C1, G + n1 * go], [Cx, nx * go], [C3, G + n3 * go]
    d = np.polymul(np.polymul(y1, yx), y3)
    return np.polyadd(d, G * G * np.array([C1 + C3, 2 * G + (n1 + n3) * go]))


def response(f, G, C1, Cx, C3, A, nin=BUILT["nin"], n1=BUILT["n1"], nx=BUILT["nx"],
             n3=BUILT["n3"]):
    """Complex v3/vin at the frequencies f (Hz)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return nin * G ** 3 / np.polyval(denominator(G, C1, Cx, C3, A, n1, nx, n3), s)


def predistort(G, A, fc, n1=BUILT["n1"], nx=BUILT["nx"], n3=BUILT["n3"]):
    """(C1, Cx, C3) whose D(s) is closest to Butterworth's at cutoff fc (Hz), in log ratio.

    Returns the capacitances and the largest remaining log-ratio error of the three monic
    coefficients (0 when the match is exact, as it is for lossless cores).
    """
    # Butterworth target and start
    wc = 2 * np.pi * fc
    target = np.array([2 * wc, 2 * wc ** 2, wc ** 3])
    lossless = np.array(butterworth(G, fc))

    # Log-ratio error
    def err(x):
        d = denominator(G, *(np.exp(x) * lossless), A, n1, nx, n3)
        return np.log(d[1:] / d[0] / target)

    # Solve in log ratio
    sol = least_squares(err, np.zeros(3), xtol=1e-14, ftol=1e-14, gtol=1e-14)
    return tuple(np.exp(sol.x) * lossless), float(np.max(np.abs(err(sol.x))))


def ideal_ladder(G, caps, A=np.inf, curves=None, wells=None, r_source=1e3):
    """The state equations of the ladder as built with ideal cores

    Every core has the transconductance G and the output conductance G / A, no capacitance and
    flat noise. ``caps`` is (C1, Cx, C3), ``curves`` maps a configuration to its curve in place
    of the linear one, and ``wells`` is (C1, Cx, C3) of well inside ``caps``.
    """
    # One ideal core an instance
    go = G / A
    flat = np.array([1e-300, 1e-300])
    cores, gyrator = {}, np.zeros((4, 4))
    for name, kind, a, b, sign in TOPOLOGY:
        curve = (curves or {}).get(kind, np.array([-G, 0.0]))
        cores[name] = Core(g=G, go=go, c_in=0.0, c_out=0.0, c_io=0.0, curve=curve,
                           noise_freq=np.array([1.0, 1e9]), noise_psd=flat)
        if name in GYRATOR_CORES:
            gyrator[INDEX[b], INDEX[a]] += sign * G
            gyrator[INDEX[b], INDEX[b]] += go
    return Ladder(cores=cores, gyrator=(gyrator, np.zeros((4, 4))),
                  node_caps=np.diag([0.0, *caps]), r_source=r_source,
                  wells=np.diag([0.0, *(wells or (0.0, 0.0, 0.0))]))
