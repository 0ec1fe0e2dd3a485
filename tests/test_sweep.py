# ============================================================================
# test_sweep.py   residue sweep: current set and result rows
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import sweep  # noqa: E402


def test_residues_step_through_a_coarse_count_in_two_lsb():
    charges = sorted(current * sweep.LSB_PER_UA for current in sweep.currents()
                     if 2.4 < current < 2.7)
    assert len(charges) == 16
    assert all(0 < high - low <= 2.001 for low, high in zip(charges, charges[1:]))
    assert charges[-1] - charges[0] >= 30


def test_set_holds_zero_full_scale_and_two_over_range():
    chosen = sweep.currents()
    assert 0.0 in chosen and 5.0 in chosen
    assert len([current for current in chosen if current > sweep.IN_RANGE_UA]) == 2
    assert max(chosen) <= 2 * sweep.FULL_SCALE_UA


def test_results_read_each_run():
    output = ("fullscale tt iin_ua=2.5: conversion_us=7.1, code=451, ovr=0, zerr=0\n"
              "fullscale tt iin_ua=10 tstart=4e-07: flagged_conversion_us=9.9, flagged_code=1023, ovr=1, zerr=0\n"
              "row conversion_time, met on the schematic\n")
    found = sweep.results(output)
    assert found[2.5]["code"] == "451" and found[10.0]["flagged_code"] == "1023"
    assert len(found) == 2


@pytest.mark.parametrize("current, figures, wrong", [
    (2.5, {"code": "451", "ovr": "0", "zerr": "0"}, False),
    (2.5, {"flagged_code": "451", "ovr": "1", "zerr": "0"}, True),
    (10.0, {"flagged_code": "1023", "ovr": "1", "zerr": "0"}, False),
    (10.0, {"code": "1000", "ovr": "0", "zerr": "0"}, True),
    (10.0, {"flagged_code": "1000", "ovr": "1", "zerr": "0"}, True),
])
def test_rows_judge_flags_by_range(current, figures, wrong):
    assert sweep.row(current, figures)[1] is wrong


def test_run_without_a_code_fails():
    text, failed = sweep.row(2.5, {"conversion_us": "7.1"})
    assert failed and "no result" in text


def test_supply_follows_the_corner(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nvdd = 1.2\n\n[[corner]]\nname = "ss_cold"\nvdd = 1.08\n')
    assert sweep.corner_vdd("ss_cold", limits) == 1.08
    assert sweep.corner_vdd("tt", limits) == 1.2
    with pytest.raises(KeyError):
        sweep.corner_vdd("ff_cold", limits)


def test_flagged_runs_read_from_their_folders(tmp_path):
    run = tmp_path / "spec" / "fullscale" / "tt_iin_ua_6.5_tstart_4e-07_vdd_start_1.2"
    run.mkdir(parents=True)
    (run / "post.log").write_text("flagged_code = 1023\novr = 1\nzerr = 0\n"
                                  "conversions.py: conversion 1 raised OVR or ZERR\n")
    other = tmp_path / "spec" / "fullscale" / "ss_cold_iin_ua_2.5_tstart_4e-07"
    other.mkdir(parents=True)
    (other / "post.log").write_text("code = 451\n")
    found = sweep.folder_results(tmp_path)
    assert found == {6.5: {"flagged_code": "1023", "ovr": "1", "zerr": "0"}}
    text, wrong = sweep.row(6.5, found[6.5])
    assert not wrong and "1023" in text


def test_no_folders_no_results(tmp_path):
    assert sweep.folder_results(tmp_path) == {}
