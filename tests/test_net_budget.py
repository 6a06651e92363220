import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "net_budget.py"
CASES = ROOT / "tests" / "cases"
EXTRACTED = CASES / "budget_extracted.spice"
SCHEMATIC = CASES / "budget_core.spice"
NETS = ["gp", "gn", "outn1", "outp1", "outn2", "outp2", "inp", "inn", "xin_ptail", "xin_ntail", "zg", "out"]


def run(extracted=EXTRACTED, schematic=SCHEMATIC):
    return subprocess.run([sys.executable, str(SCRIPT), str(extracted), "--schematic", str(schematic)],
                          capture_output=True, text=True)


def table(stdout):
    """Rows by net: added fF, budget fF, state, drawn, schematic and added junction area."""
    rows = {}
    for line in stdout.splitlines()[1:]:
        fields = line.split()
        if fields[0] in NETS:
            added, budget, state, drawn, schematic, difference = fields[1:]
            rows[fields[0]] = (float(added), float(budget), state, float(drawn), float(schematic),
                               float(difference))
    return rows


def edited(tmp_path, keep):
    lines = [line for line in EXTRACTED.read_text().splitlines() if keep(line)]
    path = tmp_path / "extracted.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# KNOWN ANSWER

def test_known_table():
    result = run()
    assert result.returncode == 0, result.stderr
    rows = table(result.stdout)
    assert list(rows) == NETS
    added = {net: row[0] for net, row in rows.items()}
    assert added == pytest.approx({"gp": 45, "gn": 35, "outn1": 160, "outp1": 140, "outn2": 20, "outp2": 149,
                                   "inp": 11, "inn": 6, "xin_ptail": 63, "xin_ntail": 90, "zg": 15, "out": 57})
    budgets = {net: row[1] for net, row in rows.items()}
    assert budgets == {"gp": 40, "gn": 40, "outn1": 150, "outp1": 150, "outn2": 150, "outp2": 150,
                       "inp": 10, "inn": 10, "xin_ptail": 80, "xin_ntail": 80, "zg": 20, "out": 100}


def test_over_budget_is_reported_not_failed():
    result = run()
    assert result.returncode == 0
    states = {net: row[2] for net, row in table(result.stdout).items()}
    assert [net for net in NETS if states[net] == "over"] == ["gp", "outn1", "inp", "xin_ntail"]
    assert all(states[net] == "ok" for net in NETS if net not in ("gp", "outn1", "inp", "xin_ntail"))
    assert "kowhai_core: 4 of 12 nets over budget" in result.stdout


def test_coupling_counts_on_both_nets_and_repeats_add():
    rows = table(run().stdout)
    assert rows["gp"][0] == pytest.approx(45)  # 30 fF to gn and 15 fF to vss
    assert rows["gn"][0] == pytest.approx(35)  # the same 30 fF and 5 fF to vdd
    assert rows["outn1"][0] == pytest.approx(160)  # two lines to vdd, in both orders


def test_junction_area_against_schematic():
    rows = table(run().stdout)
    assert rows["outp1"][3:] == pytest.approx((3.25, 2.0, 1.25))  # dummy finger drawn on outp1
    assert rows["xin_ptail"][3:] == pytest.approx((6.0, 6.25, -0.25))
    assert rows["out"][3:] == pytest.approx((10.0, 10.0, 0.0))  # two fingers against one device
    assert rows["zg"][3:] == pytest.approx((0.4, 0.4, 0.0))  # zd of the input stage is zg
    assert rows["inp"][3:] == (0.0, 0.0, 0.0)


# BAD INPUT

def test_missing_files_fail(tmp_path):
    assert run(extracted=tmp_path / "absent.spice").returncode != 0
    assert run(schematic=tmp_path / "absent.spice").returncode != 0


def test_missing_net_fails(tmp_path):
    result = run(extracted=edited(tmp_path, lambda line: "zg" not in line.split()))
    assert result.returncode != 0
    assert "zg" in result.stderr


def test_net_missing_from_schematic_fails():
    result = run(schematic=CASES / "wiring_core.spice")
    assert result.returncode != 0
    assert "no net" in result.stderr


@pytest.mark.parametrize("old, new", [
    ("Cw9 inp out 7e-15", "Cw9 inp out seven"),
    ("Cw9 inp out 7e-15", "Cw9 inp 7e-15"),
    ("X7 zg vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.4 pd=3 as=0.4 ps=3 w=1 l=1",
     "X7 zg vbp vdd vdd sky130_fd_pr__pfet_01v8 ad= pd=3 as=0.4 ps=3 w=1 l=1"),
    ("X7 zg vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.4 pd=3 as=0.4 ps=3 w=1 l=1",
     "X7 zg vbp vdd vdd sky130_fd_pr__pfet_01v8 pd=3 as=0.4 ps=3 w=1 l=1"),
])
def test_garbled_line_fails(tmp_path, old, new):
    path = tmp_path / "extracted.spice"
    text = EXTRACTED.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    result = run(extracted=path)
    assert result.returncode != 0
    assert "net_budget:" in result.stderr


def test_garbled_case_fails():
    assert run(extracted=CASES / "wiring_garbled.spice").returncode != 0


# NETWORK

def test_network_budget_reads_its_own_cell():
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "budget_rc_extracted.spice"),
                             "--cell", "kowhai_rc", "--schematic", str(CASES / "budget_rc.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    fields = [line.split() for line in result.stdout.splitlines() if line.startswith("inp ")]
    assert len(fields) == 1
    assert float(fields[0][1]) == pytest.approx(34.0)  # 12 fF to vss, 20 fF to mid, 2 fF to out
    assert fields[0][2:4] == ["30", "over"]
    assert "kowhai_rc: 1 of 1 nets over budget" in result.stdout


def test_network_budget_refuses_the_core_netlist():
    result = subprocess.run([sys.executable, str(SCRIPT), str(EXTRACTED), "--cell", "kowhai_rc",
                             "--schematic", str(CASES / "budget_rc.spice")], capture_output=True, text=True)
    assert result.returncode != 0
