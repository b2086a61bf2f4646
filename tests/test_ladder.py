"""Ladder equations"""
import numpy as np
import pytest

from measure.cutoff import atten_at_hz, cutoff_hz
from model.ladder import butterworth, denominator, ideal_ladder, predistort, response

G = 18.8e-6


def _fc_a3(c, A):
    f = np.logspace(3, 8, 6000)
    g = 20 * np.log10(np.abs(response(f, G, *c, A)))
    fc = cutoff_hz(f, g)
    return fc, atten_at_hz(f, g, 3 * fc)


def test_lossless_gives_textbook_butterworth():
    print("ladder: ideal cores give the textbook Butterworth")
    # Expect C1 = C3 = G/wc, Cx = 2 G/wc, 28.6 dB at 3 fc and a gain of 3/2 with three input cores
    wc = 2 * np.pi * 2e6
    c, err = predistort(G, 1e12, 2e6)
    assert err < 1e-9
    assert c == pytest.approx((G / wc, 2 * G / wc, G / wc), rel=1e-6)
    assert butterworth(G, 2e6) == pytest.approx(c, rel=1e-6)
    fc, a3 = _fc_a3(c, 1e12)
    assert fc == pytest.approx(2e6, rel=2e-3)
    assert a3 == pytest.approx(28.63, abs=0.05)
    assert abs(response([1e3], G, *c, 1e12)[0]) == pytest.approx(1.5, rel=1e-4)


def test_predistortion_restores_the_stop_band():
    print("ladder: predistortion restores the stop band at A = 7")
    plain = butterworth(G, 2e6)
    c, err = predistort(G, 7, 2e6)
    assert err < 0.05

    # Check that capacitance moves from node x to the end nodes, so a swapped sign shows
    assert c[0] > plain[0] and c[2] > plain[2] and c[1] < plain[1]
    fc_plain, a3_plain = _fc_a3(plain, 7)
    fc, a3 = _fc_a3(c, 7)
    assert a3_plain < 22 < a3
    assert fc == pytest.approx(2e6, rel=0.1)


def test_denominator_is_the_nodal_determinant():
    print("ladder: D(s) equals the determinant of the model's nodal matrix")
    C1, Cx, C3, A = 2.5e-12, 2.0e-12, 2.4e-12, 7.0
    s = 2j * np.pi * 1.3e6
    ladder = ideal_ladder(G, (C1, Cx, C3), A=A)
    y = (s * ladder.capacitance() + ladder.conductance())[1:, 1:]
    assert np.polyval(denominator(G, C1, Cx, C3, A), s) == pytest.approx(np.linalg.det(y), rel=1e-9)

    # Check the gain too, so a wrong input count or sign shows
    f = np.array([1e4, 1.3e6])
    assert ladder.response(f) == pytest.approx(response(f, G, C1, Cx, C3, A), rel=1e-9)
