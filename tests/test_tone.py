"""Test tone read from its deck"""
import pytest

from measure import MeasurementError
from measure.tone import TONE_HZ, TONE_VPP, read_tone


def test_deck_tone_is_100_mvpp_at_200_khz():
    print("tone: the tone deck's tone is 100 mVpp differential at 200 kHz")
    assert TONE_HZ == pytest.approx(200e3)
    assert TONE_VPP == pytest.approx(0.1)


def test_tone_read_from_a_param_line(tmp_path):
    print("tone: 30 mV peak a side at 150 kHz reads as 120 mVpp")
    path = tmp_path / "tone.spice"
    path.write_text("* tone\n.param code=3\n.param tone_peak=30m tone_hz=150k\n")
    assert read_tone(path) == pytest.approx((150e3, 0.12))


@pytest.mark.parametrize("name, message", [("tone_missing.spice", "no .param for tone_peak"),
                                           ("tone_garbled.spice", "not a number")])
def test_missing_or_garbled_tone_raises(cases, name, message):
    print(f"tone: {name} raises")
    with pytest.raises(MeasurementError, match=message):
        read_tone(cases / name)
