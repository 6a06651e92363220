#!/usr/bin/env python3

import argparse
import bisect
import math
import sys

from records import RecordError, read_record, value_at


def window(time, values, start, stop):
    """Samples strictly inside (start, stop), with interpolated end points added."""
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, stop)
    points = [(start, value_at(time, values, start))]
    points += list(zip(time[first:last], values[first:last]))
    points.append((stop, value_at(time, values, stop)))
    return points


def average(points):
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def settling_time(time, values, start, stop, band, final_span):
    """Seconds from start to the last exit from the band around the final value."""
    if not start < stop:
        raise RecordError(f"window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise RecordError(
            f"window {start:g} to {stop:g} s is outside the record ({time[0]:g} to {time[-1]:g} s)")
    if not 0 < final_span <= stop - start:
        raise RecordError(f"final span {final_span:g} s does not fit the window {start:g} to {stop:g} s")

    tail = window(time, values, stop - final_span, stop)
    final = average(tail)
    worst = max(abs(value - final) for _, value in tail)
    if worst > band:
        raise RecordError(
            f"not settled at {stop:g} s: {worst:.3g} off the final value {final:.6g} in the last "
            f"{final_span:g} s, band {band:g}")

    points = window(time, values, start, stop)
    outside = [index for index, (_, value) in enumerate(points) if abs(value - final) > band]
    if not outside:
        return 0.0

    # The last outside point is followed by one inside, because the final span is inside.
    (t0, v0), (t1, v1) = points[outside[-1]], points[outside[-1] + 1]
    edge = final + band if v0 > final else final - band
    return t0 + (edge - v0) / (v1 - v0) * (t1 - t0) - start


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling time of a signal in an ngspice wrdata record")
    parser.add_argument("record")
    parser.add_argument("--signal", action="append",
                        help="vector to time, v(out) if none is given; with several, the figures "
                             "are numbered through every edge of the first, then of the next")
    parser.add_argument("--edge", nargs=2, type=float, action="append", required=True,
                        metavar=("START", "END"), help="50 %% point of the input and end of the window, s")
    parser.add_argument("--band", type=float, default=1e-3)
    parser.add_argument("--final", type=float, default=10e-9, help="span that gives the final value, s")
    parser.add_argument("--name", default="settle_ns")
    args = parser.parse_args(argv)

    try:
        if not args.band > 0:
            raise RecordError("the band must be positive")
        record = read_record(args.record)
        signals = args.signal or ["v(out)"]
        for signal in signals:
            if signal == "time" or signal not in record:
                raise RecordError(f"no vector {signal} in the record")
        times = [settling_time(record["time"], record[signal], start, stop, args.band, args.final)
                 for signal in signals for start, stop in args.edge]
    except RecordError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    for number, seconds in enumerate(times, start=1):
        print(f"{args.name}_{number} = {seconds * 1e9:.4f}")
    print(f"{args.name} = {max(times) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
