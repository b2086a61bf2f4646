"""Measurement code of towchannelfilter: readers of ngspice output and the figures taken from it.

Modules:
    spice_io  readers for ngspice ``wrdata`` files and ``name = number`` lines
    cutoff    -3.01 dB cutoff, attenuation, code-to-code step and cutoff range
    codes     the code nearest a target cutoff, and the worst of a set of codes
    spectrum  uniform resampling of a transient and coherent THD
    loop      loop gain from Tian's two-run probe, and its phase and gain margins

Every function checks its input and raises ``MeasurementError`` (a ``ValueError``) on a missing,
empty, truncated, non-numeric or non-finite input, or on an input that has no answer (no crossing,
a record that is not coherent). None of them returns a zero or skips a point in place of an error.
"""

from .errors import MeasurementError
from .spice_io import WrData, read_wrdata, read_wrdata_blocks, read_values, parse_values
from .cutoff import DROP_DB, cutoff_hz, atten_at_hz, step_pct, fc_range, StepResult, FcRange
from .codes import nearest_codes, worst_of_codes, NearestCode
from .spectrum import resample_uniform, thd_dbc, ThdResult
from .loop import tian_loop_gain, read_tian, phase_margin, LoopMargin

__all__ = [
    "MeasurementError",
    "WrData", "read_wrdata", "read_wrdata_blocks", "read_values", "parse_values",
    "DROP_DB", "cutoff_hz", "atten_at_hz", "step_pct", "fc_range", "StepResult", "FcRange",
    "nearest_codes", "worst_of_codes", "NearestCode",
    "resample_uniform", "thd_dbc", "ThdResult",
    "tian_loop_gain", "read_tian", "phase_margin", "LoopMargin",
]
