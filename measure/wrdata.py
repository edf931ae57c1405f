"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A measurement could not be made from its input."""


def read(path, names=None):
    """Return a dict of column arrays, keyed by the vector names of the header line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {name: data[:, i] for i, name in enumerate(header)}
    for name in names or []:
        if name not in columns:
            raise MeasureError(f"{path}: no column {name}; has {', '.join(header)}")
    return columns


def waveform(time, value, min_points=2):
    """time and value as float arrays, checked to be one waveform on an increasing time axis."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < min_points:
        raise MeasureError("time and value are not one waveform")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    return time, value
