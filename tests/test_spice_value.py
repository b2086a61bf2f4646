"""SPICE netlist values"""

import os

import pytest

from measure import MeasurementError
from measure.spice_value import spice_value
from model.netlist import resistor

FIXTURE = os.path.join(os.path.dirname(__file__), "..", "benches", "fixture.spice")


@pytest.mark.parametrize("token, value", [
    ("10f", 10e-15), ("1.5u", 1.5e-6), ("2meg", 2e6), ("2M", 2e-3), ("2MEG", 2e6),
    ("12e-15", 12e-15), (".5p", 0.5e-12), ("-3n", -3e-9), ("4.38718k", 4387.18),
    ("10fF", 10e-15), ("1kohm", 1e3), ("3a", 3e-18), ("1t", 1e12), ("2g", 2e9), ("7", 7.0),
])
def test_known_values(token, value):
    print(f"spice value: {token}")
    assert spice_value(token) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("token", ["ten", "10x", "1e", "", "f10", "1.2.3", "1e-15q"])
def test_garbled_values_raise(token):
    print(f"spice value: {token!r} raises")
    with pytest.raises(MeasurementError, match="here"):
        spice_value(token, "here")


def test_resistor_value():
    print("spice value: the fixture's source resistor")
    assert resistor(FIXTURE, "rsp") == pytest.approx(1e3, rel=1e-12)
