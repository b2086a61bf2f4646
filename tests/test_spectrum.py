"""Coherent THD and resampling"""

import numpy as np
import pytest

from measure import MeasurementError, resample_uniform, thd_dbc
from measure.tone import TONE_HZ as F0, TONE_VPP

N = 4096
FS = F0 * N / 7          # 7 cycles in the record: coherent, and 7 is prime to N
A1 = TONE_VPP / 2        # differential, peak
THD_KNOWN = 20 * np.log10(np.hypot(0.01, 0.003))   # -39.625 dB


def tone(t):
    """0.4 V offset, 50 mV fundamental, 1% third and 0.3% second harmonic"""
    w = 2 * np.pi * F0 * t
    return 0.4 + A1 * (np.sin(w) + 0.01 * np.sin(3 * w + 0.7) + 0.003 * np.cos(2 * w - 0.3))


def test_thd_of_known_harmonics():
    print("spectrum: THD of known harmonics")
    # Expect a 50 mV fundamental, HD3 -40.0 and HD2 -50.46 dBc, and the offset ignored
    res = thd_dbc(tone(np.arange(N) / FS), FS, F0)
    assert res.thd_dbc == pytest.approx(THD_KNOWN, abs=0.05)
    assert res.fund_amp == pytest.approx(A1, rel=1e-9)
    assert res.harmonics_dbc[3] == pytest.approx(-40.0, abs=0.01)
    assert res.harmonics_dbc[2] == pytest.approx(20 * np.log10(0.003), abs=0.01)
    assert res.cycles == 7 and res.excluded == ()
    assert sorted(res.harmonics_dbc) == list(range(2, 10))


def test_non_coherent_record_raises():
    print("spectrum: non-coherent record raises")
    v = tone(np.arange(N) / FS)
    with pytest.raises(MeasurementError, match="not coherent"):
        thd_dbc(v, F0 * N / 7.3, F0)
    with pytest.raises(MeasurementError, match="not coherent"):
        thd_dbc(v, F0 * N / (7 + 1e-5), F0)


def test_harmonics_above_nyquist_are_excluded():
    print("spectrum: harmonics above Nyquist left out")
    # n = 64 and 7 cycles put harmonic 5 at bin 35, which would alias to bin 29
    n = 64
    t = np.arange(n) / (F0 * n / 7)
    w = 2 * np.pi * F0 * t
    v = np.sin(w) + 0.01 * np.sin(3 * w) + 0.1 * np.sin(5 * w)
    res = thd_dbc(v, F0 * n / 7, F0)
    assert res.excluded == (5, 6, 7, 8, 9)
    assert res.thd_dbc == pytest.approx(-40.0, abs=0.01)


def test_resampled_nonuniform_transient():
    print("spectrum: uneven time points resampled")
    rng = np.random.default_rng(7)
    t_end = 10 / F0
    steps = rng.uniform(0.2, 1.8, size=20000) * (t_end / 20000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= t_end * 1.05]
    t0 = 2 / F0   # skip the first two cycles, as a bench skips the settling
    v = resample_uniform(t, tone(t), t0, N, FS)
    np.testing.assert_allclose(v, tone(t0 + np.arange(N) / FS), atol=1e-6)
    assert thd_dbc(v, FS, F0).thd_dbc == pytest.approx(THD_KNOWN, abs=0.05)


@pytest.mark.parametrize("t, v, t0, n, fs, message", [
    ([0, 1, 2], [0, 1, 2], 0.5, 4, 1.0, "leaves the record"),        # grid past the end
    ([0, 1, 2], [0, 1, 2], -0.5, 2, 1.0, "leaves the record"),       # grid before the start
    ([0, 2, 1], [0, 1, 2], 0.0, 2, 1.0, "not strictly increasing"),
    ([0, 1, 1], [0, 1, 2], 0.0, 2, 1.0, "not strictly increasing"),  # repeated time point
    ([0, 1, 2], [0, np.nan, 2], 0.0, 2, 1.0, "non-finite"),
    ([], [], 0.0, 2, 1.0, "at least 2"),
    ([0, 1, 2], [0, 1], 0.0, 2, 1.0, "points but"),
])
def test_resample_garbled_raises(t, v, t0, n, fs, message):
    print("spectrum: garbled resampling input raises")
    with pytest.raises(MeasurementError, match=message):
        resample_uniform(t, v, t0, n, fs)


@pytest.mark.parametrize("v, message", [
    ([], "at least 4"),
    (np.where(np.arange(N) == 100, np.nan, 1.0), "non-finite"),
    (np.full(N, 0.4), "fundamental amplitude is zero"),
])
def test_thd_garbled_raises(v, message):
    print("spectrum: garbled record raises")
    with pytest.raises(MeasurementError, match=message):
        thd_dbc(v, FS, F0)
