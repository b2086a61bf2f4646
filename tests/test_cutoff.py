"""Cutoff, attenuation and step"""

import numpy as np
import pytest

from measure import MeasurementError, atten_at_hz, cutoff_hz, fc_range, read_wrdata, step_pct

FC = 1.234e6


def butterworth3_db(f, fc=FC, dc_db=0.0):
    """|H|^2 = 1 / (1 + (f/fc)^6), 3.0103 dB down at fc and 28.633 dB at 3 fc"""
    return dc_db - 10 * np.log10(1 + (f / fc) ** 6)


GRID = np.logspace(3, 8, 101)  # 20 points a decade, 10 kHz on the grid


@pytest.mark.parametrize("dc_db", [0.0, -6.02, 12.0])
def test_butterworth_cutoff_and_attenuation(dc_db):
    print("cutoff: third-order Butterworth at any passband gain")
    # Take the reference from the 10 kHz gain, not from 0 dB
    g = butterworth3_db(GRID, dc_db=dc_db)
    fc = cutoff_hz(GRID, g)
    assert fc == pytest.approx(FC, rel=0.005)
    assert atten_at_hz(GRID, g, 3 * fc) == pytest.approx(28.63, abs=0.2)


def test_reference_gain_is_interpolated_off_grid():
    print("cutoff: reference gain interpolated off the grid")
    # A gain falling 1 dB a decade from 1 kHz is -1 dB at 10 kHz, so the cutoff is at 1 kHz x 10^4.01
    f = np.geomspace(1.3e3, 1e8, 37)
    assert not np.isclose(f, 1e4).any()
    g = -np.log10(f / 1e3)
    assert cutoff_hz(f, g) == pytest.approx(1e3 * 10 ** 4.01, rel=1e-9)
    assert atten_at_hz(f, g, 1e6) == pytest.approx(2.0, abs=1e-12)


def test_first_downward_crossing_above_reference():
    print("cutoff: first downward crossing above 10 kHz")
    # A dip below 10 kHz does not count, and of two later dips the first one does
    pts = [(1e3, 0), (2e3, -10), (5e3, 0), (1e4, 0), (1e5, 0), (2e5, -5), (3e5, 0), (1e6, 0), (3e6, -20)]
    f, g = map(np.array, zip(*pts))
    expected = 10 ** (5 + (3.01 / 5) * np.log10(2))
    assert cutoff_hz(f, g) == pytest.approx(expected, rel=1e-12)


def test_cutoff_of_an_ngspice_lc_ladder(ngspice):
    print("cutoff: doubly terminated LC ladder in ngspice")
    w = 2 * np.pi * FC
    deck = f"""* third-order Butterworth LC ladder, fc = 1.234 MHz
V1 in 0 DC 0 AC 1
RS in n1 1k
C1 n1 0 {1 / (w * 1e3):.9e}
L2 n1 n3 {2e3 / w:.9e}
C3 n3 0 {1 / (w * 1e3):.9e}
RL n3 0 1k
.control
set num_threads=1
ac dec 40 1k 100meg
let gdb = vdb(n3)
wrdata ladder.txt gdb
.endc
.end
"""

    # Run the ladder
    data = read_wrdata(ngspice(deck) / "ladder.txt", ["gdb"])
    gain = data["gdb"]

    # Check the ladder's figures
    assert gain[0] == pytest.approx(-6.02, abs=0.01)
    fc = cutoff_hz(data.scale, gain)
    assert fc == pytest.approx(FC, rel=0.005)
    assert atten_at_hz(data.scale, gain, 3 * fc) == pytest.approx(28.63, abs=0.2)


@pytest.mark.parametrize("f, g, message", [
    (GRID, -0.1 * np.log10(GRID), "never falls"),                        # no crossing in range
    (GRID[::-1], butterworth3_db(GRID[::-1]), "not strictly increasing"),  # unsorted
    (GRID, np.where(GRID > 1e6, np.nan, butterworth3_db(GRID)), "non-finite"),
    ([], [], "at least 2"),
    (GRID, butterworth3_db(GRID)[:-1], "points but"),
    (np.logspace(4.5, 8, 50), butterworth3_db(np.logspace(4.5, 8, 50)), "outside the sweep"),
    (GRID, ["0"] * GRID.size, "non-numeric"),
])
def test_garbled_response_raises(f, g, message):
    print("cutoff: garbled response raises")
    with pytest.raises(MeasurementError, match=message):
        cutoff_hz(f, g)


def test_attenuation_outside_sweep_raises():
    print("cutoff: attenuation beyond the sweep raises")
    with pytest.raises(MeasurementError, match="outside"):
        atten_at_hz(GRID, butterworth3_db(GRID), 2e8)


def test_step_definition_and_code():
    print("cutoff: step definition and its code")
    # 1.00, 1.05, 1.10 MHz give 5% at code 0, not 4.76% at code 1
    res = step_pct([1.00e6, 1.05e6, 1.10e6])
    assert res.step_pct == pytest.approx(5.0, rel=1e-12)
    assert res.code == 0 and res.monotonic and res.reversals == ()


@pytest.mark.parametrize("fc, code", [
    ([1.00, 1.09, 1.12, 1.15, 1.18], 0),   # largest step first
    ([1.00, 1.03, 1.06, 1.09, 1.19], 3),   # largest step last
])
def test_step_largest_found_first_or_last(fc, code):
    print("cutoff: largest step found first or last")
    res = step_pct(np.array(fc) * 1e6)
    assert res.code == code
    assert res.step_pct == pytest.approx(100 * (fc[code + 1] / fc[code] - 1), rel=1e-12)


def test_step_flags_non_monotonic_and_counts_falls():
    print("cutoff: a fall counts by its size and is flagged")
    res = step_pct({0: 1.0e6, 1: 1.05e6, 2: 0.9e6, 3: 0.95e6})
    assert res.step_pct == pytest.approx(100 * (1 - 0.9 / 1.05), rel=1e-12)
    assert res.code == 1 and not res.monotonic and res.reversals == (1,)
    assert not step_pct([1e6, 1.1e6, 1.1e6]).monotonic   # a flat step is not a rise


def test_step_tie_goes_to_lowest_code():
    print("cutoff: a tie in step goes to the lowest code")
    assert step_pct([1.0, 1.25, 1.5, 1.875]).code == 0


@pytest.mark.parametrize("bad, message", [
    ([1e6], "at least two"),
    ([], "at least 1"),
    ([1e6, np.nan], "non-finite"),
    ([1e6, -1e6], "not positive"),
    ({0: 1e6, 2: 1.1e6}, "not consecutive"),
])
def test_step_garbled_raises(bad, message):
    print("cutoff: garbled cutoffs raise")
    with pytest.raises(MeasurementError, match=message):
        step_pct(bad)


@pytest.mark.parametrize("fc", [[0.7, 1.5, 3.1, 2.0], [3.1, 2.0, 0.7, 1.5]])
def test_fc_range_any_order(fc):
    print("cutoff: range in any order")
    fc = np.array(fc) * 1e6
    r = fc_range(fc)
    assert (r.fc_lo, r.fc_hi) == (0.7e6, 3.1e6)
    assert fc[r.code_lo] == 0.7e6 and fc[r.code_hi] == 3.1e6


def test_fc_range_garbled_raises():
    print("cutoff: garbled range input raises")
    for bad in ([], [1e6, np.nan], {}):
        with pytest.raises(MeasurementError):
            fc_range(bad)
