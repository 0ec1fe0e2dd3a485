# ============================================================================
# test_flow.py   routing and slack report parsing of the flow bench
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import flow  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 37.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
"""

REPORT = """\
corner slow
setup 0.0 1 capture_open$_DLATCH_N_/D
setup 2.4773 1 count_open$_DLATCH_P_/D
setup 1.0140 0 channel.REF_SEL$_DFF_PN1_/D
setup 2.9141 0 EN[0]
hold 0.2004 0 EN[0]
hold 0.0731 0 channel.unit[0]$_DFFE_PN0P_/D
hold 0.3500 1 slot_open$_DLATCH_P_/D
cmp_out 2.6716
captured 1.0140
cells 463
done
"""


def replaced(old, new):
    assert old in REPORT
    return REPORT.replace(old, new)


# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------
def test_violations_are_read_from_the_last_iteration():
    assert flow.parse_violations(ROUTE_LOG) == 0
    assert flow.parse_violations(ROUTE_LOG.rsplit("[INFO DRT-0195]", 1)[0]) == 4


@pytest.mark.parametrize("log", ["", "[INFO DRT-0199]   Number of violations = many.\n",
                                 "[INFO DRT-0180] Post processing.\n"])
def test_missing_or_garbled_violations_fail(log):
    with pytest.raises(flow.FlowError):
        flow.parse_violations(log)


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
def test_known_report():
    figures = flow.parse_timing(REPORT)
    assert figures["setup"] == pytest.approx(1.0140)
    assert figures["hold"] == pytest.approx(0.0731)
    assert figures["cmp_out"] == pytest.approx(2.6716)
    assert figures["captured"] == pytest.approx(1.0140)
    assert figures["cells"] == 463


def test_borrowing_latch_is_no_figure_but_a_short_one_is():
    assert flow.parse_timing(REPORT)["setup"] == pytest.approx(1.0140)
    report = replaced("setup 0.0 1 capture_open", "setup -0.2 1 capture_open")
    assert flow.parse_timing(report)["setup"] == pytest.approx(-0.2)
    report = replaced("setup 0.0 1 capture_open", "setup 0.0 0 capture_open")
    assert flow.parse_timing(report)["setup"] == pytest.approx(0.0)


def test_negative_hold_is_kept():
    report = replaced("hold 0.0731 0", "hold -0.0731 0")
    assert flow.parse_timing(report)["hold"] == pytest.approx(-0.0731)


@pytest.mark.parametrize("slow, fast", [((0.5, 0.2), (1.5, 0.1)), ((1.5, 0.1), (0.5, 0.2))])
def test_worst_of_two_corners_in_both_orders(slow, fast):
    first = {"setup": slow[0], "hold": slow[1]}
    second = {"setup": fast[0], "hold": fast[1]}
    assert flow.worst(first, second) == {"setup": 0.5, "hold": 0.1}


@pytest.mark.parametrize("report", [
    "",
    REPORT.replace("done\n", ""),
    "\n".join(line for line in REPORT.splitlines() if not line.startswith("hold")) + "\n",
    "\n".join(line for line in REPORT.splitlines() if not line.startswith("setup")) + "\n",
    REPORT.replace("cmp_out 2.6716\n", ""),
    REPORT.replace("captured 1.0140\n", ""),
    REPORT.replace("cmp_out 2.6716\n", "cmp_out 2.6716\ncmp_out 3.0\n"),
    REPORT.replace("1.0140 0", "1.O140 0"),
    REPORT.replace("2.9141 0", "nan 0"),
    REPORT.replace("0.2004 0", "0.2004"),
    REPORT.replace("cells 463", "cells 463\nslack -1.0 worst"),
])
def test_missing_or_garbled_report_fails(report):
    with pytest.raises(flow.FlowError):
        flow.parse_timing(report)


def test_only_borrowing_latches_fail():
    report = "corner slow\nsetup 0.0 1 a/D\nhold 0.1 0 a/D\n" \
             "cmp_out 1.0\ncaptured 1.0\ncells 10\ndone\n"
    with pytest.raises(flow.FlowError):
        flow.parse_timing(report)


# ----------------------------------------------------------------------------
# Exit status
# ----------------------------------------------------------------------------
def test_failed_flow_exits_non_zero(monkeypatch, tmp_path):
    def stopped(work):
        raise flow.FlowError("the flow stopped")
    monkeypatch.setattr(flow, "run_flow", stopped)
    assert flow.main(["--out", str(tmp_path)]) == 1


def test_missing_route_log_exits_non_zero(monkeypatch, tmp_path):
    dirs = flow.stage_dirs(tmp_path)
    monkeypatch.setattr(flow, "run_flow", lambda work: dirs)
    assert flow.main(["--out", str(tmp_path)]) == 1
