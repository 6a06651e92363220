import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

import transient
from script_runs import figures, runner

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "chan_tones.py"
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("chan_tones", SCRIPT)
chan_tones = importlib.util.module_from_spec(spec)
spec.loader.exec_module(chan_tones)


def write_record(path, names, functions, stop):
    return transient.write_record(path, names, functions, stop, seed=7)


def sine(amplitude, frequency, phase=0.0, offset=0.0):
    return lambda t: offset + amplitude * math.sin(2 * math.pi * frequency * t + phase)


def total(*parts):
    return lambda t: sum(part(t) for part in parts)


run = runner(SCRIPT)


# THD

def test_thd_of_known_harmonics(tmp_path):
    output = total(sine(0.6, 1e6, 0.3, 0.85), sine(6e-4, 2e6, 1.1), sine(1.2e-3, 3e6, -0.4))
    record = write_record(tmp_path / "r.txt", ["v(vout)"], [output], 6e-6)
    result = run("thd", record, "--start", 1e-6, "--periods", 4)
    assert result.returncode == 0, result.stderr
    expected = 10 * math.log10((6e-4 ** 2 + 1.2e-3 ** 2) / 0.6 ** 2)
    assert figures(result.stdout)["thd_dbc"] == pytest.approx(expected, abs=0.05)


# HARMONICS

def test_harmonics_by_order(tmp_path):
    """Unequal second and third, so a swap of orders or a sign of the dB shows."""
    output = total(sine(0.6, 1e6, 0.3, 0.85), sine(6e-4, 2e6, 1.1), sine(6e-5, 3e6, -0.4))
    record = chan_tones.read_record(write_record(tmp_path / "r.txt", ["v(vout)"], [output], 6e-6))
    levels = chan_tones.harmonics_dbc(record, "v(vout)", 1e6, 1e-6, 4, range(2, 5))
    assert sorted(levels) == [2, 3, 4]
    assert levels[2] == pytest.approx(-60.0, abs=0.05)
    assert levels[3] == pytest.approx(-80.0, abs=0.05)
    assert levels[4] < -110


@pytest.mark.parametrize("orders", [range(1, 4), range(0, 3)])
def test_harmonic_below_the_second_fails(tmp_path, orders):
    record = chan_tones.read_record(write_record(tmp_path / "r.txt", ["v(vout)"], [sine(0.6, 1e6)], 6e-6))
    with pytest.raises(chan_tones.RecordError, match="not above the fundamental"):
        chan_tones.harmonics_dbc(record, "v(vout)", 1e6, 1e-6, 4, orders)


def test_harmonics_without_a_fundamental_fail(tmp_path):
    record = chan_tones.read_record(write_record(tmp_path / "r.txt", ["v(vout)"], [sine(1e-9, 1e6)], 6e-6))
    with pytest.raises(chan_tones.RecordError, match="no fundamental"):
        chan_tones.harmonics_dbc(record, "v(vout)", 1e6, 1e-6, 4)


def test_harmonics_of_a_missing_vector_fail(tmp_path):
    record = chan_tones.read_record(write_record(tmp_path / "r.txt", ["v(vout)"], [sine(0.6, 1e6)], 6e-6))
    with pytest.raises(chan_tones.RecordError, match="no vector"):
        chan_tones.harmonics_dbc(record, "v(out)", 1e6, 1e-6, 4)


def test_thd_counts_the_tenth_harmonic_but_not_the_eleventh(tmp_path):
    tenth = total(sine(0.6, 1e6), sine(6e-4, 10e6))
    eleventh = total(sine(0.6, 1e6), sine(6e-4, 11e6), sine(6e-6, 2e6))
    record = write_record(tmp_path / "r.txt", ["tenth", "eleventh"], [tenth, eleventh], 5e-6)
    with_tenth = chan_tones.thd_dbc(chan_tones.read_record(record), "tenth", 1e6, 1e-6, 3)
    without = chan_tones.thd_dbc(chan_tones.read_record(record), "eleventh", 1e6, 1e-6, 3)
    assert with_tenth == pytest.approx(-60.0, abs=0.05)
    assert without == pytest.approx(-100.0, abs=0.5)


def test_thd_of_a_clean_sine_is_far_below_the_limit(tmp_path):
    record = write_record(tmp_path / "r.txt", ["v(vout)"], [sine(0.6, 1e6, 0.0, 0.85)], 6e-6)
    assert chan_tones.thd_dbc(chan_tones.read_record(record), "v(vout)", 1e6, 1e-6, 4) < -100


# TONES

def test_tone_gains(tmp_path):
    source = total(sine(0.15, 1e6, 0.0, 0.9), sine(0.15, 20e6))
    output = total(sine(0.14, 1e6, -0.2, 0.9), sine(0.015, 20e6, -2.5))
    record = write_record(tmp_path / "r.txt", ["v(src)", "v(vout)"], [source, output], 4e-6)
    result = run("tones", record, "--start", 1e-6, "--periods", 2)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["pass_db"] == pytest.approx(20 * math.log10(0.14 / 0.15), abs=0.01)
    assert values["reject_db"] == pytest.approx(20 * math.log10(0.14 / 0.015), abs=0.02)


def test_tone_gains_swapped_give_negative_rejection(tmp_path):
    source = total(sine(0.15, 1e6, 0.0, 0.9), sine(0.15, 20e6))
    output = total(sine(0.015, 1e6, 0.0, 0.9), sine(0.14, 20e6))
    record = write_record(tmp_path / "r.txt", ["v(src)", "v(vout)"], [source, output], 4e-6)
    values = figures(run("tones", record, "--start", 1e-6, "--periods", 2).stdout)
    assert values["pass_db"] == pytest.approx(-20.0, abs=0.01)
    assert values["reject_db"] == pytest.approx(-19.41, abs=0.02)


def test_tone_gain_is_against_the_source_amplitude(tmp_path):
    source = total(sine(0.3, 1e6), sine(0.15, 20e6))
    output = total(sine(0.15, 1e6), sine(0.15, 20e6))
    record = write_record(tmp_path / "r.txt", ["v(src)", "v(vout)"], [source, output], 3e-6)
    gains = chan_tones.tone_gains_db(chan_tones.read_record(record), "v(src)", "v(vout)",
                                     1e6, [1e6, 20e6], 1e-6, 2)
    assert gains == pytest.approx([-6.02, 0.0], abs=0.01)


# BAD INPUT

def test_missing_record_fails(tmp_path):
    result = run("thd", tmp_path / "absent.txt", "--start", 0, "--periods", 1)
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout


@pytest.mark.parametrize("case", ["chan_record_garbled.txt", "chan_record_short_row.txt"])
def test_garbled_record_fails(case):
    result = run("thd", CASES / case, "--start", 0, "--periods", 1)
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout


def test_window_past_the_record_fails(tmp_path):
    record = write_record(tmp_path / "r.txt", ["v(vout)"], [sine(0.6, 1e6)], 3e-6)
    result = run("thd", record, "--start", 1e-6, "--periods", 4)
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout


def test_missing_vector_fails(tmp_path):
    record = write_record(tmp_path / "r.txt", ["v(vout)"], [sine(0.6, 1e6)], 3e-6)
    result = run("tones", record, "--start", 1e-6, "--periods", 1)
    assert result.returncode != 0
    assert "pass_db" not in result.stdout


def test_constant_record_fails(tmp_path):
    record = write_record(tmp_path / "r.txt", ["v(vout)"], [lambda t: 0.85], 3e-6)
    result = run("thd", record, "--start", 1e-6, "--periods", 1)
    assert result.returncode != 0


# SIMULATOR ERROR

def bench_settings():
    """The .options and tran lines of the THD testbench, reused for the reference deck."""
    text = (ROOT / "benches" / "filter_thd.spice").read_text()
    options = re.findall(r"^\.options .*$", text, re.M)
    tran = re.findall(r"^tran .*$", text, re.M)
    assert len(options) == 1 and len(tran) == 1
    return options[0], tran[0]


def simulate_reference(folder, options, tran):
    record = folder / "reference.txt"
    deck = (CASES / "chan_thd_reference.spice").read_text()
    deck = deck.replace("@OPTIONS@", options).replace("@TRAN@", tran).replace("@RECORD@", str(record))
    (folder / "reference.spice").write_text(deck)
    subprocess.run(["ngspice", "-b", "reference.spice"], cwd=folder, check=True,
                   capture_output=True, text=True)
    return chan_tones.read_record(record)


def harmonics(data, name):
    samples = chan_tones.window_samples(data, name, 1e6, 3e-6, 4)
    return [chan_tones.phasor(samples, 4 * order) for order in range(1, 11)]


def test_known_signals_through_the_simulator(tmp_path):
    data = simulate_reference(tmp_path, *bench_settings())
    clean = chan_tones.thd_dbc(data, "v(vout)", 1e6, 3e-6, 4)
    cubic = chan_tones.thd_dbc(data, "v(cubic)", 1e6, 3e-6, 4)
    third = 0.01 * 0.6 ** 3 / 4
    expected = 20 * math.log10(third / (0.6 + 3 * third))
    assert clean < -90
    assert cubic == pytest.approx(expected, abs=0.05)


def test_integration_error_against_a_tighter_run(tmp_path):
    """A nonlinear RC at the bench's settings against ten times tighter ones."""
    options, tran = bench_settings()
    (tmp_path / "bench").mkdir()
    (tmp_path / "tight").mkdir()
    bench = harmonics(simulate_reference(tmp_path / "bench", options, tran), "v(bent)")
    tight = harmonics(simulate_reference(
        tmp_path / "tight", ".options reltol=1e-7 vntol=1e-9 abstol=1e-15 method=gear",
        "tran 0.05n 7.01u 0 0.05n"), "v(bent)")
    distortion = math.sqrt(sum(abs(part) ** 2 for part in tight[1:])) / abs(tight[0])
    error = math.sqrt(sum(abs(a - b) ** 2 for a, b in zip(bench[1:], tight[1:]))) / abs(tight[0])
    assert 20 * math.log10(distortion) > -50
    assert 20 * math.log10(error) < -90
