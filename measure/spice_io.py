"""ngspice output readers"""

import os
import re
from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_VALUE_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)\s*$")


def _number(token, where):
    """One decimal number (no nan, inf, hex or underscores), or raise with its place"""
    if not _NUMBER.fullmatch(token):
        raise MeasurementError(f"{where}: {token!r} is not a number")
    value = float(token)
    if not np.isfinite(value):
        raise MeasurementError(f"{where}: {token!r} overflows to {value}")
    return value


def _is_name(token):
    """True for a token of a ``wr_vecnames`` line"""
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
    """One ``wrdata`` table: the scale and each vector by the name given"""

    scale: np.ndarray
    vectors: dict

    def __getitem__(self, name):
        try:
            return self.vectors[name]
        except KeyError:
            raise MeasurementError(f"no vector {name!r}; have {list(self.vectors)}") from None


# ngspice 45 writes the scale before every vector (x v x v, or x re im x re im for AC) unless
# wr_singlescale is set (x v v). A wr_vecnames line names each column, a complex vector twice.
def _layout(names, complex_values, single_scale):
    """Column of each vector's real part, the repeated scale columns, and the column count"""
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
    """Vector part of the ``wr_vecnames`` line, lower case, scale columns as None"""
    out = []
    for name in names:
        if not single_scale:
            out.append(None)
        out.extend([name.lower()] * (2 if complex_values else 1))
    return out if single_scale else out[1:]


def read_wrdata_blocks(path, names, *, complex_values=False, single_scale=False):
    """One ``WrData`` for each run in a ``wrdata`` file, ``names`` as given to ``wrdata``

    A new run starts where the scale falls back or a name line repeats (``appendwrite``). A row
    of the wrong length, a name line that disagrees with ``names``, or repeated scale columns
    that differ from the first raise, and so does a vector column that equals the scale, which
    is a default-layout file read as single-scale.
    """
    names = list(names)
    if not names:
        raise MeasurementError("read_wrdata: no vector names given")

    # Expected columns and header
    starts, repeats, ncol = _layout(names, complex_values, single_scale)
    other = _layout(names, complex_values, not single_scale)[2]
    expected_header = _header_names(names, complex_values, single_scale)
    text = _read_text(path)

    # Split the rows into runs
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

        # Data row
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

    # Check each run's columns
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

        # Check the scale rises
        steps = np.diff(scale)
        if (steps <= 0).any():
            k = int(np.argmax(steps <= 0)) + 1
            raise MeasurementError(
                f"{path}:{row_lines[k]}: scale repeats {scale[k]!r}; write more digits (set numdgt=12)")

        # Collect the vectors
        vectors = {}
        for name, col in zip(names, starts):
            if complex_values:
                vectors[name] = table[:, col] + 1j * table[:, col + 1]
            else:
                vectors[name] = table[:, col].copy()
        out.append(WrData(scale=scale, vectors=vectors))
    return out


def read_wrdata(path, names, *, complex_values=False, single_scale=False):
    """The ``WrData`` of a ``wrdata`` file that holds exactly one run"""
    blocks = read_wrdata_blocks(path, names, complex_values=complex_values, single_scale=single_scale)
    if len(blocks) != 1:
        raise MeasurementError(
            f"{path}: {len(blocks)} runs in one file (the scale starts again); use read_wrdata_blocks")
    return blocks[0]


def parse_values(text, names, *, source="text"):
    """{name: value} from lines that are exactly ``name = number``, each name exactly once"""
    names = list(names)
    if not names:
        raise MeasurementError(f"{source}: no names asked for")

    # Find each name once
    found = {}
    for lineno, line in enumerate(text.splitlines(), start=1):
        match = _VALUE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, token = match.groups()
        if name in found:
            raise MeasurementError(f"{source}:{lineno}: {name} appears twice")
        found[name] = _number(token, f"{source}:{lineno} {name}")

    # Check for missing names
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasurementError(f"{source}: no line 'name = number' for {missing}")
    return found


def read_values(path, names=None):
    """{name: value} from a file of ``name = number`` lines

    With ``names`` None every line but blanks and ``*`` or ``#`` comments must be such a line.
    With ``names`` given the file may be any log (see ``parse_values``).
    """
    text = _read_text(path)
    if names is not None:
        return parse_values(text, names, source=path)

    # Every line a value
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


def read_raw(path):
    """Read an ASCII rawfile of one real plot (``set filetype=ascii`` then ``write``); return ``WrData``"""
    # Read the header
    text = _read_text(path)
    lines = text.splitlines()
    header = {}
    for number, line in enumerate(lines):
        if line.startswith(("Variables:", "Values:")):
            break
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()
    else:
        raise MeasurementError(f"{path}: no Variables or Values section")

    # Check the kind and counts
    if "complex" in header.get("flags", ""):
        raise MeasurementError(f"{path}: complex plot, where a real one is expected")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: no variable or point count in the header") from None
    if count < 2 or points < 1:
        raise MeasurementError(f"{path}: {count} variables, {points} points")

    # Variable names, one a line
    if lines[number].strip() != "Variables:":
        raise MeasurementError(f"{path}:{number + 1}: expected Variables:")
    names = []
    for k in range(count):
        fields = lines[number + 1 + k].split() if number + 1 + k < len(lines) else []
        if len(fields) < 2 or fields[0] != str(k):
            raise MeasurementError(f"{path}:{number + 2 + k}: variable {k} garbled")
        names.append(fields[1])
    if len(set(names)) != count:
        raise MeasurementError(f"{path}: a variable name repeats")
    number += 1 + count
    if number >= len(lines) or lines[number].strip() != "Values:":
        raise MeasurementError(f"{path}:{number + 1}: expected Values:")

    # Values, index first
    tokens = " ".join(lines[number + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasurementError(
            f"{path}: {len(tokens)} value tokens, expected {points * (count + 1)} (truncated?)")
    table = np.empty((points, count))
    for p in range(points):
        row = tokens[p * (count + 1):(p + 1) * (count + 1)]
        if row[0] != str(p):
            raise MeasurementError(f"{path}: point {p} is numbered {row[0]!r}")
        table[p] = [_number(t, f"{path} point {p} {names[k]}") for k, t in enumerate(row[1:])]

    # Check the scale rises
    if points > 1 and (np.diff(table[:, 0]) <= 0).any():
        raise MeasurementError(f"{path}: the scale {names[0]} does not rise")
    return WrData(scale=table[:, 0], vectors={n: table[:, k] for k, n in enumerate(names) if k})
