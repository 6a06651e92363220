#!/usr/bin/env python3

import argparse
import math
import sys
from pathlib import Path

from matplotlib.figure import Figure

import chan_tones
import model_tones
from records import RecordError, read_record

SIZE = (6, 4)     # inches
DPI = 100
LARGEST = 300e3   # bytes in one PNG
GM_SCALE = "v-sweep"  # scale that wrdata gives the dc sweep of vcm
THD_TONE, THD_START, THD_PERIODS, HARMONICS = 1e6, 3e-6, 4, 10  # filter_thd's window
LONG_CYCLES = 6553
FLOOR_DBC = -160  # bottom of the spectrum axis


def vector(record, name, path):
    if name not in record:
        raise RecordError(f"{path}: no vector {name}")
    return record[name]


def save(figure, folder, name):
    path = folder / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    size = path.stat().st_size
    if size > LARGEST:
        raise RecordError(f"{path} is {size} bytes, over {LARGEST:.0f}")
    return path


def dbc(amplitude, carrier):
    return 20 * math.log10(max(amplitude / carrier, 1e-12))


# FREQUENCY RESPONSE
def frequency_response(folder, corners, name):
    figure = Figure(figsize=SIZE)
    axes = figure.subplots()
    for index, (corner, transistor_path, model_path) in enumerate(corners):
        colour = f"C{index}"
        transistors = read_record(transistor_path, "frequency")
        model = read_record(model_path, "frequency")
        axes.plot(transistors["frequency"], vector(transistors, "gain_db", transistor_path),
                  color=colour, label=f"{corner}, transistors")
        axes.plot(model["frequency"], vector(model, "gain_db", model_path), linestyle="none",
                  marker="o", markersize=4, markerfacecolor="none", color=colour, label=f"{corner}, model")
    axes.set_xscale("log")
    axes.set_xlim(1e5, 1e8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    return save(figure, folder, name)


# STEP INTO 3 PF
def step_response(folder, path):
    record = read_record(path)
    figure = Figure(figsize=SIZE)
    axes = figure.subplots()
    axes.plot([t * 1e9 for t in record["time"]], vector(record, "v(out)", path))
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("v(out) (V)")
    axes.grid(True, alpha=0.3)
    return save(figure, folder, "step_response.png")


# THD SPECTRUM
def transistor_harmonics(path):
    """dBc of harmonics 1 to 10 over filter_thd's window, and the THD."""
    record = read_record(path)
    samples = chan_tones.window_samples(record, "v(vout)", THD_TONE, THD_START, THD_PERIODS)
    amplitudes = [abs(chan_tones.phasor(samples, order * THD_PERIODS)) for order in range(1, HARMONICS + 1)]
    if amplitudes[0] < chan_tones.SMALLEST_TONE:
        raise RecordError(f"{path}: no {THD_TONE:g} Hz tone")
    levels = [dbc(value, amplitudes[0]) for value in amplitudes]
    return levels, chan_tones.thd_dbc(record, "v(vout)", THD_TONE, THD_START, THD_PERIODS, HARMONICS)


def model_spectrum(path, cycles):
    """Frequency in Hz and dBc of every bin from 0 to N/2, the harmonic bins, THD and SFDR."""
    record = read_record(path)
    samples = model_tones.uniform_samples(record, "v(vout)")
    amplitudes = model_tones.amplitude_spectrum(samples)
    carrier = model_tones.check_fundamental(amplitudes, cycles)
    time = record["time"]
    resolution = 1 / (len(samples) * (time[-1] - time[0]) / (len(samples) - 1))
    frequencies = [index * resolution for index in range(len(amplitudes))]
    levels = [dbc(value, carrier) for value in amplitudes]
    harmonics = list(model_tones.harmonic_bins(len(samples), cycles, HARMONICS).values())
    return (frequencies, levels, harmonics, model_tones.thd_dbc(samples, cycles),
            model_tones.sfdr_dbc(samples, cycles))


def thd_spectrum(folder, transistor_path, model_path, cycles):
    levels, transistor_thd = transistor_harmonics(transistor_path)
    frequencies, spectrum, harmonics, model_thd, sfdr = model_spectrum(model_path, cycles)

    figure = Figure(figsize=SIZE)
    left, right = figure.subplots(1, 2, sharey=True, gridspec_kw={"width_ratios": [1, 1.6]})
    orders = [order * THD_TONE / 1e6 for order in range(1, HARMONICS + 1)]
    left.vlines(orders, FLOOR_DBC, levels, color="C0")
    left.plot(orders, levels, linestyle="none", marker="o", markersize=4, color="C0")
    left.set_title(f"Transistors, THD {transistor_thd:.1f} dBc", fontsize=9)
    left.set_xlabel("Frequency (MHz)")
    left.set_ylabel("Level (dBc)")
    left.set_xlim(0, (HARMONICS + 1) * THD_TONE / 1e6)

    right.plot([f / 1e6 for f in frequencies], spectrum, color="C1", linewidth=0.5)
    right.plot([frequencies[index] / 1e6 for index in harmonics], [spectrum[index] for index in harmonics],
               linestyle="none", marker="o", markersize=4, markerfacecolor="none", color="C3",
               label="harmonics 2 to 10, folded")
    right.set_title(f"Model, THD {model_thd:.1f} dBc, SFDR {sfdr:.1f} dB", fontsize=9)
    right.set_xlabel("Frequency (MHz)")
    right.set_xlim(0, frequencies[-1] / 1e6)
    right.legend(fontsize=7, loc="upper right")

    for axes in (left, right):
        axes.set_ylim(FLOOR_DBC, 10)
        axes.grid(True, alpha=0.3)
    return save(figure, folder, "thd_spectrum.png")


# GM AGAINST COMMON MODE
def gm_profile(folder, corners):
    figure = Figure(figsize=SIZE)
    axes = figure.subplots()
    for index, (corner, path) in enumerate(corners):
        record = read_record(path, GM_SCALE)
        axes.plot(record[GM_SCALE], [gm * 1e3 for gm in vector(record, "gm", path)],
                  color=f"C{index}", label=corner)
    axes.set_xlabel("Vcm (V)")
    axes.set_ylabel("gm (mS)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    return save(figure, folder, "gm_profile.png")


def distinct(corners):
    names = [entry[0] for entry in corners]
    for name in names:
        if names.count(name) > 1:
            raise RecordError(f"corner {name} is given twice")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Curves of the datasheet from simulation records")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    parser.add_argument("--response", nargs=3, action="append", default=[],
                        metavar=("CORNER", "TRANSISTOR_RECORD", "MODEL_RECORD"))
    parser.add_argument("--narrow-response", nargs=3, action="append", default=[],
                        metavar=("CORNER", "TRANSISTOR_RECORD", "MODEL_RECORD"))
    parser.add_argument("--step", metavar="RECORD")
    parser.add_argument("--spectrum", nargs=2, metavar=("TRANSISTOR_RECORD", "MODEL_LONG_RECORD"))
    parser.add_argument("--cycles", type=int, default=LONG_CYCLES, help="tone periods in the long record")
    parser.add_argument("--gm", nargs=2, action="append", default=[], metavar=("CORNER", "RECORD"))
    args = parser.parse_args(argv)

    if not (args.response or args.narrow_response or args.step or args.spectrum or args.gm):
        parser.error("no record given")
    try:
        distinct(args.response)
        distinct(args.narrow_response)
        distinct(args.gm)
        folder = Path(args.out)
        try:
            folder.mkdir(parents=True, exist_ok=True)
        except OSError as error:
            raise RecordError(f"cannot make {folder}: {error.strerror}")

        written = []
        if args.response:
            written.append(frequency_response(folder, args.response, "frequency_response.png"))
        if args.narrow_response:
            written.append(frequency_response(folder, args.narrow_response, "frequency_response_narrow.png"))
        if args.step:
            written.append(step_response(folder, args.step))
        if args.spectrum:
            written.append(thd_spectrum(folder, *args.spectrum, args.cycles))
        if args.gm:
            written.append(gm_profile(folder, args.gm))
    except RecordError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
