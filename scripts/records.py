"""ngspice wrdata records written with wr_singlescale and wr_vecnames."""

import bisect
import math


class RecordError(Exception):
    pass


def read_record(path, scale="time"):
    """Columns by vector name; the first column is the scale and must increase."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise RecordError(f"{path}: no data")

    names = lines[0]
    if len(names) < 2 or names[0] != scale:
        raise RecordError(f"{path}: header must start with {scale} and name a vector")
    if len(set(names)) != len(names):
        raise RecordError(f"{path}: a vector is named twice in the header")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: expected {len(names)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: not finite")
        for name, value in zip(names, values):
            columns[name].append(value)

    points = columns[scale]
    for number, (earlier, later) in enumerate(zip(points, points[1:]), start=3):
        if later <= earlier:
            raise RecordError(f"{path}:{number}: {scale} does not increase")
    return columns


def value_at(scale, values, x):
    """Linear interpolation, extended from the end segments."""
    right = min(max(bisect.bisect_right(scale, x), 1), len(scale) - 1)
    left = right - 1
    fraction = (x - scale[left]) / (scale[right] - scale[left])
    return values[left] + fraction * (values[right] - values[left])
