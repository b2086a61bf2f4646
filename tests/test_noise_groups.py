"""Noise shares by block"""

import numpy as np
import pytest

from measure import MeasurementError
from measure.noise_groups import (FILTER_GROUPS, device_densities, flicker_fraction, group_powers,
                                  gyrator_roles, shares_pct)
from measure.spice_io import read_raw

PAIR = "m.x1.xcore.{}.msky130_fd_pr__pfet_01v8_lvt"


def plot(devices):
    """noise1 vectors for {device: {generator: density}}, with each device's total and the sum"""
    vectors, total = {"frequency": 1e5, "inoise_spectrum": 1.0}, 0.0
    for device, parts in devices.items():
        # Name MOS generators with dots and the others with underscores, as ngspice does
        joint = "." if device.startswith("m.") else "_"
        power = sum(v * v for v in parts.values())
        vectors[f"onoise{joint}{device}"] = np.sqrt(power)
        for part, value in parts.items():
            vectors[f"onoise{joint}{device}{joint}{part}"] = value
        total += power
    vectors["onoise_spectrum"] = np.sqrt(total)
    return vectors


def filter_densities():
    """One device a group, densities in nV/rtHz chosen for round powers"""
    out = {name: 0.0 for name in ("rb0", "rb1", "rb2", "rb3", "rb4", "rb5")}
    out.update({
        "rsp": 1e-9, "rsn": 1e-9,
        PAIR.format("xgi1.xmp"): 4e-9, PAIR.format("xgi2.xmp"): 4e-9, PAIR.format("xgi3.xmn"): 4e-9,
        PAIR.format("xrs.xmp"): 6e-9, PAIR.format("xrl.xln"): 2e-9,
        PAIR.format("xgy.x0"): 8e-9, PAIR.format("xgy.x7"): 0.0, PAIR.format("xgy.x4"): 3e-9,
        "r.x1.xcore.xb.rj": 1e-9, PAIR.format("xd.xr"): 1e-9,
    })
    return out


ROLES = {"x0": "gyrator_cores", "x7": "gyrator_cores", "x4": "cmfb"}


def test_device_densities_from_generators():
    print("noise groups: device totals from their generators")
    vectors = plot({PAIR.format("xgi1.xmp"): {"id": 3e-9, "1overf": 4e-9, "rd": 0.0},
                    "rsp": {"thermal": 1e-9, "1overf": 0.0}})
    densities = device_densities(vectors)
    assert densities == pytest.approx({PAIR.format("xgi1.xmp"): 5e-9, "rsp": 1e-9})
    assert flicker_fraction(vectors) == pytest.approx(16 / 26)


def test_known_shares_per_group():
    print("noise groups: known powers give known shares")
    powers = group_powers(filter_densities(), ROLES)
    expected = {"source": 2, "code_pins": 0, "gm_in": 48, "rs_rl": 40, "gyrator_cores": 64,
                "cmfb": 9, "bias_dac": 2}
    assert powers == pytest.approx({k: v * 1e-18 for k, v in expected.items()})
    shares = shares_pct(powers)
    assert sum(shares.values()) == pytest.approx(100)
    assert shares["gyrator_cores"] == pytest.approx(6400 / 165)


@pytest.fixture
def noise_raw(cases, ngspice):
    """Rawfile of the resistor ladder's noise plot, written by tests/cases/make_noise_case.cir"""
    return ngspice((cases / "make_noise_case.cir").read_text()) / "noise_parts.raw"


def test_shares_from_an_ngspice_plot(noise_raw):
    print("noise groups: ngspice's plot of a resistor ladder splits as its analysis does")
    plot_data = read_raw(noise_raw)
    assert list(plot_data.scale) == [1e3, 1e4]
    point = {name: values[0] for name, values in plot_data.vectors.items()}
    rules = ((("rsp",), "source"), (("rl",), "load"), (("x1", "xcore", "xgi1"), "gm_in"))
    powers = group_powers(device_densities(point), {"r1": "gyrator_cores"}, rules)

    # Series resistors reach the output at a quarter, shunt ones through 500 Ohm
    shares = shares_pct(powers)
    assert shares == pytest.approx({"source": 12.5, "gm_in": 12.5, "gyrator_cores": 50,
                                    "load": 25}, rel=1e-9)


def test_unplaced_device_raises():
    print("noise groups: a device outside every group raises")
    # Device outside the filter
    densities = filter_densities()
    densities[PAIR.format("xspare.xmp")] = 1e-9
    with pytest.raises(MeasurementError, match="not placed"):
        group_powers(densities, ROLES)

    # Gyrator element with no role
    densities = filter_densities()
    densities[PAIR.format("xgy.x99")] = 1e-9
    with pytest.raises(MeasurementError, match="not placed"):
        group_powers(densities, ROLES)


def test_empty_group_raises():
    print("noise groups: a group with no device raises")
    densities = {k: v for k, v in filter_densities().items() if ".xb." not in k and ".xd." not in k}
    with pytest.raises(MeasurementError, match="bias_dac"):
        group_powers(densities, ROLES)


def test_inconsistent_plot_raises():
    print("noise groups: generators or devices that miss the total raise")
    # Generators off their device
    vectors = plot({"rsp": {"thermal": 1e-9}, "rsn": {"thermal": 1e-9}})
    vectors["onoise_rsp"] = 2e-9
    with pytest.raises(MeasurementError, match="generators"):
        device_densities(vectors)

    # Devices off the total
    vectors = plot({"rsp": {"thermal": 1e-9}, "rsn": {"thermal": 1e-9}})
    vectors["onoise_spectrum"] *= 1.01
    with pytest.raises(MeasurementError, match="onoise_spectrum"):
        device_densities(vectors)


@pytest.mark.parametrize("vectors, message", [
    ({}, "no vectors"),
    ({"inoise_spectrum": 1.0, "onoise_rsp": 1e-9}, "no onoise_spectrum"),
    ({"onoise_spectrum": 1e-9, "inoise_spectrum": 1.0}, "no device"),
    ({"onoise_spectrum": 1e-9, "onoise_rsp": float("nan")}, "not a noise density"),
])
def test_empty_or_garbled_plot_raises(vectors, message):
    print(f"noise groups: plot with {message} raises")
    with pytest.raises(MeasurementError, match=message):
        device_densities(vectors)


def test_raw_reader_refuses_garbled_files(cases, noise_raw, tmp_path):
    print("noise groups: truncated, text and empty rawfiles raise")

    # Keep the first 45 lines, or put "abc" in line 30
    lines = noise_raw.read_text().splitlines(keepends=True)
    truncated, text = tmp_path / "truncated.raw", tmp_path / "text.raw"
    truncated.write_text("".join(lines[:45]))
    text.write_text("".join(lines[:29] + ["abc\n"] + lines[30:]))
    with pytest.raises(MeasurementError, match="truncated"):
        read_raw(truncated)
    with pytest.raises(MeasurementError, match="not a number"):
        read_raw(text)
    with pytest.raises(MeasurementError):
        read_raw(cases / "empty.txt")


def test_gyrator_roles_of_an_extraction(cases):
    print("noise groups: flat gyrator fingers placed by size and nets")
    roles = gyrator_roles(cases / "noise_extracted.spice", cases / "noise_cells.spice")
    assert roles == {"x0": "gyrator_cores", "x1": "gyrator_cores", "x2": "gyrator_cores",
                     "x3": "cmfb", "x4": "cmfb", "x5": "cmfb", "x6": "cmfb",
                     "x7": "gyrator_cores"}


def test_gyrator_roles_of_the_schematic(cases):
    print("noise groups: schematic gyrator placed by cell")
    roles = gyrator_roles(cases / "noise_cells.spice", cases / "noise_cells.spice")
    assert roles == {"xa1": "gyrator_cores", "xcx": "cmfb"}


@pytest.mark.parametrize("name, message", [
    ("noise_unknown.spice", "matches no finger"),
    ("noise_ambiguous.spice", "matches cmfb and gm_core"),
    ("empty.txt", "no subcircuit gyrator"),
])
def test_gyrator_roles_refuse_to_guess(cases, name, message):
    print(f"noise groups: {name} raises")
    with pytest.raises(MeasurementError, match=message):
        gyrator_roles(cases / name, cases / "noise_cells.spice")


def test_filter_groups_cover_the_budget():
    print("noise groups: the filter's table names every group of the budget")
    groups = {group for _, group in FILTER_GROUPS} | {"gyrator_cores", "cmfb"}
    assert groups == {"source", "code_pins", "gm_in", "rs_rl", "bias_dac", "gyrator_cores", "cmfb"}
