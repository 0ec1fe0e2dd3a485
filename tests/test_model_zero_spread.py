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

CASES = ROOT / "tests" / "cases" / "zero_spread_temps"
RUNS = {key: CASES / f"zero_spread_{key}" for key in ("0", "27", "110")}
UNNAMED = ROOT / "tests" / "cases" / "zero_spread"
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
# Summary at each temperature
# ---------------------------------------------------------------------------
def test_spread_known_answer():
    assert summary.spread([1.0, 2.0, 3.0, 4.0]) == pytest.approx((2.5, 1.2909944, 1.0, 4.0))
    with pytest.raises(ValueError):
        summary.spread([1.0])


def grouped(*keys):
    return summary.by_temperature({str(RUNS[key]): summary.read_samples(RUNS[key]) for key in keys})


@pytest.mark.parametrize("key, mean, sigma, low, high, lowest, highest, dominant", [
    ("0", 0.0, 2.0, -2.0, 2.0, 3, 2, "offset"),
    ("27", 3.0, 4.0, -1.0, 7.0, 2, 1, "trip"),
    ("110", 14.0, 10.0, 4.0, 24.0, 1, 2, "trip"),
])
def test_summary_at_each_temperature(key, mean, sigma, low, high, lowest, highest, dominant):
    _, samples = grouped("0", "27", "110")[key]
    result = summary.summarise(samples)
    assert result["count"] == 3
    assert result["seeds"] == [1, 2, 3]
    assert result["corner"] == "tt"
    assert result["mean_lsb"] == pytest.approx(mean, abs=1e-3)
    assert result["sigma_lsb"] == pytest.approx(sigma, abs=1e-3)
    assert result["min_lsb"] == pytest.approx(low, abs=1e-3)
    assert result["max_lsb"] == pytest.approx(high, abs=1e-3)
    assert result["min_sample"] == f"tt_temp_{key}.0_sample_{lowest}"
    assert result["max_sample"] == f"tt_temp_{key}.0_sample_{highest}"
    assert result["dominant"] == dominant


def test_part_sigmas_known_answer():
    _, samples = grouped("0")["0"]
    parts = summary.summarise(samples)["parts"]
    assert parts["offset"]["sigma_mv"] == pytest.approx(1.35277, abs=1e-4)
    assert parts["offset"]["sigma_lsb"] == pytest.approx(1.35277e-3 / LSB_V, abs=1e-3)
    assert parts["trip"]["sigma_mv"] == pytest.approx(0.25871, abs=1e-4)


def test_temperatures_coldest_first_in_any_order():
    assert list(grouped("110", "0", "27")) == ["0", "27", "110"]
    assert list(grouped("27", "110")) == ["27", "110"]


def test_one_folder_may_hold_two_temperatures(tmp_path):
    out = tmp_path / "run"
    shutil.copytree(RUNS["110"], out)
    for sample in (RUNS["0"] / "spec" / "zero_spread").iterdir():
        shutil.copytree(sample, out / "spec" / "zero_spread" / sample.name)
    groups = summary.by_temperature({str(out): summary.read_samples(out)})
    assert list(groups) == ["0", "110"]
    assert summary.summarise(groups["0"][1])["sigma_lsb"] == pytest.approx(2.0, abs=1e-3)
    assert summary.summarise(groups["110"][1])["sigma_lsb"] == pytest.approx(10.0, abs=1e-3)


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


def test_seed_text():
    assert summary.seed_text(list(range(1, 101))) == "1 to 100"
    assert summary.seed_text([1, 2, 5]) == "1, 2, 5"


# ---------------------------------------------------------------------------
# Record and printout
# ---------------------------------------------------------------------------
def test_record_by_temperature(tmp_path, capsys):
    out = tmp_path / "zero_spread.json"
    folders = [str(RUNS[key]) for key in ("110", "0", "27")]
    assert summary.main([*folders, "--out", str(out)]) == 0
    written = json.loads(out.read_text())
    assert "tools/zero_spread.py" in written["generated_by"]
    temperatures = written["temperatures"]
    assert list(temperatures) == ["0", "27", "110"]
    for key, sigma in (("0", 2.0), ("27", 4.0), ("110", 10.0)):
        assert temperatures[key]["sigma_lsb"] == pytest.approx(sigma, abs=1e-3)
        assert temperatures[key]["seeds"] == [1, 2, 3]
        assert temperatures[key]["source"] == str(RUNS[key])
        command = temperatures[key]["command"]
        assert f"--at temp={key} " in command
        assert "--samples 3 " in command
        assert command.endswith(f"--out {RUNS[key]}")

    printed = capsys.readouterr().out.splitlines()
    hot = printed.index("# 110 C")
    assert printed.index("# 0 C") < printed.index("# 27 C") < hot
    assert printed[hot + 3] == "e_sigma_lsb = 10.000"


def test_record_text_reads_back():
    groups = grouped("0", "27", "110")
    summaries = {key: summary.summarise(samples) for key, (_, samples) in groups.items()}
    fields = summary.record(summaries, {key: source for key, (source, _) in groups.items()})
    text = summary.record_text(fields)
    assert json.loads(text) == fields
    assert '"seeds": [1, 2, 3]' in text
    assert '{"name": "tt_temp_110.0_sample_2", "seed": 2, "e_lsb": 24.0' in text


def test_model_case_record_is_current(tmp_path):
    """tests/cases/zero_spread_temps/record.json feeds the model's tests; it
    must stay what the summary writes from the cases beside it."""
    out = tmp_path / "record.json"
    folders = [str(RUNS[key].relative_to(ROOT)) for key in RUNS]
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        assert summary.main([*folders, "--out", str(out)]) == 0
    assert out.read_text() == (CASES / "record.json").read_text()


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------
@pytest.fixture
def cases(tmp_path):
    """A copy of the three runs, and the 110 C run's sample folders."""
    copy = tmp_path / "runs"
    shutil.copytree(CASES, copy)
    outs = [copy / f"zero_spread_{key}" for key in RUNS]
    return outs, copy / "zero_spread_110" / "spec" / "zero_spread"


def fails(outs, capsys, message):
    assert summary.main([str(out) for out in outs]) == 1
    error = capsys.readouterr().err
    assert message in error
    return error


def test_missing_figure_fails(cases, capsys):
    outs, runs = cases
    log = runs / "tt_temp_110.0_sample_2" / "command.log"
    log.write_text(log.read_text().replace("e_lsb", "# e_lsb"))
    fails(outs, capsys, "tt_temp_110.0_sample_2: no e_lsb")


def test_failed_sample_fails(cases, capsys):
    outs, runs = cases
    (runs / "tt_temp_110.0_sample_3" / "command.log").write_text("zero_spread: every fire read 0\n")
    fails(outs, capsys, "1 of 3 samples unreadable")


def test_garbled_value_fails(cases, capsys):
    outs, runs = cases
    log = runs / "tt_temp_110.0_sample_1" / "command.log"
    log.write_text(log.read_text().replace("2.25313", "2.2S313"))
    fails(outs, capsys, "unreadable trip_mv: '2.2S313'")


def test_parts_not_adding_up_fail(cases, capsys):
    outs, runs = cases
    log = runs / "tt_temp_110.0_sample_1" / "command.log"
    log.write_text(log.read_text().replace("offset_mv = 0.60000", "offset_mv = -0.60000"))
    fails(outs, capsys, "sum of its parts")


def test_missing_header_fails(cases, capsys):
    outs, runs = cases
    (runs / "tt_temp_110.0_sample_1" / "header.spice").unlink()
    fails(outs, capsys, "header.spice: no such file")


def test_name_and_header_disagreeing_fail(cases, capsys):
    outs, runs = cases
    header = runs / "tt_temp_110.0_sample_3" / "header.spice"
    header.write_text(header.read_text().replace(".temp 110.0", ".temp 27.0"))
    fails(outs, capsys, "tt_temp_110.0_sample_3: named 110 C but its header has .temp 27")


def test_header_without_temperature_fails(cases, capsys):
    outs, runs = cases
    header = runs / "tt_temp_110.0_sample_3" / "header.spice"
    header.write_text(header.read_text().replace(".temp 110.0\n", ""))
    fails(outs, capsys, "header.spice: no .temp")


def test_name_without_temperature_fails(capsys):
    fails([UNNAMED], capsys, "tt_sample_1: no temperature in the name")


def test_nominal_run_among_samples_fails(cases, capsys):
    outs, runs = cases
    shutil.copytree(runs / "tt_temp_110.0_sample_1", runs / "tt_temp_110.0")
    fails(outs, capsys, "runs without mismatch: tt_temp_110.0")


def test_missing_folder_fails(cases, capsys):
    outs, _ = cases
    shutil.rmtree(outs[1])
    fails(outs, capsys, "zero_spread_27/spec/zero_spread: no such folder")


def test_one_sample_at_a_temperature_fails(cases, capsys):
    outs, runs = cases
    shutil.rmtree(runs / "tt_temp_110.0_sample_2")
    shutil.rmtree(runs / "tt_temp_110.0_sample_3")
    fails(outs, capsys, "1 sample at 110 C, at least 2 needed")


def test_mixed_corners_fail(cases, capsys):
    outs, runs = cases
    (runs / "tt_temp_110.0_sample_3").rename(runs / "ff_temp_110.0_sample_3")
    fails(outs, capsys, "several corners: ff, tt")


def test_repeated_seed_at_a_temperature_fails(cases, capsys):
    outs, runs = cases
    # an integer --at names the same run tt_temp_110_sample_1
    shutil.copytree(runs / "tt_temp_110.0_sample_1", runs / "tt_temp_110_sample_1")
    fails(outs, capsys, "seed 1 more than once at 110 C")


def test_temperature_in_two_folders_fails(cases, capsys):
    outs, _ = cases
    twin = outs[0].parent / "zero_spread_110_again"
    shutil.copytree(outs[2], twin)
    fails([*outs, twin], capsys, "110 C samples in both")
