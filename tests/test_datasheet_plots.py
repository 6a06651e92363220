import math
from pathlib import Path

import pytest

import transient
from script_runs import runner

# make unit installs matplotlib into the venv that runs these tests, so a missing one fails here
import matplotlib  # noqa: F401

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "datasheet_plots.py"
CASES = ROOT / "tests" / "cases"
PLOTS = ["frequency_response.png", "frequency_response_narrow.png", "step_response.png", "thd_spectrum.png",
         "gm_profile.png"]
CORNERS = {"tt": 4.805e6, "slow": 3.866e6, "fast": 6.059e6}


def write_columns(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def butterworth_db(frequency, f3db):
    return -10 * math.log10(1 + (frequency / f3db) ** 4)


def step(t):
    settle = lambda start, begin, end: end + (begin - end) * math.exp(-max(t - start, 0.0) / 4e-9)
    return settle(20e-9, 0.35, 1.35) if t < 220e-9 else settle(220e-9, 1.35, 0.35)


def tone(t):
    phase = 2 * math.pi * 1e6 * t
    return 0.85 + 0.6 * math.sin(phase) + 6e-4 * math.sin(2 * phase) + 3e-4 * math.sin(3 * phase)


def records(folder):
    """Small records of every kind, and the arguments that name them."""
    arguments = []
    for corner, f3db in CORNERS.items():
        wide = [1e3 * 10 ** (k / 10) for k in range(51)]
        sparse = [1e5 * 10 ** (k / 4) for k in range(12)]
        transistors = write_columns(folder / f"ac_{corner}.txt", ["frequency", "gain_db"],
                                    [(f, butterworth_db(f, f3db)) for f in wide])
        model = write_columns(folder / f"model_{corner}.txt", ["frequency", "gain_db"],
                              [(f, butterworth_db(f, f3db)) for f in sparse])
        gm = write_columns(folder / f"gm_{corner}.txt", ["v-sweep", "gm"],
                           [(0.2 + 0.025 * k, 5e-4 * (1 + 0.05 * math.sin(k / 5))) for k in range(57)])
        narrow = write_columns(folder / f"ac_narrow_{corner}.txt", ["frequency", "gain_db"],
                               [(f, butterworth_db(f, f3db / 2)) for f in wide])
        narrow_model = write_columns(folder / f"model_narrow_{corner}.txt", ["frequency", "gain_db"],
                                     [(f, butterworth_db(f, f3db / 2)) for f in sparse])
        arguments += ["--response", corner, transistors, model, "--gm", corner, gm,
                      "--narrow-response", corner, narrow, narrow_model]

    step_record = transient.write_record(folder / "step.txt", ["v(out)"], [step], 420e-9, 0.5e-9, 2e-9)
    thd_record = transient.write_record(folder / "thd.txt", ["v(vout)"], [tone], 7.01e-6, 0.5e-9, 2e-9)
    long_record = write_columns(folder / "long.txt", ["time", "v(vout)"],
                                [(20e-6 + n * 1e-7, 0.85 + 0.6 * math.sin(2 * math.pi * 97 * n / 1024)
                                  + 1e-3 * math.sin(2 * math.pi * 194 * n / 1024)) for n in range(1024)])
    arguments += ["--step", step_record, "--spectrum", thd_record, long_record, "--cycles", 97]
    return arguments


run = runner(SCRIPT)


def test_every_plot_is_written_and_small(tmp_path):
    out = tmp_path / "plots"
    result = run("--out", out, *records(tmp_path))
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.iterdir()) == sorted(PLOTS)
    for name in PLOTS:
        data = (out / name).read_bytes()
        assert data.startswith(b"\x89PNG")
        assert 5e3 < len(data) < 300e3
        assert str(out / name) in result.stdout


def test_bad_long_record_fails(tmp_path):
    thd_record = transient.write_record(tmp_path / "thd.txt", ["v(vout)"], [tone], 7.01e-6, 0.5e-9, 2e-9)
    result = run("--out", tmp_path / "plots", "--spectrum", thd_record, CASES / "tones_long_count.txt",
                 "--cycles", 3)
    assert result.returncode == 1
    assert result.stderr.startswith("datasheet_plots: ")
    assert "not a power of two" in result.stderr


def test_missing_record_fails(tmp_path):
    result = run("--out", tmp_path / "plots", "--step", tmp_path / "absent.txt")
    assert result.returncode == 1
    assert result.stderr.startswith("datasheet_plots: ")


def test_gm_record_without_the_sweep_scale_fails(tmp_path):
    record = write_columns(tmp_path / "gm.txt", ["vcm", "gm"], [(0.2, 5e-4), (0.225, 5e-4), (0.25, 5e-4)])
    result = run("--out", tmp_path / "plots", "--gm", "tt", record)
    assert result.returncode == 1
    assert "v-sweep" in result.stderr


def test_corner_given_twice_fails(tmp_path):
    record = write_columns(tmp_path / "gm.txt", ["v-sweep", "gm"], [(0.2, 5e-4), (0.225, 5e-4), (0.25, 5e-4)])
    result = run("--out", tmp_path / "plots", "--gm", "tt", record, "--gm", "tt", record)
    assert result.returncode == 1
    assert not (tmp_path / "plots" / "gm_profile.png").exists()


def test_narrow_response_without_gain_fails(tmp_path):
    transistors = write_columns(tmp_path / "ac.txt", ["frequency", "gain_db"], [(1e5, 0.0), (1e6, -0.1)])
    model = write_columns(tmp_path / "model.txt", ["frequency", "gain"], [(1e5, 0.0), (1e6, -0.1)])
    result = run("--out", tmp_path / "plots", "--narrow-response", "tt", transistors, model)
    assert result.returncode == 1
    assert "gain_db" in result.stderr
    assert not (tmp_path / "plots" / "frequency_response_narrow.png").exists()


def test_no_record_fails(tmp_path):
    assert run("--out", tmp_path / "plots").returncode != 0
