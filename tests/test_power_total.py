# ============================================================================
# test_power_total.py   analog and logic power summing
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import power_total  # noqa: E402


def run(monkeypatch, tmp_path, log_text, logic_uw):
    (tmp_path / "run.log").write_text(log_text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(power_total, "logic_power", lambda folder: logic_uw)
    return power_total.main()


def test_known_sum(monkeypatch, tmp_path, capsys):
    assert run(monkeypatch, tmp_path, "noise\nanalog_uw = 2.0e2\nmore\n", 60.0) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(lines["total_uw"]) == pytest.approx(260.0)
    assert float(lines["logic_uw"]) == pytest.approx(60.0)


@pytest.mark.parametrize("analog, logic", [(300.0, 50.0), (50.0, 300.0)])
def test_sum_in_both_orders(monkeypatch, tmp_path, capsys, analog, logic):
    assert run(monkeypatch, tmp_path, f"analog_uw = {analog}\n", logic) == 0
    assert f"total_uw = {analog + logic:.2f}" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", "analog_uw = \n", "analog_uw = abc\n",
                                  "analog_uw = 1\nanalog_uw = 2\n", "analog_uw = -5\n"])
def test_garbled_log_fails(monkeypatch, tmp_path, text):
    assert run(monkeypatch, tmp_path, text, 60.0) == 1


def test_missing_log_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert power_total.main() == 1
