#!/usr/bin/env python3
# ============================================================================
# comparator.py   trip points, decisions and margin of the comparator bench
# ============================================================================
"""Reads the record lines that benches/comparator.sp writes to its log and
prints the figures on its decisions as "name = value" lines."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

LSB_UV = 490.0
ONE_UV = 1.0

# Capture edge (rising edge of slot 7) after the falling edge that fires
CAPTURE_NS = 15.625

# Liberty sg13g2_stdcell_slow_1p08V_125C, cell sg13g2_dfrbp_1, pin D, table
# setup_rising: the largest entry of its rise and fall constraints, at D slew
# 2.51 ns and CLK slew 0.019 ns. At CMP_OUT's own slew (0.31 to 0.45 ns,
# 20 to 80 %, at ss_cold) the table reads 0.31 to 0.38 ns.
SETUP_NS = 0.838363

# Records print six digits, so a level 10 mV from the start reads to 0.1 uV
STEP_TOLERANCE_UV = 0.2

# A late CMP_EN may move the fire instant by this much
FIRE_TOLERANCE_NS = 0.010


class RecordError(Exception):
    pass


@dataclass
class Bisection:
    preset: int
    level_uv: float
    held: int
    decided: int


@dataclass
class Setup:
    shift_ns: float
    lead_ns: float
    fire_ns: float


@dataclass
class Step:
    delta_uv: float
    preset: int
    level_uv: float
    expect: int
    decided: int
    held: int
    decision_ns: float


# ---------------------------------------------------------------------------
# Log reading
# ---------------------------------------------------------------------------
def _bit(word, where):
    value = float(word)
    if value not in (0.0, 1.0):
        raise RecordError(f"{where}: {word} is not 0 or 1")
    return int(value)


def _number(word, where):
    value = float(word)
    if not math.isfinite(value):
        raise RecordError(f"{where}: {word} is not a finite number")
    return value


def read_records(path):
    """Bisection, step and setup records of one deck log, in their order."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from error
    bisections, steps, setups = [], [], []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0] not in ("bisection", "step", "setup"):
            continue
        where = f"{path}:{number}"
        try:
            if words[0] == "bisection":
                if len(words) != 5:
                    raise RecordError(f"{where}: {len(words) - 1} values for 4")
                bisections.append(Bisection(_bit(words[1], where), _number(words[2], where),
                                            _bit(words[3], where), _bit(words[4], where)))
            elif words[0] == "setup":
                if len(words) != 4:
                    raise RecordError(f"{where}: {len(words) - 1} values for 3")
                setups.append(Setup(*(_number(word, where) for word in words[1:])))
            else:
                if len(words) != 8:
                    raise RecordError(f"{where}: {len(words) - 1} values for 7")
                steps.append(Step(_number(words[1], where), _bit(words[2], where),
                                  _number(words[3], where), _bit(words[4], where),
                                  _bit(words[5], where), _bit(words[6], where),
                                  _number(words[7], where)))
        except ValueError as error:
            raise RecordError(f"{where}: {error}") from None
    if not bisections:
        raise RecordError(f"{path}: no bisection records")
    if not steps:
        raise RecordError(f"{path}: no step records")
    if not setups:
        raise RecordError(f"{path}: no setup records")
    return bisections, steps, setups


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def trip_point_uv(bisections, preset):
    """Middle of the last bracket: highest level read as 1, lowest read as 0."""
    for record in bisections:
        if record.preset == preset and not record.held:
            raise RecordError(f"preset {preset}: the latch did not hold its preset at {record.level_uv} uV")
    ones = [record.level_uv for record in bisections if record.preset == preset and record.decided]
    zeros = [record.level_uv for record in bisections if record.preset == preset and not record.decided]
    if not ones or not zeros:
        raise RecordError(f"preset {preset}: the bisection never bracketed the trip point")
    low, high = max(ones), min(zeros)
    if low >= high:
        raise RecordError(f"preset {preset}: read 1 at {low} uV above a 0 at {high} uV")
    return (low + high) / 2


def enable_setup_ns(setups):
    """Least lead of CMP_EN on the falling edge that still fires within the
    tolerance of the first run, which launches CMP_EN on the rising edge."""
    reference = setups[0]
    passed = [setup for setup in setups[1:] if abs(setup.fire_ns - reference.fire_ns) <= FIRE_TOLERANCE_NS]
    failed = [setup for setup in setups[1:] if abs(setup.fire_ns - reference.fire_ns) > FIRE_TOLERANCE_NS]
    if not passed or not failed:
        raise RecordError("CMP_EN setup: the bisection never bracketed the fire instant")
    latest = max(passed, key=lambda setup: setup.shift_ns)
    earliest_fail = min(failed, key=lambda setup: setup.shift_ns)
    if latest.shift_ns >= earliest_fail.shift_ns:
        raise RecordError(f"CMP_EN setup: launch at {latest.shift_ns} ns fired in time "
                          f"after one at {earliest_fail.shift_ns} ns fired late")
    if latest.lead_ns <= earliest_fail.lead_ns:
        raise RecordError(f"CMP_EN setup: a later launch gave a longer lead "
                          f"({earliest_fail.lead_ns} ns against {latest.lead_ns} ns)")
    return latest.lead_ns


def figures(bisections, steps, setups):
    """Decision figures, in print order."""
    trips = {preset: trip_point_uv(bisections, preset) for preset in (0, 1)}

    deltas = [step.delta_uv for step in steps]
    for needed in (ONE_UV, -ONE_UV):
        count = sum(1 for delta in deltas if abs(delta - needed) < 1e-3)
        if count != 1:
            raise RecordError(f"{count} steps of {needed:+g} uV, expected one")

    # Each step must stand on the trip point of its own preset
    for step in steps:
        preset = int(step.delta_uv < 0)
        if step.preset != preset or step.expect != int(step.delta_uv > 0):
            raise RecordError(f"step {step.delta_uv:+g} uV: preset {step.preset}, expect {step.expect}")
        wanted = trips[preset] - step.delta_uv
        if abs(step.level_uv - wanted) > STEP_TOLERANCE_UV:
            raise RecordError(f"step {step.delta_uv:+g} uV at {step.level_uv} uV, "
                              f"{wanted:.2f} about the preset-{preset} trip point")

    wrong = sum(1 for step in steps if step.decided != step.expect or not step.held)
    slowest = max(step.decision_ns for step in steps)
    return {
        "wrong_decisions": wrong,
        "decision_ns_max": slowest,
        "decision_margin_ns": CAPTURE_NS - SETUP_NS - slowest,
        "trip_distance_lsb": abs(trips[1] - trips[0]) / LSB_UV,
        "trip_shift_mv": (trips[1] - trips[0]) / 1e3,
        "cmp_en_setup_ns": enable_setup_ns(setups),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", default=None, help="deck log (default: $SIGNOFF_DIR/run.log)")
    options = parser.parse_args(argv)
    log = options.log
    if log is None:
        if "SIGNOFF_DIR" not in os.environ:
            print("comparator.py: no log (give --log or SIGNOFF_DIR)", file=sys.stderr)
            return 2
        log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    try:
        values = figures(*read_records(log))
    except RecordError as error:
        print(f"comparator.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
