"""SPICE netlist values"""

import re

from .errors import MeasurementError

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)")


def spice_value(token, where="value"):
    """A number with its scale suffix as ngspice reads it (10f, 1.5u, 2meg, 12e-15)

    Letters after a known suffix are a unit and are ignored (10fF, 1kohm). A token that is not
    a number, or whose first letter is no suffix, raises with ``where`` in the message.
    """
    match = _VALUE.fullmatch(str(token).lower())
    if not match or (match.group(3) and not match.group(2)):
        raise MeasurementError(f"{where}: {token!r} is not a number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)
