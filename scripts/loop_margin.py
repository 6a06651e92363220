#!/usr/bin/env python3

import argparse
import math
import re
import sys

from records import RecordError, read_record

LABEL = re.compile(r"^[A-Za-z0-9_.+-]+$")
WORD = re.compile(r"^\w+$")
START_PHASE_LIMIT = 150  # degrees from 0 at the lowest frequency


def unwrapped_phase(real, imag):
    """Phase in degrees, continuous from the first point."""
    phases = []
    for re_part, im_part in zip(real, imag):
        raw = math.degrees(math.atan2(im_part, re_part))
        if phases:
            step = raw - phases[-1]
            raw = phases[-1] + step - 360 * round(step / 360)
        phases.append(raw)
    return phases


def margin_in_range(margin):
    """Margin reduced to -180 to 180 degrees.

    A loop with a network of its own, such as the op-amp's loop inside the channel, can unwrap a whole
    turn upward before crossover, so whole turns are taken off. A margin below -180 degrees is refused,
    since adding turns would make a loop that lost more than half a turn pass.
    """
    if margin < -180:
        raise RecordError(f"the phase margin is {margin:.1f} deg, more than half a turn lost at crossover")
    return margin - 360 * math.floor((margin + 180) / 360)


def crossover(frequency, real, imag):
    """First frequency where |T| falls through 1, and 180 degrees plus the phase of T there, in range."""
    magnitude = [math.hypot(re_part, im_part) for re_part, im_part in zip(real, imag)]
    if min(magnitude) <= 0:
        raise RecordError("the loop gain is zero at some frequency")
    gain_db = [20 * math.log10(value) for value in magnitude]
    phase = unwrapped_phase(real, imag)

    if gain_db[0] <= 0:
        raise RecordError(f"|T| is {magnitude[0]:.4g} at {frequency[0]:g} Hz, not above 1")
    if abs(phase[0]) > START_PHASE_LIMIT:
        raise RecordError(
            f"T has a phase of {phase[0]:.1f} deg at {frequency[0]:g} Hz, so it is not the gain "
            f"of a negative-feedback loop (check its sign)")

    for index in range(len(frequency) - 1):
        above, below = gain_db[index], gain_db[index + 1]
        if above > 0 >= below:
            fraction = above / (above - below)
            low, high = math.log10(frequency[index]), math.log10(frequency[index + 1])
            unity = 10 ** (low + fraction * (high - low))
            at_unity = phase[index] + fraction * (phase[index + 1] - phase[index])
            return unity, margin_in_range(180 + at_unity)
    raise RecordError(f"|T| does not fall through 1 up to {frequency[-1]:g} Hz")


def point_margin(path, real_name, imag_name):
    record = read_record(path, "frequency")
    for name in (real_name, imag_name):
        if name not in record:
            raise RecordError(f"{path}: no vector {name} in the record")
    if record["frequency"][0] <= 0:
        raise RecordError(f"{path}: frequency must be positive")
    try:
        return crossover(record["frequency"], record[real_name], record[imag_name])
    except RecordError as error:
        raise RecordError(f"{path}: {error}")


def is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Unity-gain frequency and phase margin of loop gains in ngspice wrdata records")
    parser.add_argument("--point", nargs=2, action="append", default=[], metavar=("LABEL", "FILE"),
                        help="one operating point and its record of frequency and T")
    parser.add_argument("--real", default="loop_re", help="vector holding the real part of T")
    parser.add_argument("--imag", default="loop_im", help="vector holding the imaginary part of T")
    parser.add_argument("--ugf-name", default="ugf", help="stem of the unity-gain frequency figures")
    parser.add_argument("--pm-name", default="pm", help="stem of the phase margin figures")
    parser.add_argument("--highest", action="store_true",
                        help="report the highest unity-gain frequency rather than the lowest")
    parser.add_argument("--at", metavar="UNIT",
                        help="labels are numbers; print where the worst points are, as STEM_UNIT")
    parser.add_argument("--each", action="store_true",
                        help="print STEM_LABEL figures for every point as well")
    args = parser.parse_args(argv)

    try:
        points = args.point
        if not points:
            raise RecordError("no point given")
        labels = [label for label, _ in points]
        for label in labels:
            if not LABEL.match(label):
                raise RecordError(f"label {label!r} is not a plain word or number")
        if len(set(labels)) != len(labels):
            raise RecordError("a point is named twice")
        stems = [args.ugf_name, args.pm_name] + ([args.at] if args.at else [])
        for stem in stems:
            if not WORD.match(stem):
                raise RecordError(f"{stem!r} cannot be part of a figure name")
        for label in labels:
            if args.each and not WORD.match(label):
                raise RecordError(f"label {label!r} cannot be part of a figure name")
            if args.at and not is_number(label):
                raise RecordError(f"label {label!r} is not a number")

        results = [(label, *point_margin(path, args.real, args.imag)) for label, path in points]
    except RecordError as error:
        print(f"loop_margin: {error}", file=sys.stderr)
        return 1

    pick = max if args.highest else min
    ugf_label, ugf_hz, _ = pick(results, key=lambda result: result[1])
    pm_label, _, pm_deg = min(results, key=lambda result: result[2])

    if args.each:
        for label, unity, margin in results:
            print(f"{args.ugf_name}_{label}_mhz = {unity / 1e6:.4f}")
            print(f"{args.pm_name}_{label}_deg = {margin:.3f}")
    print(f"{args.ugf_name}_mhz = {ugf_hz / 1e6:.4f}")
    print(f"{args.pm_name}_deg = {pm_deg:.3f}")
    if args.at:
        print(f"{args.ugf_name}_{args.at} = {float(ugf_label):.4f}")
        print(f"{args.pm_name}_{args.at} = {float(pm_label):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
