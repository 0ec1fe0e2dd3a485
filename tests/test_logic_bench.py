# ============================================================================
# test_logic_bench.py   logic bench summary, run errors and reset test
# ============================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

LOG = """\
case range_3 code=83 ovr=0 zerr=0 counts=113 expected=83/83 ovr=0/0 zerr=0/0 counts=113/113
FAIL range_4: code 109 ovr 0 zerr 0 in 96 counts, expected code 111 ovr 0 zerr 0 in 96 counts  (t=30463.500 ns)
UNKNOWN output VALID is x (t=1.200 ns)
edge_readings seen=0 late=8
failures = 3
checked_conversions = 235
unknown_outputs = 1
cdsadc_logic_tb.sv:692: $finish called at 2432600 (1ps)
"""


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------
def test_summary_is_read_by_name():
    assert logic.parse_summary(LOG) == {"failures": 3, "checked_conversions": 235,
                                        "unknown_outputs": 1}


def test_failure_lines_are_relayed():
    lines = logic.failure_lines(LOG)
    assert len(lines) == 2
    assert lines[0].startswith("FAIL range_4:")
    assert lines[1].startswith("UNKNOWN output VALID")


@pytest.mark.parametrize("name", logic.FIGURES)
def test_summary_rejects_a_missing_line(name):
    log = "\n".join(line for line in LOG.splitlines()
                    if not line.startswith(name + " "))
    with pytest.raises(logic.LogicError):
        logic.parse_summary(log)


@pytest.mark.parametrize("value", ["many", "-1", "2.5", "", "3 4"])
def test_summary_rejects_a_garbled_value(value):
    with pytest.raises(logic.LogicError):
        logic.parse_summary(LOG.replace("failures = 3", f"failures = {value}"))


def test_summary_rejects_a_repeated_line():
    with pytest.raises(logic.LogicError):
        logic.parse_summary(LOG + "unknown_outputs = 0\n")


def test_summary_rejects_an_empty_log():
    with pytest.raises(logic.LogicError):
        logic.parse_summary("")


# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------
def test_run_fails_on_a_nonzero_exit(tmp_path):
    with pytest.raises(logic.LogicError, match="exited with 3"):
        logic.run([sys.executable, "-c", "import sys; sys.exit(3)"],
                  tmp_path, tmp_path / "run.log")


def test_run_fails_on_a_time_out(tmp_path):
    with pytest.raises(logic.LogicError, match="timed out"):
        logic.run([sys.executable, "-c", "import time; time.sleep(10)"],
                  tmp_path, tmp_path / "run.log", timeout_s=0.5)


def test_run_fails_on_a_missing_tool(tmp_path):
    with pytest.raises(logic.LogicError, match="not installed"):
        logic.run(["no-such-simulator"], tmp_path, tmp_path / "run.log")


def test_compile_fails_on_a_missing_source(tmp_path):
    with pytest.raises(logic.LogicError, match="missing"):
        logic.compile_bench(tmp_path, logic.SOURCES + [tmp_path / "absent.sv"])


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    out = tmp_path_factory.mktemp("logic")
    logic.compile_bench(out)
    return out


def test_reset_leaves_no_unknown_output(bench):
    _, figures = logic.simulate(bench, ["+reset_only"], timeout_s=60)
    assert figures["unknown_outputs"] == 0 and figures["failures"] == 0


def test_reset_test_sees_a_missing_reset(bench):
    log, figures = logic.simulate(bench, ["+reset_only", "+no_reset"], timeout_s=60)
    # every output bit but CMP_EN, which its first fire-clock edge sets to 0
    # because an unknown phase decides nothing
    assert figures["unknown_outputs"] == 20
    assert figures["failures"] > 0
    assert "UNKNOWN output INT_RST is x" in log
