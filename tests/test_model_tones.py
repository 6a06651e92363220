import cmath
import importlib.util
import math
import random
import sys
from pathlib import Path

import pytest

import transient
from script_runs import figures, runner

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "model_tones.py"
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("model_tones", SCRIPT)
model_tones = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_tones)
RecordError = model_tones.RecordError

LONG_SAMPLES, LONG_CYCLES, LONG_RATE = 65536, 6553, 10e6


def sine(amplitude, frequency, phase=0.0, offset=0.0):
    return lambda t: offset + amplitude * math.sin(2 * math.pi * frequency * t + phase)


def total(*parts):
    return lambda t: sum(part(t) for part in parts)


def bins(count, *tones, offset=0.0):
    """Samples of tones given as (bin, amplitude, phase)."""
    return [offset + sum(amplitude * math.sin(2 * math.pi * index * n / count + phase)
                         for index, amplitude, phase in tones)
            for n in range(count)]


def write_uniform(path, values, rate=LONG_RATE, begin=20e-6):
    lines = ["time v(vout)"] + [f"{begin + n / rate:.12e} {value:.12e}" for n, value in enumerate(values)]
    path.write_text("\n".join(lines) + "\n")
    return path


run = runner(SCRIPT)


def butterworth_db(f3db):
    return lambda frequency: -10 * math.log10(1 + (frequency / f3db) ** 4)


# TONE AMPLITUDE

GRIDS = {"uneven": (0.2e-9, 1e-9), "uniform": (0.7e-9, 0.7e-9)}  # 0.7 ns does not divide 1 us


@pytest.mark.parametrize("grid", sorted(GRIDS))
@pytest.mark.parametrize("low_amplitude, high_amplitude", [(2.5e-3, 1e-3), (1e-3, 2.5e-3)])
def test_two_tones_over_a_large_dc_level(tmp_path, grid, low_amplitude, high_amplitude):
    output = total(sine(high_amplitude, 1e6, 0.3, 0.9), sine(low_amplitude, 250e3, -1.2))
    shortest, longest = GRIDS[grid]
    path = transient.write_record(tmp_path / "r.txt", ["v(vout)"], [output], 11e-6, shortest, longest)
    record = model_tones.read_record(path)
    high = model_tones.tone_amplitude(record, 1e6, 2.3e-6, 8)
    low = model_tones.tone_amplitude(record, 250e3, 2.3e-6, 2)
    assert high == pytest.approx(high_amplitude, rel=1e-4)
    assert low == pytest.approx(low_amplitude, rel=1e-4)


def test_tone_of_another_vector(tmp_path):
    path = transient.write_record(tmp_path / "r.txt", ["v(vout)", "v(src)"],
                                  [sine(1e-3, 4.8e6, 0.0, 0.9), sine(2e-3, 4.8e6, 0.0, 0.9)], 4e-6)
    record = model_tones.read_record(path)
    assert model_tones.tone_amplitude(record, 4.8e6, 1e-6, 10, "v(src)") == pytest.approx(2e-3, rel=1e-4)


def test_tone_command(tmp_path):
    path = transient.write_record(tmp_path / "r.txt", ["v(vout)"], [sine(7e-4, 2e6, 0.5, 0.9)], 5e-6)
    result = run("tone", path, "--frequency", 2e6, "--start", 1e-6, "--periods", 6)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"amplitude_v": pytest.approx(7e-4, rel=1e-4)}


@pytest.mark.parametrize("start, periods", [(1e-6, 5), (-1e-7, 2), (0.0, 0)])
def test_window_outside_the_record_fails(tmp_path, start, periods):
    path = transient.write_record(tmp_path / "r.txt", ["v(vout)"], [sine(1e-3, 1e6, 0.0, 0.9)], 5e-6)
    with pytest.raises(RecordError):
        model_tones.tone_amplitude(model_tones.read_record(path), 1e6, start, periods)


def test_missing_vector_fails(tmp_path):
    path = transient.write_record(tmp_path / "r.txt", ["v(out)"], [sine(1e-3, 1e6, 0.0, 0.9)], 5e-6)
    with pytest.raises(RecordError, match="no vector"):
        model_tones.tone_amplitude(model_tones.read_record(path), 1e6, 1e-6, 2)


def test_dc_alone_is_no_tone(tmp_path):
    path = transient.write_record(tmp_path / "r.txt", ["v(vout)"], [lambda t: 0.9], 5e-6)
    with pytest.raises(RecordError, match="no 1e\\+06 Hz tone"):
        model_tones.tone_amplitude(model_tones.read_record(path), 1e6, 1e-6, 2)
    result = run("tone", path, "--frequency", 1e6, "--start", 1e-6, "--periods", 2)
    assert result.returncode == 1
    assert result.stderr.startswith("model_tones: ")
    assert "amplitude_v" not in result.stdout


# F3DB SEARCH

def test_butterworth_f3db():
    frequency, count = model_tones.find_crossing(butterworth_db(4.805e6), 1e6, 20e6)
    assert frequency == pytest.approx(4.805e6, rel=5e-4)
    assert count == 15  # both ends, then 13 halvings of log(20) down to log(1.0005)


def test_mid_point_is_geometric():
    """Over three decades a geometric search needs 14 halvings and an arithmetic one 16."""
    frequency, count = model_tones.find_crossing(butterworth_db(6.059e6), 100e3, 100e6)
    assert frequency == pytest.approx(6.059e6, rel=5e-4)
    assert count == 16


def test_looser_tolerance_takes_fewer_evaluations():
    frequency, count = model_tones.find_crossing(butterworth_db(3.866e6), 1e6, 20e6, tolerance=1e-2)
    assert frequency == pytest.approx(3.866e6, rel=1e-2)
    assert count == 11


@pytest.mark.parametrize("edge", [1.7e6, 2.5e6, 9.3e6])
def test_known_fall(edge):
    """A gain that drops from 0 to -6 dB at one frequency."""
    frequency, _ = model_tones.find_crossing(lambda f: 0.0 if f < edge else -6.0, 1e6, 20e6)
    assert frequency == pytest.approx(edge, rel=5e-4)


def test_other_level():
    """First order, -20 dB at sqrt(99) times the corner."""
    first_order = lambda f: -10 * math.log10(1 + (f / 1e6) ** 2)
    frequency, _ = model_tones.find_crossing(first_order, 1e6, 100e6, level_db=-20)
    assert frequency == pytest.approx(math.sqrt(99) * 1e6, rel=5e-4)


@pytest.mark.parametrize("low, high", [(1e6, 4e6), (6e6, 20e6), (20e6, 1e6), (5e6, 5e6)])
def test_bracket_without_the_crossing_fails(low, high):
    with pytest.raises(RecordError):
        model_tones.find_crossing(butterworth_db(4.805e6), low, high)


def test_rising_gain_fails():
    rising = lambda f: -butterworth_db(4.805e6)(f) - 6
    with pytest.raises(RecordError, match="does not fall through"):
        model_tones.find_crossing(rising, 1e6, 20e6)


def test_limit_on_evaluations():
    model_tones.find_crossing(butterworth_db(4.805e6), 1e6, 20e6, limit=15)
    with pytest.raises(RecordError, match="after 14 evaluations"):
        model_tones.find_crossing(butterworth_db(4.805e6), 1e6, 20e6, limit=14)
    with pytest.raises(RecordError):
        model_tones.find_crossing(butterworth_db(4.805e6), 1e6, 20e6, limit=1)


def test_gain_that_is_not_a_number_fails():
    with pytest.raises(RecordError):
        model_tones.find_crossing(lambda f: math.nan if f > 3e6 else 0.0, 1e6, 20e6)


# FFT

def test_fft_against_the_direct_transform():
    generator = random.Random(5)
    values = [generator.uniform(-1, 1) for _ in range(32)]
    direct = [sum(value * cmath.exp(-2j * math.pi * k * n / 32) for n, value in enumerate(values))
              for k in range(32)]
    assert max(abs(a - b) for a, b in zip(model_tones.fft(values), direct)) < 1e-12


def test_fft_of_a_count_that_is_not_a_power_of_two_fails():
    with pytest.raises(RecordError):
        model_tones.fft([0.0] * 48)


# SFDR

COUNT, FUNDAMENTAL = 4096, 41


def test_sfdr_ignores_a_large_dc_term():
    samples = bins(COUNT, (FUNDAMENTAL, 0.6, 0.2), (300, 6e-4, 1.0), offset=0.85)
    assert model_tones.sfdr_dbc(samples, FUNDAMENTAL) == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("below, above", [(6e-4, 2e-4), (2e-4, 6e-4)])
def test_sfdr_takes_the_larger_spur_on_either_side(below, above):
    samples = bins(COUNT, (FUNDAMENTAL, 0.6, 0.2), (17, below, 0.5), (1500, above, -0.8), offset=0.85)
    assert model_tones.sfdr_dbc(samples, FUNDAMENTAL) == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("spur", [1, COUNT // 2])
def test_sfdr_counts_the_end_bins(spur):
    tone = [0.85 + 0.6 * math.sin(2 * math.pi * FUNDAMENTAL * n / COUNT) for n in range(COUNT)]
    edge = [3e-4 * math.cos(math.pi * spur * 2 * n / COUNT) for n in range(COUNT)]
    samples = [a + b for a, b in zip(tone, edge)]
    assert model_tones.sfdr_dbc(samples, FUNDAMENTAL) == pytest.approx(20 * math.log10(2000), abs=1e-6)


def test_sfdr_without_a_fundamental_fails():
    samples = bins(COUNT, (300, 6e-4, 1.0), offset=0.85)
    with pytest.raises(RecordError, match="no fundamental"):
        model_tones.sfdr_dbc(samples, FUNDAMENTAL)


@pytest.mark.parametrize("fundamental", [0, COUNT // 2, 5000, 41.0])
def test_sfdr_with_the_fundamental_out_of_range_fails(fundamental):
    with pytest.raises(RecordError):
        model_tones.sfdr_dbc(bins(COUNT, (FUNDAMENTAL, 0.6, 0.2)), fundamental)


# THD

def test_thd_of_known_harmonics():
    """N = 1024, bin 97: harmonics 6 to 10 fold about N/2."""
    samples = bins(1024, (97, 0.6, 0.1), (194, 6e-4, 0.4), (970, 1.2e-3, -0.3), (582, 3e-4, 1.3),
                   offset=0.85)
    expected = 10 * math.log10((6e-4 ** 2 + 1.2e-3 ** 2 + 3e-4 ** 2) / 0.6 ** 2)
    assert model_tones.thd_dbc(samples, 97) == pytest.approx(expected, abs=1e-6)


def test_thd_stops_at_the_requested_harmonic():
    samples = bins(1024, (97, 0.6, 0.1), (194, 6e-4, 0.4), (291, 1.2e-3, -0.3))
    assert model_tones.thd_dbc(samples, 97, harmonics=2) == pytest.approx(-60.0, abs=1e-6)


@pytest.mark.parametrize("fundamental, harmonics, message", [
    (16, 4, "onto DC"),
    (16, 3, "onto the fundamental"),
    (8, 5, "harmonics 3 and 5"),
])
def test_harmonic_that_cannot_be_measured_fails(fundamental, harmonics, message):
    samples = bins(64, (fundamental, 0.6, 0.1), (5, 1e-3, 0.0))
    with pytest.raises(RecordError, match=message):
        model_tones.thd_dbc(samples, fundamental, harmonics)


def test_thd_of_a_clean_tone_over_dc():
    samples = bins(1024, (97, 0.6, 0.1), offset=0.85)
    assert model_tones.thd_dbc(samples, 97) < -200


def test_thd_without_harmonics_to_count_fails():
    with pytest.raises(RecordError):
        model_tones.thd_dbc(bins(1024, (97, 0.6, 0.1)), 97, harmonics=1)


# LONG RECORD

def test_long_record(tmp_path):
    """The model's record: 6553 cycles in 65,536 samples, harmonic 10 aliased to bin 6."""
    samples = bins(LONG_SAMPLES, (LONG_CYCLES, 0.6, 0.3), (3 * LONG_CYCLES, 6e-4, 1.0),
                   (10 * LONG_CYCLES, 1.2e-3, -0.5), (11 * LONG_CYCLES, 2e-3, 0.2), offset=0.85)
    result = run("long", write_uniform(tmp_path / "long.txt", samples), "--cycles", LONG_CYCLES)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["sfdr_dbc"] == pytest.approx(20 * math.log10(0.6 / 2e-3), abs=1e-3)
    assert values["long_thd_dbc"] == pytest.approx(
        10 * math.log10((6e-4 ** 2 + 1.2e-3 ** 2) / 0.6 ** 2), abs=1e-3)


def test_clean_case_passes():
    result = run("long", CASES / "tones_long_clean.txt", "--cycles", 3)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"sfdr_dbc": pytest.approx(33.979, abs=1e-3),
                                      "long_thd_dbc": pytest.approx(-39.031, abs=1e-3)}


def test_uniform_samples_for_the_model_check():
    record = model_tones.read_record(CASES / "tones_long_clean.txt")
    assert len(model_tones.uniform_samples(record, "v(vout)", 64)) == 64
    with pytest.raises(RecordError, match="not 65536"):
        model_tones.uniform_samples(record, "v(vout)", 65536)
    with pytest.raises(RecordError, match="no vector"):
        model_tones.uniform_samples(record, "v(out)")


@pytest.mark.parametrize("case, message", [
    ("tones_long_garbled.txt", "not a number"),
    ("tones_long_count.txt", "not a power of two"),
    ("tones_long_uneven.txt", "not the record's uniform"),
])
def test_bad_long_record_fails(case, message):
    result = run("long", CASES / case, "--cycles", 3)
    assert result.returncode == 1
    assert result.stderr.startswith("model_tones: ")
    assert message in result.stderr
    assert "sfdr_dbc" not in result.stdout


def test_missing_record_fails(tmp_path):
    result = run("long", tmp_path / "absent.txt", "--cycles", 3)
    assert result.returncode == 1
    assert result.stderr.startswith("model_tones: ")
    assert "sfdr_dbc" not in result.stdout


def test_wrong_cycles_fail():
    result = run("long", CASES / "tones_long_clean.txt", "--cycles", 5)
    assert result.returncode == 1
    assert "no fundamental" in result.stderr
