"""Filter model tests"""

import os

import numpy as np
import pytest

from measure.cutoff import atten_at_hz, cutoff_hz
from measure.tone import TONE_VPP
from model.blocks import mismatch_sigma, read_cores, read_gyrator
from model.figures import iip3, sndr
from model.filter import ModelError
from model.ladder import butterworth, ideal_ladder as ladder_of, response
from model.netlist import GYRATOR_NETS, TCF_CORE_NETS, node_capacitance, well_capacitance

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
G = 18.8e-6
FC = 2e6
MIM = {(10.0, 10.0): 200e-15}


def ideal_ladder(curve_gi=None, c1=0.0):
    """Lossless Butterworth at FC: C1 = C3 = G / wc, Cx = 2 G / wc, gain 3/2"""
    c1_plain, cx, c3 = butterworth(G, FC)
    return ladder_of(G, (c1_plain + c1, cx, c3),
                     curves=None if curve_gi is None else {"gi": curve_gi})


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
    amplitude = TONE_VPP / 4                    # full scale, a side
    a3 = 0.04 * G / amplitude ** 2              # HD3 of -40 dBc at the input current
    ladder = ideal_ladder(curve_gi=np.array([a3, 0.0, -G, 0.0]))
    # The cubic also takes 3 HD3 off the fundamental
    assert sndr(ladder) == pytest.approx(-20 * np.log10(0.01 / 0.97), abs=0.05)


def test_wells_of_a_known_netlist():
    print("model: wells estimated in tcf_core and extracted in the gyrator")
    path = os.path.join(CASES, "wells.spice")
    wells, bare = well_capacitance([(path, "tcf_core", TCF_CORE_NETS, ["XGI1", "XRS", "XRL"]),
                                    (path, "gyrator", GYRATOR_NETS, None),
                                    (path, "gyrator_schematic", GYRATOR_NETS, None)])
    expected = np.diag([45e-15, 40e-15 + 75e-15, 119e-15, 30e-15])
    assert wells == pytest.approx(expected, abs=1e-21)
    assert bare == ["gyrator_schematic"]


def test_missing_well_fails():
    print("model: a missing well estimate or extracted well capacitance")
    path = os.path.join(CASES, "wells_missing.spice")
    with pytest.raises(ModelError, match="cgi1wn"):
        well_capacitance([(path, "tcf_core", TCF_CORE_NETS, ["XGI1", "XRS"])])
    with pytest.raises(ModelError, match="well an"):
        well_capacitance([(path, "gyrator", GYRATOR_NETS, None)])
    with pytest.raises(ModelError, match="signal net"):
        well_capacitance([(path, "gyrator", {"bp": ("3", 1), "bn": ("3", -1)}, None)])
    with pytest.raises(ModelError, match="no well"):
        ideal_ladder().with_wells(1.1)


def test_well_scaling_of_a_known_ladder():
    print("model: +-10% of the wells on a ladder whose node x is all well")
    c1, cx, c3 = butterworth(G, FC)
    grid = np.logspace(4, np.log10(2e7), 4001)
    ladder = ladder_of(G, (c1, cx, c3), A=7.0, wells=(0.0, cx, 0.0))

    # Expect what the ladder's closed form gives for Cx scaled alone
    def closed_form(scale):
        gain = 20 * np.log10(np.abs(response(grid, G, c1, scale * cx, c3, 7.0)))
        return cutoff_hz(grid, gain, ref_hz=10e3)

    for factor in (1.1, 0.9):
        shift = ladder.with_wells(factor).cutoff(grid) / ladder.cutoff(grid) - 1
        assert shift == pytest.approx(closed_form(factor) / closed_form(1.0) - 1, abs=2e-5)
    assert ladder.with_wells(1.1).cutoff(grid) < ladder.cutoff(grid) < ladder.with_wells(0.9).cutoff(grid)

    # Scale every node, all well, and the cutoff scales by exactly 1 / 1.1
    everything = ladder_of(G, (c1, cx, c3), wells=(c1, cx, c3))
    shift = everything.with_wells(1.1).cutoff(grid) / everything.cutoff(grid) - 1
    assert shift == pytest.approx(1 / 1.1 - 1, abs=2e-5)
