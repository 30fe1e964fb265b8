import math
from pathlib import Path

import numpy as np

from .errors import MeasurementError


def read_columns(path, columns, kind):
    """Rows of floats from a whitespace-separated text file; '!', '*' and '#' start comments."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{kind} {path}: no such file")
    text = path.read_text()
    if text and not text.endswith("\n"):
        raise MeasurementError(f"{kind} {path}: last line has no end, the file looks truncated")

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        body = line.split("!", 1)[0].strip()
        if not body or body[0] in "*#":
            continue
        fields = body.split()
        if len(fields) != columns:
            raise MeasurementError(
                f"{kind} {path}, line {number}: {len(fields)} fields where {columns} are expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{kind} {path}, line {number}: not a number in {body!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{kind} {path}, line {number}: value is not finite")
        rows.append(values)

    if not rows:
        raise MeasurementError(f"{kind} {path}: no data")
    return rows


def read_wrdata(path, vectors, kind):
    """Time and each vector from ngspice's wrdata of that many real vectors, each written with
    its own time column, which must agree."""
    rows = np.array(read_columns(path, 2 * vectors, kind))
    if not all(np.allclose(rows[:, 0], rows[:, 2 * vector]) for vector in range(1, vectors)):
        raise MeasurementError(f"{kind} {path}: the time columns differ")
    return (rows[:, 0], *(rows[:, 2 * vector + 1] for vector in range(vectors)))


def check_grid(frequency, start, stop, kind, path):
    """The sweep must rise and reach both ends of the range that the figure covers."""
    if any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise MeasurementError(f"{kind} {path}: frequencies do not rise")
    low, high = frequency[0], frequency[-1]
    if low > start * (1 + 1e-9) or high < stop * (1 - 1e-9):
        raise MeasurementError(
            f"{kind} {path}: covers {low / 1e9:g} to {high / 1e9:g} GHz, "
            f"needs {start / 1e9:g} to {stop / 1e9:g} GHz (truncated?)")
