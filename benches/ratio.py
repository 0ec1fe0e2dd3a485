#!/usr/bin/env python3
# ============================================================================
# ratio.py   coarse count errors of the ratio bench
# ============================================================================
"""Reads the plan and step records that benches/ratio.sp writes to its log
and prints the error of each coarse count against 32 fine pulses."""

import argparse
import math
import os
import sys

FINE_PULSES = 32
PULSES_PER_FINE_COUNT = 4


class RecordError(Exception):
    pass


# ---------------------------------------------------------------------------
# Log reading
# ---------------------------------------------------------------------------
def parse_plan(words, where):
    """plan run FIRST COUNTS lone COUNT fine FIRST COUNTS"""
    if len(words) != 9 or (words[1], words[4], words[6]) != ("run", "lone", "fine"):
        raise RecordError(f"{where}: '{' '.join(words)}' is not 'plan run A N lone L fine F M'")
    run, run_counts, lone, fine, fine_counts = (int(words[index]) for index in (2, 3, 5, 7, 8))
    if run_counts < 2:
        raise RecordError(f"{where}: a run of {run_counts} counts holds no count inside it")
    if fine_counts * PULSES_PER_FINE_COUNT != FINE_PULSES:
        raise RecordError(f"{where}: {fine_counts} fine counts do not carry {FINE_PULSES} pulses")
    return dict(run=run, run_counts=run_counts, lone=lone, fine=fine, fine_counts=fine_counts)


def read_records(lines):
    """The plan and the output step into every sample, by sample number,
    in uV."""
    plan, steps = None, {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] not in ("plan", "step"):
            continue
        where = f"line {number}"
        try:
            if words[0] == "plan":
                if plan is not None:
                    raise RecordError(f"{where}: a second plan record")
                plan = parse_plan(words, where)
                continue
            if len(words) != 3:
                raise RecordError(f"{where}: '{line.strip()}' is not 'step K UV'")
            sample, value = int(words[1]), float(words[2])
        except ValueError:
            raise RecordError(f"{where}: '{line.strip()}' does not parse") from None
        if not math.isfinite(value):
            raise RecordError(f"{where}: step {words[2]} is not a finite number")
        if sample in steps:
            raise RecordError(f"{where}: a second step into sample {sample}")
        steps[sample] = value
    if plan is None:
        raise RecordError("the log has no plan record")
    return plan, steps


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def levels(plan, steps):
    """Capacitor voltage of every sample against sample 0, in uV."""
    last = plan["fine"] + plan["fine_counts"] + 1
    missing = [sample for sample in range(1, last + 1) if sample not in steps]
    if missing:
        raise RecordError(f"no step into samples {missing[:5]}, the plan reads to sample {last}")
    found = [0.0]
    for sample in range(1, last + 1):
        found.append(found[-1] + steps[sample])
    return found


def figures(plan, steps):
    """Fine reference, lone count and every count inside the run, each
    coarse count as its error in LSB against 32 fine pulses."""
    level = levels(plan, steps)
    fine, run, lone = plan["fine"], plan["run"], plan["lone"]
    fine32 = level[fine + plan["fine_counts"] + 1] - level[fine - 1]
    if fine32 <= 0:
        raise RecordError(f"the fine pulses moved the output by {fine32:.6g} uV")

    def error(step):
        return (step - fine32) / (fine32 / FINE_PULSES)

    # the lone count and the fine pulses are read between quiet counts, two
    # after each; two samples inside the run hold eight pulses of every unit
    lone_step = level[lone + 2] - level[lone - 1]
    run_steps = [level[sample + 1] - level[sample] for sample in range(run, run + plan["run_counts"] - 1)]
    run_errors = [error(step) for step in run_steps]
    return dict(
        lone=error(lone_step),
        run=run_errors,
        run_first=run_errors[0],
        run_last=run_errors[-1],
        run_mean=sum(run_errors) / len(run_errors),
        dv_coarse_mv=lone_step / 1e3,
        dv_fine32_mv=fine32 / 1e3,
    )


def lines(found):
    """Every coarse count's error under error_lsb, then the named ones."""
    out = [f"error_lsb = {value:.6g}" for value in [found["lone"]] + found["run"]]
    out += [f"error_lone_lsb = {found['lone']:.6g}",
            f"error_run_first_lsb = {found['run_first']:.6g}",
            f"error_run_last_lsb = {found['run_last']:.6g}",
            f"error_run_mean_lsb = {found['run_mean']:.6g}",
            f"dv_coarse_mv = {found['dv_coarse_mv']:.6g}",
            f"dv_fine32_mv = {found['dv_fine32_mv']:.6g}"]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", default=None, help="deck log (default: $SIGNOFF_DIR/run.log)")
    options = parser.parse_args(argv)
    log = options.log
    if log is None:
        if "SIGNOFF_DIR" not in os.environ:
            print("ratio.py: no log (give --log or SIGNOFF_DIR)", file=sys.stderr)
            return 2
        log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    try:
        with open(log) as handle:
            found = figures(*read_records(handle))
    except (OSError, RecordError) as error:
        print(f"ratio.py: {log}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(found)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
