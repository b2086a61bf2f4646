"""Capacitance per net"""

import pytest

from measure.errors import MeasurementError
from measure.netcap import net_total, read_capacitors, to_net


def test_pairs_in_subcircuit(cases):
    print("netcap: capacitors of one subcircuit")
    pairs = read_capacitors(cases / "netcap.spice", subckt="block")
    assert to_net(pairs, "ap", "vss") == pytest.approx(12e-15)
    assert to_net(pairs, "vss", "ap") == pytest.approx(12e-15)
    assert to_net(pairs, "an", "vss") == pytest.approx(12e-15)
    assert ("top", "vss") not in pairs


def test_differential_side(cases):
    print("netcap: partner counted twice, in both orders")
    pairs = read_capacitors(cases / "netcap.spice", subckt="block")
    assert net_total(pairs, "ap", partner="an") == pytest.approx((12 + 2 * 3 + 0.5) * 1e-15)
    assert net_total(pairs, "an", partner="ap") == pytest.approx((12 + 2 * 3) * 1e-15)
    assert net_total(pairs, "ap") == pytest.approx((12 + 3 + 0.5) * 1e-15)


def test_top_level(cases):
    print("netcap: top level alone")
    pairs = read_capacitors(cases / "netcap.spice")
    assert to_net(pairs, "top", "vss") == pytest.approx(1e-15)
    assert list(pairs) == [("top", "vss")]


def test_missing_file(tmp_path):
    print("netcap: missing file raises")
    with pytest.raises(MeasurementError):
        read_capacitors(tmp_path / "none.spice")


def test_garbled_value(cases):
    print("netcap: garbled value raises")
    with pytest.raises(MeasurementError, match="ten"):
        read_capacitors(cases / "netcap_garbled.spice", subckt="block")


def test_missing_subcircuit(cases):
    print("netcap: missing subcircuit raises")
    with pytest.raises(MeasurementError, match="gyrator"):
        read_capacitors(cases / "netcap.spice", subckt="gyrator")


def test_net_without_capacitor(cases):
    print("netcap: net without a capacitor raises")
    pairs = read_capacitors(cases / "netcap.spice", subckt="block")
    with pytest.raises(MeasurementError, match="vcn"):
        net_total(pairs, "vcn")


def test_report(cases, capsys):
    with capsys.disabled():
        print("netcap: report of a node a side")
    from measure.netcap import main
    main([str(cases / "netcap.spice"), "block", "ap:an"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[1] == "ap, 18.5, 12.0, 3.0"
    assert lines[2] == "an, 18.0, 12.0, 3.0"
