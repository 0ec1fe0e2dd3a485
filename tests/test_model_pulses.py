# ============================================================================
# test_model_pulses.py   pulse steps, overshoot and decision readings
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import pulses  # noqa: E402
from model.spice import Corner, SpiceError  # noqa: E402

VDD    = 1.2
GRID_S = 0.25e-9
CASES  = ROOT / "tests" / "cases"

# ---------------------------------------------------------------------------
# Made-up core
# ---------------------------------------------------------------------------
ZERO_STEPS      = (0.470e-3, 0.480e-3, 0.490e-3, 0.500e-3)
FINE_STEPS      = (0.476e-3, 0.480e-3, 0.484e-3, 0.520e-3)
COARSE_STEP     = 15.6e-3
COARSE_EDGE     = 0.1e-3
SUM_RATIO       = 0.02
SUM_REST        = 0.780
VTF             = 0.792
VTC             = 0.747
RESET_LEVEL     = -0.012
INTEGRATE_SLOPE = -0.3125e6
INTEGRATE_SUM   = 4e-3
INTEGRATE_SHIFT = 3e-3
COARSE_SHIFT    = -5e-3
RELEASE_SUM     = -0.3e-3
SETTLE_SUM      = 0.7e-3
GAP_SUM         = (3e-3, 0.5e-3)
LATCH_GAIN      = 25.0
LATCH_DELAY     = 20e-9


class Core:
    """Charge level, summing node and comparator reading of a made-up core
    that follows the sequence, written as the deck's table."""

    def __init__(self, counts=None, kicks=None, stop_count=None):
        self.counts = pulses.sequence() if counts is None else counts
        self.decisions = {index: pulses.rising_s(index, 4) + pulses.LAUNCH_S + pulses.EDGE_S / 2
                          + pulses.conversions.DECISION_DELAY_S
                          for index, count in enumerate(self.counts) if count.decide}
        quiet = [index for index, count in enumerate(self.counts) if count.decide and count.units]
        self.kicks = dict(zip(quiet, kicks or [0.1e-3] * len(quiet)))
        self.stop = pulses.boundary_s(len(self.counts) if stop_count is None else stop_count)
        self.steps, self.ramps = [], []
        self.deviations, self.shifts = {}, {}
        for index, count in enumerate(self.counts):
            start, stop = pulses.boundary_s(index), pulses.boundary_s(index + 1)
            if count.units:
                size = (ZERO_STEPS if count.phase == "zero" else FINE_STEPS)[count.units[0]]
                self.steps.append((start + 4.7e-9, size))
            if count.coarse:
                for slot in range(8):
                    self.steps.append((start + slot * pulses.SLOT_S + 4.7e-9, COARSE_STEP / 8))
                if not self.counts[index - 1].coarse:
                    self.steps.append((start + 4.8e-9, COARSE_EDGE))
                self.shifts[index] = COARSE_SHIFT
            if count.in_sel:
                self.ramps.append((start, stop))
                self.deviations[index] = INTEGRATE_SUM
                self.shifts[index] = INTEGRATE_SHIFT
        self.deviations[pulses.last(self.counts, "reset")] = RELEASE_SUM
        self.deviations[pulses.last(self.counts, "settle")] = SETTLE_SUM

    def count_of(self, moment):
        return max(0, int((moment - pulses.boundary_s(0)) // pulses.COUNT_S))

    def level(self, moment):
        value = VTF + RESET_LEVEL + sum(size for at, size in self.steps if at <= moment)
        for start, stop in self.ramps:
            value += INTEGRATE_SLOPE * (min(max(moment, start), stop) - start)
        return value

    def deviation(self, moment):
        index = self.count_of(moment)
        if index < len(self.counts) and self.counts[index].phase == "gap":
            gap = [number for number, count in enumerate(self.counts) if count.phase == "gap"]
            start, stop = pulses.boundary_s(gap[0]), pulses.boundary_s(gap[-1] + 1)
            return GAP_SUM[0] + (GAP_SUM[1] - GAP_SUM[0]) * (moment - start) / (stop - start)
        return self.deviations.get(index, 0.0)

    def bump(self, moment):
        for index, size in self.kicks.items():
            offset = moment - self.decisions[index]
            if 1e-9 <= offset <= 4e-9:
                return size
        return 0.0

    def out(self, moment):
        return self.level(moment) + (1 + SUM_RATIO) * self.deviation(moment) + self.bump(moment)

    def reading(self, moment):
        """seen less seencoarse, V_TC taken out"""
        return self.out(moment) + self.shifts.get(self.count_of(moment), 0.0) - VTC

    def columns(self):
        initial, edges = pulses.control_edges(self.counts)
        cmp_en = [(0.0, 0.0)]
        for at, high in edges["cmp_en"]:
            cmp_en += [(at, cmp_en[-1][1]), (at + pulses.EDGE_S, VDD if high else 0.0)]
        times = [step * GRID_S for step in range(int(self.stop / GRID_S) + 1)]
        table = {name: [] for name in ("time",) + pulses.COLUMNS}
        for moment in times:
            out = self.out(moment)
            shift = self.shifts.get(self.count_of(moment), 0.0)
            fired = any(-0.15e-9 <= moment - at <= 5e-9 for at in self.decisions.values())
            table["time"].append(moment)
            table["v(xcore.out)"].append(out)
            table["v(xcore.sum)"].append(SUM_REST + self.deviation(moment))
            table["v(xcore.vtf)"].append(VTF)
            table["v(xcore.vtc)"].append(VTC)
            table["v(xcore.xcmp.seen)"].append(out + shift - 1e-3)
            table["v(xcore.xcmp.seencoarse)"].append(VTC - 1e-3)
            latch = LATCH_GAIN * self.reading(moment - LATCH_DELAY)
            table["v(xcore.xcmp.latchn)"].append(0.6 + latch / 2)
            table["v(xcore.xcmp.latchp)"].append(0.6 - latch / 2)
            table["v(xcore.xcmp.fire)"].append(VDD if fired else 0.0)
            table["v(cmp_en)"].append(interpolate(cmp_en, moment))
        return table


def interpolate(points, moment):
    for (left, low), (right, high) in zip(points, points[1:]):
        if left <= moment <= right:
            return low if right == left else low + (high - low) * (moment - left) / (right - left)
    return points[-1][1]


def decision(table, counts, phase):
    """The decoder's instant of the last decision of a phase, from the
    table's CMP_EN edge, which lies between grid points."""
    rises = pulses.conversions.crossings(table["time"], table["v(cmp_en)"], VDD / 2, True)
    index = pulses.last(counts, phase)
    rise = [rise for rise in rises if pulses.boundary_s(index) < rise < pulses.boundary_s(index + 1)][0]
    return rise + pulses.conversions.DECISION_DELAY_S


@pytest.fixture(scope="module")
def core():
    made = Core(kicks=[0.10e-3, 0.30e-3, 0.12e-3, 0.05e-3, 0.20e-3, 0.11e-3, 0.13e-3, 0.07e-3])
    return made, pulses.readings(made.columns(), VDD, made.counts)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def test_unit_steps_average_zero_and_fine(core):
    _, figures = core
    for unit in range(4):
        expected = (ZERO_STEPS[unit] + FINE_STEPS[unit]) / 2
        assert figures[f"unit_step_v_{unit}"] == pytest.approx(expected, abs=1e-9)
    assert figures["lsb_v"] == pytest.approx(sum(ZERO_STEPS + FINE_STEPS) / 8, abs=1e-9)
    assert figures["unit_spread_zero_v"] == pytest.approx(0.030e-3, abs=1e-9)
    assert figures["unit_spread_fine_v"] == pytest.approx(0.044e-3, abs=1e-9)
    assert figures["unit_zero_fine_v"] == pytest.approx(0.020e-3, abs=1e-9)


def test_coarse_step_within_a_run_and_alone(core):
    _, figures = core
    lsb = sum(ZERO_STEPS + FINE_STEPS) / 8
    assert figures["coarse_step_v"] == pytest.approx(COARSE_STEP, abs=1e-9)
    assert figures["ratio_lsb"] == pytest.approx((COARSE_STEP - 32 * lsb) / lsb, abs=1e-4)
    assert figures["coarse_single_v"] == pytest.approx(COARSE_STEP + COARSE_EDGE, abs=1e-9)
    assert figures["ratio_single_lsb"] == pytest.approx((COARSE_STEP + COARSE_EDGE - 32 * lsb) / lsb, abs=1e-4)
    assert figures["sum_capacitance_ratio"] == pytest.approx(SUM_RATIO, rel=1e-6)


def test_overshoot_against_charge_and_gap_output(core):
    made, figures = core
    lsb = sum(ZERO_STEPS + FINE_STEPS) / 8
    charge = (COARSE_SHIFT - 3 * COARSE_STEP / 8) / lsb + 12
    assert figures["overshoot_charge_lsb"] == pytest.approx(charge, abs=1e-4)
    coarse_end = decision(made.columns(), made.counts, "coarse")
    gap = made.deviation(coarse_end + pulses.conversions.gap_sample_delay_s())
    assert gap > 0
    assert figures["overshoot_lsb"] == pytest.approx(charge - (1 + SUM_RATIO) * gap / lsb, abs=1e-4)


def test_integrate_lag_reads_high_on_the_falling_ramp(core):
    _, figures = core
    lsb = sum(ZERO_STEPS + FINE_STEPS) / 8
    assert figures["integrate_lag_output_lsb"] == pytest.approx(INTEGRATE_SHIFT / lsb, abs=1e-4)
    expected = ((1 + SUM_RATIO) * INTEGRATE_SUM + INTEGRATE_SHIFT) / lsb
    assert figures["integrate_lag_lsb"] == pytest.approx(expected, abs=1e-4)
    assert figures["integrate_lag_lsb"] > 0


def test_latch_follows_one_comparator_delay_late(core):
    made, figures = core
    lsb = sum(ZERO_STEPS + FINE_STEPS) / 8
    assert figures["comparator_delay_s"] == pytest.approx(LATCH_DELAY, abs=1e-12)
    expected = ((1 + SUM_RATIO) * INTEGRATE_SUM + INTEGRATE_SHIFT - INTEGRATE_SLOPE * LATCH_DELAY) / lsb
    assert figures["integrate_lag_latch_lsb"] == pytest.approx(expected, abs=1e-3)
    # the slot around coarse_end less the delay holds the slot-1 step of the
    # last coarse count, 4.7 ns into slot 1
    window = decision(made.columns(), made.counts, "coarse") - LATCH_DELAY + pulses.SLOT_S / 2
    after = window - (pulses.boundary_s(pulses.last(made.counts, "coarse")) + pulses.SLOT_S + 4.7e-9)
    assert 0 < after < pulses.SLOT_S
    average = COARSE_STEP / 8 * (1 + after / pulses.SLOT_S) + COARSE_SHIFT
    assert figures["overshoot_latch_lsb"] == pytest.approx((average - COARSE_STEP) / lsb + 12, abs=1e-3)


def test_reset_level_settled_and_read(core):
    _, figures = core
    assert figures["reset_level_v"] == pytest.approx(RESET_LEVEL, abs=1e-9)
    assert figures["reset_reading_v"] == pytest.approx(RESET_LEVEL + (1 + SUM_RATIO) * RELEASE_SUM, abs=1e-9)


@pytest.mark.parametrize("kicks", [
    [0.30e-3, 0.1e-3, 0.1e-3, 0.1e-3, 0.1e-3, 0.1e-3, 0.1e-3, 0.2e-3],
    [0.2e-3, 0.1e-3, 0.1e-3, 0.1e-3, 0.1e-3, 0.1e-3, 0.1e-3, 0.30e-3],
    [0.1e-3, 0.1e-3, 0.1e-3, 0.1e-3, 0.1e-3, 0.1e-3, 0.1e-3, -0.30e-3],
])
def test_kick_is_the_largest_of_every_quiet_fire(kicks):
    made = Core(kicks=kicks)
    assert pulses.readings(made.columns(), VDD, made.counts)["kick_v"] == pytest.approx(0.30e-3, abs=1e-9)


# ---------------------------------------------------------------------------
# Runs that cannot be read
# ---------------------------------------------------------------------------
def test_missing_decision_fails():
    made = Core()
    table = made.columns()
    zero = pulses.last(made.counts, "zero")
    table["v(cmp_en)"] = [0.0 if pulses.boundary_s(zero) < moment < pulses.boundary_s(zero + 1) else value
                          for moment, value in zip(table["time"], table["v(cmp_en)"])]
    with pytest.raises(ValueError, match="CMP_EN"):
        pulses.readings(table, VDD, made.counts)


def test_decision_in_a_silent_count_fails():
    made = Core()
    table = made.columns()
    window = pulses.boundary_s(pulses.last(made.counts, "settle")) + 28.5e-9
    table["v(cmp_en)"] = [VDD if window < moment < window + 6e-9 else value
                          for moment, value in zip(table["time"], table["v(cmp_en)"])]
    with pytest.raises(ValueError, match="does not decide"):
        pulses.readings(table, VDD, made.counts)


def test_missing_fire_fails():
    made = Core()
    table = made.columns()
    fine = pulses.last(made.counts, "fine")
    table["v(xcore.xcmp.fire)"] = [0.0 if moment > pulses.boundary_s(fine) else value
                                   for moment, value in zip(table["time"], table["v(xcore.xcmp.fire)"])]
    with pytest.raises(ValueError, match="did not fire"):
        pulses.readings(table, VDD, made.counts)


def test_latch_that_never_follows_fails():
    made = Core()
    table = made.columns()
    table["v(xcore.xcmp.latchn)"] = [0.4] * len(table["time"])
    with pytest.raises(ValueError, match="latch inputs"):
        pulses.readings(table, VDD, made.counts)


def test_short_run_fails():
    made = Core(stop_count=len(pulses.sequence()) - 2)
    with pytest.raises(ValueError, match="stopped"):
        pulses.readings(made.columns(), VDD, made.counts)


def test_still_summing_node_fails():
    made = Core()
    table = made.columns()
    table["v(xcore.sum)"] = [SUM_REST] * len(table["time"])
    with pytest.raises(ValueError, match="too little"):
        pulses.readings(table, VDD, made.counts)


def test_single_coarse_count_gives_no_step_within_a_run():
    counts = tuple(count for index, count in enumerate(pulses.sequence())
                   if count.phase != "coarse" or index == pulses.last(pulses.sequence(), "coarse"))
    made = Core(counts=counts)
    with pytest.raises(ValueError, match="needs 2"):
        pulses.readings(made.columns(), VDD, made.counts)


def fake_run(log):
    """A stand-in for spice.run that leaves the made-up core's table and a log."""
    def run(deck, name, folder, needed=()):
        made = Core()
        table = made.columns()
        place = Path(folder) / name
        place.mkdir(parents=True, exist_ok=True)
        names = list(table)
        rows = [" ".join(names)] + [" ".join(f"{table[column][row]:.12e}" for column in names)
                                    for row in range(len(table["time"]))]
        (place / pulses.TABLE).write_text("\n".join(rows) + "\n")
        (place / f"{name}.log").write_text(log)
        return {}
    return run


def test_characterise_reads_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(pulses.spice, "run", fake_run("Note: Dynamic gmin stepping completed\n"))
    corner = Corner("tt", VDD, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    figures = pulses.characterise(corner, "method=gear", 1e-10)
    assert figures["coarse_step_v"] == pytest.approx(COARSE_STEP, abs=1e-8)


def test_transient_operating_point_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pulses.spice, "run", fake_run("Note: Transient op started\n"))
    corner = Corner("tt", VDD, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(SpiceError, match="operating point"):
        pulses.characterise(corner, "method=gear", 1e-10)


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
def test_table_is_read_by_name():
    columns = pulses.read_table(CASES / "model_pulses_table.txt")
    assert columns["time"] == [0.0, 1e-10, 2e-10]
    assert columns["v(xcore.xcmp.latchn)"] == [0.55, 0.56, 0.57]
    assert columns["v(xcore.out)"] == [0.78, 0.781, 0.782]
    assert columns["v(cmp_en)"] == [0.0, 0.6, 1.2]


@pytest.mark.parametrize("name, message", [
    ("model_pulses_table_garbled.txt", "could not convert"),
    ("model_pulses_table_short_row.txt", "values for"),
    ("model_pulses_table_no_fire.txt", "missing v\\(xcore.xcmp.fire\\)"),
    ("model_pulses_table_absent.txt", "no such file"),
])
def test_bad_table_fails(name, message):
    with pytest.raises(SpiceError, match=message):
        pulses.read_table(CASES / name)


# ---------------------------------------------------------------------------
# Sequence timing and deck
# ---------------------------------------------------------------------------
def test_counts_and_slots_follow_the_clock():
    assert pulses.boundary_s(1) - pulses.boundary_s(0) == pytest.approx(50e-9)
    # falling edge of the clock source: delay, 100 ps rise, 3.025 ns high, middle of the fall
    first_fall = pulses.CLOCK_DELAY_S + 0.1e-9 + 3.025e-9 + 0.05e-9
    assert pulses.boundary_s(1) == pytest.approx(first_fall + 7 * 6.25e-9)
    assert pulses.rising_s(1, 4) - pulses.boundary_s(1) == pytest.approx(4.5 * 6.25e-9)


def test_control_edges_follow_the_sequencer():
    counts = pulses.sequence()
    initial, edges = pulses.control_edges(counts)
    assert initial["int_rst"] and initial["ref_sel"] and not initial["in_sel"]
    release = pulses.last(counts, "reset")
    assert edges["int_rst"] == [(pulses.boundary_s(release) + pulses.LAUNCH_S, False)]
    zero = counts.index(pulses.Count("zero", units=(0,)))
    set_at, drop_at = edges["en0"][0][0], edges["en0"][1][0]
    assert set_at == pytest.approx(pulses.boundary_s(zero) + pulses.LAUNCH_S)
    assert drop_at == pytest.approx(pulses.boundary_s(zero) + 6.25e-9 + pulses.LAUNCH_S)
    rise, fall = edges["cmp_en"][0][0], edges["cmp_en"][1][0]
    assert rise == pytest.approx(pulses.rising_s(0, 4) + pulses.LAUNCH_S)
    assert fall == pytest.approx(pulses.rising_s(0, 5) + pulses.LAUNCH_S)
    coarse = [index for index, count in enumerate(counts) if count.phase == "coarse"]
    highs = [at for at, high in edges["en3"] if high]
    lows = [at for at, high in edges["en3"] if not high]
    assert pulses.boundary_s(coarse[0]) + pulses.LAUNCH_S in highs
    assert pulses.boundary_s(coarse[-1] + 1) + pulses.LAUNCH_S in lows
    assert not any(pulses.boundary_s(coarse[0]) < at < pulses.boundary_s(coarse[-1] + 1) for at in lows)


def test_deck_carries_corner_and_step(tmp_path):
    corner = Corner("ss_cold", 1.08, 0.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    counts = pulses.sequence()
    text = pulses.deck(corner, "method=gear reltol=1e-3", 1e-10, counts)
    assert text.startswith("* pulses")
    assert "VSUP     vsup     0        1.08\n" in text
    assert "VNOM     vnom     0        0.702\n" in text
    assert ".option method=gear reltol=1e-3" in text
    assert f"tran 0.25n {pulses.boundary_s(len(counts)) * 1e9:.4f}n 0 1e-10" in text
    loose = pulses.deck(corner, "method=gear", None, counts)
    assert f"tran 0.25n {pulses.boundary_s(len(counts)) * 1e9:.4f}n\n" in loose
