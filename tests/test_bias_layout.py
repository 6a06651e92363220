import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import bias  # noqa: E402
from draw import Mos, gate_widths  # noqa: E402

MOS = re.compile(r"^(x\w+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_01v8\S*) (.*)$")


def schematic_devices(text):
    devices = {}
    for line in text.splitlines():
        match = MOS.match(line)
        if not match:
            continue
        instance, drain, _, source, _, model, rest = match.groups()
        values = dict(item.split("=") for item in rest.split(";")[0].split() if "=" in item)
        devices[instance] = {"drain": drain, "source": source, "model": model,
                             **{key: float(value) for key, value in values.items()}}
    return devices


SCHEMATIC = schematic_devices((ROOT / "spice" / "bias.spice").read_text())
DRAWN = bias.junction_table()
GATES = bias.gate_table()


def drawn_model(instance):
    for unit in bias.drawn_rows():
        if instance in gate_widths(unit):
            kind = "nfet" if unit.kind == "n" else "pfet"
            return f"sky130_fd_pr__{kind}_01v8" + ("_lvt" if unit.lvt else "")
    raise KeyError(instance)


# DEVICE TABLE
def test_schematic_is_read():
    assert len(SCHEMATIC) == 26
    assert SCHEMATIC["xmn4"]["w"] == pytest.approx(21.2)


def test_every_bias_device_is_drawn():
    assert sorted(SCHEMATIC) == sorted(DRAWN) == sorted(GATES)


@pytest.mark.parametrize("instance", sorted(SCHEMATIC))
def test_drawn_device_type(instance):
    assert drawn_model(instance) == SCHEMATIC[instance]["model"]


@pytest.mark.parametrize("instance", sorted(SCHEMATIC))
def test_gate_width_and_length_follow_the_drawing(instance):
    width, length = GATES[instance]
    assert width == pytest.approx(SCHEMATIC[instance]["w"], rel=1e-6)
    assert length == pytest.approx(SCHEMATIC[instance]["l"], rel=1e-6)


@pytest.mark.parametrize("instance", sorted(SCHEMATIC))
def test_junctions_follow_the_drawn_fingers(instance):
    device = SCHEMATIC[instance]
    drawn = DRAWN[instance]
    assert drawn[device["drain"]][0] == pytest.approx(device["ad"], rel=2e-3)
    assert drawn[device["drain"]][1] == pytest.approx(device["pd"], rel=2e-3)
    assert drawn[device["source"]][0] == pytest.approx(device["as"], rel=2e-3)
    assert drawn[device["source"]][1] == pytest.approx(device["ps"], rel=2e-3)


# MIRRORS
@pytest.mark.parametrize("gate, count", [("ibias", 7), ("vbp", 9)])
def test_mirror_fingers_share_one_row_and_one_orientation(gate, count):
    rows = [unit for unit in bias.drawn_rows() if gate in unit.gates and unit.dummies]
    assert len(rows) == 1
    islands = rows[0].islands
    assert islands[0][1] == islands[-1][1] == "dummy"
    fingers = islands[1:-1]
    assert len(fingers) == count
    source = fingers[0][0]
    assert all(len(island) == 3 and island[0] == source for island in fingers)


@pytest.mark.parametrize("instance", sorted(SCHEMATIC))
def test_fingers_keep_the_schematic_width_bin(instance):
    # The kit's widest bin starts at 7 um, so only devices at least that wide may be split.
    width = SCHEMATIC[instance]["w"]
    for unit in bias.drawn_rows():
        if instance in gate_widths(unit):
            finger = unit.width / 1000
            assert finger == pytest.approx(width) or (finger >= 7 and width >= 7)


def test_a_garbled_device_line_fails():
    with pytest.raises(ValueError):
        schematic_devices("xmn0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=four l=1")
