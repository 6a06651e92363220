import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "kowhai.toml"

# Files whose inclusion puts kowhai_core, and so its extraction, into a deck
HOLDS_CORE = {"spice/channel.spice", "spice/opamp.spice"}
# The op-amp's blocks from their own files, beside the extracted bias block
OPAMP_BLOCKS = {"spice/input_stage.spice", "spice/summing.spice", "spice/output_stage.spice"}
NETWORK = {"spice/rc_network.spice"}
COMMAND_SOURCES = {"model", "model against extracted core", "extracted network"}


def deck_includes(deck):
    text = (ROOT / deck).read_text()
    return {match.replace("$ROOT/", "") for match in re.findall(r"^\.include\s+(\S+)", text, re.M)}


def source_named(about):
    match = re.search(r"\(([^()]*)\)\s*$", about)
    return match.group(1) if match else None


def row_problems(path):
    """Project rows whose about text names another netlist than the one that their bench simulates."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    benches = {bench["name"]: bench for bench in config["bench"]}
    problems = []
    for row in config["spec"]:
        bench = benches[row["figure"].split(".")[0]]
        source = source_named(row["about"])
        if "command" in bench:
            expected = COMMAND_SOURCES
        elif deck_includes(bench["deck"]) & HOLDS_CORE:
            expected = {"extracted core"}
        elif deck_includes(bench["deck"]) == OPAMP_BLOCKS:
            expected = {"schematic op-amp blocks, extracted bias"}
        elif deck_includes(bench["deck"]) == NETWORK:
            expected = {"extracted network"}
        else:
            expected = {"schematic"}
        if source not in expected:
            problems.append((row["name"], source))
    return problems


def test_rows_name_their_netlist():
    assert row_problems(CONFIG) == []


def test_wrong_source_is_seen(tmp_path):
    config = tmp_path / "kowhai.toml"
    text = CONFIG.read_text()
    text = text.replace("worst over the input common mode (extracted core)",
                        "worst over the input common mode (schematic)", 1)
    text = text.replace("op-amp follower at rest at vdd/2 (schematic op-amp blocks, extracted bias)",
                        "op-amp follower at rest at vdd/2 (extracted core)", 1)
    config.write_text(text)
    assert row_problems(config) == [("channel_ugf", "schematic"), ("stack_source_margin", "extracted core")]


def test_missing_source_is_seen(tmp_path):
    config = tmp_path / "kowhai.toml"
    config.write_text(CONFIG.read_text().replace("precharged 1 V below vout (extracted core)",
                                                 "precharged 1 V below vout"))
    assert row_problems(config) == [("sar_kick", None)]
