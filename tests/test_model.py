# ============================================================================
# test_model.py   conversion model, transfer figures and margins
# ============================================================================

import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import agreement  # noqa: E402
from model import bench  # noqa: E402
from model import cdsadc_model as adc  # noqa: E402
from model import margins  # noqa: E402
from model import spice  # noqa: E402

LSB_V = 2.5e-6 * 3.125e-9 / 16e-12
LSB_A = 2.5e-6 * 3.125e-9 / adc.WINDOW_S
RECORD = ROOT / "tests" / "cases" / "zero_spread_temps" / "record.json"


def ideal(**changes):
    """A converter with no error: S = 80 LSB, so FINE stays inside its
    limit when COARSE is skipped, and ZERO lands 0.3 LSB above V_TF."""
    values = dict(
        unit_step_v=(LSB_V,) * 4, coarse_step_v=32 * LSB_V, cint_f=16e-12,
        vtf_v=0.8, vtc_v=0.8 - 80 * LSB_V, vcmr_v=0.8 - 26 * LSB_V, trip_v=0.0,
        reset_level_v=-25.7 * LSB_V, overshoot_lsb=0.0, integrate_lag_lsb=0.0,
        window_error_c=(0.0, 0.0))
    values.update(changes)
    return adc.Parameters(**values)


def charge_current(charge_lsb):
    return charge_lsb * LSB_A


# ----------------------------------------------------------------------------
# One conversion
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("charge, code", [(0.2, 0), (0.31, 1), (10.2, 10), (10.31, 11), (500.31, 501)])
def test_code_is_charge_less_landing_rounded_up(charge, code):
    result = adc.convert(ideal(), charge_current(charge))
    assert result.code == code
    assert not result.flagged
    assert result.zero_counts == 26


def test_coarse_and_fine_split_the_code():
    result = adc.convert(ideal(), charge_current(500.31))
    assert 32 * result.coarse_counts + result.fine_counts == 501
    assert result.coarse_counts >= 2
    assert 4 <= result.fine_counts <= 92


def test_charge_reads_back_with_both_residues():
    params = ideal()
    result = adc.convert(params, charge_current(437.6))
    assert adc.charge_lsb(params, result) == pytest.approx(437.6, abs=1e-6)


def test_window_error_sign_raises_the_code():
    more = ideal(window_error_c=(2 * LSB_V * 16e-12, 2 * LSB_V * 16e-12))
    assert adc.convert(more, charge_current(300.5)).code == adc.convert(ideal(), charge_current(300.5)).code + 2


def test_leakage_into_sum_raises_the_code():
    # into SUM, like the input, so a long conversion reads high
    # 5 nA over about 90 counts after ZERO is about 3 LSB
    leaky = ideal(leakage_a=5e-9)
    gained = adc.convert(leaky, charge_current(900.5)).code - adc.convert(ideal(), charge_current(900.5)).code
    assert 2 <= gained <= 4


def test_fine_limit_when_coarse_is_skipped():
    # S = 110 LSB: 100 LSB skips COARSE and FINE counts past 96
    wide = ideal(vtc_v=0.8 - 110 * LSB_V)
    result = adc.convert(wide, charge_current(100.0))
    assert (result.coarse_counts, result.fine_counts, result.ovr) == (0, 100, False)
    # S = 140 LSB: 130 LSB needs more than the 127 counts of FINE alone
    wider = ideal(vtc_v=0.8 - 140 * LSB_V)
    result = adc.convert(wider, charge_current(130.0))
    assert (result.coarse_counts, result.fine_counts, result.ovr) == (0, adc.FINE_ALONE, True)


def test_fine_limit_after_coarse():
    # V_TC just below the reset level lets COARSE land far below V_TF
    low = ideal(vtc_v=0.8 - 200 * LSB_V)
    result = adc.convert(low, charge_current(700.0))
    assert result.coarse_counts >= 2
    assert (result.fine_counts, result.ovr) == (adc.FINE_LIMIT, True)


def test_reset_above_threshold_raises_zerr():
    result = adc.convert(ideal(reset_level_v=0.5 * LSB_V), charge_current(100.0))
    assert result.zerr


def test_rotation_starts_at_given_unit():
    steps = (1.1 * LSB_V, 0.9 * LSB_V, LSB_V, LSB_V)
    first = adc.convert(ideal(unit_step_v=steps), charge_current(50.0), unit=0)
    second = adc.convert(ideal(unit_step_v=steps), charge_current(50.0), unit=1)
    assert first.zero_level_v != second.zero_level_v


# ----------------------------------------------------------------------------
# Transfer over every code
# ----------------------------------------------------------------------------
def test_ideal_transfer():
    figures = adc.transfer(ideal(), step_lsb=0.25)
    assert figures.inl_lsb < 0.01
    assert figures.dnl_lsb < 0.01
    assert figures.missing_codes == 0
    assert figures.gain_error_pct == pytest.approx(0.0, abs=0.01)
    # first transition at 0.3 LSB against 0.5 of a rounding quantiser
    assert figures.offset_lsb == pytest.approx(0.2, abs=0.01)


def test_gain_error_follows_the_unit_charge():
    small = ideal(unit_step_v=(0.98 * LSB_V,) * 4, coarse_step_v=32 * 0.98 * LSB_V)
    assert adc.transfer(small, step_lsb=0.25).gain_error_pct == pytest.approx(100 / 0.98 - 100, abs=0.02)


def test_ratio_error_doubles_the_inl():
    def inl(ratio_lsb):
        params = ideal(coarse_step_v=(32 + ratio_lsb) * LSB_V)
        return adc.transfer(params, step_lsb=0.25).inl_lsb
    # below S the code is all FINE pulses, so the ratio error opens a step
    # of (S/32 - 1) coarse counts against the end-point line, plus the
    # sawtooth of one count: about 2 epsilon at S = 80
    one, two = inl(0.5), inl(1.0)
    assert 0.75 < one < 1.5
    assert two == pytest.approx(2 * one, rel=0.1)
    assert inl(-1.0) == pytest.approx(two, rel=0.1)


def test_overflow_in_range_shows_as_missing_codes():
    wide = ideal(vtc_v=0.8 - 140 * LSB_V)
    figures = adc.transfer(wide, step_lsb=0.25)
    assert figures.inl_lsb > 5


def test_window_error_needs_two_currents():
    with pytest.raises(ValueError):
        ideal(window_error_c=(0.0,), error_currents_a=(0.0,)).window_error(1e-6)


def test_window_error_interpolates_between_currents():
    params = ideal(window_error_c=(1e-15, 3e-15, 2e-15), error_currents_a=(0.0, 2.5e-6, 5e-6))
    assert params.window_error(1.25e-6) == pytest.approx(2e-15)
    assert params.window_error(3.75e-6) == pytest.approx(2.5e-15)


def test_noise_adds_two_decisions():
    params = ideal(comparator_noise_v=3e-5, integrator_noise_v=4e-5)
    assert adc.noise_lsb(params) == pytest.approx(math.sqrt(2) * 5e-5 / LSB_V)


# ----------------------------------------------------------------------------
# Characterisation figures into parameters
# ----------------------------------------------------------------------------
def figures(**changes):
    values = {f"unit_step_v_{unit}": LSB_V for unit in range(4)}
    values.update(coarse_step_v=32 * LSB_V, levels_cint_f=16e-12, levels_vtf_v=0.8,
                  levels_vtc_v=0.8 - 80 * LSB_V, levels_vcmr_v=0.8 - 26 * LSB_V, trip_v=1e-4,
                  reset_level_v=-25.7 * LSB_V, overshoot_latch_lsb=-18.0, integrate_lag_latch_lsb=6.0,
                  window_s=200e-9, window_error_c_0ua=1e-15, window_error_c_5ua=3e-15,
                  source_loss_c_0ua=0.0, source_loss_c_5ua=0.1e-15, leakage_a_0p2v=1e-12,
                  leakage_a_0p45v=3e-12,
                  comparator_noise_v_rms=1e-4, amp_noise_v_rms=5e-5)
    values.update(changes)
    return values


def test_parameters_from_figures():
    params = bench.parameters(figures())
    assert params.trip_v == 1e-4
    assert params.leakage_a == pytest.approx(2e-12)
    assert params.error_currents_a == (0.0, 5e-6)
    # 1.4 us is seven windows of 200 ns, so six more source losses at 5 uA
    assert params.window_error(5e-6) == pytest.approx(3e-15 - 6 * 0.1e-15)
    assert params.window_error(0.0) == pytest.approx(1e-15)


def test_parameters_missing_figure_fails():
    values = figures()
    del values["overshoot_latch_lsb"]
    with pytest.raises(KeyError):
        bench.parameters(values)


def test_parameters_nan_figure_fails():
    with pytest.raises(ValueError):
        bench.parameters(figures(coarse_step_v=float("nan")))


def test_zero_spread_record_by_temperature():
    assert bench.zero_spread(RECORD) == {0.0: 2.0, 27.0: 4.0, 110.0: 10.0}


def edited(tmp_path, change):
    record = json.loads(RECORD.read_text())
    change(record)
    path = tmp_path / "zero_spread.json"
    path.write_text(json.dumps(record))
    return path


@pytest.mark.parametrize("key", ["0", "27", "110"])
def test_zero_spread_missing_temperature_fails(tmp_path, key):
    path = edited(tmp_path, lambda record: record["temperatures"].pop(key))
    with pytest.raises(ValueError, match=f"no readable sigma_lsb at {key} C"):
        bench.zero_spread(path)


def test_zero_spread_needs_the_exact_key(tmp_path):
    def renamed(record):
        record["temperatures"]["110.0"] = record["temperatures"].pop("110")
    with pytest.raises(ValueError, match="at 110 C"):
        bench.zero_spread(edited(tmp_path, renamed))


@pytest.mark.parametrize("value", ["4.1O", None, "nan", -1.0])
def test_zero_spread_garbled_sigma_fails(tmp_path, value):
    path = edited(tmp_path, lambda record: record["temperatures"]["27"].update(sigma_lsb=value))
    with pytest.raises(ValueError, match="27 C"):
        bench.zero_spread(path)


def test_zero_spread_single_run_record_fails(tmp_path):
    path = tmp_path / "zero_spread.json"
    path.write_text('{"sigma_lsb": 3.5}')
    with pytest.raises(ValueError, match="no summaries by temperature"):
        bench.zero_spread(path)
    path.write_text('{"temperatures": ')
    with pytest.raises(ValueError):
        bench.zero_spread(path)
    with pytest.raises(ValueError):
        bench.zero_spread(tmp_path / "missing.json")


def test_report_lines_parse_back():
    params = ideal()
    lines = bench.report(params, adc.transfer(params, step_lsb=0.5))
    parsed = spice.parse_figures("\n".join(lines))
    assert parsed["s_lsb"] == pytest.approx(80.0)
    assert parsed["z_lsb"] == pytest.approx(26.0)


@pytest.mark.parametrize("sigma_e", [{0.0: 2.0, 27.0: 4.0, 110.0: 10.0}, {0.0: 10.0, 27.0: 4.0, 110.0: 2.0}])
def test_report_takes_the_largest_sigma(sigma_e):
    params = ideal()
    found = margins.Margins(20, 33, 80, 100, 6, 7, 0, {})
    lines = bench.report(params, adc.transfer(params, step_lsb=0.5), found, sigma_e)
    parsed = spice.parse_figures("\n".join(lines))
    assert parsed["sigma_e_lsb"] == pytest.approx(10.0)
    for temp, sigma in sigma_e.items():
        assert parsed[f"sigma_e_lsb_{temp:g}"] == pytest.approx(sigma)


# ----------------------------------------------------------------------------
# Margins over the passives
# ----------------------------------------------------------------------------
def passives(wcs_factor, temp_factors=None):
    temp_factors = temp_factors or {}
    resistance, capacitance = {}, {}
    for temp in margins.TEMPERATURES:
        for name, factor in (("res_wcs", wcs_factor), ("res_typ", 1.0), ("res_bcs", 2 - wcs_factor)):
            resistance[(name, temp)] = 50e3 * factor * temp_factors.get(temp, 1.0)
        for name in margins.CAP_CORNERS:
            capacitance[(name, temp)] = 16e-12
    return resistance, capacitance


def sigmas(value):
    return {temp: value for temp in margins.TEMPERATURES}


def test_scaled_thresholds_follow_resistance():
    params = ideal()
    point = margins.scaled(params, 1.2, 1.0)
    assert (point.vtf_v - point.vtc_v) / point.lsb_v == pytest.approx(96.0)
    assert (point.vtf_v - point.vcmr_v) / point.lsb_v == pytest.approx(31.2)
    # reset stays at V_CMR less its own offset of 0.3 LSB
    assert (point.reset_level_v + point.vtf_v - point.vcmr_v) / point.lsb_v == pytest.approx(0.3)


def test_scaled_steps_follow_capacitance():
    point = margins.scaled(ideal(), 1.0, 1.25)
    assert point.lsb_v == pytest.approx(LSB_V / 1.25)
    assert (point.vtf_v - point.vtc_v) / point.lsb_v == pytest.approx(100.0)


@pytest.mark.parametrize("wcs_factor", [1.1, 0.9])
def test_grid_finds_both_extremes(wcs_factor):
    resistance, capacitance = passives(wcs_factor)
    found = margins.grid(ideal(), resistance, capacitance, sigmas(0.0), ("res_typ", "cap_typ", 27.0))
    # Z of 26 LSB at 0.9 and 1.1 of nominal, ZERO lands 0.3 LSB up
    assert found.zero_min == math.ceil(0.9 * 26 - 0.3 + 1e-9)
    assert found.zero_max == math.ceil(1.1 * 26 - 0.3 + 1e-9)


def test_grid_e_spread_widens_zero():
    resistance, capacitance = passives(1.0)
    narrow = margins.grid(ideal(), resistance, capacitance, sigmas(0.0), ("res_typ", "cap_typ", 27.0))
    wide = margins.grid(ideal(), resistance, capacitance, sigmas(2.0), ("res_typ", "cap_typ", 27.0))
    assert wide.zero_max - narrow.zero_max == 8
    assert narrow.zero_min - wide.zero_min == 8


# rppd 10 % up at 0 C and down at 110 C puts Z at 28.6 and 23.4 LSB, so a
# sigma taken at the wrong temperature gives other counts
@pytest.mark.parametrize("sigma_e, zero_min, zero_max, place", [
    ({0.0: 0.0, 27.0: 0.0, 110.0: 2.0}, 16, 32, " 110 C,"),
    ({0.0: 2.0, 27.0: 0.0, 110.0: 0.0}, 21, 37, " 0 C,"),
])
def test_grid_takes_each_temperature_own_sigma(sigma_e, zero_min, zero_max, place):
    resistance, capacitance = passives(1.0, {0.0: 1.1, 110.0: 0.9})
    found = margins.grid(ideal(), resistance, capacitance, sigma_e, ("res_typ", "cap_typ", 27.0))
    assert (found.zero_min, found.zero_max) == (zero_min, zero_max)
    assert place in found.worst["zero_min"] and place in found.worst["zero_max"]


def test_grid_missing_temperature_fails():
    resistance, capacitance = passives(1.0)
    with pytest.raises(ValueError, match="110 C"):
        margins.grid(ideal(), resistance, capacitance, {0.0: 1.0, 27.0: 1.0}, ("res_typ", "cap_typ", 27.0))


# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------
def test_agreement_takes_the_largest_difference():
    assert agreement.compare([54, 457, 861], [55, 457, 859]) == 2
    assert agreement.compare([55, 457, 859], [54, 457, 861]) == 2


def test_agreement_needs_pairs():
    with pytest.raises(ValueError):
        agreement.compare([54, 457], [54, 457, 861])
    with pytest.raises(ValueError):
        agreement.compare([], [])


def test_corner_needs_signoff_environment(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.Corner.from_environment({"SIGNOFF_CORNER": "tt"})
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
                   "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                   "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(spice.SpiceError):
        spice.Corner.from_environment(environment)
    environment["SIGNOFF_NETLIST"] = str(header)
    environment["SIGNOFF_VDD"] = "one"
    with pytest.raises(spice.SpiceError):
        spice.Corner.from_environment(environment)


def test_figure_lines():
    text = "noise\nratio_lsb = -0.055\nnote = see log\nx = 1\nx = 2\n"
    assert spice.parse_figures(text) == {"ratio_lsb": -0.055, "x": 2.0}
    with pytest.raises(spice.SpiceError):
        spice.parse_figures("bad = 1.2.3\n")


def test_grid_flags_fine_overflow_not_the_top_of_the_range():
    resistance, capacitance = passives(1.0)
    here = ("res_typ", "cap_typ", 27.0)
    assert margins.grid(ideal(), resistance, capacitance, sigmas(0.0), here).flagged == 0
    wide = margins.grid(ideal(vtc_v=0.8 - 130 * LSB_V), resistance, capacitance, sigmas(0.0), here)
    assert wide.flagged > 0
    assert wide.fine_alone_max == adc.FINE_ALONE


def test_agreement_fixture_links_its_own_image(tmp_path, monkeypatch):
    image = tmp_path / "image.vvp"
    image.write_text("")
    monkeypatch.setattr(agreement, "IMAGE", image)
    agreement.fixture(tmp_path, "i4p7")
    cosim = (tmp_path / "seq_cosim.inc").read_text()
    assert 'sim_args=["cosim_i4p7.vvp"]' in cosim and "$ROOT" not in cosim
    assert (tmp_path / "cosim_i4p7.vvp").is_symlink()
    converter = (tmp_path / "converter.inc").read_text()
    assert ".include seq_cosim.inc" in converter and "../" not in converter


def test_agreement_fixture_needs_the_image(tmp_path, monkeypatch):
    monkeypatch.setattr(agreement, "IMAGE", tmp_path / "missing.vvp")
    with pytest.raises(FileNotFoundError):
        agreement.fixture(tmp_path, "i0p3")


def test_agreement_fixture_refuses_a_changed_include():
    with pytest.raises(spice.SpiceError):
        agreement.replaced("no include here", ".include ../seq_cosim.inc", "x")


def test_agreement_fails_when_the_image_does_not_open(tmp_path):
    (tmp_path / "conversion.log").write_text("/tmp/x/cosim_i0p3.vvp: Unable to open input file.\n")
    with pytest.raises(agreement.conversions.DecodeError, match="sequencer image"):
        agreement.transistor_result(tmp_path, 1.2)
