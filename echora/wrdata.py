"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import re
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def canonical(name):
    name = name.strip().lower()
    branch = re.fullmatch(r"([^()\s#]+)#branch", name)
    if branch:
        return f"i({branch.group(1)})"
    if name != "time" and re.fullmatch(r"[^()\s]+", name):
        return f"v({name})"
    return name


def text_of(path, error=MeasurementError, encoding="ascii"):
    """A whole file as text, or the given error saying why it cannot be had."""
    path = Path(path)
    try:
        return path.read_text(encoding=encoding)
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error_text:
        raise error(f"{path}: cannot be read ({error_text})") from None


def numbered_lines(path):
    """Non-blank lines with their numbers, the first being the header."""
    numbered = [(number, line) for number, line in enumerate(text_of(path).splitlines(), start=1) if line.strip()]
    if not numbered:
        raise MeasurementError(f"{path}: file is empty")
    return numbered


def number_rows(path, numbered, width):
    """The lines after the header as an array of numbers, each exactly as wide as the header."""
    rows = []
    for number, line in numbered[1:]:
        fields = line.split()
        if len(fields) != width:
            raise MeasurementError(f"{path}, line {number}: {len(fields)} fields where the header has {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: not a row of numbers") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows of data")
    return np.array(rows)


def header(path):
    return numbered_lines(path)[0][1].split()


def read(path, columns):
    numbered = numbered_lines(path)
    names = numbered[0][1].split()
    if canonical(names[0]) != "time":
        raise MeasurementError(f"{path}: first column is {names[0]!r}, not time")

    # requested columns
    keys = [canonical(name) for name in names]
    index = {}
    for column in ["time", *columns]:
        hits = [position for position, key in enumerate(keys) if key == canonical(column)]
        if not hits:
            raise MeasurementError(f"{path}: no column {column} (header: {' '.join(names)})")
        if len(hits) > 1:
            raise MeasurementError(f"{path}: column {column} appears {len(hits)} times")
        index[column] = hits[0]

    # rows
    data = number_rows(path, numbered, len(names))
    lines = np.array([number for number, _ in numbered[1:]])

    # values
    for column, position in index.items():
        bad = np.flatnonzero(~np.isfinite(data[:, position]))
        if bad.size:
            raise MeasurementError(f"{path}, line {lines[bad[0]]}: {column} is not finite")
    time = data[:, index["time"]]
    stalls = np.flatnonzero(np.diff(time) <= 0)
    if stalls.size:
        row = stalls[0] + 1
        raise MeasurementError(
            f"{path}, line {lines[row]}: time {time[row]:.9g} does not increase after {time[row - 1]:.9g}"
        )

    return {column: data[:, position].copy() for column, position in index.items()}
