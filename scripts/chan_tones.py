#!/usr/bin/env python3

import argparse
import bisect
import cmath
import math
import sys

from records import RecordError, read_record

SAMPLES_PER_PERIOD = 4096
SMALLEST_TONE = 1e-6  # V, below this a tone is taken as absent


def resample(time, values, start, period, periods):
    """Linear interpolation onto a uniform grid over whole periods."""
    if periods < 1:
        raise RecordError("the window needs at least one period")
    stop = start + periods * period
    if start < time[0] or stop > time[-1]:
        raise RecordError(
            f"window {start:g} to {stop:g} s is outside the record ({time[0]:g} to {time[-1]:g} s)")
    count = periods * SAMPLES_PER_PERIOD
    step = periods * period / count
    samples = []
    for index in range(count):
        t = start + index * step
        right = bisect.bisect_right(time, t)
        if right >= len(time):
            right = len(time) - 1
        left = right - 1
        fraction = (t - time[left]) / (time[right] - time[left])
        samples.append(values[left] + fraction * (values[right] - values[left]))
    return samples


def phasor(samples, cycles):
    """Complex amplitude of the component that makes `cycles` periods in the window."""
    count = len(samples)
    total = 0j
    for index, value in enumerate(samples):
        total += value * cmath.exp(-2j * math.pi * cycles * index / count)
    return 2 * total / count


def window_samples(record, name, fundamental, start, periods):
    if name not in record:
        raise RecordError(f"no vector {name} in the record")
    return resample(record["time"], record[name], start, 1 / fundamental, periods)


def thd_dbc(record, name, fundamental, start, periods, harmonics=10):
    samples = window_samples(record, name, fundamental, start, periods)
    carrier = abs(phasor(samples, periods))
    if carrier < SMALLEST_TONE:
        raise RecordError("no fundamental")
    power = sum(abs(phasor(samples, order * periods)) ** 2 for order in range(2, harmonics + 1))
    if power == 0:
        raise RecordError("no harmonic content, so the record is not a simulation")
    return 10 * math.log10(power / carrier ** 2)


def harmonics_dbc(record, name, fundamental, start, periods, orders=range(2, 10)):
    """Level of each harmonic against the fundamental, in dBc, by order."""
    samples = window_samples(record, name, fundamental, start, periods)
    carrier = abs(phasor(samples, periods))
    if carrier < SMALLEST_TONE:
        raise RecordError("no fundamental")
    levels = {}
    for order in orders:
        if order < 2:
            raise RecordError(f"harmonic {order} is not above the fundamental")
        level = abs(phasor(samples, order * periods))
        if level == 0:
            raise RecordError(f"no harmonic {order} at all, so the record is not a simulation")
        levels[order] = 20 * math.log10(level / carrier)
    return levels


def tone_gains_db(record, source, output, fundamental, tones, start, periods):
    """Gain in dB from source to output at each tone, each a multiple of the fundamental."""
    source_samples = window_samples(record, source, fundamental, start, periods)
    output_samples = window_samples(record, output, fundamental, start, periods)
    gains = []
    for tone in tones:
        cycles = tone / fundamental * periods
        if abs(cycles - round(cycles)) > 1e-6:
            raise RecordError(f"{tone:g} Hz is not a whole number of cycles in the window")
        cycles = round(cycles)
        applied = abs(phasor(source_samples, cycles))
        if applied < SMALLEST_TONE:
            raise RecordError(f"no {tone:g} Hz tone at the source")
        gains.append(20 * math.log10(abs(phasor(output_samples, cycles)) / applied))
    return gains


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tone gains and THD from an ngspice wrdata record")
    parser.add_argument("mode", choices=["thd", "tones"])
    parser.add_argument("record")
    parser.add_argument("--output", default="v(vout)")
    parser.add_argument("--source", default="v(src)")
    parser.add_argument("--fundamental", type=float, default=1e6)
    parser.add_argument("--reject", type=float, default=20e6, help="tone that the filter rejects")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--periods", type=int, required=True)
    parser.add_argument("--harmonics", type=int, default=10)
    args = parser.parse_args(argv)

    try:
        record = read_record(args.record)
        if args.mode == "thd":
            thd = thd_dbc(record, args.output, args.fundamental, args.start, args.periods, args.harmonics)
            print(f"thd_dbc = {thd:.3f}")
        else:
            passed, rejected = tone_gains_db(record, args.source, args.output, args.fundamental,
                                             [args.fundamental, args.reject], args.start, args.periods)
            print(f"pass_db = {passed:.4f}")
            print(f"reject_db = {passed - rejected:.3f}")
    except RecordError as error:
        print(f"chan_tones: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
