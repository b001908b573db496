"""Readers for ngspice waveform files and printed figures."""

import math
import re
from pathlib import Path

import numpy as np

_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_FIGURE = re.compile(r"\s*([^\s=]+)\s*=\s*(.*?)\s*")
_MEASURE = re.compile(rf"({_NUMBER})(?:\s+[A-Za-z]+=\s*{_NUMBER})+")


class WaveformError(ValueError):
    """An ngspice output file or printout that cannot be read."""


def _number(text):
    if not re.fullmatch(_NUMBER, text):
        return None
    value = float(text)
    return value if math.isfinite(value) else None


def read_wrdata(path):
    """Read a transient written by ngspice wrdata under wr_singlescale and wr_vecnames.

    The file holds one header line of vector names, the first of which is time,
    followed by one row of numbers per time point. The result maps every vector
    name, time included, to a numpy array.

    Equal consecutive times are accepted and kept. Because wrdata prints nine
    significant digits, ngspice 45 writes runs of rows with the same printed time
    where it takes sub-femtosecond steps after a breakpoint, and each row still
    carries its own values. Time that decreases is rejected.

    A name holding spaces (an unnamed expression such as v(a) - v(b)) cannot be
    told apart in the header, so such a vector must be named with let first.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"cannot read {path}: {error}") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path} is empty")

    # header
    names = lines[0][1].split()
    if all(_number(name) is not None for name in names):
        raise WaveformError(f"{path} has no header of vector names (set wr_vecnames)")
    if names[0] != "time":
        raise WaveformError(f"{path}: first column is {names[0]}, not time")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WaveformError(f"{path}: header repeats {', '.join(repeated)} (set wr_singlescale)")

    # rows
    row_pattern = re.compile(rf"\s*{_NUMBER}(?:\s+{_NUMBER}){{{len(names) - 1}}}\s*")
    for number, line in lines[1:]:
        if row_pattern.fullmatch(line):
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} columns, the header names {len(names)} "
                "(a vector name with spaces, or a cut row)")
        for field in fields:
            if _number(field) is None:
                raise WaveformError(f"{path}:{number}: {field!r} is not a number")
    if len(lines) < 3:
        raise WaveformError(f"{path}: {len(lines) - 1} time points, a waveform needs at least 2")

    data = np.array(" ".join(line for _, line in lines[1:]).split(), dtype=float).reshape(-1, len(names))
    overflow = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if overflow.size:
        raise WaveformError(f"{path}:{lines[overflow[0] + 1][0]}: a value overflows")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        first = int(np.flatnonzero(steps < 0)[0])
        raise WaveformError(f"{path}:{lines[first + 2][0]}: time decreases")
    return {name: data[:, column].copy() for column, name in enumerate(names)}


def read_table(path, columns, rows=None):
    """Read a table of numbers under a header line of column names, such as a model record.

    Returns the named columns as numpy arrays. Every other column of the header may be
    present too. The table must have exactly `rows` rows when that is given, and every
    row must hold a finite number under every header name.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"cannot read {path}: {error}") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path} is empty")
    header = lines[0][1]
    missing = [name for name in columns if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} in the header {' '.join(header)}")
    values = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, the header names {len(header)}")
        row = [_number(field) for field in fields]
        if None in row:
            raise WaveformError(f"{path}:{number}: {fields[row.index(None)]!r} is not a finite number")
        values.append(row)
    if rows is not None and len(values) != rows:
        raise WaveformError(f"{path}: {len(values)} rows, {rows} expected")
    if not values:
        raise WaveformError(f"{path} has a header and no rows")
    data = np.array(values)
    return {name: data[:, header.index(name)].copy() for name in columns}


def read_figures(text):
    """Collect the figures in an ngspice printout as a dict from name to float.

    A figure is a line of the form name = number, as printed by echo, print or
    meas (whose trailing fields such as targ= and at= are dropped). A line with a
    single word before an equals sign is taken to be a figure, and it is an error
    when its value is not a finite number. Other lines are ignored. A name printed
    twice with different values, or a printout without any figure, is an error.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = _FIGURE.fullmatch(line)
        if not match:
            continue
        name, field = match.groups()
        value = _number(field)
        if value is None:
            measured = _MEASURE.fullmatch(field)
            if not measured:
                raise WaveformError(f"line {number}: figure {name} = {field!r} is not a number")
            value = float(measured.group(1))
        if name in figures and figures[name] != value:
            raise WaveformError(f"line {number}: figure {name} printed again with another value")
        figures[name] = value
    if not figures:
        raise WaveformError("the printout holds no figure")
    return figures
