# ============================================================================
# test_sequencer.py   sequencer phases in Icarus and power report parsing
# ============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import logic_power  # noqa: E402

SOURCES = [ROOT / "rtl" / "cdsadc_seq.sv",
           ROOT / "rtl" / "tb" / "cdsadc_frontend_model.sv",
           ROOT / "tests" / "cases" / "seq_tb.sv"]

# One I_U of input integrates 448 LSB over the 28-count window
LSB_PER_NA = 448.0 / 2500.0

# START reaches the phase machine through two flops on the count clock
START_FLOPS = 2
FIRE_SLOT   = 4


# ----------------------------------------------------------------------------
# Testbench runner
# ----------------------------------------------------------------------------
def require_tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not installed")


@pytest.fixture(scope="session")
def testbench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        require_tool(tool)
    for source in SOURCES:
        if not source.is_file():
            pytest.fail(f"missing {source}")
    image = tmp_path_factory.mktemp("seq") / "seq_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)]
                            + [str(source) for source in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


TEXT_FIELDS = {"order", "slots", "units"}


def parse_fields(line):
    fields = {}
    for item in line.split()[1:]:
        key, _, value = item.partition("=")
        if key in TEXT_FIELDS:
            fields[key] = value
            continue
        try:
            fields[key] = int(value)
        except ValueError:
            try:
                fields[key] = float(value)
            except ValueError:
                fields[key] = value
    return fields


def simulate(testbench, **settings):
    args = [f"+{key}={value}" for key, value in settings.items()
            if value is not True]
    args += [f"+{key}" for key, value in settings.items() if value is True]
    result = subprocess.run(["vvp", "-n", str(testbench)] + args,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    counts = [parse_fields(line) for line in result.stdout.splitlines()
              if line.startswith("count ")]
    summaries = [parse_fields(line) for line in result.stdout.splitlines()
                 if line.startswith("summary ")]
    assert len(summaries) == 1, "testbench printed no summary"
    assert counts, "testbench printed no counts"
    return counts, summaries[0]


def valid_counts(counts):
    return [count for count in counts if count["valid"] == 1]


def first_pulse_after(counts, index):
    for position in range(index + 1, len(counts)):
        if counts[position]["pulses"] > 0:
            return position
    raise AssertionError("no unit pulse after count %d" % index)


def first_reset(counts, start_index=None):
    """First RESET count after START rises in the count start_index (the
    first such count by default)."""
    if start_index is None:
        start_index = next(i for i, count in enumerate(counts)
                           if count["start"] == 1)
    return start_index + 1 + START_FLOPS


def reset_lengths(counts):
    """RESET length of every conversion, from its first count to the first
    ZERO pulse. VALID is high in the first RESET count of the next one."""
    ends = [i for i, count in enumerate(counts) if count["valid"] == 1]
    starts = [first_reset(counts)] + ends[:-1]
    return [first_pulse_after(counts, start - 1) - start for start in starts]


def conversion_window(counts):
    """Counts of the first conversion, RESET to DONE."""
    end = next(i for i, count in enumerate(counts) if count["valid"] == 1)
    return counts[first_reset(counts):end]


# ----------------------------------------------------------------------------
# Conversions
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("iin_na", [0.0, 200.0, 1000.0, 2500.0, 4700.0])
def test_code_follows_input(testbench, iin_na):
    counts, summary = simulate(testbench, iin_na=iin_na)
    results = valid_counts(counts)
    assert len(results) == 1
    expected = iin_na * LSB_PER_NA
    assert abs(results[0]["code"] - expected) <= 1.0
    assert results[0]["ovr"] == 0 and results[0]["zerr"] == 0
    assert summary["unknown"] == 0


def test_pulse_and_decision_slots(testbench):
    counts, _ = simulate(testbench, iin_na=2500.0)
    window = conversion_window(counts)
    fine = [count for count in window if count["pulses"] == 1]
    coarse = [count for count in window if count["pulses"] > 1]
    assert fine and coarse
    assert all(count["slots"] == "00000001" for count in fine)
    assert all(count["pulses"] == 32 and count["slots"] == "11111111"
               for count in coarse)
    fired = [count for count in window if count["fired"] == 1]
    assert fired and all(count["fire_slot"] == FIRE_SLOT for count in fired)
    assert all(count["in_sel"] == 0 for count in fine + coarse)


def test_integrate_window_is_28_counts(testbench):
    counts, _ = simulate(testbench, iin_na=2500.0)
    window = conversion_window(counts)
    integrating = [count for count in window if count["in_sel"] == 1]
    assert len(integrating) == 28
    assert all(count["ref_sel"] == 0 and count["pulses"] == 0
               for count in integrating)


def test_gap_is_two_counts_before_fine(testbench):
    counts, _ = simulate(testbench, iin_na=2500.0)
    window = conversion_window(counts)
    last_coarse = max(i for i, count in enumerate(window) if count["pulses"] == 32)
    gap = window[last_coarse + 1:last_coarse + 3]
    assert [count["pulses"] for count in gap] == [0, 0]
    assert [count["fired"] for count in gap] == [0, 1]
    assert all(count["ref_sel"] == 1 for count in gap)
    assert window[last_coarse + 3]["pulses"] == 1


def test_valid_follows_done(testbench):
    counts, summary = simulate(testbench, iin_na=1000.0, iin_next_na=2000.0,
                               conversions=2)
    ends = [i for i, count in enumerate(counts) if count["valid"] == 1]
    assert len(ends) == 2 and summary["valids"] == 2
    for end in ends:
        done = counts[end - 1]
        assert counts[end - 2]["pulses"] == 1
        assert done["pulses"] == 0 and done["fired"] == 0
        assert done["int_rst"] == 0 and done["valid"] == 0
    # The result registers take the new code on the edge that ends DONE
    assert [counts[end]["code"] for end in ends] == [179, 358]
    assert counts[ends[1] - 1]["code"] == 179
    # The next conversion starts in the VALID count
    assert counts[ends[0]]["int_rst"] == 1 and counts[ends[0]]["fired"] == 1


def test_fine_unit_rotates(testbench):
    counts, _ = simulate(testbench, iin_na=2500.0)
    order = "".join(count["order"] for count in conversion_window(counts)
                    if count["pulses"] == 1)
    assert len(order) > 8
    steps = {(int(b) - int(a)) % 4 for a, b in zip(order, order[1:])}
    assert steps == {1}
    assert set(order) == {"0", "1", "2", "3"}


# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------
def test_reset_is_three_counts_after_rst_n(testbench):
    counts, _ = simulate(testbench, iin_na=1000.0, iin_next_na=1000.0,
                         conversions=2)
    assert reset_lengths(counts) == [3, 3]


def test_reset_is_six_counts_after_ovr(testbench):
    counts, _ = simulate(testbench, iin_na=6000.0, iin_next_na=1000.0,
                         conversions=2)
    results = valid_counts(counts)
    assert [result["ovr"] for result in results] == [1, 0]
    assert reset_lengths(counts) == [3, 6]


def test_reset_releases_for_the_deciding_count(testbench):
    counts, _ = simulate(testbench, iin_na=1000.0)
    first_start = next(i for i, count in enumerate(counts) if count["start"] == 1)
    start = first_reset(counts)
    waiting = counts[first_start + 1:start]
    assert len(waiting) == START_FLOPS
    assert all(count["int_rst"] == 1 and count["fired"] == 0 for count in waiting)
    reset = counts[start:start + 3]
    assert [count["int_rst"] for count in reset] == [1, 1, 0]
    assert [count["fired"] for count in reset] == [1, 1, 1]
    assert all(count["ref_sel"] == 1 for count in reset)
    assert counts[start + 3]["pulses"] == 1


def test_no_unknown_output_after_rst_n(testbench):
    _, summary = simulate(testbench, iin_na=2500.0)
    assert summary["unknown"] == 0


def test_unknown_check_sees_missing_reset(testbench):
    _, summary = simulate(testbench, no_reset=True, max_counts=20)
    assert summary["unknown"] > 0


# ----------------------------------------------------------------------------
# Flags
# ----------------------------------------------------------------------------
def test_zerr_when_output_starts_above_vtf(testbench):
    counts, _ = simulate(testbench, iin_na=2500.0, reset_lsb=5.0,
                         iin_next_na=2500.0, conversions=2)
    results = valid_counts(counts)
    assert [result["zerr"] for result in results] == [1, 1]
    assert reset_lengths(counts) == [3, 6]


def test_zerr_when_zero_reaches_its_limit(testbench):
    counts, _ = simulate(testbench, iin_na=2500.0, reset_lsb=-60.0)
    results = valid_counts(counts)
    assert len(results) == 1 and results[0]["zerr"] == 1
    window = conversion_window(counts)
    first_integrate = next(i for i, count in enumerate(window)
                           if count["in_sel"] == 1)
    zero = [count for count in window[:first_integrate] if count["pulses"] == 1]
    assert len(zero) == 56


def test_ovr_when_code_exceeds_full_scale(testbench):
    counts, _ = simulate(testbench, iin_na=5800.0)
    results = valid_counts(counts)
    assert len(results) == 1
    assert results[0]["code"] == 1023 and results[0]["ovr"] == 1
    coarse = [count for count in conversion_window(counts)
              if count["pulses"] == 32]
    assert len(coarse) < 33


def test_ovr_when_coarse_reaches_its_limit(testbench):
    counts, _ = simulate(testbench, iin_na=7000.0)
    results = valid_counts(counts)
    assert len(results) == 1
    assert results[0]["code"] == 1023 and results[0]["ovr"] == 1
    coarse = [count for count in conversion_window(counts)
              if count["pulses"] == 32]
    assert len(coarse) == 33


def test_ovr_when_fine_reaches_its_limit(testbench):
    counts, _ = simulate(testbench, iin_na=2500.0, vtc_lsb=-140.0)
    results = valid_counts(counts)
    assert len(results) == 1 and results[0]["ovr"] == 1
    window = conversion_window(counts)
    first_integrate = next(i for i, count in enumerate(window)
                           if count["in_sel"] == 1)
    fine = [count for count in window[first_integrate:] if count["pulses"] == 1]
    assert len(fine) == 96


def test_no_flags_at_full_scale(testbench):
    counts, _ = simulate(testbench, iin_na=5000.0)
    results = valid_counts(counts)
    assert len(results) == 1
    assert abs(results[0]["code"] - 896) <= 1
    assert results[0]["ovr"] == 0 and results[0]["zerr"] == 0


# ----------------------------------------------------------------------------
# Abort
# ----------------------------------------------------------------------------
def test_start_dropped_returns_to_idle(testbench):
    counts, summary = simulate(testbench, iin_na=2500.0, abort_count=40,
                               max_counts=300)
    assert valid_counts(counts) == []
    drop = next(i for i, count in enumerate(counts)
                if i > 0 and counts[i - 1]["start"] == 1 and count["start"] == 0)
    last = drop + START_FLOPS
    after = counts[last + 1:]
    assert after
    assert all(count["int_rst"] == 1 and count["in_sel"] == 0
               and count["pulses"] == 0 and count["fired"] == 0
               for count in after)
    assert counts[last]["int_rst"] == 0
    assert summary["unknown"] == 0


def test_reset_is_six_counts_after_abort(testbench):
    counts, summary = simulate(testbench, iin_na=2500.0, abort_count=40,
                               restart=True)
    results = valid_counts(counts)
    assert len(results) == 1
    assert abs(results[0]["code"] - 448) <= 1
    restart = max(i for i, count in enumerate(counts)
                  if count["start"] == 1 and counts[i - 1]["start"] == 0)
    start = first_reset(counts, restart)
    assert first_pulse_after(counts, start - 1) - start == 6
    assert summary["unknown"] == 0


# ----------------------------------------------------------------------------
# Power report parsing
# ----------------------------------------------------------------------------
REPORT = """\
Annotated 1071 pin activities.
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.03e-04   5.05e-06   2.47e-08   1.08e-04  85.3%
Combinational          3.95e-06   4.19e-06   2.55e-08   8.16e-06   6.4%
Clock                  2.26e-06   8.24e-06   5.83e-10   1.05e-05   8.3%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  1.09e-04   1.75e-05   5.08e-08   1.27e-04 100.0%
                          86.2%      13.8%       0.0%
"""


def test_power_total_is_read_in_watts():
    assert logic_power.parse_total_power_w(REPORT) == pytest.approx(1.27e-4)
    assert logic_power.parse_annotation(REPORT) == 1071


def test_power_rejects_missing_total():
    report = "\n".join(line for line in REPORT.splitlines()
                       if not line.startswith("Total"))
    with pytest.raises(logic_power.PowerError):
        logic_power.parse_total_power_w(report)


def test_power_rejects_garbled_total():
    with pytest.raises(logic_power.PowerError):
        logic_power.parse_total_power_w(REPORT.replace("1.27e-04", "nan-ish"))
    with pytest.raises(logic_power.PowerError):
        logic_power.parse_total_power_w(REPORT.replace("1.27e-04", "2.54e-04"))
    with pytest.raises(logic_power.PowerError):
        logic_power.parse_total_power_w("")


def test_power_rejects_unannotated_activity():
    with pytest.raises(logic_power.PowerError):
        logic_power.parse_annotation(REPORT.replace("1071", "0"))
    with pytest.raises(logic_power.PowerError):
        logic_power.parse_annotation("")


def test_power_rejects_a_failed_conversion():
    assert logic_power.parse_conversion(
        "power_tb code=896 ovr=0 zerr=0 time_ns=7525.000") == (896, 0, 0)
    with pytest.raises(logic_power.PowerError):
        logic_power.parse_conversion("power_tb timeout")
