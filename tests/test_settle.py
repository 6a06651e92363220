import math
import subprocess
from pathlib import Path

import pytest

from transient import write_record
from script_runs import figures, runner

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "settle.py"
CASES = ROOT / "tests" / "cases"

BAND = 1e-3


def step(begin, end, at, tau):
    """First-order response to an ideal step at `at`."""
    return lambda t: begin if t < at else end + (begin - end) * math.exp(-(t - at) / tau)


def steps(first, second, split):
    return lambda t: first(t) if t < split else second(t)


run = runner(SCRIPT)


def first_order_ns(tau, size):
    return tau * math.log(size / BAND) * 1e9


# KNOWN ANSWERS

def test_exponential_rise(tmp_path):
    record = write_record(tmp_path / "r.txt", ["v(out)"], [step(0.35, 1.35, 20.5e-9, 5e-9)], 220e-9)
    result = run(record, "--signal", "v(out)", "--edge", 20.5e-9, 210e-9)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_ns_1"] == pytest.approx(first_order_ns(5e-9, 1.0), abs=0.05)
    assert values["settle_ns"] == values["settle_ns_1"]


def test_exponential_fall(tmp_path):
    record = write_record(tmp_path / "r.txt", ["v(out)"], [step(1.35, 0.35, 20.5e-9, 4e-9)], 220e-9)
    values = figures(run(record, "--signal", "v(out)", "--edge", 20.5e-9, 210e-9).stdout)
    assert values["settle_ns"] == pytest.approx(first_order_ns(4e-9, 1.0), abs=0.05)


def test_exit_is_interpolated_between_samples(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("time v(out)\n0 0\n10e-9 0\n20e-9 1\n100e-9 1\n")
    values = figures(run(path, "--edge", 10e-9, 100e-9).stdout)
    assert values["settle_ns"] == pytest.approx(9.99, abs=1e-6)


def test_band_is_taken_around_the_final_value(tmp_path):
    """A step that ends 0.8 mV short of 1.35 V is judged against where it ends."""
    response = step(0.35, 1.3492, 20.5e-9, 5e-9)
    record = write_record(tmp_path / "r.txt", ["v(out)"], [response], 220e-9)
    values = figures(run(record, "--edge", 20.5e-9, 210e-9).stdout)
    assert values["settle_ns"] == pytest.approx(first_order_ns(5e-9, 0.9992), abs=0.05)


def test_ringing_is_timed_from_its_last_exit(tmp_path):
    frequency, tau, start = 100e6, 8e-9, 20.5e-9

    def response(t):
        if t < start:
            return 0.35
        return 1.35 + 0.2 * math.exp(-(t - start) / tau) * math.cos(2 * math.pi * frequency * (t - start))

    record = write_record(tmp_path / "r.txt", ["v(out)"], [response], 220e-9, 0.02e-9, 0.08e-9)
    last_outside = max(index for index in range(200000)
                       if abs(response(start + index * 1e-12) - 1.35) > BAND)
    values = figures(run(record, "--edge", start, 210e-9).stdout)
    assert values["settle_ns"] == pytest.approx(last_outside * 1e-3, abs=0.01)
    assert values["settle_ns"] > 30


def test_final_value_is_the_mean_of_the_final_span(tmp_path):
    """A 0.6 mV ripple over a whole period, with the window ending on its crest."""
    start, stop, tau, frequency = 20.5e-9, 210e-9, 5e-9, 50e6
    settled = step(0.35, 1.35, start, tau)
    response = lambda t: settled(t) + 0.6e-3 * math.cos(2 * math.pi * frequency * (t - stop))
    record = write_record(tmp_path / "r.txt", ["v(out)"], [response], 220e-9, 0.05e-9, 0.2e-9)
    last_outside = max(index for index in range(189500)
                       if abs(response(start + index * 1e-12) - 1.35) > BAND)
    result = run(record, "--edge", start, stop, "--final", 20e-9)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["settle_ns"] == pytest.approx(last_outside * 1e-3, abs=0.02)


def test_signal_inside_the_band_settles_at_once(tmp_path):
    record = write_record(tmp_path / "r.txt", ["v(out)"], [step(1.35, 1.3504, 20.5e-9, 5e-9)], 220e-9)
    values = figures(run(record, "--edge", 20.5e-9, 210e-9).stdout)
    assert values["settle_ns"] == 0


def test_band_and_name_options(tmp_path):
    record = write_record(tmp_path / "r.txt", ["v(samp)"], [step(0.35, 1.35, 20.5e-9, 5e-9)], 220e-9)
    result = run(record, "--signal", "v(samp)", "--edge", 20.5e-9, 210e-9, "--band", 1e-2,
                 "--name", "samp_settle_ns")
    values = figures(result.stdout)
    assert set(values) == {"samp_settle_ns_1", "samp_settle_ns"}
    assert values["samp_settle_ns"] == pytest.approx(5 * math.log(100), abs=0.05)


# WORST EDGE

@pytest.mark.parametrize("rise_tau, fall_tau", [(5e-9, 3e-9), (3e-9, 5e-9)])
def test_worst_of_two_edges(tmp_path, rise_tau, fall_tau):
    response = steps(step(0.35, 1.35, 20.5e-9, rise_tau), step(1.35, 0.35, 220.5e-9, fall_tau), 220.5e-9)
    record = write_record(tmp_path / "r.txt", ["v(out)"], [response], 420e-9)
    result = run(record, "--edge", 20.5e-9, 210e-9, "--edge", 220.5e-9, 410e-9)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_ns_1"] == pytest.approx(first_order_ns(rise_tau, 1.0), abs=0.05)
    assert values["settle_ns_2"] == pytest.approx(first_order_ns(fall_tau, 1.0), abs=0.05)
    assert values["settle_ns"] == pytest.approx(first_order_ns(5e-9, 1.0), abs=0.05)


@pytest.mark.parametrize("out_tau, samp_tau", [(6e-9, 2e-9), (2e-9, 6e-9)])
def test_worst_of_two_signals(tmp_path, out_tau, samp_tau):
    """The channel output dips and recovers while the sampled node rises from its precharge."""
    out = steps(lambda t: 1.35, step(1.25, 1.35, 20.5e-9, out_tau), 20.5e-9)
    samp = step(0.35, 1.35, 20.5e-9, samp_tau)
    record = write_record(tmp_path / "r.txt", ["v(out)", "v(samp)"], [out, samp], 220e-9)
    result = run(record, "--signal", "v(out)", "--signal", "v(samp)", "--edge", 20.5e-9, 210e-9)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_ns_1"] == pytest.approx(first_order_ns(out_tau, 0.1), abs=0.05)
    assert values["settle_ns_2"] == pytest.approx(first_order_ns(samp_tau, 1.0), abs=0.05)
    assert values["settle_ns"] == pytest.approx(max(values["settle_ns_1"], values["settle_ns_2"]))
    assert set(values) == {"settle_ns_1", "settle_ns_2", "settle_ns"}


# NOT SETTLED

def test_slow_tail_fails(tmp_path):
    record = write_record(tmp_path / "r.txt", ["v(out)"], [step(0.35, 1.35, 20.5e-9, 50e-9)], 220e-9)
    result = run(record, "--edge", 20.5e-9, 210e-9)
    assert result.returncode == 1
    assert "settle_ns" not in result.stdout
    assert "not settled" in result.stderr


def test_ripple_in_the_final_span_fails(tmp_path):
    ripple = lambda t: 1.35 + 2e-3 * math.sin(2 * math.pi * 20e6 * t)
    record = write_record(tmp_path / "r.txt", ["v(out)"], [ripple], 220e-9)
    result = run(record, "--edge", 20.5e-9, 210e-9)
    assert result.returncode == 1
    assert "settle_ns" not in result.stdout


def test_one_unsettled_edge_fails_the_run(tmp_path):
    response = steps(step(0.35, 1.35, 20.5e-9, 5e-9), step(1.35, 0.35, 220.5e-9, 50e-9), 220.5e-9)
    record = write_record(tmp_path / "r.txt", ["v(out)"], [response], 420e-9)
    result = run(record, "--edge", 20.5e-9, 210e-9, "--edge", 220.5e-9, 410e-9)
    assert result.returncode == 1
    assert "settle_ns" not in result.stdout


# BAD INPUT

def test_clean_case_passes():
    result = run(CASES / "settle_record_clean.txt", "--edge", 0, 7e-11, "--final", 3e-11)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["settle_ns"] == pytest.approx(0.0199, abs=1e-4)


@pytest.mark.parametrize("case", ["settle_record_garbled.txt", "settle_record_short_row.txt",
                                  "settle_record_time_back.txt"])
def test_bad_record_fails(case):
    result = run(CASES / case, "--edge", 0, 7e-11, "--final", 3e-11)
    assert result.returncode == 1
    assert "settle_ns" not in result.stdout
    assert result.stderr.startswith("settle: ")


def test_missing_record_fails(tmp_path):
    result = run(tmp_path / "absent.txt", "--edge", 0, 1e-9)
    assert result.returncode == 1
    assert "settle_ns" not in result.stdout


def test_empty_record_fails(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("time v(out)\n")
    assert run(path, "--edge", 0, 1e-9).returncode == 1


def test_missing_vector_fails(tmp_path):
    record = write_record(tmp_path / "r.txt", ["v(out)"], [lambda t: 1.35], 220e-9)
    result = run(record, "--signal", "v(samp)", "--edge", 20.5e-9, 210e-9)
    assert result.returncode == 1
    assert "settle_ns" not in result.stdout


@pytest.mark.parametrize("edge", [(5e-9, 210e-9), (20.5e-9, 230e-9), (210e-9, 20.5e-9),
                                  (20.5e-9, 25e-9)])
def test_bad_window_fails(tmp_path, edge):
    """Before the record, past it, reversed, and shorter than the final span."""
    record = write_record(tmp_path / "r.txt", ["v(out)"], [lambda t: 1.35], 220e-9, begin=10e-9)
    result = run(record, "--edge", *edge)
    assert result.returncode == 1
    assert "settle_ns" not in result.stdout


def test_record_from_a_dc_sweep_fails(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("v-sweep gm\n0.2 5e-4\n0.225 5e-4\n0.25 5e-4\n")
    assert run(path, "--signal", "gm", "--edge", 0.2, 0.25, "--final", 0.01).returncode == 1


# THROUGH THE SIMULATOR

def simulate(folder):
    record = folder / "rc.txt"
    deck = (CASES / "settle_rc.spice").read_text().replace("@RECORD@", str(record))
    (folder / "rc.spice").write_text(deck)
    subprocess.run(["ngspice", "-b", "rc.spice"], cwd=folder, check=True, capture_output=True, text=True)
    return record


def ramp_settling_ns(tau, rise):
    """RC after a ramp of `rise` seconds, 1 V, timed from the ramp's midpoint."""
    size = tau / rise * (math.exp(rise / tau) - 1)
    return (tau * math.log(size / BAND) - rise / 2) * 1e9


@pytest.mark.parametrize("signal, tau", [("v(slow)", 5e-9), ("v(fast)", 2e-9)])
def test_rc_through_the_simulator(tmp_path, signal, tau):
    record = simulate(tmp_path)
    result = run(record, "--signal", signal, "--edge", 20.5e-9, 210e-9, "--edge", 220.5e-9, 410e-9)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected = ramp_settling_ns(tau, 1e-9)
    assert values["settle_ns_1"] == pytest.approx(expected, abs=0.05)
    assert values["settle_ns_2"] == pytest.approx(expected, abs=0.05)
