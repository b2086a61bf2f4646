"""Filter model tests"""

import os

import numpy as np
import pytest

from measure.cutoff import atten_at_hz, cutoff_hz
from model.blocks import mismatch_sigma, read_cores, read_gyrator
from model.figures import iip3, sndr
from model.filter import GYRATOR_CORES, INDEX, TOPOLOGY, Core, Ladder, ModelError
from model.netlist import TCF_CORE_NETS, node_capacitance

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
G = 18.8e-6
FC = 2e6
MIM = {(10.0, 10.0): 200e-15}


def ideal_ladder(curve_gi=None, c1=0.0):
    """Lossless Butterworth at FC: C1 = C3 = G / wc, Cx = 2 G / wc, gain 3/2"""
    wc = 2 * np.pi * FC
    linear = np.array([-G, 0.0])
    flat = np.array([1e-300, 1e-300])
    cores = {}
    for name, kind, *_ in TOPOLOGY:
        curve = curve_gi if (kind == "gi" and curve_gi is not None) else linear
        cores[name] = Core(g=G, go=0.0, c_in=0.0, c_out=0.0, c_io=0.0, curve=curve,
                           noise_freq=np.array([1.0, 1e9]), noise_psd=flat)
    gyrator = np.zeros((4, 4))
    for name, _, a, b, sign in TOPOLOGY:
        if name in GYRATOR_CORES:
            gyrator[INDEX[b], INDEX[a]] += sign * G
    caps = np.diag([0.0, G / wc + c1, 2 * G / wc, G / wc])
    return Ladder(cores=cores, gyrator=(gyrator, np.zeros((4, 4))), node_caps=caps,
                  r_source=1e3)


def test_ideal_butterworth():
    print("model: ideal ladder against the textbook Butterworth")
    ladder = ideal_ladder()
    freq = np.logspace(4, np.log10(30e6), 2001)
    gain = 20 * np.log10(np.abs(ladder.response(freq)))
    fc = cutoff_hz(freq, gain, ref_hz=10e3)
    assert fc == pytest.approx(FC, rel=1e-3)
    assert atten_at_hz(freq, gain, 3 * fc) == pytest.approx(10 * np.log10(1 + 3 ** 6), abs=0.02)
    assert abs(ladder.response([1e3])[0]) == pytest.approx(1.5, rel=1e-4)


def test_added_capacitor_raises_c1_exactly():
    print("model: 100 fF on each side of node 1")
    plain = node_capacitance([(os.path.join(CASES, "netlist.spice"), "tcf_core", TCF_CORE_NETS)], MIM)
    more = node_capacitance([(os.path.join(CASES, "netlist_plus100f.spice"), "tcf_core",
                              TCF_CORE_NETS)], MIM)
    assert plain[1, 1] == pytest.approx(30e-15 + 2 * 5e-15 + 200e-15, rel=1e-12)
    assert more[1, 1] - plain[1, 1] == pytest.approx(100e-15, rel=1e-9)
    changed = np.abs(more - plain) > 1e-21
    assert changed.sum() == 1 and changed[1, 1]


def test_added_capacitor_lowers_the_cutoff():
    print("model: the ladder's C1 follows the netlist")
    base, loaded = ideal_ladder(), ideal_ladder(c1=100e-15)
    assert loaded.capacitance()[1, 1] - base.capacitance()[1, 1] == pytest.approx(100e-15, rel=1e-9)
    assert loaded.cutoff() < base.cutoff()


def test_missing_mim_value_fails():
    print("model: a MIM with no simulated value")
    with pytest.raises(ModelError, match="no capacitance for the MIM"):
        node_capacitance([(os.path.join(CASES, "netlist.spice"), "tcf_core", TCF_CORE_NETS)], {})


def test_block_run_of_a_known_core():
    print("model: block run of a known core")
    core = read_cores(CASES, "c0", ["gi"])["gi"]
    assert core.g == pytest.approx(10e-6, rel=1e-6)
    assert core.go == pytest.approx(2e-6, rel=1e-6)
    assert core.c_in == pytest.approx(400e-15, rel=1e-6)
    assert core.c_out == pytest.approx(50e-15, rel=1e-6)
    assert core.c_io == pytest.approx(80e-15, rel=1e-6)
    assert np.polyval(np.polyder(core.curve), 0.0) == pytest.approx(-10e-6, rel=1e-6)
    assert core.curve[-4] == pytest.approx(2e-4, rel=1e-4)
    assert core.noise_at(1e5) == pytest.approx(2e-24, rel=1e-3)


def test_block_run_of_a_known_gyrator():
    print("model: block run of a known gyrator")
    g, c = read_gyrator(CASES, "c0")
    assert g[2, 1] == pytest.approx(-10e-6, rel=1e-6) and g[1, 2] == pytest.approx(10e-6, rel=1e-6)
    assert c[2, 2] == pytest.approx(2.1e-12, rel=1e-6)
    assert c[3, 2] == pytest.approx(-9e-15, rel=1e-6)
    assert not g[0].any() and not c[:, 0].any()


def test_missing_or_garbled_block_run_fails():
    print("model: missing and garbled block runs")
    with pytest.raises(ModelError):
        read_cores(os.path.join(CASES, "nothing"), "c0", ["gi"])
    with pytest.raises(ModelError):
        read_cores(CASES, "c1", ["gi"])
    with pytest.raises(ModelError):
        read_cores(os.path.join(CASES, "garbled"), "c0", ["gi"])
    with pytest.raises(ModelError):
        read_gyrator(os.path.join(CASES, "nothing"), "c0")


def test_mismatch_table():
    print("model: mismatch tables, empty and known")
    with pytest.raises(ModelError):
        mismatch_sigma([])
    with pytest.raises(ModelError):
        mismatch_sigma([1.0, np.nan, 2.0])
    assert mismatch_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(np.std([1, 2, 3, 4], ddof=1))


def test_iip3_of_a_known_cubic():
    print("model: IIP3 of Gm_in with a known cubic")
    half = 0.25                                 # IIP3 of 0.5 V differential, 0.25 V a side
    a3 = 4 * G / (3 * half ** 2)
    ladder = ideal_ladder(curve_gi=np.array([a3, 0.0, -G, 0.0]))
    assert iip3(ladder) == pytest.approx(2 * half, rel=5e-3)


def test_sndr_of_a_known_cubic():
    print("model: SNDR set by a known third harmonic")
    amplitude = 0.025                           # full scale, a side
    a3 = 0.04 * G / amplitude ** 2              # HD3 of -40 dBc at the input current
    ladder = ideal_ladder(curve_gi=np.array([a3, 0.0, -G, 0.0]))
    # The cubic also takes 3 HD3 off the fundamental
    assert sndr(ladder) == pytest.approx(-20 * np.log10(0.01 / 0.97), abs=0.05)
