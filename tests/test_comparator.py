# ============================================================================
# test_comparator.py   figures of the comparator bench from its records
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import comparator  # noqa: E402

DELTAS_UV = [1e3, -1e3, 1e4, -1e4, 1e2, -1e2, 10, -10, 1, -1]


# ---------------------------------------------------------------------------
# Synthetic deck log
# ---------------------------------------------------------------------------
def bisection_lines(preset, trip_uv, low_uv, high_uv, runs, lost=None):
    """What the deck prints while it bisects a comparator that trips at trip_uv;
    the run numbered lost did not hold its preset."""
    lines = []
    for run in range(runs):
        level = (low_uv + high_uv) / 2
        decided = int(level < trip_uv)
        held = int(run != lost)
        lines.append(f"bisection {preset} {level:.6g} {held} {decided}")
        if decided:
            low_uv = level
        else:
            high_uv = level
    return lines, (low_uv + high_uv) / 2


def setup_lines(needed_ns=0.3, clock_to_enable_ns=0.45, runs=9):
    """What the deck prints while it bisects the CMP_EN launch against a
    comparator whose fire comes late by the lead it lacks below needed_ns."""
    fall_ns, reference_ns = 28.175, 1.9
    early, late = 25.0, 29.0
    lines = []
    for run in range(runs):
        shift = early if run == 0 else (early + late) / 2
        lead = fall_ns - shift - clock_to_enable_ns
        fire = reference_ns + max(0.0, needed_ns - lead)
        lines.append(f"setup {shift:.6g} {lead:.6g} {fire:.6g}")
        if run and abs(fire - reference_ns) <= 0.01:
            early = shift
        elif run:
            late = shift
    return lines


def deck_log(trip0_uv=35.0, trip1_uv=82.0, decisions=None, wrong=(), dropped=(), deltas=DELTAS_UV,
             step_trips=None, lost=None, setups=None):
    """A log with both bisections and one step per delta. decisions maps a delta to its
    decision time; wrong lists deltas decided the wrong way, dropped those whose preset
    did not hold; step_trips overrides the trip points the steps stand on, and setups
    the CMP_EN setup records."""
    decisions = decisions or {}
    first, found0 = bisection_lines(0, trip0_uv, -1600.0, 1600.0, 12)
    second, found1 = bisection_lines(1, trip1_uv, found0 - 200.0, found0 + 200.0, 9, lost)
    trips = step_trips or {0: found0, 1: found1}
    lines = ["Circuit: comparator", *first, *second]
    for delta in deltas:
        preset = int(delta < 0)
        expect = int(delta > 0)
        decided = 1 - expect if delta in wrong else expect
        held = 0 if delta in dropped else 1
        level = trips[preset] - delta
        lines.append(f"step {delta:g} {preset} {level:.6g} {expect} {decided} {held} "
                     f"{decisions.get(delta, 4.0):g}")
    lines.extend(setup_lines() if setups is None else setups)
    lines.append("fire_ns = 1.9")
    return "\n".join(lines) + "\n"


def run(tmp_path, text, capsys):
    log = tmp_path / "run.log"
    log.write_text(text)
    status = comparator.main(["--log", str(log)])
    captured = capsys.readouterr()
    values = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return status, values, captured.err


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_trip_distance_and_margin(tmp_path, capsys):
    status, values, _ = run(tmp_path, deck_log(decisions={1: 6.5, -1: 6.1}), capsys)
    assert status == 0
    assert values["trip_distance_lsb"] == pytest.approx(47.0 / 490.0, abs=0.002)
    assert values["trip_shift_mv"] == pytest.approx(0.047, abs=0.001)
    assert values["decision_ns_max"] == pytest.approx(6.5)
    assert values["decision_margin_ns"] == pytest.approx(15.625 - 0.838363 - 6.5, abs=1e-4)
    assert values["wrong_decisions"] == 0


@pytest.mark.parametrize("needed", [0.3, -0.2])
def test_enable_setup(tmp_path, capsys, needed):
    status, values, _ = run(tmp_path, deck_log(setups=setup_lines(needed_ns=needed)), capsys)
    assert status == 0
    assert values["cmp_en_setup_ns"] == pytest.approx(needed, abs=0.025)


def test_trip_below_first_reads_same_distance(tmp_path, capsys):
    status, values, _ = run(tmp_path, deck_log(trip0_uv=35.0, trip1_uv=-12.0), capsys)
    assert status == 0
    assert values["trip_distance_lsb"] == pytest.approx(47.0 / 490.0, abs=0.002)
    assert values["trip_shift_mv"] == pytest.approx(-0.047, abs=0.001)


@pytest.mark.parametrize("slow", [1, -1])
def test_slowest_decision_either_side(tmp_path, capsys, slow):
    status, values, _ = run(tmp_path, deck_log(decisions={slow: 7.25, -slow: 5.0}), capsys)
    assert status == 0
    assert values["decision_ns_max"] == pytest.approx(7.25)


def test_misses_counted(tmp_path, capsys):
    status, values, _ = run(tmp_path, deck_log(wrong=(-10,), dropped=(100,)), capsys)
    assert status == 0
    assert values["wrong_decisions"] == 2


# ---------------------------------------------------------------------------
# Records that must fail
# ---------------------------------------------------------------------------
def test_missing_log_fails(tmp_path, capsys):
    assert comparator.main(["--log", str(tmp_path / "none.log")]) != 0
    assert "none.log" in capsys.readouterr().err


def test_log_without_records_fails(tmp_path, capsys):
    status, _, error = run(tmp_path, "fire_ns = 1.9\n", capsys)
    assert status != 0 and "no bisection records" in error


def test_garbled_step_fails(tmp_path, capsys):
    text = deck_log().replace("step 1 0", "step 1 zero", 1)
    status, _, _ = run(tmp_path, text, capsys)
    assert status != 0


def test_nan_decision_fails(tmp_path, capsys):
    text = deck_log(decisions={1: float("nan")})
    status, _, error = run(tmp_path, text, capsys)
    assert status != 0 and "finite" in error


def test_unbracketed_trip_fails(tmp_path, capsys):
    # the preset-1 trip point lies outside the 0.4 mV bracket about the first
    status, _, error = run(tmp_path, deck_log(trip1_uv=300.0), capsys)
    assert status != 0 and "never bracketed" in error


def test_lost_preset_in_bisection_fails(tmp_path, capsys):
    status, _, error = run(tmp_path, deck_log(lost=4), capsys)
    assert status != 0 and "did not hold" in error


def test_missing_one_microvolt_step_fails(tmp_path, capsys):
    deltas = [delta for delta in DELTAS_UV if delta != -1]
    status, _, error = run(tmp_path, deck_log(deltas=deltas), capsys)
    assert status != 0 and "-1 uV" in error


def test_step_about_wrong_trip_fails(tmp_path, capsys):
    # every step placed about the preset-0 trip point, as the old bench did
    _, found0 = bisection_lines(0, 35.0, -1600.0, 1600.0, 12)
    status, _, error = run(tmp_path, deck_log(step_trips={0: found0, 1: found0}), capsys)
    assert status != 0 and "preset-1 trip point" in error


def test_log_without_setup_fails(tmp_path, capsys):
    status, _, error = run(tmp_path, deck_log(setups=[]), capsys)
    assert status != 0 and "no setup records" in error


def test_garbled_setup_fails(tmp_path, capsys):
    text = deck_log().replace("setup 27 ", "setup 27 lead ", 1)
    status, _, error = run(tmp_path, text, capsys)
    assert status != 0 and "4 values for 3" in error


def test_unbracketed_setup_fails(tmp_path, capsys):
    # every launch up to the end of the search still fires in time
    status, _, error = run(tmp_path, deck_log(setups=setup_lines(needed_ns=-5.0)), capsys)
    assert status != 0 and "never bracketed" in error


def test_late_fire_before_early_pass_fails(tmp_path, capsys):
    lines = setup_lines()
    lines.append("setup 26 2.0 2.5")
    status, _, error = run(tmp_path, deck_log(setups=lines), capsys)
    assert status != 0 and "fired late" in error


def test_lead_against_launch_order_fails(tmp_path, capsys):
    # the late launch that failed reads a longer lead than the passes
    lines = [line if not line.startswith("setup 27.4375 ") else "setup 27.4375 3.0 1.95" for line in setup_lines()]
    status, _, error = run(tmp_path, deck_log(setups=lines), capsys)
    assert status != 0 and "longer lead" in error


def test_nan_fire_in_setup_fails(tmp_path, capsys):
    lines = [line if not line.startswith("setup 27.5 ") else "setup 27.5 0.2 nan" for line in setup_lines()]
    status, _, error = run(tmp_path, deck_log(setups=lines), capsys)
    assert status != 0 and "finite" in error


def test_no_log_named_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert comparator.main([]) != 0
