"""Loop gain and stability margins"""

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError, as_finite_1d, frequency_response
from .spice_io import read_wrdata


def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain T from Tian's two runs, positive at DC for negative feedback

    The probe breaks the loop from node A to node B (M. Tian et al., "Striving for small-signal
    stability", IEEE Circuits and Devices Magazine, 2001)::

        Vprobe vcn1 vcn1_fb DC 0 AC 1
        Iprobe 0 vcn1 DC 0 AC 0

    Run 1 has AC 1 on Vprobe, run 2 AC 1 on Iprobe (``alter``), and each run writes ``v(A)`` and
    ``i(Vprobe)``. Note that Iprobe must inject into Vprobe's + node; the other two orientations
    do not give T.
    """
    # Check the four runs
    arrays = [as_finite_1d(name, x, complex_ok=True)
              for name, x in (("v1", v1), ("i1", i1), ("v2", v2), ("i2", i2))]
    if len({a.size for a in arrays}) != 1:
        raise MeasurementError(f"v1, i1, v2, i2 differ in length: {[a.size for a in arrays]}")
    v1, i1, v2, i2 = (a.astype(complex) for a in arrays)

    # Tian's formula
    with np.errstate(divide="ignore", invalid="ignore"):
        t = -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))
    bad = ~np.isfinite(t)
    if bad.any():
        raise MeasurementError(f"loop gain is not finite at point {int(np.argmax(bad))}; check the probe")
    return t


def read_tian(path1, path2, node, vsource="Vprobe", *, single_scale=False):
    """(freq, T) from the two runs' files of ``v(node) i(vsource)`` on one frequency grid"""
    names = [f"v({node})", f"i({vsource})"]
    run1 = read_wrdata(path1, names, complex_values=True, single_scale=single_scale)
    run2 = read_wrdata(path2, names, complex_values=True, single_scale=single_scale)
    if not np.array_equal(run1.scale, run2.scale):
        raise MeasurementError(f"{path1} and {path2} have different frequency grids")
    t = tian_loop_gain(run1[names[0]], run1[names[1]], run2[names[0]], run2[names[1]])
    return run1.scale, t


@dataclass(frozen=True)
class LoopMargin:
    """Stability margins of a loop gain T(f)"""

    dc_gain_db: float       # 20 log10 |T| at the lowest frequency
    dc_sign: int            # sign of Re T there: +1 negative feedback, -1 positive feedback
    fu_hz: float | None     # first crossing of |T| = 1; None if there is none
    pm_deg: float           # worst phase margin over all crossings; 180 with no crossover
    crossings_hz: tuple     # every crossing of |T| = 1, in order
    pm_at_crossings_deg: tuple
    gm_db: float | None     # -20 log10 |T| where the phase first reaches -180; None if not reached
    f180_hz: float | None   # where the phase first reaches -180
    gm_reduction_db: float | None  # least |T| in dB where T crosses the negative real axis above 1
    no_crossover: bool      # |T| < 1 over the whole sweep
    positive_feedback: bool  # Re T < 0 at the lowest frequency
    starts_below_unity: bool  # |T| < 1 at the lowest frequency

    @property
    def flags(self):
        """Names of the conditions set, for a report line"""
        names = ("no_crossover", "positive_feedback", "starts_below_unity")
        return [n for n in names if getattr(self, n)]


def _cross(x, y, k, level):
    """Fraction of the way from point k to k+1 where y reaches level"""
    return (level - y[k]) / (y[k + 1] - y[k])


def _wrap(degrees):
    """An angle folded into [-180, 180)"""
    return float((degrees + 180.0) % 360.0 - 180.0)


def cut_gain(loop_gain, db):
    """T with its gain lowered by db decibels at every frequency, as an attenuator at the break"""
    if not np.isfinite(db) or db < 0:
        raise MeasurementError(f"a gain cut must be a finite number of dB at least 0, not {db}")
    return np.asarray(loop_gain) * 10.0 ** (-db / 20.0)


def phase_margin(freq, loop_gain):
    """Phase and gain margins of T(f), interpolated linearly in log10(f)

    A loop whose T starts negative (positive feedback) starts its phase in (-270, -90], so its
    margin reads near or below 0, never near 360. The phase margin is the worst over every
    crossing of |T| = 1, folded into [-180, 180). A loop below unity over the whole sweep has no
    crossover and a margin of 180; one above unity over the whole sweep raises. The gain
    reduction margin is the least |T| in dB where T crosses the negative real axis above unity,
    which is how far a conditionally stable loop's gain may fall.
    """
    # Check the sweep
    f, t = frequency_response("loop_gain", freq, loop_gain)
    if (t == 0).any():
        raise MeasurementError(f"loop gain is zero at point {int(np.argmax(t == 0))}")

    # Magnitude and unwrapped phase
    x = np.log10(f)
    mag_db = 20 * np.log10(np.abs(t))
    start = np.degrees(np.angle(t[0]))
    positive_feedback = bool(t[0].real < 0)
    if positive_feedback and start > 0:
        start -= 360.0
    phase = start + np.degrees(np.unwrap(np.angle(t)) - np.angle(t[0]))

    # Unity crossings and margins
    above = mag_db > 0
    idx = np.flatnonzero(above[:-1] != above[1:])
    if idx.size == 0 and above[0]:
        raise MeasurementError(
            f"|T| stays above 1 up to {f[-1]:g} Hz: the crossover is beyond the sweep")
    crossings, pms = [], []
    for k in idx:
        frac = _cross(x, mag_db, k, 0.0)
        crossings.append(float(10 ** (x[k] + frac * (x[k + 1] - x[k]))))
        pms.append(_wrap(180.0 + phase[k] + frac * (phase[k + 1] - phase[k])))

    # Gain reduction margin
    turns = np.floor((phase + 180.0) / 360.0)
    reductions = []
    for k in np.flatnonzero(turns[:-1] != turns[1:]):
        level = 360.0 * max(turns[k], turns[k + 1]) - 180.0
        frac = _cross(x, phase, k, level)
        gain = float(mag_db[k] + frac * (mag_db[k + 1] - mag_db[k]))
        if gain > 0:
            reductions.append(gain)

    # Gain margin at -180
    if phase[0] <= -180.0:
        gm_db, f180 = float(-mag_db[0]), float(f[0])
    else:
        down = np.flatnonzero((phase[:-1] > -180.0) & (phase[1:] <= -180.0))
        if down.size:
            k = int(down[0])
            frac = _cross(x, phase, k, -180.0)
            gm_db = float(-(mag_db[k] + frac * (mag_db[k + 1] - mag_db[k])))
            f180 = float(10 ** (x[k] + frac * (x[k + 1] - x[k])))
        else:
            gm_db, f180 = None, None

    # Collect the margins
    return LoopMargin(
        dc_gain_db=float(mag_db[0]),
        dc_sign=-1 if positive_feedback else 1,
        fu_hz=crossings[0] if crossings else None,
        pm_deg=min(pms) if pms else 180.0,
        crossings_hz=tuple(crossings),
        pm_at_crossings_deg=tuple(pms),
        gm_db=gm_db,
        f180_hz=f180,
        gm_reduction_db=min(reductions) if reductions else None,
        no_crossover=not crossings,
        positive_feedback=positive_feedback,
        starts_below_unity=not bool(above[0]),
    )
