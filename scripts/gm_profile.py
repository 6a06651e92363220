#!/usr/bin/env python3

import argparse
import sys

from records import RecordError, read_record, value_at

SWEEP_TOLERANCE = 1e-6  # of the sweep span, for end points printed with rounding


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
