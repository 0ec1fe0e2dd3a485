# ============================================================================
# test_crossings.py   crossings record: configuration and signoff's lines
# ============================================================================

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402

OUTPUT = """\
ratio ss_hot_low: error_lsb=-0.543, coarse_lsb=32.1
ratio tt: error_lsb=0.01
row ratio_error, missed on the schematic: -0.543 LSB (within -0.5 to 0.5) at ss_hot_low
comparator ss_hot_low temp=110: decision_margin_ns=1.4, fire_ns=3.16
comparator ss_hot_low temp=0: decision_margin_ns=2.2
row comparator_fire, met on the schematic: 3.0 ns (at most 3.1) at ss_hot_low
"""


def completed(stdout, returncode=0):
    return subprocess.CompletedProcess([], returncode, stdout, "")


def test_configuration_declares_six_crossings():
    text = crossings.configuration()
    parsed = tomllib.loads(text)
    assert parsed["include"] == "signoff/cdsadc.toml"
    names = [corner["name"] for corner in parsed["corner"]]
    assert names == list(crossings.CROSSINGS)
    slow = parsed["corner"][0]
    assert (slow["process"], slow["vdd"], slow["temp"], slow["res"], slow["cap"]) == ("ss", 1.08, 110, "wcs", "wcs")
    # passives against transistors: resistors and capacitors at opposite corners
    mixed = [corner for corner in parsed["corner"] if corner["res"] != corner["cap"]]
    assert len(mixed) == 2 and all(corner["process"] == "tt" for corner in mixed)


def test_figures_keep_only_the_bench_and_corner_asked():
    found = crossings.figures(OUTPUT, "ratio", "ss_hot_low")
    assert found == {"error_lsb": ["-0.543"], "coarse_lsb": ["32.1"]}
    assert crossings.figures(OUTPUT, "ratio", "ss_hot") == {}
    both = crossings.figures(OUTPUT, "comparator", "ss_hot_low")
    assert both["decision_margin_ns"] == ["1.4", "2.2"]


def test_verdicts_tell_met_from_missed():
    rows = crossings.verdicts(OUTPUT)
    assert [(name, met) for name, _, met in rows] == [("ratio_error", False), ("comparator_fire", True)]


def test_missed_row_marks_the_run():
    lines, bad = crossings.outcome("comparator", "ss_hot_low",
                                   completed("comparator ss_hot_low: decision_margin_ns=0.4\n"
                                             "row comparator_margin, missed on the schematic: 0.4 ns\n"))
    assert bad and "decision_margin_ns=0.4" in lines[0]
    lines, bad = crossings.outcome("comparator", "ss_hot_low",
                                   completed("comparator ss_hot_low: decision_margin_ns=1.4\n"
                                             "row comparator_margin, met on the schematic: 1.4 ns\n"))
    assert not bad


def test_run_without_figures_or_with_an_error_fails():
    lines, bad = crossings.outcome("ratio", "ff_hot_low", completed("ngspice stopped\n", 1))
    assert bad and "no result" in lines[0]
    _, bad = crossings.outcome("ratio", "ff_hot_low",
                               completed("ratio ff_hot_low: error_lsb=0.1\nrow ratio_error, met on the schematic\n", 1))
    assert bad


def test_flagged_fullscale_fails():
    _, bad = crossings.outcome("fullscale", "ss_hot_low",
                               completed("fullscale ss_hot_low: flagged_code=896, ovr=0, zerr=1\n"))
    assert bad
    _, bad = crossings.outcome("fullscale", "ss_hot_low",
                               completed("fullscale ss_hot_low: code=915, ovr=0, zerr=0\n"))
    assert not bad


SAMPLED = [("ratio_error", "ratio", "error_lsb", -0.5, 0.5)]


@pytest.mark.parametrize("value, met", [("-0.543", False), ("0.543", False), ("-0.12", True), ("0.49", True)])
def test_sampled_row_is_held_to_its_limits_without_mismatch(value, met):
    rows = crossings.nominal_verdicts("ratio", {"error_lsb": [value]}, SAMPLED)
    assert [row[2] for row in rows] == [met]
    _, bad = crossings.outcome("ratio", "ff_hot_low", completed(f"ratio ff_hot_low: error_lsb={value}\n"), SAMPLED)
    assert bad is not met


@pytest.mark.parametrize("value, met", [("-0.6..0.1", False), ("-0.1..0.6", False), ("-0.2..0.3", True),
                                        ("0.3..-0.2", True)])
def test_a_range_from_one_run_is_held_at_both_ends(value, met):
    rows = crossings.nominal_verdicts("ratio", {"error_lsb": [value]}, SAMPLED)
    assert len(rows) == 2
    assert all(row[2] for row in rows) is met


@pytest.mark.parametrize("value", ["0.1..x", "0.1..0.2..0.3", "..0.2"])
def test_a_garbled_range_fails(value):
    rows = crossings.nominal_verdicts("ratio", {"error_lsb": [value]}, SAMPLED)
    assert rows and not any(row[2] for row in rows)


def test_sampled_row_without_its_figure_fails():
    rows = crossings.nominal_verdicts("ratio", {"vk": ["0.7"]}, SAMPLED)
    assert rows and not rows[0][2]
    rows = crossings.nominal_verdicts("ratio", {"error_lsb": ["nan-ish"]}, SAMPLED)
    assert rows and not rows[0][2]
    assert crossings.nominal_verdicts("comparator", {"error_lsb": ["9"]}, SAMPLED) == []


def test_sampled_rows_come_from_the_configuration():
    rows = crossings.sampled_rows()
    names = {row[0] for row in rows}
    assert "ratio_error" in names and "input_offset" in names
    ratio = next(row for row in rows if row[0] == "ratio_error")
    assert ratio[1:] == ("ratio", "error_lsb", -0.5, 0.5)
