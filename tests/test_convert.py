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


@pytest.mark.parametrize("text, value", [("2.5", 2.5), ("2.5u", 2.5), ("0.3uA", 0.3), ("5", 5.0), ("0", 0.0)])
def test_current_forms(text, value):
    assert convert.parse_current(text) == pytest.approx(value)


@pytest.mark.parametrize("text", [None, "", "abc", "2.5mA", "-1", "6", "2.5 5"])
def test_bad_current_is_refused(text):
    with pytest.raises(ValueError):
        convert.parse_current(text)


@pytest.mark.parametrize("label", ["fullscale tt:", "fullscale tt iin_ua=2.5:"])
def test_code_from_signoff_line(label):
    line = f"{label} conversion_us=8.347, code=903, zero_counts=36, fine_counts=71\n"
    assert convert.code_from(line) == 903


def test_flagged_code_is_no_reading():
    line = "fullscale tt: flagged_conversion_us=9.747, flagged_code=888, zero_counts=48\n"
    with pytest.raises(ValueError):
        convert.code_from(line)


def test_missing_code_fails():
    with pytest.raises(ValueError):
        convert.code_from("fullscale tt: the post of bench fullscale exited with 1\n")


def test_command_line_refuses_missing_current():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "convert.py")], capture_output=True, text=True)
    assert result.returncode == 2
    assert "uA" in result.stderr
