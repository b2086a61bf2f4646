"""Capacitance per net"""

import pytest

from measure.errors import MeasurementError
from measure.netcap import net_total, read_capacitors, to_net


# Sum one subcircuit's capacitors
def test_pairs_in_subcircuit(cases):
    pairs = read_capacitors(cases / "netcap.spice", subckt="block")
    assert to_net(pairs, "ap", "vss") == pytest.approx(12e-15)
    assert to_net(pairs, "vss", "ap") == pytest.approx(12e-15)
    assert to_net(pairs, "an", "vss") == pytest.approx(12e-15)
    assert ("top", "vss") not in pairs


# Count the partner twice, in both orders
def test_differential_side(cases):
    pairs = read_capacitors(cases / "netcap.spice", subckt="block")
    assert net_total(pairs, "ap", partner="an") == pytest.approx((12 + 2 * 3 + 0.5) * 1e-15)
    assert net_total(pairs, "an", partner="ap") == pytest.approx((12 + 2 * 3) * 1e-15)
    assert net_total(pairs, "ap") == pytest.approx((12 + 3 + 0.5) * 1e-15)


# Read the top level alone
def test_top_level(cases):
    pairs = read_capacitors(cases / "netcap.spice")
    assert to_net(pairs, "top", "vss") == pytest.approx(1e-15)


# Fail on bad input
def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_capacitors(tmp_path / "none.spice")


def test_garbled_value(cases):
    with pytest.raises(MeasurementError, match="ten"):
        read_capacitors(cases / "netcap_garbled.spice", subckt="block")


def test_missing_subcircuit(cases):
    with pytest.raises(MeasurementError, match="gyrator"):
        read_capacitors(cases / "netcap.spice", subckt="gyrator")


def test_net_without_capacitor(cases):
    pairs = read_capacitors(cases / "netcap.spice", subckt="block")
    with pytest.raises(MeasurementError, match="vcn"):
        net_total(pairs, "vcn")


# Print a node a side
def test_report(cases, capsys):
    from measure.netcap import main
    main([str(cases / "netcap.spice"), "block", "ap:an"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[1] == "ap, 18.5, 12.0, 3.0"
    assert lines[2] == "an, 18.0, 12.0, 3.0"
