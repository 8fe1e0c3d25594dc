"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np

from mertx.measure import MeasureError


def _number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _find_fault(lines, names, path):
    """Raise on the first data line that is malformed, for a message that names it."""
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != len(names):
            raise MeasureError(f"{path}:{number}: {len(tokens)} columns, header has {len(names)}")
        for token in tokens:
            if not _number(token):
                raise MeasureError(f"{path}:{number}: {token!r} is not a number")
    raise MeasureError(f"{path}: data could not be read")


def read_wrdata(path):
    """Columns of a wrdata file as {name: array}, the first one keyed "time"."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError as error:
        raise MeasureError(f"{path}: no such file") from error
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from error

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0].split()
    if any(_number(name) for name in names):
        raise MeasureError(f"{path}:1: header holds numbers, not vector names (is wr_vecnames set?)")
    if len(names) < 2:
        raise MeasureError(f"{path}:1: header names {len(names)} column, needs time and at least one vector")
    # without wr_singlescale every vector brings its own time column
    if names[0].lower() != "time":
        raise MeasureError(f"{path}:1: first column is {names[0]!r}, not time")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}:1: repeated names {', '.join(repeated)} (is wr_singlescale set?)")
    if len(lines) < 3:
        raise MeasureError(f"{path}: {len(lines) - 1} data rows, needs at least 2")

    try:
        table = np.loadtxt(lines[1:], dtype=float, comments=None, ndmin=2)
    except ValueError:
        _find_fault(lines, names, path)
    if table.shape[1] != len(names):
        _find_fault(lines, names, path)

    bad = ~np.isfinite(table)
    if bad.any():
        row, column = (int(index) for index in np.argwhere(bad)[0])
        raise MeasureError(f"{path}: {names[column]} is {table[row, column]} in data row {row + 1}")
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        row = int(np.argmax(steps < 0)) + 1
        raise MeasureError(f"{path}: time goes back at data row {row + 1} ({table[row, 0]:.9g} s)")

    # ngspice can write several rows at one printed time where it cuts a step far below the
    # print resolution; the last of them is the point it kept
    last = np.concatenate((steps > 0, [True]))
    table = table[last]

    data = {"time": table[:, 0].copy()}
    for column, name in enumerate(names[1:], start=1):
        data[name] = table[:, column].copy()
    return data
