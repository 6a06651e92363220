import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import rc  # noqa: E402

CARD = "sky130_fd_pr__cap_mim_m3_1"
LIMIT_PCT = 1.5


# KIT CARD
def card_figures(parameters, models):
    """Area capacitance (F/um2) and edge growth (um) of the MIM card at the nominal corner.

    The card signoff simulates is C = ca (w + dw) (l + dw), so dw carries the perimeter term.
    """
    card = re.search(rf"\.subckt\s+{CARD}\b(.*?)\.ends", Path(models).read_text(), re.S)
    assert card, f"{models} holds no {CARD}"
    body = re.sub(r"\s+", "", card.group(1))
    assert "wc={w+sw_cap_mim_dw*1e6}" in body and "lc={l+sw_cap_mim_dw*1e6}" in body, body
    assert "carea={sw_cap_mim_ca*wc*lc" in body, body
    text = Path(parameters).read_text()
    figures = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", text, re.M)
        assert match, f"{parameters} holds no {name}"
        figures[name] = float(match.group(1))
    return figures["sw_cap_mim_ca"], figures["sw_cap_mim_dw"] * 1e6


def card_value(width, length, area, growth):
    return area * (width + growth) * (length + growth)


def kit_files():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    combined = Path(root) / "sky130A" / "libs.tech" / "combined" / "continuous"
    return combined / "parameters_cap_nom.spice", combined / "models_capacitors.spice"


# EXTRACTION
def extracted_unit(path):
    """(w, l) of the one MIM and the wiring between its two plates (F) in an extracted unit."""
    mims, wiring = [], 0.0
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].upper().startswith("X") and CARD in fields:
            values = dict(item.split("=") for item in fields if "=" in item)
            assert "w" in values and "l" in values, line
            assert fields[1:3] == ["top", "bottom"], line
            mims.append((float(values["w"]), float(values["l"])))
        elif fields[0].upper().startswith("C") and len(fields) >= 4:
            if sorted(fields[1:3]) == ["bottom", "top"]:
                wiring += float(fields[3])
    assert len(mims) == 1, f"{path}: {len(mims)} MIM devices"
    return mims[0], wiring


def excess_pct(path, drawn, figures):
    (width, length), wiring = extracted_unit(path)
    extracted = card_value(width, length, *figures) + wiring
    expected = card_value(*drawn, *figures)
    return extracted, expected, (extracted / expected - 1) * 100


# KNOWN ANSWERS
def test_card_figures_are_read_from_the_files():
    area, growth = card_figures(CASES / "mim_unit_card_parameters.spice", CASES / "mim_unit_card_models.spice")
    assert area == pytest.approx(1e-15)
    assert growth == pytest.approx(0.1)


def test_plate_wiring_is_added_and_the_substrate_is_not():
    figures = (1e-15, 0.1)
    extracted, expected, excess = excess_pct(CASES / "mim_unit_known.spice", (20, 10), figures)
    assert expected == pytest.approx(1e-15 * 20.1 * 10.1)
    assert extracted == pytest.approx(expected + 1e-14)
    assert excess == pytest.approx(1e-14 / expected * 100)


def test_garbled_netlist_fails():
    with pytest.raises(AssertionError):
        extracted_unit(CASES / "mim_unit_garbled.spice")


def test_card_without_its_figures_fails(tmp_path):
    empty = tmp_path / "parameters.spice"
    empty.write_text(".param other = 1\n")
    with pytest.raises(AssertionError):
        card_figures(empty, CASES / "mim_unit_card_models.spice")


# DRAWN UNIT
def test_drawn_unit_extracts_within_its_card():
    python = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"  # as the Makefile
    assert shutil.which(python), f"{python} with klayout is needed"
    assert shutil.which("signoff"), "signoff is needed"
    parameters, models = kit_files()
    figures = card_figures(parameters, models)

    gds = ROOT / "build" / "layout" / f"{rc.UNIT_CELL}.gds"
    built = subprocess.run([python, "layout/rc.py", str(gds), "--unit"], cwd=ROOT,
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    extract = subprocess.run(["signoff", "extract", "tests/cases/mim_unit.toml", rc.UNIT_CELL],
                             cwd=ROOT, capture_output=True, text=True)
    assert extract.returncode == 0, extract.stdout + extract.stderr

    extracted, expected, excess = excess_pct(ROOT / "build" / "extracted" / f"{rc.UNIT_CELL}.spice",
                                             rc.UNIT, figures)
    print(f"mim_unit_extracted_ff = {extracted * 1e15:.2f}")
    print(f"mim_unit_card_ff = {expected * 1e15:.2f}")
    print(f"mim_unit_excess_pct = {excess:.3f}")
    assert abs(excess) <= LIMIT_PCT
