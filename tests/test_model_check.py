import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model_check  # noqa: E402
from model_check import CheckError  # noqa: E402


def parameters(supply, vos, points=None):
    points = points or [0.2 + 0.025 * index for index in range(len(vos))]
    count = len(points)
    return {
        "supply": supply, "rs": 100.0, "r1": 2.9e3, "r2": 2.8e3, "c1": 16e-12, "c2": 8e-12,
        "slew_rise": 150e6, "slew_fall": 300e6, "vout_min": 0.01, "vout_max": supply - 0.01,
        "points": points, "wu": [2 * 3.14159 * 75e6] * count, "wp2": [2 * 3.14159 * 200e6] * count,
        "cin": [60e-15] * count, "vos": vos,
    }


def table(text, set_name, name):
    line = next(line for line in text.splitlines() if line.startswith(f"`define KOWHAI_PARAMS_{set_name} "))
    entries = re.search(rf"\.{name}\('\{{(.*?), default: 0\.0\}}\)", line).group(1)
    return [float(entry.split(":")[1]) for entry in entries.split(",")]


# HEADER
def test_header_keeps_table_order_and_sets(tmp_path):
    path = tmp_path / "kowhai_params.svh"
    model_check.write_header(path, "tt", {"CORNER": parameters(1.8, [3e-3, -1e-3, 2e-3]),
                                          "LOW": parameters(1.7, [-2e-3, 4e-3, 1e-3])})
    text = path.read_text()
    assert table(text, "CORNER", "vos") == pytest.approx([3e-3, -1e-3, 2e-3])
    assert table(text, "LOW", "vos") == pytest.approx([-2e-3, 4e-3, 1e-3])
    assert "`define KOWHAI_SUPPLY_LOW 1.700000000e+00" in text
    assert ".table_points(3), .table_first(2.000000000e-01), .table_step(2.500000000e-02)" in text
    assert ".slew_rise(1.500000000e+08), .slew_fall(3.000000000e+08)" in text


def test_uneven_points_are_refused(tmp_path):
    with pytest.raises(CheckError, match="evenly"):
        model_check.write_header(tmp_path / "kowhai_params.svh", "tt",
                                 {"CORNER": parameters(1.8, [0.0] * 3, [0.2, 0.225, 0.26])})


def test_table_longer_than_the_model_is_refused(tmp_path):
    with pytest.raises(CheckError, match="does not fit"):
        model_check.write_header(tmp_path / "kowhai_params.svh", "tt", {"CORNER": parameters(1.8, [0.0] * 65)})


# HEADER INTO THE MODEL
@pytest.fixture(scope="module")
def built_model(tmp_path_factory):
    """The model bench built on a header of unequal offsets, a different table for each set."""
    folder = tmp_path_factory.mktemp("model")
    corner = parameters(1.8, [0.2e-3 * index * (-1) ** index for index in range(57)])
    low = parameters(1.7, [-0.3e-3 * index * (-1) ** index for index in range(53)])
    model_check.write_header(folder / "kowhai_params.svh", "tt", {"CORNER": corner, "LOW": low})
    return model_check.Model(model_check.build_model(folder), folder), corner, low


@pytest.mark.parametrize("model_set, index", [("corner", 10), ("corner", 11), ("low", 10), ("fine", 27)])
def test_dc_output_follows_the_set_table(built_model, model_set, index):
    model, corner, low = built_model
    chosen = low if model_set == "low" else corner
    level = chosen["points"][index]
    record = model.run(f"dc_{model_set}_{index}.txt", set=model_set, wave="tone", freq="1e6", amp="0",
                       level=repr(level), stop="2e-6")
    assert record["v(vout)"][-1] == pytest.approx(level + chosen["vos"][index], abs=2e-6)


def test_failed_model_run_names_its_log(built_model):
    model, _, _ = built_model
    with pytest.raises(CheckError, match="bad_set.log"):
        model.run("bad_set.txt", set="nokit", wave="tone", freq="1e6", amp="0", stop="1e-6")


def test_missing_verilator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="verilator"):
        model_check.build_model(tmp_path)


# WHOLE CHECK ON A CHANNEL OF KNOWN ELEMENTS
@pytest.fixture(scope="module")
def known_check(tmp_path_factory):
    """model_check's whole flow on a behavioural op-amp and an ideal network, whose channel the
    model must reproduce."""
    folder = tmp_path_factory.mktemp("check")
    network = (CASES / "block_rc_known.spice").read_text().replace("cmid mid vss 0.5p\n", "")
    netlist = folder / "cells.spice"
    netlist.write_text((CASES / "block_opamp_known.spice").read_text() + network)
    header = folder / "header.spice"
    shutil.copy(CASES / "block_header_ideal.spice", header)
    init = folder / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    patch = pytest.MonkeyPatch()
    patch.setenv("SPICE_USERINIT_DIR", str(init))
    try:
        yield model_check.check(folder, "tt", 1.8, header, netlist)
    finally:
        patch.undo()


def test_known_channel_elements(known_check):
    assert known_check["r1_ohm"] == pytest.approx(3100, rel=1e-4)
    assert known_check["r2_ohm"] == pytest.approx(2700, rel=1e-4)
    assert known_check["c1_pf"] == pytest.approx(16.07, rel=1e-4)
    assert known_check["c2_pf"] == pytest.approx(8.05, rel=1e-4)
    assert known_check["cin_middle_ff"] == pytest.approx(150, rel=0.01)
    assert known_check["rc_admittance_error_pct"] < 0.01


def test_known_channel_agrees_with_its_model(known_check):
    assert known_check["f3db_error_pct"] < 0.2
    assert known_check["f3db_step_pct"] < 0.1
    assert known_check["transistor_thd_dbc"] == pytest.approx(-52.5, abs=1.0)
    assert known_check["thd_error_db"] < 0.1
    assert known_check["slew_rise_v_us"] == pytest.approx(50, rel=0.02)
    assert known_check["slew_fall_v_us"] == pytest.approx(30, rel=0.02)
    assert known_check["sfdr_dbc"] > 20
