"""Loop gain and margins"""

import numpy as np
import pytest

from measure import MeasurementError, cut_gain, phase_margin, read_tian, tian_loop_gain

T0, F1, F2 = 100.0, 10e3, 1e6


def two_pole_analytic():
    """fu and PM of T0 / ((1 + s/w1)(1 + s/w2))"""
    a, b, c = 1 / (F1 * F2) ** 2, 1 / F1 ** 2 + 1 / F2 ** 2, 1 - T0 ** 2
    fu = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return fu, 180 - np.degrees(np.arctan(fu / F1) + np.arctan(fu / F2))


def loop_deck(g2_sign):
    """Two-pole loop broken from a to b, T(0) = +100 for g2_sign = +1

    Both sides of the break are loaded (2 kOhm at a and at b), so the probe's current terms matter.
    """
    c1 = 1 / (2 * np.pi * F1 * 100e3)
    c2 = 1 / (2 * np.pi * F2 * 1e3)
    return f"""* two-pole loop, DC loop gain 40 dB, poles 10 kHz and 1 MHz, Tian probe from a to b
G1 n1 0 b 0 1m
R1 n1 0 100k
C1 n1 0 {c1:.9e}
G2 0 a n1 0 {g2_sign * 1e-3:g}
R2 a 0 2k
C2 a 0 {c2:.9e}
RB b 0 2k
* Tian probe: Vprobe's + terminal on the driving node a, Iprobe injecting into that same node
Vprobe a b DC 0 AC 1
Iprobe 0 a DC 0 AC 0
.control
set num_threads=1
ac dec 50 10 1g
wrdata tian1.txt v(a) i(Vprobe)
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 50 10 1g
wrdata tian2.txt v(a) i(Vprobe)
.endc
.end
"""


def test_tian_probe_in_ngspice_two_pole_loop(ngspice):
    print("loop: Tian probe on a two-pole loop in ngspice")
    # Run the probe
    folder = ngspice(loop_deck(+1))
    f, t = read_tian(folder / "tian1.txt", folder / "tian2.txt", "a")

    # Compare with the analytic T
    s = 2j * np.pi * f
    np.testing.assert_allclose(t, T0 / ((1 + s / (2 * np.pi * F1)) * (1 + s / (2 * np.pi * F2))),
                               rtol=1e-3)

    # Expect fu 786 kHz and 51.8 degrees, and no gain margin from two poles
    m = phase_margin(f, t)
    fu, pm = two_pole_analytic()
    assert m.dc_gain_db == pytest.approx(40.0, abs=0.01) and m.dc_sign == 1
    assert m.fu_hz == pytest.approx(fu, rel=0.02)
    assert m.pm_deg == pytest.approx(pm, abs=1.0)
    assert m.gm_db is None and m.flags == []


def test_tian_probe_positive_feedback_is_not_healthy(ngspice):
    print("loop: positive feedback is flagged")
    folder = ngspice(loop_deck(-1))
    f, t = read_tian(folder / "tian1.txt", folder / "tian2.txt", "a")
    m = phase_margin(f, t)
    assert m.positive_feedback and m.dc_sign == -1
    assert m.dc_gain_db == pytest.approx(40.0, abs=0.01)
    assert m.pm_deg <= 0.0
    assert m.gm_db is not None and m.gm_db < 0


def solve_probe(y, plus, node, vac, iac):
    """v(node) and i(Vprobe) for [iA, iB] = y [vA, vB], i(Vprobe) into its + terminal as in ngspice"""
    s_a = -1 if plus == "A" else 1
    m = np.zeros((3, 3), complex)
    rhs = np.zeros(3, complex)
    m[0, :2], m[0, 2], rhs[0] = y[0], -s_a, iac * (node == "A")
    m[1, :2], m[1, 2], rhs[1] = y[1], s_a, iac * (node == "B")
    m[2, :2], rhs[2] = ([1, -1] if plus == "A" else [-1, 1]), vac
    va, vb, iv = np.linalg.solve(m, rhs)
    return (va if node == "A" else vb), iv


def test_tian_formula_sign_conventions():
    print("loop: probe orientations against a solved network")
    # Only Iprobe into Vprobe's + node gives the true gm / (yA + yB)
    rng = np.random.default_rng(3)
    for _ in range(5):
        ya, yb, gm = rng.normal(size=3) + 1j * rng.normal(size=3)
        y = np.array([[ya, gm], [0, yb]])
        true = gm / (ya + yb)

        # All four orientations
        for plus, node, ok in (("A", "A", True), ("B", "B", True), ("A", "B", False), ("B", "A", False)):
            v1, i1 = solve_probe(y, plus, node, 1, 0)
            v2, i2 = solve_probe(y, plus, node, 0, 1)
            assert np.isclose(tian_loop_gain([v1], [i1], [v2], [i2])[0], true) == ok

        # Current sign reversed
        v1, i1 = solve_probe(y, "A", "A", 1, 0)
        v2, i2 = solve_probe(y, "A", "A", 0, 1)
        assert not np.isclose(tian_loop_gain([v1], [-i1], [v2], [-i2])[0], true)


def test_tian_bilateral_loop_closes_at_minus_one():
    print("loop: bilateral loop closes at T = -1")
    rng = np.random.default_rng(5)
    y = rng.normal(size=(2, 2)) + 1j * rng.normal(size=(2, 2))
    y[1, 1] -= y.sum() * (1 - 1e-9)   # closed-loop admittance sum nearly zero
    v1, i1 = solve_probe(y, "A", "A", 1, 0)
    v2, i2 = solve_probe(y, "A", "A", 0, 1)
    assert abs(1 + tian_loop_gain([v1], [i1], [v2], [i2])[0]) < 1e-6


def triple_pole(k, fp=1e5):
    """T = k / (1 + s/wp)^3, at -180 degrees at sqrt(3) fp where |T| = k/8"""
    f = np.logspace(2, 8, 601)
    return f, k / (1 + 1j * f / fp) ** 3


def test_margins_of_a_triple_pole_loop():
    print("loop: margins of a triple pole loop")
    f, t = triple_pole(4.0)
    m = phase_margin(f, t)
    x = np.sqrt(4 ** (2 / 3) - 1)
    assert m.fu_hz == pytest.approx(1e5 * x, rel=0.002)
    assert m.pm_deg == pytest.approx(180 - 3 * np.degrees(np.arctan(x)), abs=0.1)
    assert m.gm_db == pytest.approx(20 * np.log10(2), abs=0.02)
    assert m.f180_hz == pytest.approx(1e5 * np.sqrt(3), rel=0.002)


def test_unstable_triple_pole_shows_negative_margins():
    print("loop: unstable triple pole has negative margins")
    m = phase_margin(*triple_pole(16.0))
    assert m.pm_deg < 0 and m.gm_db == pytest.approx(-20 * np.log10(2), abs=0.02)


def test_no_crossover_is_flagged():
    print("loop: no crossover is flagged")
    f = np.logspace(1, 8, 141)
    m = phase_margin(f, 0.5 / (1 + 1j * f / 1e4))
    assert m.no_crossover and m.starts_below_unity and m.fu_hz is None and m.pm_deg == 180.0
    assert m.dc_gain_db == pytest.approx(-6.02, abs=0.01)


def test_crossover_beyond_the_sweep_raises():
    print("loop: crossover beyond the sweep raises")
    f = np.logspace(1, 4, 31)
    with pytest.raises(MeasurementError, match="beyond the sweep"):
        phase_margin(f, 100 / (1 + 1j * f / 1e4))


def peaked_loop(pms):
    """T(f) whose |T| crosses 1 three times with the given phase margins"""
    x = np.array([3.0, 4.0, 5.0, 6.0, 7.0])          # log10 f of the corners
    mag = np.array([20.0, -10.0, 10.0, -10.0, -30.0])  # crossings at 10^3.667, 10^4.5, 10^5.5
    xs = np.linspace(3, 7, 1201)                       # every crossing on a grid point
    mag_s = np.interp(xs, x, mag)
    cross = [3 + 20 / 30, 4.5, 5.5]
    phase_s = np.interp(xs, [3.0] + cross + [7.0], [-10.0] + [p - 180 for p in pms] + [-170.0])
    return 10 ** xs, 10 ** (mag_s / 20) * np.exp(1j * np.radians(phase_s))


@pytest.mark.parametrize("pms, worst", [((30.0, 60.0, 70.0), 30.0), ((70.0, 60.0, 30.0), 30.0)])
def test_worst_crossing_sets_pm_either_order(pms, worst):
    print("loop: worst of three crossings, either order")
    m = phase_margin(*peaked_loop(pms))
    assert m.pm_deg == pytest.approx(worst, abs=0.01)
    np.testing.assert_allclose(m.pm_at_crossings_deg, pms, atol=0.01)
    assert m.fu_hz == pytest.approx(10 ** (3 + 20 / 30), rel=1e-6)
    assert len(m.crossings_hz) == 3


@pytest.mark.parametrize("f, t, message", [
    ([], [], "at least 2"),
    ([1, 2, 3], [10, np.nan, 0.1], "non-finite"),
    ([1, 3, 2], [10, 1, 0.1], "not strictly increasing"),
    ([1, 2, 3], [10, 1], "points but"),
    ([0, 2, 3], [10, 1, 0.1], "positive"),
    ([1, 2, 3], [10, 0, 0.1], "zero"),
])
def test_phase_margin_garbled_raises(f, t, message):
    print("loop: garbled loop gain raises")
    with pytest.raises(MeasurementError, match=message):
        phase_margin(f, t)


def test_tian_garbled_raises(tmp_path, cases):
    print("loop: garbled probe data raises")
    with pytest.raises(MeasurementError, match="differ in length"):
        tian_loop_gain([1, 2], [1, 2], [1], [1])
    with pytest.raises(MeasurementError, match="non-finite"):
        tian_loop_gain([1, np.nan], [0, 0], [1, 1], [0, 0])
    with pytest.raises(MeasurementError, match="no such file"):
        read_tian(tmp_path / "tian1.txt", tmp_path / "tian2.txt", "a")
    with pytest.raises(MeasurementError, match="name line"):
        read_tian(cases / "ac_single_names.txt", cases / "ac_single_names.txt", "a", "V1",
                  single_scale=True)


def conditional_loop(pm, reduction_db):
    """T(f) of a loop with a right-half-plane pole pair, its phase rising through +180"""
    xs = np.linspace(3, 7, 1201)
    mag = np.interp(xs, [3.0, 7.0], [20.0, -20.0])
    x180 = 3 + (20 - reduction_db) / 10
    phase = np.interp(xs, [3.0, x180, 5.0, 7.0], [0.0, 180.0, 180.0 + pm, 200.0 + pm])
    return 10 ** xs, 10 ** (mag / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("pm, reduction", [(56.0, 10.0), (30.0, 15.0)])
def test_conditionally_stable_loop_margins(pm, reduction):
    print("loop: conditionally stable loop read from the -1 point")
    m = phase_margin(*conditional_loop(pm, reduction))
    assert m.pm_deg == pytest.approx(pm, abs=0.05)
    assert m.gm_reduction_db == pytest.approx(reduction, abs=0.05)


def test_plain_loop_has_no_reduction_margin():
    print("loop: plain loop has no gain reduction margin")
    m = phase_margin(*triple_pole(4.0))
    assert m.gm_reduction_db is None


def test_gain_cut_divides_by_ten_at_20_db():
    print("loop: a 20 dB cut divides T by 10 and keeps its phase")
    t = np.array([100.0 - 5.0j, -3.0 + 0.5j])
    assert np.allclose(cut_gain(t, 20.0), t / 10.0)
    assert np.allclose(cut_gain(t, 0.0), t)


@pytest.mark.parametrize("db", [-20.0, float("nan")])
def test_gain_cut_refuses_a_rise_or_nan(db):
    print("loop: a negative or unknown cut raises")
    with pytest.raises(MeasurementError, match="gain cut"):
        cut_gain(np.array([1.0 + 0j]), db)


@pytest.mark.parametrize("cut, stable", [(10.0, True), (18.0, False)])
def test_conditional_loop_under_a_gain_cut(cut, stable):
    print("loop: a cut under the gain reduction margin keeps a conditional loop stable")
    f, t = conditional_loop(30.0, 15.0)
    m = phase_margin(f, cut_gain(t, cut))
    # 10 dB moves the crossover to x = 4, a third of the way from +180 to 180 + 30 degrees
    if stable:
        assert m.pm_deg == pytest.approx(10.0, abs=0.1)
    else:
        assert m.pm_deg < 0
