"""Code selection"""

import numpy as np
import pytest

from measure import MeasurementError, nearest_codes, worst_of_codes


def test_nearest_is_by_ratio_not_difference():
    print("codes: nearest code by ratio, not by difference")
    # 1.22 MHz is nearer 1 MHz in ratio (ln 1.22 = 0.199 against ln 1.25 = 0.223) though farther in Hz
    (pick,) = nearest_codes([0.80e6, 1.22e6], targets=(1e6,))
    assert pick.code == 1 and pick.fc_hz == 1.22e6
    assert pick.ratio_db == pytest.approx(20 * np.log10(1.22), rel=1e-12)


def test_nearest_on_the_plan_law_both_targets():
    print("codes: nearest codes on a linear fc law")
    # fc = 0.68 MHz (16 + code)/16 puts code 8 at 1.020 MHz and code 31 at 1.9975 MHz
    fc = 0.68e6 * (16 + np.arange(64)) / 16
    lo, hi = nearest_codes(fc)
    assert (lo.target_hz, lo.code, hi.target_hz, hi.code) == (1e6, 8, 2e6, 31)


@pytest.mark.parametrize("order", ["ascending", "descending", "shuffled"])
def test_nearest_whatever_the_order(order):
    print("codes: nearest code in any order of cutoffs")
    fc = np.array([0.70e6, 0.90e6, 0.98e6, 1.08e6, 1.90e6, 2.05e6, 2.30e6])
    if order == "descending":
        fc = fc[::-1]
    elif order == "shuffled":
        fc = fc[[4, 0, 6, 2, 5, 1, 3]]
    lo, hi = nearest_codes(fc)
    assert fc[lo.code] == 0.98e6 and fc[hi.code] == 2.05e6
    assert (lo.fc_hz, hi.fc_hz) == (0.98e6, 2.05e6)


@pytest.mark.parametrize("fc, code", [([1e6 / 1.1, 1.1e6], 0), ([1.1e6, 1e6 / 1.1], 0)])
def test_nearest_tie_goes_to_lowest_code(fc, code):
    print("codes: a tie in ratio goes to the lowest code")
    assert nearest_codes(fc, targets=(1e6,))[0].code == code


def test_nearest_with_a_mapping():
    print("codes: a mapping keeps its own codes")
    assert nearest_codes({5: 0.9e6, 9: 1.01e6, 40: 2.2e6})[0].code == 9


@pytest.mark.parametrize("bad, targets", [
    ([], (1e6,)), ([1e6, np.nan], (1e6,)), ([1e6, 0.0], (1e6,)), ([1e6], (0.0,)), ({}, (1e6,)),
])
def test_nearest_garbled_raises(bad, targets):
    print("codes: garbled cutoffs or targets raise")
    with pytest.raises(MeasurementError):
        nearest_codes(bad, targets)


@pytest.mark.parametrize("values, worst, code", [
    ([-41.0, -45.0, -48.0], "max", 0),   # worst THD first
    ([-48.0, -45.0, -41.0], "max", 2),   # worst THD last
    ([22.5, 28.0, 30.0], "min", 0),      # worst attenuation first
    ([30.0, 28.0, 22.5], "min", 2),      # worst attenuation last
    ([50.0, 47.0, 47.0], "min", 1),      # tie: lowest code
])
def test_worst_of_codes_both_orders(values, worst, code):
    print("codes: worst value found first or last")
    assert worst_of_codes(values, worst) == (code, values[code])


def test_worst_of_codes_mapping_and_garbled():
    print("codes: worst of a mapping, and garbled input")
    assert worst_of_codes({0: -44.0, 63: -41.0}, "max") == (63, -41.0)
    for bad, worst in (([], "max"), ([1.0, np.nan], "min"), ([1.0], "worst")):
        with pytest.raises(MeasurementError):
            worst_of_codes(bad, worst)
