import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import rc  # noqa: E402
from test_mim_unit import card_figures, card_value, kit_files  # noqa: E402

SCHEMATIC_FILE = ROOT / "spice" / "rc_network.spice"
EXTRACTED = ROOT / "build" / "extracted" / f"{rc.CELL}.spice"
MOS = re.compile(r"^(x\w+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__[np]fet_01v8\S* (.*)$")
MIM = re.compile(r"^(x\w+) (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 (.*)$")
RES = re.compile(r"^(x\w+) (\S+) (\S+) (\S+) sky130_fd_pr__res_high_po (.*)$")
INP_LIMIT_FF = 30
PLATE_LIMIT_PCT = 1.5


def values(rest):
    return {key: float(value) for key, value in (item.split("=") for item in rest.split() if "=" in item)}


def schematic():
    mos, mims, resistors, others = {}, {}, {}, []
    for line in SCHEMATIC_FILE.read_text().splitlines():
        if not line.strip() or line.startswith(("*", ".")):
            continue
        if match := MOS.match(line):
            name, drain, _, source, _, rest = match.groups()
            mos[name] = {"drain": drain, "source": source, **values(rest)}
        elif match := MIM.match(line):
            name, top, bottom, rest = match.groups()
            size = values(rest)
            mims[name] = (size["w"], size["l"], top, bottom)
        elif match := RES.match(line):
            name, left, right, _, rest = match.groups()
            size = values(rest)
            resistors[name] = (size["w"], size["l"], left, right)
        else:
            others.append(line)
    return mos, mims, resistors, others


MOS_TABLE, MIM_TABLE, RESISTOR_TABLE, OTHERS = schematic()
DRAWN = rc.junction_table()
GATES = rc.gate_table()


# DEVICE TABLE
def test_every_device_is_drawn():
    assert sorted(MOS_TABLE) == sorted(DRAWN) == sorted(GATES)
    assert sorted(MIM_TABLE) == sorted(rc.mim_table())
    assert sorted(RESISTOR_TABLE) == sorted(rc.resistor_table())


def test_schematic_holds_no_wire_loads():
    assert OTHERS == []


@pytest.mark.parametrize("instance", sorted(MOS_TABLE))
def test_gate_width_and_length_follow_the_drawing(instance):
    width, length = GATES[instance]
    assert width == pytest.approx(MOS_TABLE[instance]["w"], rel=1e-6)
    assert length == pytest.approx(MOS_TABLE[instance]["l"], rel=1e-6)


@pytest.mark.parametrize("instance", sorted(MOS_TABLE))
def test_junctions_follow_the_drawn_fingers(instance):
    device = MOS_TABLE[instance]
    drawn = DRAWN[instance]
    assert drawn[device["drain"]][0] == pytest.approx(device["ad"], rel=2e-3)
    assert drawn[device["drain"]][1] == pytest.approx(device["pd"], rel=2e-3)
    assert drawn[device["source"]][0] == pytest.approx(device["as"], rel=2e-3)
    assert drawn[device["source"]][1] == pytest.approx(device["ps"], rel=2e-3)


@pytest.mark.parametrize("instance", sorted(MIM_TABLE))
def test_mim_size_and_plates_follow_the_drawing(instance):
    width, length, top, bottom = MIM_TABLE[instance]
    drawn = rc.mim_table()[instance]
    assert (width, length) == pytest.approx(drawn[:2])
    assert (top, bottom) == drawn[2:]


@pytest.mark.parametrize("instance", sorted(RESISTOR_TABLE))
def test_resistor_size_and_nets_follow_the_drawing(instance):
    width, length, left, right = RESISTOR_TABLE[instance]
    drawn = rc.resistor_table()[instance]
    assert (width, length) == pytest.approx(drawn[:2])
    assert {left, right} == set(drawn[2:])


def test_switch_fingers_stay_in_the_model_bins():
    # every finger is simulated on its own once extracted
    for unit in rc.drawn_rows():
        assert 0.42 <= unit.width / 1000 <= 100


# EXTRACTED WIRING
def wiring(path):
    """{(net, net): F} of the extraction's capacitors, each pair sorted."""
    pairs = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].upper().startswith("C"):
            key = tuple(sorted(fields[1:3]))
            pairs[key] = pairs.get(key, 0.0) + float(fields[3])
    assert pairs, f"{path} holds no capacitors"
    return pairs


def net_total(pairs, net):
    return sum(value for key, value in pairs.items() if net in key)


def test_wiring_sums_by_net(tmp_path):
    netlist = tmp_path / "net.spice"
    netlist.write_text("Cw0 inp vss 1e-15\nCw1 mid inp 2e-15\nCw2 vss inp 3e-15\nX0 inp vss card\n")
    pairs = wiring(netlist)
    assert pairs[("inp", "vss")] == pytest.approx(4e-15)
    assert net_total(pairs, "inp") == pytest.approx(6e-15)
    assert net_total(pairs, "mid") == pytest.approx(2e-15)


def test_wiring_of_an_empty_netlist_fails(tmp_path):
    netlist = tmp_path / "net.spice"
    netlist.write_text("X0 inp vss card\n")
    with pytest.raises(AssertionError):
        wiring(netlist)


@pytest.fixture(scope="module")
def extraction():
    python = os.environ.get("PYTHON_EXE")
    assert python and shutil.which(python), "PYTHON_EXE with klayout is needed"
    assert shutil.which("signoff"), "signoff is needed"
    gds = ROOT / "build" / "layout" / f"{rc.CELL}.gds"
    built = subprocess.run([python, "layout/rc.py", str(gds)], cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    extract = subprocess.run(["signoff", "extract", "signoff/rc.toml", rc.CELL], cwd=ROOT,
                             capture_output=True, text=True)
    assert extract.returncode == 0, extract.stdout + extract.stderr
    return wiring(EXTRACTED)


def test_inp_wiring_is_small(extraction):
    inp = net_total(extraction, "inp")
    mid = net_total(extraction, "mid")
    print(f"inp_wiring_ff = {inp * 1e15:.2f}")
    print(f"inp_wiring_to_bank2_ff = {extraction.get(('bank2', 'inp'), 0.0) * 1e15:.2f}")
    print(f"mid_wiring_ff = {mid * 1e15:.2f}")
    assert inp * 1e15 <= INP_LIMIT_FF


def test_wiring_between_plates_is_small_beside_each_capacitor(extraction):
    figures = card_figures(*kit_files())
    plates = {}
    for width, length, top, bottom in MIM_TABLE.values():
        key = tuple(sorted((top, bottom)))
        plates[key] = plates.get(key, 0.0) + card_value(width, length, *figures)
    for key, value in plates.items():
        share = extraction.get(key, 0.0) / value * 100
        print(f"plates {key[0]} {key[1]}: {share:.3f} % of the drawn capacitance")
        assert share <= PLATE_LIMIT_PCT
