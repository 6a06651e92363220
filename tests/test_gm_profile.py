import subprocess
from pathlib import Path

import pytest
from script_runs import figures, runner

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "gm_profile.py"
CASES = ROOT / "tests" / "cases"

SWEEP = [0.2 + 0.025 * index for index in range(57)]  # 0.2 V to 1.6 V, as at 1.8 V


def write_record(path, gm, sweep=SWEEP, names=("v-sweep", "gm")):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for point in sweep:
            handle.write(f"{point:.10e} {gm(point):.10e}\n")
    return path


def bumps(*peaks, base=0.5e-3):
    """gm that is flat except for triangles (centre, relative height, half width)."""
    def gm(vcm):
        value = 1.0
        for centre, height, width in peaks:
            value += height * max(0.0, 1 - abs(vcm - centre) / width)
        return base * value
    return gm


run = runner(SCRIPT)


def profile(record, mid=0.9, low=0.2, high=1.6):
    result = run(record, "--mid", mid, "--low", low, "--high", high)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


# KNOWN PROFILES

def test_flat_profile(tmp_path):
    values = profile(write_record(tmp_path / "r.txt", bumps()))
    assert values == {"gm_mid_ms": pytest.approx(0.5), "gm_dev_pct": 0, "gm_worst_vcm_v": 0.2}


@pytest.mark.parametrize("low_height, high_height, worst, deviation", [
    (0.15, 0.05, 0.2, 15.0),
    (0.05, 0.15, 1.6, 15.0),
])
def test_worst_end(tmp_path, low_height, high_height, worst, deviation):
    gm = bumps((0.2, low_height, 0.3), (1.6, high_height, 0.3))
    values = profile(write_record(tmp_path / "r.txt", gm))
    assert values["gm_mid_ms"] == pytest.approx(0.5, abs=1e-5)
    assert values["gm_dev_pct"] == pytest.approx(deviation, abs=1e-3)
    assert values["gm_worst_vcm_v"] == pytest.approx(worst, abs=1e-4)


@pytest.mark.parametrize("dip, peak, worst, deviation", [
    (-0.12, 0.08, 0.45, 12.0),
    (-0.08, 0.12, 1.35, 12.0),
])
def test_dip_against_peak(tmp_path, dip, peak, worst, deviation):
    gm = bumps((0.45, dip, 0.2), (1.35, peak, 0.2))
    values = profile(write_record(tmp_path / "r.txt", gm))
    assert values["gm_dev_pct"] == pytest.approx(deviation, abs=1e-3)
    assert values["gm_worst_vcm_v"] == pytest.approx(worst, abs=1e-4)


@pytest.mark.parametrize("slope, mid, worst", [(0.1, 0.8875, 1.6), (-0.1, 0.9125, 0.2)])
def test_mid_between_sweep_points(tmp_path, slope, mid, worst):
    """A linear gm, so the end with the lower gm is the worst unless the mid leans away from it."""
    gm = lambda vcm: 1e-3 * (1 + slope * (vcm - 0.2))
    values = profile(write_record(tmp_path / "r.txt", gm), mid=mid)
    gm_mid = gm(mid)
    assert values["gm_mid_ms"] == pytest.approx(gm_mid * 1e3, abs=1e-5)
    assert values["gm_dev_pct"] == pytest.approx(100 * abs(gm(worst) / gm_mid - 1), abs=1e-3)
    assert values["gm_worst_vcm_v"] == pytest.approx(worst, abs=1e-4)


def test_points_outside_the_range_do_not_count(tmp_path):
    """Spikes just outside, and a smaller bump exactly on the upper end."""
    gm = bumps((0.175, 0.5, 0.025), (1.625, 0.5, 0.025), (1.55, 0.04, 0.05))
    sweep = [0.15 + 0.025 * index for index in range(61)]
    values = profile(write_record(tmp_path / "r.txt", gm, sweep), mid=0.9, low=0.2, high=1.55)
    assert values["gm_dev_pct"] == pytest.approx(4.0, abs=1e-3)
    assert values["gm_worst_vcm_v"] == pytest.approx(1.55, abs=1e-4)


def test_end_points_printed_with_rounding_count(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("v-sweep gm\n1.9999999999e-01 6e-4\n0.9 5e-4\n1.6000000001 5.5e-4\n")
    values = profile(path)
    assert values["gm_dev_pct"] == pytest.approx(20.0, abs=1e-3)
    assert values["gm_worst_vcm_v"] == pytest.approx(0.2, abs=1e-4)


def test_sweep_and_gm_names(tmp_path):
    record = write_record(tmp_path / "r.txt", bumps((0.2, 0.1, 0.3)), names=("i-sweep", "gm_total"))
    result = run(record, "--sweep", "i-sweep", "--gm", "gm_total", "--mid", 0.9, "--low", 0.2, "--high", 1.6)
    assert figures(result.stdout)["gm_dev_pct"] == pytest.approx(10.0, abs=1e-3)


# BAD INPUT

def test_clean_case_passes():
    values = profile(CASES / "gm_record_clean.txt", mid=0.35, low=0.2, high=0.5)
    assert values["gm_dev_pct"] == pytest.approx(100 * (0.52 - 0.49) / 0.52, abs=1e-3)


@pytest.mark.parametrize("case", ["gm_record_garbled.txt", "gm_record_short_row.txt",
                                  "gm_record_sweep_back.txt"])
def test_bad_record_fails(case):
    result = run(CASES / case, "--mid", 0.35, "--low", 0.2, "--high", 0.5)
    assert result.returncode == 1
    assert "gm_dev_pct" not in result.stdout
    assert result.stderr.startswith("gm_profile: ")


def test_missing_record_fails(tmp_path):
    result = run(tmp_path / "absent.txt", "--mid", 0.9, "--low", 0.2, "--high", 1.6)
    assert result.returncode == 1
    assert "gm_dev_pct" not in result.stdout


def test_missing_gm_fails(tmp_path):
    record = write_record(tmp_path / "r.txt", bumps(), names=("v-sweep", "idiff"))
    assert run(record, "--mid", 0.9, "--low", 0.2, "--high", 1.6).returncode == 1


def test_transient_record_fails(tmp_path):
    record = write_record(tmp_path / "r.txt", bumps(), names=("time", "gm"))
    assert run(record, "--mid", 0.9, "--low", 0.2, "--high", 1.6).returncode == 1


@pytest.mark.parametrize("low, high", [(0.15, 1.6), (0.2, 1.65), (1.6, 0.2), (0.9, 0.9)])
def test_range_not_covered_fails(tmp_path, low, high):
    record = write_record(tmp_path / "r.txt", bumps())
    result = run(record, "--mid", 0.9, "--low", low, "--high", high)
    assert result.returncode == 1
    assert "gm_dev_pct" not in result.stdout


def test_mid_outside_the_range_fails(tmp_path):
    record = write_record(tmp_path / "r.txt", bumps())
    assert run(record, "--mid", 1.7, "--low", 0.2, "--high", 1.6).returncode == 1


@pytest.mark.parametrize("base", [0.0, -0.5e-3])
def test_gm_at_mid_not_positive_fails(tmp_path, base):
    record = write_record(tmp_path / "r.txt", bumps((0.2, 0.1, 0.3), base=base))
    result = run(record, "--mid", 0.9, "--low", 0.2, "--high", 1.6)
    assert result.returncode == 1
    assert "gm_dev_pct" not in result.stdout


def test_no_point_in_a_narrow_range_fails(tmp_path):
    record = write_record(tmp_path / "r.txt", bumps())
    assert run(record, "--mid", 0.905, "--low", 0.901, "--high", 0.91).returncode == 1


# THROUGH THE SIMULATOR

def test_quadratic_gm_through_the_simulator(tmp_path):
    record = tmp_path / "gm.txt"
    deck = (CASES / "gm_bsource.spice").read_text().replace("@RECORD@", str(record))
    (tmp_path / "gm.spice").write_text(deck)
    subprocess.run(["ngspice", "-b", "gm.spice"], cwd=tmp_path, check=True, capture_output=True, text=True)
    values = profile(record)
    assert values["gm_mid_ms"] == pytest.approx(0.5, abs=1e-4)
    assert values["gm_dev_pct"] == pytest.approx(100 * (0.3 * 0.7 ** 2 + 0.05 * 0.7), abs=0.01)
    assert values["gm_worst_vcm_v"] == pytest.approx(1.6, abs=1e-4)
