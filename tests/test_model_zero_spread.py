# ============================================================================
# test_model_zero_spread.py   parts of e and the summary over samples
# ============================================================================

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from model import zero_spread as sample  # noqa: E402
import zero_spread as summary  # noqa: E402

CASES = ROOT / "tests" / "cases" / "zero_spread"
LSB_V = 2.5e-6 * 3.125e-9 / 16e-12


# ---------------------------------------------------------------------------
# One sample
# ---------------------------------------------------------------------------
def levels(vcmr=0.78, spacing=12.7e-3, offset=0.3e-3):
    """Levels with OUT settling offset above V_CMR after the release."""
    return {"vcmr_v": vcmr, "vtf_v": vcmr + spacing, "reset_level_v": offset - spacing}


def test_nominal_lsb():
    assert sample.LSB_V == pytest.approx(0.48828125e-3)


def test_parts_known_answer():
    result = sample.parts(levels(), 1e-3)
    assert result["trip_v"] == pytest.approx(1e-3)
    assert result["offset_v"] == pytest.approx(0.3e-3)
    assert result["threshold_v"] == pytest.approx(12.7e-3 - 26 * LSB_V)
    assert result["e_lsb"] == pytest.approx((1e-3 - 0.3e-3 + 12.7e-3 - 26 * LSB_V) / LSB_V)


def test_parts_signs():
    base = sample.parts(levels(), 0.0)["e_lsb"]
    assert sample.parts(levels(), 2 * LSB_V)["e_lsb"] == pytest.approx(base + 2)
    assert sample.parts(levels(offset=0.3e-3 + LSB_V), 0.0)["e_lsb"] == pytest.approx(base - 1)
    assert sample.parts(levels(spacing=12.7e-3 + LSB_V), 0.0)["e_lsb"] == pytest.approx(base + 1)
    # a common move of V_CMR and V_TF leaves e alone
    assert sample.parts(levels(vcmr=0.70), 0.0)["e_lsb"] == pytest.approx(base)


def test_parts_match_the_model_start():
    """The model starts ZERO at reset_level - trip; e must be that start in
    LSB below V_TF, less the nominal 26."""
    found = levels(offset=-0.8e-3)
    trip = 2.2e-3
    start_lsb = (found["reset_level_v"] - trip) / LSB_V
    assert sample.parts(found, trip)["e_lsb"] == pytest.approx(-start_lsb - 26)


@pytest.mark.parametrize("missing", ["vcmr_v", "vtf_v", "reset_level_v"])
def test_parts_missing_level_fails(missing):
    found = levels()
    del found[missing]
    with pytest.raises(ValueError, match=missing):
        sample.parts(found, 0.0)


# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------
def test_spread_known_answer():
    assert summary.spread([1.0, 2.0, 3.0, 4.0]) == pytest.approx((2.5, 1.2909944, 1.0, 4.0))
    with pytest.raises(ValueError):
        summary.spread([1.0])


def test_summary_of_cases():
    result = summary.summarise(summary.read_samples(CASES))
    assert result["count"] == 3
    assert result["seeds"] == [1, 2, 3]
    assert result["corner"] == "tt"
    assert result["mean_lsb"] == pytest.approx(6.6907, abs=1e-4)
    assert result["sigma_lsb"] == pytest.approx(4.97417, abs=1e-4)
    assert result["min_lsb"] == pytest.approx(2.0480)
    assert result["max_lsb"] == pytest.approx(11.9406)
    assert result["min_sample"] == "tt_sample_3"
    assert result["max_sample"] == "tt_sample_1"
    assert result["parts"]["trip"]["sigma_mv"] == pytest.approx(3.15916, abs=1e-4)
    assert result["parts"]["trip"]["sigma_lsb"] == pytest.approx(6.46996, abs=1e-4)
    assert result["parts"]["offset"]["sigma_mv"] == pytest.approx(0.82035, abs=1e-4)
    assert result["dominant"] == "trip"
    assert result["cpu_s_max"] == pytest.approx(60.1)


def fake(name, trip, offset, threshold=0.0):
    e = (trip - offset + threshold) * 1e-3 / LSB_V
    return {"name": name, "corner": "tt", "seed": int(name.rsplit("_", 1)[1]), "e_lsb": e,
            "trip_mv": trip, "offset_mv": offset, "threshold_mv": threshold, "cpu_s": 50.0}


def test_dominant_part_in_both_orders():
    trip_wide = [fake("tt_sample_1", 3.0, 0.1), fake("tt_sample_2", -3.0, -0.1)]
    offset_wide = [fake("tt_sample_1", 0.1, 3.0), fake("tt_sample_2", -0.1, -3.0)]
    assert summary.summarise(trip_wide)["dominant"] == "trip"
    assert summary.summarise(offset_wide)["dominant"] == "offset"
    assert summary.summarise(trip_wide[::-1])["dominant"] == "trip"
    assert summary.summarise(offset_wide[::-1])["dominant"] == "offset"


def test_extremes_in_both_orders():
    samples = [fake("tt_sample_1", 1.0, 0.0), fake("tt_sample_2", -2.0, 0.0), fake("tt_sample_3", 0.5, 0.0)]
    for ordered in (samples, samples[::-1]):
        result = summary.summarise(ordered)
        assert result["min_sample"] == "tt_sample_2"
        assert result["max_sample"] == "tt_sample_1"
        assert result["min_lsb"] == pytest.approx(-2e-3 / LSB_V)


def test_record_names_generator_and_seeds(tmp_path):
    out = tmp_path / "zero_spread.json"
    assert summary.main([str(CASES), "--out", str(out)]) == 0
    written = json.loads(out.read_text())
    assert "tools/zero_spread.py" in written["generated_by"]
    assert written["seeds"] == [1, 2, 3]
    assert written["sigma_lsb"] == pytest.approx(4.97417, abs=1e-4)
    assert "--samples 3" in written["command"]
    assert written["source"] == str(CASES)


def test_seed_text():
    assert summary.seed_text(list(range(1, 101))) == "1 to 100"
    assert summary.seed_text([1, 2, 5]) == "1, 2, 5"


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------
@pytest.fixture
def cases(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(CASES, copy)
    return copy, copy / "spec" / "zero_spread"


def test_missing_figure_fails(cases):
    out, runs = cases
    log = runs / "tt_sample_2" / "command.log"
    log.write_text(log.read_text().replace("e_lsb", "# e_lsb"))
    with pytest.raises(summary.SampleError, match="tt_sample_2: no e_lsb"):
        summary.read_samples(out)
    assert summary.main([str(out)]) == 1


def test_failed_sample_fails(cases):
    out, runs = cases
    (runs / "tt_sample_3" / "command.log").write_text("zero_spread: every fire read 0\n")
    with pytest.raises(summary.SampleError, match="1 of 3 samples"):
        summary.read_samples(out)


def test_garbled_value_fails(cases):
    out, runs = cases
    log = runs / "tt_sample_1" / "command.log"
    log.write_text(log.read_text().replace("6.80549", "6.8O549"))
    with pytest.raises(summary.SampleError, match="unreadable trip_mv"):
        summary.read_samples(out)


def test_parts_not_adding_up_fail(cases):
    out, runs = cases
    log = runs / "tt_sample_1" / "command.log"
    log.write_text(log.read_text().replace("offset_mv = 1.23350", "offset_mv = -1.23350"))
    with pytest.raises(summary.SampleError, match="sum of its parts"):
        summary.read_samples(out)


def test_missing_header_fails(cases):
    out, runs = cases
    (runs / "tt_sample_1" / "header.spice").unlink()
    with pytest.raises(summary.SampleError, match="header.spice"):
        summary.read_samples(out)


def test_nominal_run_among_samples_fails(cases):
    out, runs = cases
    shutil.copytree(runs / "tt_sample_1", runs / "tt")
    with pytest.raises(summary.SampleError, match="without mismatch"):
        summary.read_samples(out)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(summary.SampleError, match="no such folder"):
        summary.read_samples(tmp_path)
    assert summary.main([str(tmp_path)]) == 1


def test_one_sample_fails(cases):
    out, runs = cases
    shutil.rmtree(runs / "tt_sample_2")
    shutil.rmtree(runs / "tt_sample_3")
    with pytest.raises(summary.SampleError, match="at least 2"):
        summary.read_samples(out)
