# ============================================================================
# cdsadc_model.py   conversion, error and noise model of cdsadc
# ============================================================================
"""The converter as the sequencer runs it, count by count, on levels and
steps taken from block simulations. Voltages are at the integrator output
and counted from the fine threshold as the comparator sees it (V_TF plus the
comparator's trip point), so a decision reads 1 when the level is above 0."""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from conversions import sequencer_count  # noqa: E402

# ----------------------------------------------------------------------------
# Sequencer, its limits read from the RTL
# ----------------------------------------------------------------------------
SLOT_S = 6.25e-9
COUNT_S = 8 * SLOT_S
RESET_SHORT = sequencer_count("RESET_SHORT")
ZERO_LIMIT = sequencer_count("ZERO_LIMIT")
INTEGRATE_LEN = sequencer_count("INTEGRATE_LEN")
COARSE_LIMIT = sequencer_count("COARSE_LIMIT")
GAP_LEN = sequencer_count("GAP_LEN")
FINE_LIMIT = sequencer_count("FINE_LIMIT")
FINE_ALONE = sequencer_count("FINE_ALONE")
CODE_MAX = sequencer_count("CODE_MAX")
FIRE_SLOT = sequencer_count("FIRE_SLOT")
UNITS = 4
WINDOW_S = INTEGRATE_LEN * COUNT_S

# The comparator samples 1.5 ns after the falling edge of the fire slot, so
# the window still integrates until the count ends
DECISION_S = FIRE_SLOT * SLOT_S + SLOT_S / 2 + 1.5e-9
AFTER_DECISION_S = COUNT_S - DECISION_S
SLOTS_BEFORE_DECISION = FIRE_SLOT + 1
NOMINAL_CODES_PER_UA = 179.2


@dataclass
class Parameters:
    """Block figures at one corner. Steps and levels in V at the output."""
    unit_step_v: tuple
    coarse_step_v: float
    cint_f: float
    vtf_v: float
    vtc_v: float
    vcmr_v: float
    trip_v: float
    reset_level_v: float
    overshoot_lsb: float
    integrate_lag_lsb: float
    window_error_c: tuple
    leakage_a: float = 0.0
    comparator_noise_v: float = 0.0
    integrator_noise_v: float = 0.0
    lag_current_a: float = 5e-6
    error_currents_a: tuple = (0.0, 5e-6)

    @property
    def lsb_v(self):
        return sum(self.unit_step_v) / len(self.unit_step_v)

    @property
    def lsb_c(self):
        return self.lsb_v * self.cint_f

    @property
    def ratio_lsb(self):
        """Coarse count against 32 rotated fine pulses."""
        return (self.coarse_step_v - 8 * sum(self.unit_step_v)) / self.lsb_v

    @property
    def coarse_threshold_v(self):
        """V_TC counted from the fine threshold as the comparator sees it."""
        return self.vtc_v - self.vtf_v

    def window_error(self, current_a):
        """Charge error of the window, interpolated over the characterised
        currents and held flat beyond them."""
        currents, errors = self.error_currents_a, self.window_error_c
        if len(currents) != len(errors) or len(currents) < 2:
            raise ValueError("window error needs a charge for each of two or more currents")
        if current_a <= currents[0]:
            return errors[0] + (current_a - currents[0]) * (errors[1] - errors[0]) / (currents[1] - currents[0])
        for index in range(1, len(currents)):
            if current_a <= currents[index] or index == len(currents) - 1:
                low, high = currents[index - 1], currents[index]
                share = (current_a - low) / (high - low)
                return errors[index - 1] + share * (errors[index] - errors[index - 1])
        raise AssertionError("unreachable")


@dataclass
class Result:
    code: int
    ovr: bool
    zerr: bool
    zero_counts: int
    coarse_counts: int
    fine_counts: int
    zero_level_v: float
    end_level_v: float
    unit: int
    steps: list = field(default_factory=list)

    @property
    def flagged(self):
        return self.ovr or self.zerr


# ----------------------------------------------------------------------------
# One conversion
# ----------------------------------------------------------------------------
def fine_steps(parameters, level, unit, limit, leak_per_count):
    """One rotating unit pulse a count until the level passes 0 or the
    limit is reached; returns the level, the next unit, the counts and
    whether the comparator decided."""
    counts = 0
    while counts < limit:
        level += parameters.unit_step_v[unit] + leak_per_count
        unit = (unit + 1) % UNITS
        counts += 1
        if level > 0:
            return level, unit, counts, True
    return level, unit, counts, False


def convert(parameters, current_a, unit=0, reset_counts=RESET_SHORT, zero_offset_v=0.0):
    """Runs one conversion of current_a (A into the pin) through the phases
    of the sequencer. unit is the rotation pointer at the start, and
    zero_offset_v moves where ZERO starts (e, for the margins)."""
    p = parameters
    leak_per_count = -p.leakage_a * COUNT_S / p.cint_f
    level = p.reset_level_v - p.trip_v + zero_offset_v
    zerr = ovr = False

    # RESET, the last decision reads V_TF
    if level > 0:
        zerr = True

    # ZERO
    level, unit, zero_counts, decided = fine_steps(p, level, unit, ZERO_LIMIT, leak_per_count)
    zerr = zerr or not decided
    zero_level = level

    # INTEGRATE, then the decision in its last count against V_TC
    charge = current_a * WINDOW_S + p.window_error(current_a)
    level -= charge / p.cint_f
    level += INTEGRATE_LEN * leak_per_count
    rest_of_window = current_a * AFTER_DECISION_S / p.cint_f
    lag = p.integrate_lag_lsb * current_a / p.lag_current_a * p.lsb_v
    coarse_threshold = p.coarse_threshold_v
    coarse = level + rest_of_window + lag <= coarse_threshold

    # COARSE, decided after the slot-4 pulse of each count
    coarse_counts = 0
    while coarse:
        reading = level + p.coarse_step_v * SLOTS_BEFORE_DECISION / 8 + p.overshoot_lsb * p.lsb_v
        level += p.coarse_step_v + leak_per_count
        coarse_counts += 1
        if reading > coarse_threshold:
            break
        if coarse_counts == COARSE_LIMIT:
            ovr = True
            break

    # GAP, its last decision reads V_TF
    level += GAP_LEN * leak_per_count
    fine_counts = 0
    fine_limit = FINE_ALONE if coarse_counts == 0 else FINE_LIMIT
    if level <= 0:
        # FINE
        level, unit, fine_counts, decided = fine_steps(p, level, unit, fine_limit, leak_per_count)
        ovr = ovr or not decided

    total = 32 * coarse_counts + fine_counts
    if total > CODE_MAX:
        ovr = True
    return Result(min(total, CODE_MAX), ovr, zerr, zero_counts, coarse_counts, fine_counts,
                  zero_level, level, unit)


def charge_lsb(parameters, result):
    """Charge of the window in fine pulses with both residues, as the
    converter benches' decoder reads it."""
    return result.code + (result.zero_level_v - result.end_level_v) / parameters.lsb_v


# ----------------------------------------------------------------------------
# Static figures over every code
# ----------------------------------------------------------------------------
@dataclass
class Transfer:
    transitions_a: list
    inl_lsb: float
    dnl_lsb: float
    worst_inl_code: int
    gain_error_pct: float
    offset_lsb: float
    missing_codes: int


def code_of(parameters, current_a):
    result = convert(parameters, current_a)
    return CODE_MAX + 1 if result.ovr else result.code


def transitions(parameters, step_lsb=0.05, last_code=CODE_MAX):
    """Lowest input at which the code reaches each value from 1 to
    last_code, from a sweep in steps of step_lsb refined by bisection. An
    over-range reading counts above every code."""
    lsb_a = parameters.lsb_c / WINDOW_S
    step = step_lsb * lsb_a
    found = [None] * (last_code + 1)
    current, previous_code = 0.0, code_of(parameters, 0.0)
    for code in range(1, min(previous_code, last_code) + 1):
        found[code] = 0.0
    limit = (last_code + 64) * lsb_a
    while current < limit and found[last_code] is None:
        upper = current + step
        code = code_of(parameters, upper)
        if code > previous_code:
            low, high = current, upper
            for _ in range(30):
                middle = (low + high) / 2
                if code_of(parameters, middle) > previous_code:
                    high = middle
                else:
                    low = middle
            reached = code_of(parameters, high)
            for value in range(previous_code + 1, min(reached, last_code) + 1):
                if found[value] is None:
                    found[value] = high
            # a jump past several codes leaves them missing at one input
            previous_code = max(previous_code, reached)
        current = upper
    if any(value is None for value in found[1:]):
        missing = [index for index, value in enumerate(found) if index and value is None]
        raise ValueError(f"codes {missing[0]} to {missing[-1]} never reached below {limit * 1e6:.3f} uA")
    return found[1:]


def transfer(parameters, step_lsb=0.05):
    """INL and DNL against the line through the first and last transitions,
    gain error before trim against 179.2 codes per uA, and offset against an
    ideal rounding quantiser, whose first transition lies at 0.5 LSB."""
    levels = transitions(parameters, step_lsb)
    first, last = levels[0], levels[-1]
    width = (last - first) / (len(levels) - 1)
    if width <= 0:
        raise ValueError("the transfer does not rise")
    inl = [(level - first) / width - index for index, level in enumerate(levels)]
    dnl = [(levels[index + 1] - levels[index]) / width - 1 for index in range(len(levels) - 1)]
    worst = max(range(len(inl)), key=lambda index: abs(inl[index]))
    missing = sum(1 for index in range(len(levels) - 1) if levels[index + 1] == levels[index])
    codes_per_ua = 1e-6 / width
    return Transfer(levels, max(abs(value) for value in inl), max(abs(value) for value in dnl), worst + 1,
                    100 * (codes_per_ua / NOMINAL_CODES_PER_UA - 1), 0.5 - first / width, missing)


def noise_lsb(parameters):
    """Code noise from the two decisions that bound the charge, ZERO's last
    and FINE's last, each with the comparator's and the integrator's noise.
    An estimate, from .noise at the operating point."""
    per_decision = math.hypot(parameters.comparator_noise_v, parameters.integrator_noise_v)
    return math.sqrt(2) * per_decision / parameters.lsb_v
