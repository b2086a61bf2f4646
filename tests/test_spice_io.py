"""ngspice output readers"""

import numpy as np
import pytest

from measure import MeasurementError, parse_values, read_values, read_wrdata, read_wrdata_blocks

AC = ["v(out)", "i(V1)"]


def rc_expected(f):
    """v(out) and i(V1) of make_cases.cir, a 1 kOhm / 1 nF low-pass with a 1 kOhm load"""
    vout = 0.5 / (1 + 1j * f / (1 / (2 * np.pi * 500 * 1e-9)))
    return vout, -(1 - vout) / 1e3


def test_default_complex_layout_gives_ac_values(cases):
    print("spice_io: default complex layout")
    data = read_wrdata(cases / "ac_default.txt", AC, complex_values=True)
    assert data.scale[0] == 1e3 and data.scale[-1] == 1e6 and len(data.scale) == 7
    vout, iv1 = rc_expected(data.scale)
    np.testing.assert_allclose(data["v(out)"], vout, rtol=1e-7)
    np.testing.assert_allclose(data["i(V1)"], iv1, rtol=1e-6)


def test_single_scale_with_names_reads_the_same(cases):
    print("spice_io: single scale with a name line")
    a = read_wrdata(cases / "ac_default.txt", AC, complex_values=True)
    b = read_wrdata(cases / "ac_single_names.txt", AC, complex_values=True, single_scale=True)
    np.testing.assert_array_equal(a.scale, b.scale)
    for name in AC:
        np.testing.assert_array_equal(a[name], b[name])


def test_transient_real_layout(cases):
    print("spice_io: transient in the default layout")
    data = read_wrdata(cases / "tran_default.txt", ["v(out)", "v(in)"])
    assert data.scale[0] == 0 and data.scale[-1] == pytest.approx(5e-6)
    np.testing.assert_allclose(data["v(in)"], np.sin(2 * np.pi * 1e5 * data.scale), atol=2e-8)
    assert data["v(out)"].dtype == float


def test_appended_runs_split_into_blocks(cases):
    print("spice_io: appended runs split into blocks")
    with pytest.raises(MeasurementError, match="2 runs"):
        read_wrdata(cases / "ac_appended.txt", ["v(out)"], complex_values=True)
    blocks = read_wrdata_blocks(cases / "ac_appended.txt", ["v(out)"], complex_values=True)
    assert len(blocks) == 2
    np.testing.assert_array_equal(blocks[0]["v(out)"], blocks[1]["v(out)"])


@pytest.mark.parametrize("names, kwargs, message", [
    (AC, {"complex_values": True, "single_scale": True}, "columns"),   # 6 columns, 5 expected
    (["v(out)"], {"complex_values": True}, "columns"),                # one vector named, two written
    (AC, {}, "columns"),                                              # real read of complex data
    (["a", "b", "c"], {"single_scale": True}, "repeats the scale"),   # t v t v read as t a b c
])
def test_wrong_layout_or_count_raises(cases, names, kwargs, message):
    print("spice_io: wrong layout or vector count raises")
    path = cases / ("tran_default.txt" if names[0] == "a" else "ac_default.txt")
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(path, names, **kwargs)


def test_name_line_must_match(cases):
    print("spice_io: name line for other vectors raises")
    with pytest.raises(MeasurementError, match="name line"):
        read_wrdata(cases / "ac_single_names.txt", ["v(x)", "i(V1)"], complex_values=True,
                    single_scale=True)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no such file"),
    ("empty.txt", "no data rows"),
    ("ac_truncated.txt", r"ac_truncated.txt:7: 3 columns"),
    ("ac_text.txt", r"ac_text.txt:4 column 2: 'abc' is not a number"),
    ("ac_nan.txt", r"ac_nan.txt:3 column 3: 'nan' is not a number"),
])
def test_garbled_wrdata_raises(cases, name, message):
    print("spice_io: garbled wrdata raises")
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(cases / name, AC, complex_values=True)


def test_values_file(cases):
    print("spice_io: name = number lines")
    assert read_values(cases / "values.txt") == {"vmax_v": 0.477211, "fpole_hz": 318309.9}
    assert read_values(cases / "values.txt", ["fpole_hz"]) == {"fpole_hz": 318309.9}


@pytest.mark.parametrize("name, names, message", [
    ("values_garbled.txt", None, "is not a number"),
    ("values_nan.txt", None, "is not a number"),
    ("values.txt", ["fc_hz"], "no line"),
    ("empty.txt", None, "no 'name = number' lines"),
    ("missing.txt", None, "no such file"),
    ("ac_default.txt", None, "not a 'name = number' line"),
])
def test_garbled_values_raise(cases, name, names, message):
    print("spice_io: garbled values raise")
    with pytest.raises(MeasurementError, match=message):
        read_values(cases / name, names)


def test_parse_values_from_a_log():
    print("spice_io: values from a log")
    log = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
           "fc                  =  1.591801e+05\n"
           "Error: measure  bad  when(WHEN) : out of interval\n"
           "gain_db = -6.02\n")
    assert parse_values(log, ["fc", "gain_db"]) == {"fc": 1.591801e5, "gain_db": -6.02}
    with pytest.raises(MeasurementError, match="no line"):
        parse_values(log, ["bad"])
    with pytest.raises(MeasurementError, match="appears twice"):
        parse_values(log + "fc = 2\n", ["fc"])
    with pytest.raises(MeasurementError, match="overflows"):
        parse_values("fc = 1e999\n", ["fc"])
    with pytest.raises(MeasurementError, match="is not a number"):
        parse_values("fc = 1_000\n", ["fc"])   # Python's float() would take it
