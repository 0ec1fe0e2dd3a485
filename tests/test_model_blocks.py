# ============================================================================
# test_model_blocks.py   parsers and arithmetic of the block characterisation
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, spice  # noqa: E402
from model.spice import SpiceError  # noqa: E402

CASES = ROOT / "tests" / "cases"
CORE = (CASES / "model_blocks_core.spice").read_text()
COMPARATOR = (CASES / "model_blocks_comparator.spice").read_text()


# ---------------------------------------------------------------------------
# Integrating capacitor
# ---------------------------------------------------------------------------
def test_capacitors_between_sum_and_out_in_either_order():
    found = blocks.integrating_capacitors(CORE)
    assert found == [("XCI1", "w=40u l=40u"), ("XCI2", "w=20u l=30u")]


def test_capacitor_bank_copies_every_instance():
    bank = blocks.capacitor_bank(CORE).splitlines()
    assert bank == ["XCI1COPY capsum capout cap_cmim w=40u l=40u",
                    "XCI2COPY capsum capout cap_cmim w=20u l=30u"]


def test_core_without_integrating_capacitor_fails():
    text = "\n".join(line for line in CORE.splitlines() if not line.startswith("XCI"))
    with pytest.raises(SpiceError):
        blocks.integrating_capacitors(text)


def test_capacitance_from_current():
    # 16 pF at 1 MHz and 1 V draws 100.5 uA
    current = 2 * math.pi * 1e6 * 16e-12
    assert blocks.capacitance(current, 1e6) == pytest.approx(16e-12, rel=1e-9)
    assert blocks.capacitance(current, 2e6) == pytest.approx(8e-12, rel=1e-9)


def test_capacitance_of_wrong_sign_or_size_fails():
    current = 2 * math.pi * 1e6 * 16e-12
    with pytest.raises(ValueError):
        blocks.capacitance(-current, 1e6)
    with pytest.raises(ValueError):
        blocks.capacitance(current * 1e3, 1e6)


# ---------------------------------------------------------------------------
# Levels
# ---------------------------------------------------------------------------
LEVEL_READS = {
    "vcmr_v": 0.78, "vtf_v": 0.7925, "vtc_v": 0.747, "sum_v": 0.7802,
    "out_level_v": 0.7800, "vtf_level_v": 0.7922, "out_late_v": 0.78003,
    "dump_v_0ua": 0.779, "dump_v_2p5ua": 0.7859, "dump_v_5ua": 0.7927,
    "dump_node_v_5ua": 0.7800,
}


def test_reset_level_is_out_less_fine_threshold():
    result = blocks.levels_from_figures(LEVEL_READS, 1.2)
    assert result["reset_level_v"] == pytest.approx(-0.0122, abs=1e-9)
    assert result["reset_drift_v"] == pytest.approx(30e-6, abs=1e-9)
    assert result["dump_v_5ua"] == 0.7927
    assert result["sum_v"] - result["vcmr_v"] == pytest.approx(0.2e-3, abs=1e-9)


@pytest.mark.parametrize("swap", [("vtf_v", "vtc_v"), ("vcmr_v", "vtf_v"), ("vtc_v", "vcmr_v")])
def test_references_out_of_order_fail(swap):
    reads = dict(LEVEL_READS)
    reads[swap[0]], reads[swap[1]] = reads[swap[1]], reads[swap[0]]
    with pytest.raises(ValueError):
        blocks.levels_from_figures(reads, 1.2)


def test_missing_level_read_fails():
    reads = dict(LEVEL_READS)
    del reads["vtf_level_v"]
    with pytest.raises(KeyError):
        blocks.levels_from_figures(reads, 1.2)


# ---------------------------------------------------------------------------
# Integrate window
# ---------------------------------------------------------------------------
def test_window_schedule():
    windows, stop = blocks.window_schedule(counts=4)
    assert [label for label, *_ in windows] == ["0ua", "2p5ua", "5ua"]
    previous_after = 0
    for label, current, rise, fall, before, after in windows:
        assert fall - rise == pytest.approx(4 * 50e-9, rel=1e-12)
        assert previous_after < before < rise < fall < after
        previous_after = after
    assert stop > windows[-1][5]


def test_window_error_known_charge():
    # 5 uA for 200 ns is 1 pC. 62.5 mV across 16 pF is exactly that, and
    # 0.5 mV more is 8 fC more charge than the input's own.
    before = (0.780, 0.780)
    exact = (0.780, 0.780 - 0.0625)
    more = (0.780, 0.780 - 0.0630)
    assert blocks.window_error(16e-12, 5e-6, 200e-9, before, exact) == pytest.approx(0, abs=1e-21)
    assert blocks.window_error(16e-12, 5e-6, 200e-9, before, more) == pytest.approx(8e-15, rel=1e-6)


def test_window_error_reads_the_capacitor_not_out():
    # V_CMR moves SUM and OUT together by 1 mV: no charge
    before = (0.780, 0.750)
    after = (0.779, 0.749)
    assert blocks.window_error(16e-12, 0.0, 200e-9, before, after) == pytest.approx(0, abs=1e-21)


def test_window_error_sign_follows_the_reads():
    before = (0.780, 0.780)
    after = (0.780, 0.7175)
    forward = blocks.window_error(16e-12, 0.0, 200e-9, before, after)
    backward = blocks.window_error(16e-12, 0.0, 200e-9, after, before)
    assert forward == pytest.approx(1e-12, rel=1e-9)
    assert backward == pytest.approx(-1e-12, rel=1e-9)


def test_source_loss():
    # pin 10 mV above vnom for 200 ns through 10 Mohm: 1 nA, 0.2 fC
    loss = blocks.source_loss((0.78 + 0.01) * 200e-9, 0.78, 200e-9)
    assert loss == pytest.approx(0.2e-15, rel=1e-6)
    assert blocks.source_loss((0.78 - 0.01) * 200e-9, 0.78, 200e-9) == pytest.approx(-0.2e-15, rel=1e-6)


# ---------------------------------------------------------------------------
# Leakage
# ---------------------------------------------------------------------------
def test_leakage_sums_reset_and_array_only():
    figures = {"reset_a_0p2v": 3e-12, "reset_a_0p45v": 5e-12, "array_a": -1e-12,
               "inswitch_a": 7e-12}
    result = blocks.leakage_from_figures(figures)
    assert result["leakage_a_0p2v"] == pytest.approx(2e-12)
    assert result["leakage_a_0p45v"] == pytest.approx(4e-12)
    assert result["leakage_inswitch_a"] == 7e-12


def test_leakage_with_a_missing_current_fails():
    with pytest.raises(KeyError):
        blocks.leakage_from_figures({"reset_a_0p2v": 3e-12, "array_a": -1e-12,
                                     "inswitch_a": 0.0})


# ---------------------------------------------------------------------------
# Noise netlists
# ---------------------------------------------------------------------------
def test_comparator_filter_takes_the_seen_pair():
    text = blocks.comparator_filter(COMPARATOR).splitlines()
    assert text == ["XRFILTER filterin filterout 0 rppd w=0.5u l=19u b=0",
                    "XCFILTER filterout 0 cap_cmim w=25.8u l=25.8u"]


def test_comparator_without_filter_fails():
    text = "\n".join(line for line in COMPARATOR.splitlines() if not line.startswith("XCSEEN"))
    with pytest.raises(SpiceError):
        blocks.comparator_filter(text)


def test_core_for_noise_adds_the_dc_path():
    text = blocks.core_for_noise(CORE)
    assert ".subckt cdsadc_core_noise IIN" in text
    assert text.rstrip().endswith("LDC OUT SUM 1k\n.ends cdsadc_core_noise")
    assert ".subckt cdsadc_core " not in text


def test_core_for_noise_without_subcircuit_fails():
    with pytest.raises(SpiceError):
        blocks.core_for_noise(CORE.replace(".ends cdsadc_core", ""))
    with pytest.raises(SpiceError):
        blocks.core_for_noise(CORE + CORE)


# ---------------------------------------------------------------------------
# Noise arithmetic
# ---------------------------------------------------------------------------
def test_flat_noise_through_half_gain():
    noise = blocks.read_spectrum(CASES / "model_blocks_noise_flat.txt")
    half = blocks.read_spectrum(CASES / "model_blocks_filter_half.txt")
    flat = [(frequency, 1.0) for frequency, _ in noise]
    full = 1e-8 * math.sqrt(1e6 - 1e3)
    assert blocks.filtered_rms(noise, flat) == pytest.approx(full, rel=1e-9)
    assert blocks.filtered_rms(noise, half) == pytest.approx(full / 2, rel=1e-6)


def test_first_order_low_pass_noise_bandwidth():
    corner_hz = 16e6
    frequencies = [10 ** (k / 100) for k in range(0, 1221)]
    noise = [(f, 1e-8) for f in frequencies]
    gain = [(f, 1 / math.sqrt(1 + (f / corner_hz) ** 2)) for f in frequencies]
    expected = 1e-8 * math.sqrt(math.pi / 2 * corner_hz)
    assert blocks.filtered_rms(noise, gain) == pytest.approx(expected, rel=0.01)


def test_gain_grid_that_misses_the_band_fails():
    noise = blocks.read_spectrum(CASES / "model_blocks_noise_flat.txt")
    with pytest.raises(ValueError):
        blocks.filtered_rms(noise, [(2e3, 1.0), (1e6, 1.0)])


def test_falling_frequency_fails():
    with pytest.raises(ValueError):
        blocks.filtered_rms([(1e4, 1e-8), (1e3, 1e-8)], [(1e3, 1.0), (1e4, 1.0)])


def test_interpolation_is_linear_in_log_frequency():
    points = [(1e3, 0.0), (1e5, 2.0)]
    assert blocks.interpolate(points, 1e4) == pytest.approx(1.0)
    assert blocks.interpolate(points, 1e3) == pytest.approx(0.0)
    assert blocks.interpolate(points, 1e5) == pytest.approx(2.0)


@pytest.mark.parametrize("name", ["model_blocks_noise_garbled.txt",
                                  "model_blocks_noise_extra_column.txt"])
def test_garbled_spectrum_fails(name):
    with pytest.raises(ValueError):
        blocks.read_spectrum(CASES / name)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(SpiceError):
        blocks.read_spectrum(tmp_path / "absent.txt")


def test_single_point_spectrum_fails(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text(" 1.0e+03  1.0e-08 \n")
    with pytest.raises(ValueError):
        blocks.read_spectrum(path)


def test_pulse_charge_noise():
    # 1 pA per root Hz over 2 ns: 1e-12 times root of 1e-9
    assert blocks.pulse_charge_noise(1e-12, 2e-9) == pytest.approx(1e-12 * math.sqrt(1e-9))
    assert blocks.pulse_charge_noise(1e-12, 8e-9) == pytest.approx(2e-12 * math.sqrt(1e-9))
    with pytest.raises(ValueError):
        blocks.pulse_charge_noise(1e-12, 0.0)


# ---------------------------------------------------------------------------
# Operating point guard
# ---------------------------------------------------------------------------
def test_transient_operating_point_fails():
    with pytest.raises(SpiceError, match="transient"):
        spice.check_log("levels", (CASES / "model_blocks_transient_op.log").read_text())


def test_clean_operating_point_passes():
    spice.check_log("levels", (CASES / "model_blocks_clean_op.log").read_text())


def test_singular_matrix_on_the_way_to_the_operating_point_passes():
    log = ("Note: Starting dynamic gmin stepping\n"
           "Warning: singular matrix:  check node xcore.pulse3\n"
           "Note: Dynamic gmin stepping completed\nvcmr_v = 0.78\n")
    spice.check_log("levels", log)


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 9.85e-09, timestep = 1.25e-22",
    "Error: measure  reading  find(AT) : out of interval",
    "Error: no such vector difference",
])
def test_stopped_or_broken_run_fails(line):
    with pytest.raises(SpiceError):
        spice.check_log("trip", "fire 0 12.5 1\n" + line + "\n")


def test_idle_start_holds_the_logic_levels():
    start = blocks.idle_start(1.08)
    first, *rest = start.splitlines()
    assert first.startswith(".ic ") and "v(xcore.xcmp.q)=0" in first and "v(xcore.xcmp.qb)=1.08" in first
    card = " ".join(line.lstrip("+ ") for line in rest)
    assert rest[0].startswith(".nodeset ")
    # EN and CLK low: every store and pulse low, every PULSEB high
    for unit in range(4):
        assert f"v(xcore.xgate.store{unit})=0 " in card + " "
        assert f"v(xcore.pulse{unit})=0 " in card + " "
        assert f"v(xcore.pulseb{unit})=1.08" in card
    assert "v(xcore.xcmp.fire)=0" in card and "v(xcore.xcmp.rgate)=1.08" in card
