import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "rc_switches.spice"
KNOWN = ROOT / "tests" / "cases" / "rc_switches_known.spice"
LEVELS = [0.25 + 0.025 * k for k in range(49)]


def run(tmp_path, network, params=""):
    """The bench deck on the network given, at 1.8 V; its figures by name, and its log."""
    text = DECK.read_text().replace(".include $ROOT/spice/rc_network.spice",
                                    f".param vdd=1.8\n{network}\n{params}")
    deck = tmp_path / "rc_switches.spice"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    log = result.stdout + result.stderr
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}
    return values, log


def junction(cj, reverse):
    return cj / (1 + reverse / 0.7) ** 0.5


def worst_slope(cj, reverse_of):
    values = [junction(cj, reverse_of(level)) for level in LEVELS]
    return max(abs(b - a) for a, b in zip(values, values[1:])) / 0.025


# KNOWN ANSWERS

def test_s1_worst_at_the_top(tmp_path):
    values, log = run(tmp_path, KNOWN.read_text())
    assert values["s1_ohm"] == pytest.approx(60 + 40 * 1.45, rel=1e-3), log
    assert values["s1_worst_v"] == pytest.approx(1.45, abs=1e-6)
    assert values["s2_ohm"] == pytest.approx(110, rel=1e-3)


def test_s1_worst_at_the_bottom(tmp_path):
    values, log = run(tmp_path, KNOWN.read_text(), ".param s1_base=120 s1_slope=-40")
    assert values["s1_ohm"] == pytest.approx(120 - 40 * 0.25, rel=1e-3), log
    assert values["s1_worst_v"] == pytest.approx(0.25, abs=1e-6)


def test_junction_slope_on_inp_alone(tmp_path):
    values, log = run(tmp_path, KNOWN.read_text())
    assert values["inp_slope_ff_v"] == pytest.approx(worst_slope(10, lambda v: v), rel=0.02), log
    assert values["mid_slope_ff_v"] == pytest.approx(worst_slope(100, lambda v: v), rel=0.02)
    span = junction(10, 0.25) - junction(10, 1.45)
    assert values["inp_span_ff"] == pytest.approx(span, rel=0.02)


def test_junction_to_the_supply_is_worst_at_the_top(tmp_path):
    network = KNOWN.read_text().replace("dinp vss inp junction_inp", "dinp inp vdd junction_inp")
    values, log = run(tmp_path, network, ".param inp_cj=30f")
    assert values["inp_slope_ff_v"] == pytest.approx(worst_slope(30, lambda v: 1.8 - v), rel=0.02), log


# MISSING INPUTS

def test_network_without_bank2_fails(tmp_path):
    network = "\n".join(line for line in KNOWN.read_text().splitlines() if "bank2" not in line)
    values, log = run(tmp_path, network)
    assert "s2_ohm" not in values and "s1_ohm" not in values, log


def test_bank_left_off_its_node_fails(tmp_path):
    network = KNOWN.read_text().replace("bt1 bank1 mid", "bt1 bank1 vss").replace("bank1,mid", "bank1,vss")
    values, log = run(tmp_path, network)
    assert "s1_ohm" not in values, log


def test_deck_without_network_fails(tmp_path):
    values, log = run(tmp_path, "")
    assert not {"s1_ohm", "s2_ohm", "inp_slope_ff_v"} <= set(values)
