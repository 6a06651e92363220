import math
import shutil
import sys
from pathlib import Path

import pytest

import transient

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "scripts"))
import block_params  # noqa: E402
from block_params import BlockError, BlockRuns  # noqa: E402

OMEGA = 2 * math.pi * 1e6


@pytest.fixture(autouse=True)
def spice_init(tmp_path_factory, monkeypatch):
    folder = tmp_path_factory.mktemp("init")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    return folder


@pytest.fixture
def empty_header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* no kit\n")
    return path


def runs_on(folder, netlist, header=CASES / "block_header_ideal.spice", root=ROOT):
    return BlockRuns(folder / "run", header, netlist, root)


# TWO-POLE FIT

def two_pole(wu, wp2):
    return lambda f: wu * wp2 / (2j * math.pi * f * (2j * math.pi * f + wp2))


def two_pole_answer(wu, wp2):
    """Gain at 1 MHz and phase margin of wu wp2 / (s (s + wp2)), solved exactly."""
    unity = math.sqrt((-wp2 ** 2 + math.sqrt(wp2 ** 4 + 4 * (wu * wp2) ** 2)) / 2)
    return abs(two_pole(wu, wp2)(1e6)), 90 - math.degrees(math.atan(unity / wp2))


@pytest.mark.parametrize("wu_mhz, wp2_mhz", [(74.0, 210.0), (60.0, 120.0), (80.0, 60.0), (5.0, 900.0)])
def test_fit_gives_back_the_poles(wu_mhz, wp2_mhz):
    wu, wp2 = 2 * math.pi * wu_mhz * 1e6, 2 * math.pi * wp2_mhz * 1e6
    gain, margin = two_pole_answer(wu, wp2)
    fitted = block_params.two_pole_fit(gain, margin)
    assert fitted == pytest.approx((wu, wp2), rel=1e-9)


def test_fit_from_a_sampled_loop_gain():
    """The crossover read from 40 points a decade, as the loop records give it."""
    wu, wp2 = 2 * math.pi * 74e6, 2 * math.pi * 210e6
    gain = two_pole(wu, wp2)
    frequency = [1e5 * 10 ** (index / 40) for index in range(201)]
    values = [gain(f) for f in frequency]
    unity, margin = block_params.crossover(frequency, [v.real for v in values], [v.imag for v in values])
    fitted = block_params.two_pole_fit(abs(values[40]), margin)
    assert fitted == pytest.approx((wu, wp2), rel=3e-3)


@pytest.mark.parametrize("gain, margin", [(70.0, 90.0), (70.0, 95.0), (70.0, 0.0), (70.0, -10.0),
                                          (0.0, 60.0), (-3.0, 60.0), (math.nan, 60.0), (70.0, math.nan)])
def test_fit_without_solution_fails(gain, margin):
    with pytest.raises(BlockError):
        block_params.two_pole_fit(gain, margin)


# NETWORK

def series_parallel(r1, r2, c1, c2, omega):
    """Port admittances of the network by hand, each other port at AC ground."""
    s = 1j * omega
    return {"in": 1 / (r1 + 1 / (1 / r2 + s * c1)),
            "inp": s * c2 + 1 / (r2 + 1 / (1 / r1 + s * c1)),
            "out": 1 / (1 / (s * c1) + 1 / (1 / r1 + 1 / r2))}


def network(narrow=False, **changes):
    elements = {"r1": 2827.4, "r2": 2910.0, "c1": 16.04e-12, "c2": 8.03e-12, "cmid": 0.0, "cout": 0.0}
    if narrow:
        elements.update({"c1n": 15.9e-12, "rs1": 80.0, "c2n": 8.1e-12, "rs2": 120.0})
    elements.update(changes)
    return elements


def test_admittance_formula():
    formula = block_params.network_admittances(network(), OMEGA)
    for port, admittance in series_parallel(2827.4, 2910.0, 16.04e-12, 8.03e-12, OMEGA).items():
        assert abs(formula[port] - admittance) < 1e-12 * abs(admittance)


def test_admittance_formula_with_shunts():
    s = 1j * OMEGA
    formula = block_params.network_admittances(network(cmid=0.5e-12, cout=0.3e-12), OMEGA)
    to_mid = {"in": 1 / 2827.4, "inp": 1 / 2910.0, "out": s * 16.04e-12}
    total = sum(to_mid.values()) + s * 0.5e-12
    for port, branch in to_mid.items():
        expected = branch * (1 - branch / total) + {"in": 0, "inp": s * 8.03e-12, "out": s * 0.3e-12}[port]
        assert abs(formula[port] - expected) < 1e-12 * abs(expected)


def test_banks_with_shorted_switches_add_to_the_capacitors():
    formula = block_params.network_admittances(network(True, rs1=1e-9, rs2=1e-9), OMEGA)
    doubled = series_parallel(2827.4, 2910.0, 16.04e-12 + 15.9e-12, 8.03e-12 + 8.1e-12, OMEGA)
    for port, admittance in doubled.items():
        assert abs(formula[port] - admittance) < 1e-9 * abs(admittance)


def test_switch_resistance_moves_the_admittances():
    """80 ohm before 16 pF moves the out admittance by about 0.6 % at 1 MHz, and twice that at 160 ohm."""
    shorted = block_params.network_admittances(network(True, rs1=1e-9, rs2=1e-9), OMEGA)
    moved = [abs(block_params.network_admittances(network(True, rs1=value), OMEGA)["out"] / shorted["out"] - 1)
             for value in (80.0, 160.0)]
    assert 0.002 < moved[0] < 0.02
    assert moved[1] == pytest.approx(2 * moved[0], rel=0.1)


@pytest.mark.parametrize("narrow", [False, True])
def test_elements_of_a_known_network(tmp_path, empty_header, narrow):
    """block_rc_known.spice: 3100 and 2700 ohm, 16.07 and 8.05 pF, 0.5 pF on mid and 0.3 pF on out,
    and banks of 15.9 pF behind 80 ohm and 8.1 pF behind 120 ohm."""
    known = {"r1": 3100.0, "r2": 2700.0, "c1": 16.07e-12, "c2": 8.05e-12, "cmid": 0.5e-12, "cout": 0.3e-12}
    if narrow:
        known.update({"c1n": 15.9e-12, "rs1": 80.0, "c2n": 8.1e-12, "rs2": 120.0})
    runs = runs_on(tmp_path, CASES / "block_rc_known.spice", header=empty_header)
    found = runs.network_elements(1.8, narrow)
    for name, value in known.items():
        assert found[name] == pytest.approx(value, rel=1e-4), name
    assert ("c1n" in found) == narrow
    assert found["admittance_error_pct"] < 1e-3

    # Read from the port admittances alone, the capacitors would be far off (design review, M1).
    assert found["admittances"]["inp"].imag / OMEGA > 1.3 * known["c2"]


@pytest.mark.parametrize("narrow", [False, True])
def test_element_the_model_lacks_shows_in_the_admittances(tmp_path, empty_header, narrow):
    """2 pF on in, which the model has no place for, misses the in admittance by several %."""
    netlist = tmp_path / "rc.spice"
    netlist.write_text((CASES / "block_rc_known.spice").read_text().replace(
        "cout out vss 0.3p\n", "cout out vss 0.3p\ncextra in vss 2p\n"))
    found = runs_on(tmp_path, netlist, header=empty_header).network_elements(1.8, narrow)
    assert 1 < found["admittance_error_pct"] < 20


def test_bank_without_switch_loss_fails():
    with pytest.raises(BlockError, match="switch conductance"):
        block_params.branch_split(24e-12 + 0j, 0.02 + 0.0j, OMEGA)


@pytest.mark.parametrize("total", [16e-12 + 1e-14j, -16e-12 - 1e-16j])
def test_bank_of_the_wrong_sign_fails(total):
    with pytest.raises(BlockError, match="bank reads"):
        block_params.branch_split(total, 0.01 - 100j, OMEGA)


# OUTPUT IMPEDANCE

def loaded_inductor(resistance, inductance, load):
    """(R + sL) beside C, which has exactly the fitted form."""
    return {"zout_num1": 1 / load, "zout_num0": resistance / (inductance * load),
            "zout_den1": resistance / inductance, "zout_den0": 1 / (inductance * load)}


def impedance_record(coefficients, start=1e6):
    frequencies = [start * 10 ** (index / 40) for index in range(81)]
    return frequencies, [block_params.impedance_of(coefficients, f) for f in frequencies]


@pytest.mark.parametrize("resistance, inductance", [(0.5, 0.17e-6), (8.0, 0.05e-6)])
def test_output_impedance_fit_gives_back_its_form(resistance, inductance):
    """The resistance is read at 1 MHz, where the inductor adds a little to it."""
    known = loaded_inductor(resistance, inductance, 3e-12)
    fitted = block_params.fit_output_impedance(*impedance_record(known))
    for name, value in known.items():
        assert fitted[name] == pytest.approx(value, rel=5e-3), name
    assert fitted["zout_fit_magnitude_pct"] < 0.01
    assert fitted["zout_fit_phase_deg"] < 0.01


def test_output_impedance_fit_reports_its_error():
    """A third-order impedance: the fit holds the band and says how far it is off there."""
    known = loaded_inductor(0.5, 0.17e-6, 3e-12)
    frequencies, values = impedance_record(known)
    values = [value / (1 + 2j * math.pi * f / (2 * math.pi * 400e6)) for f, value in zip(frequencies, values)]
    fitted = block_params.fit_output_impedance(frequencies, values)
    assert 0.001 < fitted["zout_fit_magnitude_pct"] + fitted["zout_fit_phase_deg"] < 5
    at_40mhz = block_params.impedance_of(fitted, 40e6)
    exact = block_params.impedance_of(known, 40e6) / (1 + 0.1j)
    assert abs(at_40mhz / exact - 1) < 0.02


def test_output_impedance_record_above_1mhz_fails():
    with pytest.raises(BlockError, match="starts at"):
        block_params.fit_output_impedance(*impedance_record(loaded_inductor(0.5, 0.17e-6, 3e-12), 2e6))


def test_output_impedance_without_band_points_fails():
    frequencies, values = impedance_record(loaded_inductor(0.5, 0.17e-6, 3e-12))
    kept = [index for index, f in enumerate(frequencies) if f < 30e6 or f > 50e6 or f < 32e6]
    with pytest.raises(BlockError, match="3 needed"):
        block_params.fit_output_impedance([frequencies[i] for i in kept], [values[i] for i in kept])


def test_negative_output_resistance_fails():
    frequencies, values = impedance_record(loaded_inductor(-0.5, 0.17e-6, 3e-12))
    with pytest.raises(BlockError, match="stable, positive-real"):
        block_params.fit_output_impedance(frequencies, values)


def test_table_points():
    assert len(block_params.table_points(1.8)) == 57
    assert len(block_params.table_points(1.7)) == 53
    points = block_params.table_points(1.9)
    assert len(points) == 61
    assert points[0] == 0.2 and points[-1] == pytest.approx(1.7, abs=1e-12)
    with pytest.raises(BlockError):
        block_params.table_points(1.81)


# OP-AMP

WU = 2 * math.pi * 60e6  # at 0.9 V, rising 30 % a volt
WP2 = 2 * math.pi * 120e6
CIN = 150e-15
CGS = 20e-15  # inp to inn, bootstrapped by the closed loop


def known_wu(level):
    return WU * (1 + 0.3 * (level - 0.9))


def known_vos(level):
    return 2.5e-3 + 2e-3 * (level - 0.9)


def known_cin(level):
    """Im(Y)/w at inp with the loop closed: cin plus cgs times Re(1 - vinn/vinp)."""
    s = 1j * OMEGA
    loop = known_wu(level) * WP2 / (s * (s + WP2))
    follows = (1 + 2e-3) * loop / (1 + loop)
    return CIN + CGS * (1 - follows).real


def test_opamp_tables_of_a_known_follower(tmp_path):
    runs = runs_on(tmp_path, CASES / "block_opamp_known.spice")
    tables = runs.opamp_tables(1.8)
    points = tables["points"]
    assert points == block_params.table_points(1.8)
    assert len(tables["wu"]) == len(tables["wp2"]) == len(tables["cin"]) == len(points)
    for index, level in enumerate(points):
        assert tables["wu"][index] == pytest.approx(known_wu(level), rel=0.01)
        assert tables["wp2"][index] == pytest.approx(WP2, rel=0.01)
        assert tables["cin"][index] == pytest.approx(known_cin(level), rel=0.002)


def test_follower_dc_of_a_known_follower(tmp_path):
    runs = runs_on(tmp_path, CASES / "block_opamp_known.spice")
    found = runs.follower_dc(1.8)
    assert found["points"] == block_params.table_points(1.8)
    for level, vos in zip(found["points"], found["vos"]):
        assert vos == pytest.approx(known_vos(level), abs=5e-6)
    assert found["vout_min"] == pytest.approx(0.05, abs=1e-6)
    assert found["vout_max"] == pytest.approx(1.72, abs=1e-6)


def test_follower_slew_of_a_known_follower(tmp_path):
    runs = runs_on(tmp_path, CASES / "block_opamp_known.spice")
    found = runs.follower_slew(1.8)
    assert found["slew_rise"] == pytest.approx(50e6, rel=0.01)
    assert found["slew_fall"] == pytest.approx(30e6, rel=0.01)


# SLOPES

def trapezoid(rise, fall):
    """0.35 V, up to 1.35 V at `rise` V/s from 25 ns, back down at `fall` V/s from 230 ns."""
    def value(t):
        up = min(max((t - 25e-9) * rise, 0), 1)
        down = min(max((t - 230e-9) * fall, 0), 1)
        return 0.35 + up - down
    return value


@pytest.mark.parametrize("rise, fall", [(300e6, 120e6), (120e6, 300e6)])
def test_slopes_of_known_edges(tmp_path, rise, fall):
    record = transient.write_record(tmp_path / "step.txt", ["v(out)"], [trapezoid(rise, fall)], 420e-9,
                                    0.05e-9, 0.3e-9)
    assert block_params.step_slopes(record) == pytest.approx((rise, fall), rel=1e-6)


def test_slope_of_a_smooth_edge_on_uneven_steps(tmp_path):
    """1 V tanh edge of 3 ns: its steepest 1 ns secant is 2 b tanh(span / 2 tau) / span."""
    tau, half = 3e-9, 0.5

    def edge(t):
        return 0.85 + half * math.tanh((t - 60e-9) / tau) - half * math.tanh((t - 300e-9) / (2 * tau))

    record = transient.write_record(tmp_path / "step.txt", ["v(out)"], [edge], 420e-9, 0.005e-9, 0.05e-9)
    rise, fall = block_params.step_slopes(record)
    span = block_params.SLOPE_SPAN
    assert rise == pytest.approx(2 * half * math.tanh(span / (2 * tau)) / span, rel=2e-3)
    assert fall == pytest.approx(2 * half * math.tanh(span / (4 * tau)) / span, rel=2e-3)


def test_close_samples_make_no_spike(tmp_path):
    """Two samples 1 fs apart with 10 uV between them: 1e10 V/s by the samples, nothing over 1 ns."""
    path = transient.write_record(tmp_path / "step.txt", ["v(out)"], [trapezoid(100e6, 100e6)], 420e-9,
                                  0.05e-9, 0.3e-9)
    lines = path.read_text().splitlines()
    rows = [[float(field) for field in line.split()] for line in lines[1:]]
    index = next(number for number, row in enumerate(rows) if row[0] > 100e-9)
    t, v = rows[index]
    rows.insert(index + 1, [t + 1e-15, v + 1e-5])
    path.write_text("\n".join([lines[0]] + [f"{a:.15e} {b:.12e}" for a, b in rows]) + "\n")
    assert block_params.step_slopes(path) == pytest.approx((100e6, 100e6), rel=1e-3)


def test_flat_record_fails(tmp_path):
    record = transient.write_record(tmp_path / "step.txt", ["v(out)"], [lambda t: 0.35], 420e-9)
    with pytest.raises(BlockError, match="does not rise"):
        block_params.step_slopes(record)


def test_short_record_fails(tmp_path):
    record = transient.write_record(tmp_path / "step.txt", ["v(out)"], [trapezoid(1e8, 1e8)], 300e-9)
    with pytest.raises(BlockError, match="outside the record"):
        block_params.step_slopes(record)


def test_garbled_record_fails():
    with pytest.raises(BlockError, match="not a number"):
        block_params.step_slopes(CASES / "block_step_garbled.txt")


def test_absent_record_fails(tmp_path):
    with pytest.raises(BlockError, match="absent.txt"):
        block_params.step_slopes(tmp_path / "absent.txt")


# RUNNER

def small_deck(runs, control):
    return runs.deck("runner check", ["v1 a 0 dc 1", "r1 a 0 1k", ".control", *control, ".endc"])


def test_runner_reads_figures_and_keeps_the_deck(tmp_path, empty_header):
    runs = runs_on(tmp_path, empty_header, header=empty_header)
    text = small_deck(runs, ["op", "let current_ma = -i(v1)*1000", "print current_ma",
                             "set wr_singlescale", "wrdata kept.txt v(a)"])
    figures = runs.run("check", "deck", text, ["kept.txt"], ["current_ma"])
    assert figures == {"current_ma": pytest.approx(1.0)}
    folder = tmp_path / "run" / "check"
    assert {path.name for path in folder.iterdir()} == {"deck.spice", "deck.log", "kept.txt"}
    assert (folder / "deck.spice").read_text().startswith("* runner check\n")
    assert "check/deck" in runs.cpu_seconds


def test_missing_record_fails(tmp_path, empty_header):
    runs = runs_on(tmp_path, empty_header, header=empty_header)
    with pytest.raises(BlockError, match="no record kept.txt"):
        runs.run("check", "deck", small_deck(runs, ["op"]), ["kept.txt"])


def test_stale_record_is_not_taken(tmp_path, empty_header):
    runs = runs_on(tmp_path, empty_header, header=empty_header)
    (tmp_path / "run" / "check").mkdir(parents=True)
    (tmp_path / "run" / "check" / "kept.txt").write_text("left from an earlier run\n")
    with pytest.raises(BlockError, match="no record kept.txt"):
        runs.run("check", "deck", small_deck(runs, ["op"]), ["kept.txt"])


def test_missing_figure_fails(tmp_path, empty_header):
    """ngspice takes no notice of a script's exit status, so only the absent figure shows it."""
    script = tmp_path / "fails.py"
    script.write_text("raise SystemExit(1)\n")
    runs = runs_on(tmp_path, empty_header, header=empty_header)
    text = small_deck(runs, ["op", f"shell {sys.executable} {script}"])
    with pytest.raises(BlockError, match="no figure thd_dbc"):
        runs.run("check", "deck", text, figures=["thd_dbc"])


def test_ngspice_error_names_the_log_and_line(tmp_path, empty_header):
    runs = runs_on(tmp_path, empty_header, header=empty_header)
    with pytest.raises(BlockError) as caught:
        runs.run("check", "deck", small_deck(runs, ["op", "let y = v(a)*nosuch"]))
    message = str(caught.value)
    assert str(tmp_path / "run" / "check" / "deck.log") in message
    assert "nosuch" in message


def test_ngspice_exit_status_fails(tmp_path, empty_header):
    runs = runs_on(tmp_path, empty_header, header=empty_header)
    absent = f".include {tmp_path / 'absent.spice'}"
    text = small_deck(runs, ["op"]).replace("v1 a 0 dc 1", f"{absent}\nv1 a 0 dc 1")
    with pytest.raises(BlockError, match="absent.spice"):
        runs.run("check", "deck", text)


@pytest.mark.parametrize("line, flagged", [
    ("Note: Transient op finished successfully", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-08, timestep = 1.25e-22: trouble with node", True),
    ("tran simulation(s) aborted", True),
    ("Warning from checkvalid: vector nosuch is not available or has zero length.", True),
    ("Error: measure  f3db  when(WHEN) : out of interval", True),
    ("Note: Dynamic gmin stepping completed", False),
    ("Warning: Dynamic gmin stepping failed", False),
    ("option SCALE: Scale is set to 1e-06 for instance and model parameters", False),
])
def test_log_lines(line, flagged):
    found = block_params.log_problem(["Circuit: * deck", line, "No. of Data Rows : 1"])
    assert found == ((2, line) if flagged else None)


def test_init_file_without_hsa_fails(tmp_path, empty_header, spice_init, monkeypatch):
    runs = runs_on(tmp_path, empty_header, header=empty_header)
    (spice_init / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(BlockError, match="ngbehavior=hsa"):
        runs.run("check", "deck", small_deck(runs, ["op"]))
    monkeypatch.delenv("SPICE_USERINIT_DIR")
    with pytest.raises(BlockError, match="SPICE_USERINIT_DIR"):
        runs.run("check", "deck", small_deck(runs, ["op"]))


def test_environment_names_the_files(tmp_path, empty_header, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(empty_header))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(BlockError, match="SIGNOFF_NETLIST"):
        BlockRuns.from_environment()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "block_rc_known.spice"))
    runs = BlockRuns.from_environment()
    assert runs.folder == tmp_path / "run" and runs.header == empty_header


# CHANNEL BENCHES

@pytest.fixture
def known_project(tmp_path):
    """The project's own channel benches and tone script around an ideal channel of known response."""
    root = tmp_path / "project"
    for folder in ("benches", "spice", "scripts"):
        (root / folder).mkdir(parents=True)
    for name in ("benches/filter_ac.spice", "benches/filter_thd.spice", "scripts/chan_tones.py",
                 "scripts/records.py"):
        shutil.copy(ROOT / name, root / name)
    shutil.copy(CASES / "block_channel_known.spice", root / "spice" / "channel.spice")
    (root / "cells.spice").write_text("* cells come from the channel file\n")
    return root


def known_f3db_mhz(supply):
    return 1 / (2 * math.pi * (100 + 1000 * supply) * 10e-12) / 1e6


def test_channel_f3db_at_the_header_supply(tmp_path, known_project):
    runs = runs_on(tmp_path, known_project / "cells.spice", root=known_project)
    assert runs.channel_f3db() == pytest.approx(known_f3db_mhz(1.8), rel=1e-3)
    deck = (tmp_path / "run" / "channel_ac" / "filter_ac.spice").read_text().splitlines()
    assert deck[0] == (ROOT / "benches" / "filter_ac.spice").read_text().splitlines()[0]
    assert deck[1] == f".include {CASES / 'block_header_ideal.spice'}"
    assert deck[2] == f".include {known_project / 'cells.spice'}"
    assert f".include {known_project / 'spice' / 'channel.spice'}" in deck


def test_channel_f3db_at_another_supply(tmp_path, known_project):
    runs = runs_on(tmp_path, known_project / "cells.spice", root=known_project)
    assert runs.channel_f3db(1.7) == pytest.approx(known_f3db_mhz(1.7), rel=1e-3)


def test_channel_thd_at_low_supply(tmp_path, known_project):
    """The cubic output on a 0.6 V tone, after the RC's loss at 1 MHz."""
    runs = runs_on(tmp_path, known_project / "cells.spice", root=known_project)
    amplitude = 0.6 / abs(1 + 1j * 1 / known_f3db_mhz(1.7))
    third = 0.01 * amplitude ** 3 / 4
    expected = 20 * math.log10(third / (amplitude + 3 * third))
    assert runs.channel_thd(1.7) == pytest.approx(expected, abs=0.05)
    assert (tmp_path / "run" / "channel_thd_1700mv" / "thd_record.txt").is_file()


def test_channel_thd_without_its_figure_fails(tmp_path, known_project):
    (known_project / "scripts" / "chan_tones.py").write_text("raise SystemExit(1)\n")
    runs = runs_on(tmp_path, known_project / "cells.spice", root=known_project)
    with pytest.raises(BlockError, match="no figure thd_dbc"):
        runs.channel_thd(1.7)


def test_bench_that_wires_its_own_channel_fails(tmp_path, known_project):
    bench = known_project / "benches" / "filter_ac.spice"
    bench.write_text(bench.read_text().replace(".include $ROOT/spice/channel.spice", ""))
    runs = runs_on(tmp_path, known_project / "cells.spice", root=known_project)
    with pytest.raises(BlockError, match="spice/channel.spice"):
        runs.channel_f3db()


# SLOPE OFFSETS

def follower_on_a_tone(lag_rise, lag_fall, wu=2 * math.pi * 70e6, wp2=2 * math.pi * 200e6, vos=-0.4e-3):
    """A follower whose error is the model loop's on a slow tone plus lag times the slope, with the lag
    a function of the input in each direction."""
    omega = 2 * math.pi * 1e6
    time = [index * 0.5e-9 for index in range(6021)]
    inp, out = [], []
    for moment in time:
        v = 0.9 + 0.6 * math.sin(omega * moment)
        slope = 0.6 * omega * math.cos(omega * moment)
        curve = -0.6 * omega ** 2 * math.sin(omega * moment)
        lag = lag_rise(v) if slope > 0 else lag_fall(v)
        error = vos - slope / wu - curve * (1 / (wu * wp2) - 1 / wu ** 2) + lag * slope
        inp.append(v)
        out.append(v + error)
    points = block_params.table_points(1.8)
    tables = {"points": points, "wu": [wu] * len(points), "wp2": [wp2] * len(points),
              "vos": [vos] * len(points)}
    return time, inp, out, tables


def test_slope_offsets_of_a_known_follower():
    """0.3 ns rising near the lower edge, 0.1 ns falling everywhere; the peaks and the grid's ends carry
    no slope."""
    rise = lambda v: 0.3e-9 if 0.55 <= v <= 0.7 else 0.0  # noqa: E731
    time, inp, out, tables = follower_on_a_tone(rise, lambda v: 0.1e-9)
    lags = block_params.slope_offsets(time, inp, out, tables)
    points = tables["points"]
    for index, level in enumerate(points):
        if level < 0.31 or level > 1.49:
            assert lags["lag_rise"][index] == 0.0 and lags["lag_fall"][index] == 0.0
        elif 0.4 < level < 1.4:
            assert lags["lag_fall"][index] == pytest.approx(0.1e-9, abs=0.005e-9)
            if 0.575 <= level <= 0.675:
                assert lags["lag_rise"][index] == pytest.approx(0.3e-9, abs=0.01e-9)
            elif level < 0.525 or level > 0.725:
                assert abs(lags["lag_rise"][index]) < 0.005e-9


def test_slope_offsets_without_lag_are_zero():
    time, inp, out, tables = follower_on_a_tone(lambda v: 0.0, lambda v: 0.0)
    lags = block_params.slope_offsets(time, inp, out, tables)
    assert max(abs(value) for value in lags["lag_rise"] + lags["lag_fall"]) < 0.002e-9


def test_slope_offsets_of_a_short_record_fail():
    time, inp, out, tables = follower_on_a_tone(lambda v: 0.0, lambda v: 0.0)
    with pytest.raises(BlockError, match="does not cover"):
        block_params.slope_offsets(time[:4000], inp[:4000], out[:4000], tables)


def test_slope_offsets_of_a_still_input_fail():
    time, _, out, tables = follower_on_a_tone(lambda v: 0.0, lambda v: 0.0)
    with pytest.raises(BlockError, match="does not move"):
        block_params.slope_offsets(time, [0.9] * len(time), out, tables)
