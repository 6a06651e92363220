import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import core  # noqa: E402
from draw import Mos, gate_widths, junctions  # noqa: E402

BLOCKS = {"in": "input_stage.spice", "sum": "summing.spice", "out": "output_stage.spice"}
ALIASES = {"zd": "zg"}  # one net in the drawn core
MOS = re.compile(r"^(x\w+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__[np]fet_01v8\S* (.*)$")


def schematic_devices():
    devices = {}
    for prefix, name in BLOCKS.items():
        for line in (ROOT / "spice" / name).read_text().splitlines():
            match = MOS.match(line)
            if not match:
                continue
            instance, drain, _, source, _, rest = match.groups()
            values = dict(item.split("=") for item in rest.split() if "=" in item)
            devices[f"{prefix}.{instance}"] = {
                "drain": ALIASES.get(drain, drain), "source": ALIASES.get(source, source),
                **{key: float(value) for key, value in values.items()}}
    return devices


SCHEMATIC = schematic_devices()
DRAWN = core.junction_table()
GATES = core.gate_table()


# DEVICE TABLE
def test_every_core_device_is_drawn():
    assert sorted(SCHEMATIC) == sorted(DRAWN) == sorted(GATES)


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


# JUNCTION SHARING
def test_shared_strip_splits_between_its_fingers():
    # two fingers of 2 um around one drain, both sources at the ends
    mos = Mos("n", 0.5, 2.0, ["s", "g@x1", "d", "g@x1", "s"])
    table = junctions(mos)["x1"]
    assert table["d"] == pytest.approx([0.29 * 2, 2 * (0.29 + 2)])
    assert table["s"] == pytest.approx([2 * 0.29 * 2, 2 * 2 * (0.29 + 2)])


def test_dummy_takes_no_junction_and_no_width():
    mos = Mos("n", 0.5, 2.0, ["d", "dummy", "d", "g@x1", "s"])
    assert gate_widths(mos) == {"x1": (2.0, 0.5)}
    table = junctions(mos)["x1"]
    assert table["d"][0] == pytest.approx(0.5 * 0.29 * 2)
    assert table["s"][0] == pytest.approx(0.29 * 2)


def test_pattern_must_end_on_diffusion():
    with pytest.raises(AssertionError):
        Mos("n", 0.5, 2.0, ["s", "g", "d", "g"])


class NullCanvas:
    def rect(self, *args):
        pass

    def cuts(self, *args):
        pass


def test_dummy_between_two_nets_is_refused():
    mos = Mos("n", 0.5, 2.0, ["s", "dummy", "d", "g", "s"])
    with pytest.raises(AssertionError):
        mos.draw(NullCanvas(), 0, 0)
