#!/usr/bin/env python3

import argparse
import cmath
import math
import sys

from chan_tones import SMALLEST_TONE, phasor, window_samples
from records import RecordError, read_record

LEVEL_DB = -3.0103              # dB, the level of filter_ac
TOLERANCE = 5e-4                 # relative bracket width of the f3dB search
EVALUATIONS = 40                 # gain evaluations allowed in one search
UNIFORM_STEP = 1e-6              # relative deviation allowed in a uniform record's time step
HARMONICS = 10


# TONES
def tone_amplitude(record, frequency, start, periods, name="v(vout)"):
    """Amplitude of the tone at `frequency`, from whole periods resampled onto a uniform grid."""
    if not frequency > 0:
        raise RecordError(f"frequency {frequency:g} Hz is not positive")
    if periods != int(periods):
        raise RecordError(f"{periods} periods is not a whole number")
    samples = window_samples(record, name, frequency, start, int(periods))
    amplitude = abs(phasor(samples, int(periods)))
    if amplitude < SMALLEST_TONE:
        raise RecordError(f"no {frequency:g} Hz tone in {name}")
    return amplitude


# F3DB SEARCH
def find_crossing(gain_db, low, high, level_db=LEVEL_DB, tolerance=TOLERANCE, limit=EVALUATIONS):
    """Frequency where gain_db falls through level_db, by bisection on a log scale.

    Returns the geometric mid-point of the last bracket and the count of gain evaluations.
    """
    if not 0 < low < high:
        raise RecordError(f"bracket {low:g} to {high:g} Hz is empty")
    if not tolerance > 0:
        raise RecordError("the tolerance must be positive")
    count = 0

    def gain(frequency):
        nonlocal count
        if count >= limit:
            raise RecordError(
                f"after {limit} evaluations the bracket is still {low:g} to {high:g} Hz, "
                f"wider than {tolerance:g}")
        count += 1
        value = gain_db(frequency)
        if not math.isfinite(value):
            raise RecordError(f"the gain at {frequency:g} Hz is {value}")
        return value

    at_low, at_high = gain(low), gain(high)
    if not at_low > level_db >= at_high:
        raise RecordError(
            f"the gain does not fall through {level_db:g} dB between {low:g} Hz ({at_low:.4f} dB) "
            f"and {high:g} Hz ({at_high:.4f} dB)")

    while high / low - 1 > tolerance:
        middle = math.sqrt(low * high)
        if gain(middle) > level_db:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high), count


# SPECTRUM
def fft(values):
    """Radix-2 decimation in time."""
    count = len(values)
    if count < 1 or count & (count - 1):
        raise RecordError(f"{count} samples is not a power of two")

    order = [0]
    while len(order) < count:
        order = [2 * index for index in order] + [2 * index + 1 for index in order]
    data = [complex(values[index]) for index in order]
    turns = [cmath.exp(-2j * math.pi * index / count) for index in range(count // 2)]

    size = 2
    while size <= count:
        half = size // 2
        twiddles = turns[::count // size]
        for start in range(0, count, size):
            top = data[start:start + half]
            bottom = [value * twiddle for value, twiddle in zip(data[start + half:start + size], twiddles)]
            data[start:start + half] = [a + b for a, b in zip(top, bottom)]
            data[start + half:start + size] = [a - b for a, b in zip(top, bottom)]
        size *= 2
    return data


def amplitude_spectrum(samples):
    """Peak amplitude of each bin from 0 to N/2 of a real record."""
    count = len(samples)
    if count < 4:
        raise RecordError(f"{count} samples is too few for a spectrum")
    spectrum = fft(samples)
    amplitudes = [2 * abs(value) / count for value in spectrum[:count // 2 + 1]]

    # DC and Nyquist have no mirror bin
    amplitudes[0] /= 2
    amplitudes[-1] /= 2
    return amplitudes


def check_fundamental(amplitudes, fundamental_bin):
    last = len(amplitudes) - 1
    if not isinstance(fundamental_bin, int) or not 1 <= fundamental_bin < last:
        raise RecordError(f"fundamental bin {fundamental_bin} is not within 1 to {last - 1}")
    carrier = amplitudes[fundamental_bin]
    if carrier < SMALLEST_TONE:
        raise RecordError(f"no fundamental in bin {fundamental_bin}")
    return carrier


def sfdr_dbc(samples, fundamental_bin):
    """Fundamental over the largest other bin from 1 to N/2; DC is not a spur."""
    amplitudes = amplitude_spectrum(samples)
    carrier = check_fundamental(amplitudes, fundamental_bin)
    spur = max(value for index, value in enumerate(amplitudes) if index not in (0, fundamental_bin))
    if spur == 0:
        raise RecordError("no spur at all, so the record is not a simulation")
    return 20 * math.log10(carrier / spur)


def harmonic_bins(count, fundamental_bin, harmonics):
    """Bin of each harmonic from 2 up, folded about N/2."""
    bins = {}
    for order in range(2, harmonics + 1):
        folded = order * fundamental_bin % count
        bins[order] = min(folded, count - folded)

    # A harmonic on DC or on the fundamental, or two on one bin, cannot be measured.
    for order, index in bins.items():
        if index == 0:
            raise RecordError(f"harmonic {order} of bin {fundamental_bin} folds onto DC in {count} samples")
    for order, index in bins.items():
        if index == fundamental_bin:
            raise RecordError(
                f"harmonic {order} of bin {fundamental_bin} folds onto the fundamental in {count} samples")
    owners = {}
    for order, index in bins.items():
        if index in owners:
            raise RecordError(
                f"harmonics {owners[index]} and {order} of bin {fundamental_bin} fold onto bin {index} "
                f"in {count} samples")
        owners[index] = order
    return bins


def thd_dbc(samples, fundamental_bin, harmonics=HARMONICS):
    amplitudes = amplitude_spectrum(samples)
    carrier = check_fundamental(amplitudes, fundamental_bin)
    if harmonics < 2:
        raise RecordError("THD needs at least the second harmonic")
    bins = harmonic_bins(len(samples), fundamental_bin, harmonics)
    power = sum(amplitudes[index] ** 2 for index in bins.values())
    if power == 0:
        raise RecordError("no harmonic content, so the record is not a simulation")
    return 10 * math.log10(power / carrier ** 2)


# LONG RECORD
def uniform_samples(record, name="v(vout)", count=None):
    """Samples of a record whose count is a power of two and whose time step is uniform."""
    if name == "time" or name not in record:
        raise RecordError(f"no vector {name} in the record")
    time = record["time"]
    size = len(time)
    if count is not None and size != count:
        raise RecordError(f"the record holds {size} samples, not {count}")
    if size < 4 or size & (size - 1):
        raise RecordError(f"the record holds {size} samples, not a power of two")

    step = (time[-1] - time[0]) / (size - 1)
    for line, (earlier, later) in enumerate(zip(time, time[1:]), start=3):
        if abs(later - earlier - step) > UNIFORM_STEP * step:
            raise RecordError(
                f"line {line}: time step {later - earlier:.6e} s is not the record's uniform {step:.6e} s")
    return list(record[name])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tone amplitudes and spectra of the channel model's records")
    modes = parser.add_subparsers(dest="mode", required=True)
    long = modes.add_parser("long", help="SFDR and THD of a uniformly sampled record")
    long.add_argument("record")
    long.add_argument("--cycles", type=int, required=True, help="periods of the tone in the record")
    long.add_argument("--name", default="v(vout)")
    tone = modes.add_parser("tone", help="amplitude of one tone over whole periods")
    tone.add_argument("record")
    tone.add_argument("--frequency", type=float, required=True)
    tone.add_argument("--start", type=float, required=True)
    tone.add_argument("--periods", type=int, required=True)
    tone.add_argument("--name", default="v(vout)")
    args = parser.parse_args(argv)

    try:
        record = read_record(args.record)
        if args.mode == "long":
            samples = uniform_samples(record, args.name)
            sfdr = sfdr_dbc(samples, args.cycles)
            thd = thd_dbc(samples, args.cycles)
            lines = [f"sfdr_dbc = {sfdr:.3f}", f"long_thd_dbc = {thd:.3f}"]
        else:
            amplitude = tone_amplitude(record, args.frequency, args.start, args.periods, args.name)
            lines = [f"amplitude_v = {amplitude:.9e}"]
    except RecordError as error:
        print(f"model_tones: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
