"""Readers for the files that the ngspice benches write.

``wrdata`` layout, as ngspice 45 writes it (checked with ``ngspice -b`` on small decks):

* Default: every vector is preceded by its own copy of the scale. A real vector takes two
  columns ``x v``; a complex vector (AC) takes three, ``x re im``. So
  ``wrdata f.txt v(a) i(vp)`` after an AC run gives six columns ``f re im f re im``, and after a
  transient ``t v t v``.
* ``set wr_singlescale``: the scale once, then each vector's one (real) or two (complex) columns:
  ``f re im re im``.  With one vector the two layouts are the same.
* ``set wr_vecnames``: a first line of names, one a column: ``frequency v(a) v(a) frequency i(vp)
  i(vp)`` (a complex vector's name is written twice, the scale's name before each vector).
* ``set appendwrite``: a second ``wrdata`` to the same file adds its rows (and, with
  ``wr_vecnames``, its name line) at the end, with no blank line; the scale starts again.
* Numbers are ``%.8e`` (nine significant digits); ``set numdgt=12`` widens them. A long transient
  needs it, or neighbouring time points can print as the same number.

``name = number`` lines are what ``.meas``/``meas`` (``fc   =  1.591801e+05``), ``print`` of a scalar
and ``echo "fc_hz = $&fc"`` write.
"""

import os
import re
from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_VALUE_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)\s*$")


def _number(token, where):
    """Parse one decimal number (no nan, inf, hex or underscores); raise with its place if not one."""
    if not _NUMBER.fullmatch(token):
        raise MeasurementError(f"{where}: {token!r} is not a number")
    value = float(token)
    if not np.isfinite(value):
        raise MeasurementError(f"{where}: {token!r} overflows to {value}")
    return value


def _is_name(token):
    """True for a token of a ``wr_vecnames`` line: neither a number nor a spelling of nan or inf."""
    bare = token.lower().lstrip("+-")
    return not _NUMBER.fullmatch(token) and not bare.startswith(("nan", "inf"))


def _read_text(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="strict") as handle:
        try:
            return handle.read()
        except UnicodeDecodeError as exc:
            raise MeasurementError(f"{path}: not ASCII text ({exc})") from None


@dataclass(frozen=True)
class WrData:
    """One ``wrdata`` table: the scale (frequency or time) and each vector by the name given."""

    scale: np.ndarray
    vectors: dict

    def __getitem__(self, name):
        try:
            return self.vectors[name]
        except KeyError:
            raise MeasurementError(f"no vector {name!r}; have {list(self.vectors)}") from None


def _layout(names, complex_values, single_scale):
    """Column of each vector's real part, the repeated scale columns, and the column count."""
    per = 2 if complex_values else 1
    starts, scale_cols = [], []
    if single_scale:
        for k in range(len(names)):
            starts.append(1 + k * per)
        ncol = 1 + len(names) * per
    else:
        for k in range(len(names)):
            scale_cols.append(k * (1 + per))
            starts.append(k * (1 + per) + 1)
        ncol = len(names) * (1 + per)
    return starts, scale_cols[1:], ncol


def _header_names(names, complex_values, single_scale):
    """The vector part of the ``wr_vecnames`` line, lower case, scale columns as None."""
    out = []
    for name in names:
        if not single_scale:
            out.append(None)
        out.extend([name.lower()] * (2 if complex_values else 1))
    return out if single_scale else out[1:]


def read_wrdata_blocks(path, names, *, complex_values=False, single_scale=False):
    """Read a ``wrdata`` file that may hold several appended runs; return one ``WrData`` a run.

    ``names`` are the vectors in the order given to ``wrdata``; their count fixes the column count,
    which every row must have. ``complex_values`` is True for AC vectors (real and imaginary
    columns). ``single_scale`` is True if the bench set ``wr_singlescale``. A new run starts where
    the scale falls back or a name line repeats. Raises ``MeasurementError`` on a missing or empty
    file, a row of the wrong length (a truncated file), text in a numeric column, a name line that
    disagrees with ``names``, nan or inf, repeated scale columns that differ from the first, a
    vector column that equals the scale in the single-scale layout (a default-layout file read
    with the wrong vector count), or a scale that does not rise within a run.
    """
    names = list(names)
    if not names:
        raise MeasurementError("read_wrdata: no vector names given")
    starts, repeats, ncol = _layout(names, complex_values, single_scale)
    other = _layout(names, complex_values, not single_scale)[2]
    expected_header = _header_names(names, complex_values, single_scale)
    text = _read_text(path)

    blocks, rows, row_lines = [], [], []
    for lineno, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            raise MeasurementError(f"{path}:{lineno}: blank line inside the data")
        if all(_is_name(t) for t in tokens):
            # a wr_vecnames line
            got = [t.lower() for t in tokens[1:]]
            want = [g if w is None else w for g, w in zip(got, expected_header)]
            if len(tokens) != ncol or got != want:
                raise MeasurementError(
                    f"{path}:{lineno}: name line {tokens} does not match vectors {names} "
                    f"({'complex' if complex_values else 'real'}, "
                    f"{'single' if single_scale else 'repeated'} scale)")
            if rows:
                blocks.append((rows, row_lines))
                rows, row_lines = [], []
            continue
        where = f"{path}:{lineno}"
        if len(tokens) != ncol:
            hint = (f"; {other} would be the other scale layout (wr_singlescale)"
                    if len(tokens) == other else "")
            raise MeasurementError(
                f"{where}: {len(tokens)} columns, expected {ncol} for {len(names)} "
                f"{'complex' if complex_values else 'real'} vectors{hint}")
        values = [_number(tok, f"{where} column {k + 1}") for k, tok in enumerate(tokens)]
        if rows and values[0] < rows[-1][0]:
            blocks.append((rows, row_lines))
            rows, row_lines = [], []
        rows.append(values)
        row_lines.append(lineno)
    if rows:
        blocks.append((rows, row_lines))
    if not blocks:
        raise MeasurementError(f"{path}: no data rows")

    out = []
    for rows, row_lines in blocks:
        table = np.array(rows)
        scale = table[:, 0]
        for col in repeats:
            if not np.array_equal(table[:, col], scale):
                k = int(np.argmax(table[:, col] != scale))
                raise MeasurementError(
                    f"{path}:{row_lines[k]}: column {col + 1} should repeat the scale "
                    f"({scale[k]!r}) but holds {table[k, col]!r}; check the vector count and layout")
        if single_scale and len(scale) > 1:
            for name, col in zip(names, starts):
                if np.array_equal(table[:, col], scale):
                    raise MeasurementError(
                        f"{path}: column {col + 1} ({name}) repeats the scale: the file looks "
                        f"written without wr_singlescale; check the vector count and layout")
        steps = np.diff(scale)
        if (steps <= 0).any():
            k = int(np.argmax(steps <= 0)) + 1
            raise MeasurementError(
                f"{path}:{row_lines[k]}: scale repeats {scale[k]!r}; write more digits (set numdgt=12)")
        vectors = {}
        for name, col in zip(names, starts):
            if complex_values:
                vectors[name] = table[:, col] + 1j * table[:, col + 1]
            else:
                vectors[name] = table[:, col].copy()
        out.append(WrData(scale=scale, vectors=vectors))
    return out


def read_wrdata(path, names, *, complex_values=False, single_scale=False):
    """Read a ``wrdata`` file of one run; return its ``WrData``.

    Same arguments and checks as ``read_wrdata_blocks``; raises if the file holds more than one
    run (the scale falls back, as after ``appendwrite``).
    """
    blocks = read_wrdata_blocks(path, names, complex_values=complex_values, single_scale=single_scale)
    if len(blocks) != 1:
        raise MeasurementError(
            f"{path}: {len(blocks)} runs in one file (the scale starts again); use read_wrdata_blocks")
    return blocks[0]


def parse_values(text, names, *, source="text"):
    """Find each of ``names`` in ``name = number`` lines of ``text`` (a log); return {name: float}.

    A line counts if it is exactly ``name = value`` (spaces free), as ``meas``, ``print`` and
    ``echo`` write it; names match exactly. Each name must appear on exactly one such line and its
    value must be a finite decimal number. Raises ``MeasurementError`` if a name is missing, appears
    twice, or has a value that is not a number.
    """
    names = list(names)
    if not names:
        raise MeasurementError(f"{source}: no names asked for")
    found = {}
    for lineno, line in enumerate(text.splitlines(), start=1):
        match = _VALUE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, token = match.groups()
        if name in found:
            raise MeasurementError(f"{source}:{lineno}: {name} appears twice")
        found[name] = _number(token, f"{source}:{lineno} {name}")
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasurementError(f"{source}: no line 'name = number' for {missing}")
    return found


def read_values(path, names=None):
    """Read a file of ``name = number`` lines; return {name: float}.

    With ``names`` None the whole file must be such lines (blank lines and lines starting with
    ``*`` or ``#`` aside), each name once. With ``names`` given the file may be any log and only
    those names are taken (see ``parse_values``). Raises ``MeasurementError`` on a missing or empty
    file, a garbled line, a repeated name or a value that is not a finite number.
    """
    text = _read_text(path)
    if names is not None:
        return parse_values(text, names, source=path)
    found = {}
    for lineno, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith(("*", "#")):
            continue
        match = _VALUE_LINE.match(line)
        if not match:
            raise MeasurementError(f"{path}:{lineno}: not a 'name = number' line: {stripped!r}")
        name, token = match.groups()
        if name in found:
            raise MeasurementError(f"{path}:{lineno}: {name} appears twice")
        found[name] = _number(token, f"{path}:{lineno} {name}")
    if not found:
        raise MeasurementError(f"{path}: no 'name = number' lines")
    return found
