import re
import shutil
import subprocess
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
        "cin": [60e-15] * count, "vos": vos, "cmid": 0.2e-12, "cout": 0.1e-12,
        "r1_narrow": 2.95e3, "r2_narrow": 2.85e3, "c1_narrow": 15.9e-12, "c2_narrow": 8.1e-12,
        "cmid_narrow": 0.05e-12, "cout_narrow": 1.3e-12, "c1n": 16.2e-12, "rs1": 30.0,
        "c2n": 7.6e-12, "rs2": 80.0, "zout_num1": 1.57e11, "zout_num0": 4.49e17,
        "zout_den1": 1.05e9, "zout_den0": 8.77e17,
        "lag_rise": [0.1e-9 * index for index in range(count)], "lag_fall": [-0.05e-9] * count,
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
    assert table(text, "CORNER", "lag_rise") == pytest.approx([0.0, 0.1e-9, 0.2e-9])
    assert table(text, "LOW", "lag_fall") == pytest.approx([-0.05e-9] * 3)
    assert "`define KOWHAI_SUPPLY_LOW 1.700000000e+00" in text
    assert ".table_points(3), .table_first(2.000000000e-01), .table_step(2.500000000e-02)" in text
    assert ".slew_rise(1.500000000e+08), .slew_fall(3.000000000e+08)" in text
    assert ".c1n(1.620000000e-11), .rs1(3.000000000e+01), .c2n(7.600000000e-12), .rs2(8.000000000e+01)" in text
    assert ".cmid(2.000000000e-13), .cout(1.000000000e-13), .r1_narrow(2.950000000e+03)" in text
    assert ".zout_num1(1.570000000e+11), .zout_num0(4.490000000e+17)" in text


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
    network = (CASES / "block_rc_known.spice").read_text()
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
    assert known_check["cmid_ff"] == pytest.approx(500, rel=1e-3)
    assert known_check["cout_ff"] == pytest.approx(300, rel=1e-3)
    assert known_check["c1n_pf"] == pytest.approx(15.9, rel=1e-4)
    assert known_check["rs2_ohm"] == pytest.approx(120, rel=1e-4)
    assert known_check["rc_admittance_error_pct"] < 0.01
    assert known_check["rc_narrow_admittance_error_pct"] < 0.01


def test_known_channel_agrees_with_its_model(known_check):
    assert known_check["f3db_error_pct"] < 0.2
    assert known_check["f3db_step_pct"] < 0.1
    assert known_check["transistor_thd_dbc"] == pytest.approx(-52.5, abs=1.0)
    assert known_check["thd_error_db"] < 0.1
    assert known_check["slew_rise_v_us"] == pytest.approx(50, rel=0.02)
    assert known_check["slew_fall_v_us"] == pytest.approx(30, rel=0.02)
    assert known_check["sfdr_dbc"] > 20


def test_known_channel_narrow_and_stop_band(known_check):
    assert known_check["transistor_f3db_narrow_mhz"] < 0.55 * known_check["transistor_f3db_mhz"]
    assert known_check["f3db_narrow_error_pct"] < 0.3
    assert known_check["stop_band_error_db"] < 0.5
    assert known_check["stop_band_narrow_error_db"] < 0.5


def test_known_channel_harmonics(known_check):
    """The behavioural op-amp's input-dependent wu and offset give a second and third harmonic that
    the model's tables carry."""
    assert known_check["harmonic_2_transistor_dbc"] > -80
    assert known_check["harmonics_error_db"] < 1.0


# COMPARISONS
@pytest.mark.parametrize("pairs, gap, where", [
    ([(10e6, -20.0, -20.5), (40e6, -34.0, -36.0)], 2.0, 40e6),
    ([(10e6, -20.0, -22.0), (40e6, -34.0, -34.5)], 2.0, 10e6),
    ([(10e6, -23.0, -20.0), (40e6, -34.0, -35.0)], 3.0, 10e6),
])
def test_worst_gap_either_way(pairs, gap, where):
    assert model_check.worst_gap(pairs) == pytest.approx((gap, where))


def test_no_gains_fail():
    with pytest.raises(CheckError):
        model_check.worst_gap([])


def test_stop_band_points_every_fifth_and_the_last():
    frequencies = [1e6 * 10 ** (index / 200) for index in range(401)]
    response = {"frequency": frequencies, "gain_db": [-index / 10 for index in range(401)]}
    chosen = model_check.stop_band_points(response)
    assert chosen[0][0] == pytest.approx(10e6) and chosen[-1][0] <= 50e6 * (1 + 1e-9)
    assert chosen[-1][0] == pytest.approx(max(f for f in frequencies if f <= 50e6 * (1 + 1e-9)))
    inside = [f for f in frequencies if 10e6 * (1 - 1e-9) <= f <= 50e6 * (1 + 1e-9)]
    assert len(chosen) == len(inside[::5]) + (0 if (len(inside) - 1) % 5 == 0 else 1)
    assert all(gain == -frequencies.index(f) / 10 for f, gain in chosen)


def test_stop_band_outside_the_record_fails():
    response = {"frequency": [1e3, 1e6, 5e6], "gain_db": [0.0, -1.0, -3.0]}
    with pytest.raises(CheckError, match="points from"):
        model_check.stop_band_points(response)


@pytest.mark.parametrize("model, transistor, gap, order", [
    ({2: -66.0, 3: -70.0, 4: -90.0}, {2: -67.0, 3: -74.0, 4: -99.0}, 4.0, 3),
    ({2: -70.0, 3: -66.0, 4: -90.0}, {2: -74.0, 3: -67.0, 4: -99.0}, 4.0, 2),
    ({2: -66.0, 3: -77.0, 4: -60.0}, {2: -67.0, 3: -79.0, 4: -85.0}, 2.0, 3),
])
def test_harmonic_gap_over_the_transistors_harmonics_above_the_floor(model, transistor, gap, order):
    assert model_check.harmonic_gap(model, transistor) == pytest.approx((gap, order))


def test_harmonics_all_below_the_floor_fail():
    with pytest.raises(CheckError, match="no harmonic above"):
        model_check.harmonic_gap({2: -70.0, 3: -75.0}, {2: -85.0, 3: -90.0})


def test_harmonics_of_different_orders_fail():
    with pytest.raises(CheckError, match="different orders"):
        model_check.harmonic_gap({2: -70.0, 3: -75.0}, {2: -70.0, 4: -75.0})


# STEP BOUND
def test_clock_beyond_the_step_bound_stops_the_model(tmp_path):
    """The model picks its sub-steps from the clock, and stops where even 100000 would not hold it."""
    bench = tmp_path / "tb_bound.sv"
    bench.write_text("""
module tb_bound;
  logic clk = 1'b0;
  real vout;
  kowhai_channel #(.tstep(1e-3)) model (.clk(clk), .vin(0.9), .narrow(1'b0), .vout(vout));
  initial begin
    #1 clk = 1'b1;
    #1 $display("vout %f", vout);
    $finish;
  end
endmodule
""")
    build = subprocess.run(["verilator", "--binary", "--timing", "--build-jobs", "1", "-Wno-fatal",
                            "--Mdir", str(tmp_path / "obj"), "--top-module", "tb_bound",
                            str(ROOT / "model" / "kowhai_channel.sv"), str(bench)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    result = subprocess.run([str(tmp_path / "obj" / "Vtb_bound")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "breaks the step bound" in result.stdout + result.stderr
