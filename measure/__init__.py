"""Measurement code"""

from .errors import MeasurementError
from .spice_io import WrData, read_wrdata, read_wrdata_blocks, read_raw, read_values, parse_values
from .cutoff import DROP_DB, cutoff_hz, atten_at_hz, step_pct, fc_range, StepResult, FcRange
from .codes import nearest_codes, worst_of_codes, NearestCode
from .spectrum import resample_uniform, thd_dbc, ThdResult
from .loop import tian_loop_gain, read_tian, phase_margin, cut_gain, LoopMargin

__all__ = [
    "MeasurementError",
    "WrData", "read_wrdata", "read_wrdata_blocks", "read_raw", "read_values", "parse_values",
    "DROP_DB", "cutoff_hz", "atten_at_hz", "step_pct", "fc_range", "StepResult", "FcRange",
    "nearest_codes", "worst_of_codes", "NearestCode",
    "resample_uniform", "thd_dbc", "ThdResult",
    "tian_loop_gain", "read_tian", "phase_margin", "cut_gain", "LoopMargin",
]
