import math
import subprocess
from pathlib import Path

import pytest
from script_runs import figures, runner

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "loop_margin.py"
CASES = ROOT / "tests" / "cases"


def write_record(path, gain, start=1e3, stop=1e10, per_decade=40, names=("frequency", "loop_re", "loop_im")):
    """Loop gain T(f) on a logarithmic sweep, as ac dec writes it."""
    count = round(math.log10(stop / start) * per_decade)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index in range(count + 1):
            frequency = start * 10 ** (index / per_decade)
            value = gain(frequency)
            handle.write(f"{frequency:.10e} {value.real:.10e} {value.imag:.10e}\n")
    return path


def integrator(unity):
    return lambda f: unity / (1j * f)


def poles(dc_gain, *corners, zeros=()):
    def gain(f):
        value = complex(dc_gain)
        for corner in corners:
            value /= 1 + 1j * f / corner
        for corner in zeros:
            value *= 1 + 1j * f / corner
        return value
    return gain


def two_pole_answer(dc_gain, first, second):
    """Unity-gain frequency and phase margin of A/((1+s/p1)(1+s/p2)), solved exactly."""
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - dc_gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    return unity, margin


run = runner(SCRIPT)


def margins(*args):
    result = run(*args)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


# KNOWN LOOPS

def test_integrator(tmp_path):
    record = write_record(tmp_path / "r.txt", integrator(78e6))
    values = margins("--point", "only", record)
    assert values == {"ugf_mhz": pytest.approx(78.0, abs=1e-4), "pm_deg": pytest.approx(90.0, abs=1e-3)}


def test_integrator_crossing_between_samples(tmp_path):
    record = write_record(tmp_path / "r.txt", integrator(23.46e6), per_decade=7)
    values = margins("--point", "only", record)
    assert values["ugf_mhz"] == pytest.approx(23.46, abs=1e-4)
    assert values["pm_deg"] == pytest.approx(90.0, abs=1e-3)


@pytest.mark.parametrize("dc_gain, first, second", [
    (3800, 20e3, 150e6),
    (1000, 10e3, 20e6),
    (300, 1e6, 5e6),
])
def test_two_poles(tmp_path, dc_gain, first, second):
    record = write_record(tmp_path / "r.txt", poles(dc_gain, first, second), start=10, stop=2e9)
    unity, margin = two_pole_answer(dc_gain, first, second)
    values = margins("--point", "only", record)
    assert values["ugf_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.05)


def test_phase_is_unwrapped_through_minus_180(tmp_path):
    """Three equal poles cross unity at -252.8 degrees, so the margin is negative."""
    dc_gain, corner = 1000, 1e6
    record = write_record(tmp_path / "r.txt", poles(dc_gain, corner, corner, corner), start=10, stop=1e9)
    unity = corner * math.sqrt(dc_gain ** (2 / 3) - 1)
    margin = 180 - 3 * math.degrees(math.atan(unity / corner))
    values = margins("--point", "only", record)
    assert values["ugf_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert margin < -70


def test_phase_that_returns_above_minus_180(tmp_path):
    """Three poles and two zeros: the phase dips to about -220 degrees and recovers before crossover."""
    gain = poles(1e5, 1e3, 1e3, 1e3, zeros=(30e3, 30e3))
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    unity = math.sqrt(low * high)
    margin = 180 + 2 * math.degrees(math.atan(unity / 30e3)) - 3 * math.degrees(math.atan(unity / 1e3))
    assert min(math.degrees(2 * math.atan(f / 30e3) - 3 * math.atan(f / 1e3))
               for f in (3e3, 10e3, 30e3)) < -200

    record = write_record(tmp_path / "r.txt", gain, start=10, stop=1e9)
    values = margins("--point", "only", record)
    assert values["ugf_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.05)


def full_turn_answer(unity, corner):
    """Margin of an integrator behind two all-pass sections, as unwrapped and as reduced."""
    unwrapped = 90 + 4 * math.degrees(math.atan(unity / corner))
    return unwrapped, unwrapped - 360


def test_margin_unwrapped_by_a_full_turn_is_reduced():
    """Two all-pass sections at 5.7 MHz lift the phase of a 62 MHz integrator by 339 degrees."""
    unwrapped, margin = full_turn_answer(62e6, 5.7e6)
    assert unwrapped > 360
    values = margins("--point", "only", CASES / "loop_record_full_turn.txt")
    assert values["ugf_mhz"] == pytest.approx(62.0, abs=1e-3)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.05)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_reduced_margin_is_the_worst(tmp_path, order):
    """The reduced margin, not its unwrapped 429 degrees, is compared with the other point."""
    unwrapped, margin = full_turn_answer(62e6, 5.7e6)
    points = [("0.4", CASES / "loop_record_full_turn.txt"),
              ("1.3", write_record(tmp_path / "steady.txt", STEADY, start=10))]
    arguments = []
    for index in order:
        arguments += ["--point", *points[index]]
    values = margins(*arguments, "--at", "vcm_v")
    assert values["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert values["pm_vcm_v"] == 0.4
    assert values["ugf_mhz"] == pytest.approx(60.0, abs=1e-3)
    assert values["ugf_vcm_v"] == 1.3


def test_margin_below_half_a_turn_lost_fails(tmp_path):
    """Five equal poles cross unity at -377 degrees; adding a turn would read +163."""
    dc_gain, corner = 1000, 1e6
    unity = corner * math.sqrt(dc_gain ** (2 / 5) - 1)
    assert 180 - 5 * math.degrees(math.atan(unity / corner)) < -180
    record = write_record(tmp_path / "r.txt", poles(dc_gain, *[corner] * 5), start=10, stop=1e9)
    result = run("--point", "only", record)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "half a turn" in result.stderr


def test_first_crossing_counts(tmp_path):
    """Zeros lift the gain above 1 again near 300 MHz, and it falls once more near 5 GHz."""
    def gain(f):
        return poles(100, 1e4, 1e5, 1e9, 1e9, zeros=(3e6, 3e6, 3e6))(f)

    low, high = 1e3, 1e6
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    assert abs(gain(1e9)) > 1 > abs(gain(1e11))

    record = write_record(tmp_path / "r.txt", gain, start=10, stop=1e11)
    values = margins("--point", "only", record)
    assert values["ugf_mhz"] == pytest.approx(low / 1e6, rel=2e-3)


# WORST POINT

FAST = integrator(80e6)  # 80 MHz, 90 degrees
SLOW_UNSTEADY = poles(1000, 60e3, 100e6)  # lower crossing and lower margin than FAST
STEADY = integrator(60e6)  # lowest crossing, highest margin
EDGY = poles(3000, 30e3, 70e6)  # higher crossing, lowest margin


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_lowest_crossing_and_lowest_margin_at_different_points(tmp_path, order):
    steady = ("0.4", write_record(tmp_path / "steady.txt", STEADY, start=10))
    edgy = ("1.3", write_record(tmp_path / "edgy.txt", EDGY, start=10))
    edgy_unity, edgy_margin = two_pole_answer(3000, 30e3, 70e6)
    assert edgy_unity > 60e6 and edgy_margin < 90

    arguments = []
    for index in order:
        arguments += ["--point", *(steady, edgy)[index]]
    values = margins(*arguments, "--at", "vcm_v")
    assert values["ugf_mhz"] == pytest.approx(60.0, abs=1e-3)
    assert values["ugf_vcm_v"] == 0.4
    assert values["pm_deg"] == pytest.approx(edgy_margin, abs=0.05)
    assert values["pm_vcm_v"] == 1.3


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_each_point_and_highest_crossing(tmp_path, order):
    points = [("low", STEADY), ("mid", EDGY), ("high", FAST)]
    arguments = []
    for index in order:
        label, gain = points[index]
        arguments += ["--point", label, write_record(tmp_path / f"{label}.txt", gain, start=10)]
    values = margins(*arguments, "--each", "--ugf-name", "crossover", "--highest")
    edgy_unity, edgy_margin = two_pole_answer(3000, 30e3, 70e6)
    assert set(values) == {"crossover_low_mhz", "crossover_mid_mhz", "crossover_high_mhz", "crossover_mhz",
                           "pm_low_deg", "pm_mid_deg", "pm_high_deg", "pm_deg"}
    assert values["crossover_low_mhz"] == pytest.approx(60.0, abs=1e-3)
    assert values["crossover_mid_mhz"] == pytest.approx(edgy_unity / 1e6, rel=2e-3)
    assert values["crossover_high_mhz"] == pytest.approx(80.0, abs=1e-3)
    assert values["crossover_mhz"] == values["crossover_high_mhz"]
    assert values["pm_low_deg"] == pytest.approx(90.0, abs=1e-3)
    assert values["pm_high_deg"] == pytest.approx(90.0, abs=1e-3)
    assert values["pm_mid_deg"] == pytest.approx(edgy_margin, abs=0.05)
    assert values["pm_deg"] == values["pm_mid_deg"]


def test_single_point_is_its_own_worst(tmp_path):
    record = write_record(tmp_path / "r.txt", SLOW_UNSTEADY, start=10)
    unity, margin = two_pole_answer(1000, 60e3, 100e6)
    values = margins("--point", "0.9", record, "--at", "vcm_v")
    assert values == {"ugf_mhz": pytest.approx(unity / 1e6, rel=2e-3), "pm_deg": pytest.approx(margin, abs=0.05),
                      "ugf_vcm_v": 0.9, "pm_vcm_v": 0.9}


# NO CROSSING

def test_gain_that_never_falls_through_one_fails(tmp_path):
    record = write_record(tmp_path / "r.txt", integrator(20e9))
    result = run("--point", "only", record)
    assert result.returncode == 1
    assert "does not fall through 1" in result.stderr
    assert result.stdout == ""


def test_gain_that_starts_below_one_fails(tmp_path):
    record = write_record(tmp_path / "r.txt", integrator(500))
    result = run("--point", "only", record)
    assert result.returncode == 1
    assert result.stdout == ""


def test_one_point_without_crossing_fails_the_run(tmp_path):
    good = write_record(tmp_path / "good.txt", FAST)
    flat = write_record(tmp_path / "flat.txt", lambda f: complex(0.5))
    result = run("--point", "0.4", good, "--point", "1.3", flat, "--at", "vcm_v")
    assert result.returncode == 1
    assert "flat.txt" in result.stderr
    assert result.stdout == ""


def test_inverted_loop_gain_fails(tmp_path):
    """T with the wrong sign reads a margin 180 degrees off, so it is refused."""
    record = write_record(tmp_path / "r.txt", lambda f: -poles(1000, 10e3, 20e6)(f), start=10)
    result = run("--point", "only", record)
    assert result.returncode == 1
    assert "sign" in result.stderr


# BAD INPUT

def test_clean_case_passes():
    values = margins("--point", "only", CASES / "loop_record_clean.txt")
    assert values == {"ugf_mhz": pytest.approx(10.0, abs=1e-4), "pm_deg": pytest.approx(90.0, abs=1e-3)}


@pytest.mark.parametrize("case", ["loop_record_garbled.txt", "loop_record_short_row.txt",
                                  "loop_record_frequency_back.txt"])
def test_bad_record_fails(case):
    result = run("--point", "only", CASES / case)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("loop_margin: ")


def test_missing_record_fails(tmp_path):
    good = write_record(tmp_path / "good.txt", FAST)
    result = run("--point", "0.4", good, "--point", "1.3", tmp_path / "absent.txt", "--at", "vcm_v")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "absent.txt" in result.stderr


def test_unreadable_record_fails(tmp_path):
    folder = tmp_path / "folder.txt"
    folder.mkdir()
    result = run("--point", "only", folder)
    assert result.returncode == 1
    assert result.stdout == ""


def test_no_point_fails():
    result = run("--at", "vcm_v")
    assert result.returncode == 1
    assert result.stdout == ""


def test_empty_record_fails(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("frequency loop_re loop_im\n")
    assert run("--point", "only", path).returncode == 1


def test_complex_vector_written_whole_fails(tmp_path):
    """wrdata names both columns of a complex vector alike, which the record reader refuses."""
    record = write_record(tmp_path / "r.txt", FAST, names=("frequency", "gain", "gain"))
    result = run("--point", "only", record, "--real", "gain", "--imag", "gain")
    assert result.returncode == 1


def test_missing_vector_fails(tmp_path):
    record = write_record(tmp_path / "r.txt", FAST, names=("frequency", "gain_re", "gain_im"))
    result = run("--point", "only", record)
    assert result.returncode == 1
    assert "loop_re" in result.stderr


def test_record_from_a_transient_fails(tmp_path):
    record = write_record(tmp_path / "r.txt", FAST, names=("time", "loop_re", "loop_im"))
    assert run("--point", "only", record).returncode == 1


@pytest.mark.parametrize("labels, options", [
    (("0.4", "0.4"), ()),
    (("low", "high"), ("--at", "vcm_v")),
    (("0.4", "1.3"), ("--each",)),
    (("0.4", "1.3"), ("--pm-name", "pm deg")),
])
def test_bad_labels_fail(tmp_path, labels, options):
    """A repeated label, words where numbers are wanted, and names that cannot form a figure."""
    record = write_record(tmp_path / "r.txt", FAST)
    arguments = []
    for label in labels:
        arguments += ["--point", label, record]
    result = run(*arguments, *options)
    assert result.returncode == 1
    assert result.stdout == ""


# THROUGH THE SIMULATOR

def test_two_pole_loop_through_the_simulator(tmp_path):
    record = tmp_path / "loop.txt"
    deck = (CASES / "loop_two_pole.spice").read_text().replace("@RECORD@", str(record))
    (tmp_path / "loop.spice").write_text(deck)
    subprocess.run(["ngspice", "-b", "loop.spice"], cwd=tmp_path, check=True, capture_output=True, text=True)

    first = 1 / (2 * math.pi * 100e3 * 159.1549431e-12)
    second = 1 / (2 * math.pi * 10e3 * 0.7957747155e-12)
    unity, margin = two_pole_answer(1e-3 * 100e3 * 1e-3 * 10e3, first, second)
    values = margins("--point", "only", record)
    assert values["ugf_mhz"] == pytest.approx(unity / 1e6, rel=1e-3)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.05)
