"""Full-scale test tone"""
import pathlib
import re

from .errors import MeasurementError
from .spice_value import spice_value

TONE_DECK = pathlib.Path(__file__).resolve().parent.parent / "benches" / "tone.spice"


def read_tone(path=TONE_DECK):
    """Tone frequency (Hz) and differential peak-to-peak amplitude (V) from the tone deck's .param"""
    text = pathlib.Path(path).read_text()
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(tone_hz|tone_peak)\s*=\s*(\S+)", line, flags=re.I):
                found[name.lower()] = spice_value(value, f"{path}: {name}")
    missing = {"tone_hz", "tone_peak"} - set(found)
    if missing:
        raise MeasurementError(f"{path}: no .param for {', '.join(sorted(missing))}")

    # Each side carries tone_peak in antiphase, so the differential swing is 4 tone_peak
    return found["tone_hz"], 4 * found["tone_peak"]


TONE_HZ, TONE_VPP = read_tone()
