# ============================================================================
# test_convert.py   command-line conversion: current and code parsing
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import convert  # noqa: E402


@pytest.mark.parametrize("text, value", [("2.5", 2.5), ("2.5u", 2.5), ("0.3uA", 0.3), ("5", 5.0), ("0", 0.0),
                                         ("10", 10.0)])
def test_current_forms(text, value):
    assert convert.parse_current(text) == pytest.approx(value)


@pytest.mark.parametrize("text", [None, "", "abc", "2.5mA", "-1", "10.5", "2.5 5"])
def test_bad_current_is_refused(text):
    with pytest.raises(ValueError):
        convert.parse_current(text)


def test_code_from_signoff_line():
    line = "fullscale tt iin_ua=2.5: conversion_us=8.347, code=903, zero_counts=36, ovr=0, zerr=0\n"
    assert convert.reading_from(line) == (903, 0, 0)


def test_flagged_code_comes_with_its_flags():
    line = "fullscale tt iin_ua=10: flagged_conversion_us=9.747, flagged_code=1023, ovr=1, zerr=0\n"
    assert convert.reading_from(line) == (1023, 1, 0)


@pytest.mark.parametrize("output", ["fullscale tt iin_ua=2.5: the post of bench fullscale exited with 1\n",
                                    "fullscale tt iin_ua=2.5: code=903\n", ""])
def test_missing_code_or_flags_fail(output):
    with pytest.raises(ValueError):
        convert.reading_from(output)


def test_command_line_refuses_missing_current():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "convert.py")], capture_output=True, text=True)
    assert result.returncode == 2
    assert "uA" in result.stderr
