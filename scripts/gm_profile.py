#!/usr/bin/env python3

import argparse
import bisect
import math
import sys

SWEEP_TOLERANCE = 1e-6  # of the sweep span, for end points printed with rounding


class RecordError(Exception):
    pass


def read_record(path, sweep):
    """Read a DC wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise RecordError(f"{path}: no data")

    names = lines[0]
    if len(names) < 2 or names[0] != sweep:
        raise RecordError(f"{path}: header must start with {sweep} and name a vector")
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

    points = columns[sweep]
    for number, (earlier, later) in enumerate(zip(points, points[1:]), start=3):
        if later <= earlier:
            raise RecordError(f"{path}:{number}: {sweep} does not increase")
    return columns


def value_at(sweep, values, x):
    right = min(max(bisect.bisect_right(sweep, x), 1), len(sweep) - 1)
    left = right - 1
    fraction = (x - sweep[left]) / (sweep[right] - sweep[left])
    return values[left] + fraction * (values[right] - values[left])


def gm_deviation(sweep, gm, mid, low, high):
    """gm at mid, the largest relative deviation from it over [low, high], and where that is."""
    tolerance = SWEEP_TOLERANCE * (sweep[-1] - sweep[0])
    if not low < high:
        raise RecordError(f"range {low:g} to {high:g} is empty")
    if not low <= mid <= high:
        raise RecordError(f"mid {mid:g} is not within {low:g} to {high:g}")
    if low < sweep[0] - tolerance or high > sweep[-1] + tolerance:
        raise RecordError(
            f"range {low:g} to {high:g} is not covered by the sweep ({sweep[0]:g} to {sweep[-1]:g})")

    gm_mid = value_at(sweep, gm, min(max(mid, sweep[0]), sweep[-1]))
    if not gm_mid > 0:
        raise RecordError(f"gm at {mid:g} is {gm_mid:g}, not positive")

    deviation, worst = -1.0, None
    for point, value in zip(sweep, gm):
        if low - tolerance <= point <= high + tolerance:
            if abs(value / gm_mid - 1) > deviation:
                deviation, worst = abs(value / gm_mid - 1), point
    if worst is None:
        raise RecordError(f"no sweep point within {low:g} to {high:g}")
    return gm_mid, 100 * deviation, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm deviation over a DC sweep in an ngspice wrdata record")
    parser.add_argument("record")
    parser.add_argument("--sweep", default="v-sweep", help="scale name that wrdata gives a dc sweep")
    parser.add_argument("--gm", default="gm", help="vector in siemens")
    parser.add_argument("--mid", type=float, required=True)
    parser.add_argument("--low", type=float, required=True)
    parser.add_argument("--high", type=float, required=True)
    args = parser.parse_args(argv)

    try:
        record = read_record(args.record, args.sweep)
        if args.gm not in record:
            raise RecordError(f"no vector {args.gm} in the record")
        gm_mid, deviation, worst = gm_deviation(record[args.sweep], record[args.gm],
                                                args.mid, args.low, args.high)
    except RecordError as error:
        print(f"gm_profile: {error}", file=sys.stderr)
        return 1

    print(f"gm_mid_ms = {gm_mid * 1e3:.5f}")
    print(f"gm_dev_pct = {deviation:.3f}")
    print(f"gm_worst_vcm_v = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
