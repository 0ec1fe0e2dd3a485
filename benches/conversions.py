#!/usr/bin/env python3
# ============================================================================
# conversions.py   decode whole-converter waveforms into conversions
# ============================================================================
"""Reads the table that a whole-converter deck writes with wrdata and prints
the figures of one bench as "name = value" lines."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

COUNT_S = 50e-9
# CMP_EN rises half a slot ahead of the falling edge that the comparator
# fires after, and the fire follows that edge by about 1.5 ns
DECISION_DELAY_S = 6.25e-9 / 2 + 1.5e-9
CODE_SAMPLE_DELAY_S = 10e-9
NOMINAL_LSB_V = 2.5e-6 * 3.125e-9 / 16e-12
DIGITAL = ["v(vdd)", "v(start)", "v(valid)", "v(int_rst)", "v(in_sel)", "v(cmp_en)",
           "v(en0)", "v(en1)", "v(en2)", "v(en3)", "v(ovr)", "v(zerr)"]
CODE_BITS = [f"v(code{bit})" for bit in range(10)]
ANALOG = ["v(xcore.out)", "v(xcore.vtf)", "v(xcore.vtc)", "v(xcore.xcmp.seen)",
          "v(xcore.xcmp.seencoarse)", "i(viins)"]
UNITS = 4
SLOTS = 8
SEQUENCER = Path(__file__).resolve().parents[1] / "rtl" / "cdsadc_seq.sv"


class DecodeError(Exception):
    pass


def sequencer_count(name, path=SEQUENCER):
    """A count of the sequencer, from its 'localparam int NAME = N;' line."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DecodeError(f"{path}: {error.strerror}") from error
    match = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
    if not match:
        raise DecodeError(f"{path}: no localparam {name}")
    return int(match[1])


def pulses_after_decision(path=SEQUENCER):
    """Unit pulses of a coarse count that follow its decision: the comparator
    fires after the falling edge of FIRE_SLOT, and every later slot of the
    count still carries all four units."""
    return UNITS * (SLOTS - 1 - sequencer_count("FIRE_SLOT", path))


def gap_sample_delay_s(path=SEQUENCER):
    """GAP runs GAP_LEN counts after the decision that ends COARSE; the output
    is read 10 ns before GAP ends, settled and before the GAP decision fires.
    Read when a record is decoded, so a missing sequencer fails as a decode
    error with one line, not at import."""
    return sequencer_count("GAP_LEN", path) * COUNT_S - 10e-9


# ---------------------------------------------------------------------------
# Table reading
# ---------------------------------------------------------------------------
def read_table(path, required=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames,
    with the converter decks' columns or the required ones."""
    if not os.path.isfile(path):
        raise DecodeError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise DecodeError(f"{path}: fewer than two rows of data")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise DecodeError(f"{path}:{number}: {len(words)} values for {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise DecodeError(f"{path}:{number}: {error}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    if "time" not in columns:
        raise DecodeError(f"{path}: no time column")
    required = DIGITAL + CODE_BITS + ANALOG if required is None else list(required)
    missing = [name for name in required if name not in columns]
    if missing:
        raise DecodeError(f"{path}: missing {', '.join(missing)}")
    return columns


def simulated(columns, vdd):
    """The record up to where the run stopped. linearize fills the rest of the
    window with zeros (and repeats the last point at its end), and the supply
    column shows where that begins."""
    supply = columns["v(vdd)"]
    up = next((index for index, value in enumerate(supply) if value > vdd / 2), None)
    if up is None:
        raise DecodeError("the supply never came up in the record")
    down = next((index for index in range(up, len(supply)) if supply[index] < vdd / 2), len(supply))
    return {name: values[:down] for name, values in columns.items()}


# ---------------------------------------------------------------------------
# Waveform helpers
# ---------------------------------------------------------------------------
def crossings(time, values, level, rising):
    """Times at which values cross level, rising or falling, interpolated."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def sample(time, values, at):
    """Linear interpolation of values at one instant inside the record."""
    if not time[0] <= at <= time[-1]:
        raise DecodeError(f"sample at {at:.4g} s lies outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[low]
    share = (at - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def high_time(time, values, level, start, stop):
    """Time that values spend above level between start and stop."""
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right > left and (values[index - 1] + values[index]) / 2 > level:
            total += right - left
    return total


def last_before(edges, limit, after=-math.inf):
    chosen = [edge for edge in edges if after < edge < limit]
    if not chosen:
        raise DecodeError(f"no edge between {after:.4g} s and {limit:.4g} s")
    return chosen[-1]


def first_after(edges, limit):
    chosen = [edge for edge in edges if edge > limit]
    if not chosen:
        raise DecodeError(f"no edge after {limit:.4g} s")
    return chosen[0]


# ---------------------------------------------------------------------------
# Conversion decoding
# ---------------------------------------------------------------------------
@dataclass
class Conversion:
    valid_s: float
    code: int
    ovr: int
    zerr: int
    zero_counts: int
    coarse_counts: int
    fine_counts: int
    release_s: float
    integrate_from_s: float
    integrate_to_s: float
    lsb_v: float
    zero_level_v: float
    end_level_v: float
    zero_threshold_v: float
    overshoot_lsb: float = None

    @property
    def flagged(self):
        return bool(self.ovr or self.zerr)

    @property
    def charge_lsb(self):
        """Charge of the integrate window in fine pulses, residues included."""
        return self.code + (self.zero_level_v - self.end_level_v) / self.lsb_v

    @property
    def threshold_v(self):
        """Comparator threshold bracketed by the decisions either side of it.

        The last ZERO decision read 1 and, after at least one pulse, the one
        before it read 0, and FINE ends the same way. Where neither brackets
        it from below (ZERO started above and FINE ran no pulse), V_TF stands
        in, capped by the levels that read 1."""
        upper = min(self.zero_level_v, self.end_level_v)
        lower = -math.inf
        if self.zero_counts:
            lower = max(lower, self.zero_level_v - self.lsb_v)
        if self.fine_counts:
            lower = max(lower, self.end_level_v - self.lsb_v)
        if lower == -math.inf:
            return min(upper, self.zero_threshold_v)
        return (lower + upper) / 2

    @property
    def offset_lsb(self):
        """Reading against an ideal rounding quantiser at zero input.

        ZERO leaves the output r above the comparator threshold, and the code
        is the ceiling of the charge less r, so the offset is the charge plus
        0.5 less r. A ZERO which starts far above the threshold shows as a
        large negative offset."""
        landing = (self.zero_level_v - self.threshold_v) / self.lsb_v
        return self.charge_lsb + 0.5 - landing


def decode(columns, vdd):
    time = columns["time"]
    level = vdd / 2
    edges = {name: (crossings(time, columns[name], level, True), crossings(time, columns[name], level, False))
             for name in DIGITAL}
    units = ["v(en0)", "v(en1)", "v(en2)", "v(en3)"]
    all_units = [min(columns[name][index] for name in units) for index in range(len(time))]
    out, threshold = columns["v(xcore.out)"], columns["v(xcore.vtf)"]
    decisions = edges["v(cmp_en)"][0]

    found = []
    for valid in edges["v(valid)"][0]:
        integrate_from = last_before(edges["v(in_sel)"][0], valid)
        integrate_to = first_after(edges["v(in_sel)"][1], integrate_from)
        if integrate_to > valid:
            raise DecodeError(f"integrate window from {integrate_from:.4g} s still open at VALID")
        release = last_before(edges["v(int_rst)"][1], integrate_from)

        zero_pulses = sum(sum(release < edge < integrate_from for edge in edges[name][0]) for name in units)
        unit_edges = sum(sum(integrate_to < edge < valid for edge in edges[name][0]) for name in units)
        coarse_runs = sum(integrate_to < edge < valid for edge in crossings(time, all_units, level, True))
        coarse = round(high_time(time, all_units, level, integrate_to, valid) / COUNT_S)

        first_decision = first_after(decisions, release) + DECISION_DELAY_S
        zero_decision = last_before(decisions, integrate_from, release) + DECISION_DELAY_S
        end_decision = last_before(decisions, valid, integrate_to) + DECISION_DELAY_S
        first_level = sample(time, out, first_decision)
        zero_level = sample(time, out, zero_decision)
        # Against V_TF, because V_CMR still settling after power-up moves the
        # output and the threshold alike
        rise = ((zero_level - sample(time, threshold, zero_decision))
                - (first_level - sample(time, threshold, first_decision)))
        lsb = rise / zero_pulses if zero_pulses else NOMINAL_LSB_V
        if lsb <= 0:
            raise DecodeError(f"ZERO moved the output by {rise:.4g} V against V_TF in {zero_pulses} pulses")

        overshoot = None
        if coarse:
            coarse_end = last_before(crossings(time, all_units, level, False), valid, integrate_to)
            overshoot = coarse_overshoot(columns, last_before(decisions, coarse_end, integrate_to)
                                         + DECISION_DELAY_S, lsb)

        at = valid + CODE_SAMPLE_DELAY_S
        bits = [sample(time, columns[name], at) > level for name in CODE_BITS]
        found.append(Conversion(
            valid_s=valid,
            code=sum(bit << index for index, bit in enumerate(bits)),
            ovr=int(sample(time, columns["v(ovr)"], at) > level),
            zerr=int(sample(time, columns["v(zerr)"], at) > level),
            zero_counts=zero_pulses,
            coarse_counts=coarse,
            fine_counts=unit_edges - 4 * coarse_runs,
            release_s=release,
            integrate_from_s=integrate_from,
            integrate_to_s=integrate_to,
            lsb_v=lsb,
            zero_level_v=zero_level,
            end_level_v=sample(time, out, end_decision),
            zero_threshold_v=sample(time, threshold, zero_decision),
            overshoot_lsb=overshoot,
        ))
    return found


def coarse_overshoot(columns, decision, lsb):
    """How far the decision that ended COARSE read the output above its true
    level, in LSB. The comparator sees the filtered output against the
    filtered V_TC, so its reading referred to the output is seen less
    (seencoarse less V_TC). The true level is the settled output in GAP less the
    pulses that still followed the decision in its count."""
    time = columns["time"]
    reading = (sample(time, columns["v(xcore.xcmp.seen)"], decision)
               - sample(time, columns["v(xcore.xcmp.seencoarse)"], decision)
               + sample(time, columns["v(xcore.vtc)"], decision))
    settled = sample(time, columns["v(xcore.out)"], decision + gap_sample_delay_s())
    return (reading - (settled - pulses_after_decision() * lsb)) / lsb


def input_during(columns, conversion):
    """Lowest and highest input current over the integrate window, in A."""
    time, current = columns["time"], columns["i(viins)"]
    window = [abs(value) for moment, value in zip(time, current)
              if conversion.integrate_from_s <= moment <= conversion.integrate_to_s]
    if not window:
        raise DecodeError("no samples inside the integrate window")
    return min(window), max(window)


# ---------------------------------------------------------------------------
# Bench figures
# ---------------------------------------------------------------------------
class FlaggedConversion(DecodeError):
    """A conversion that raised OVR or ZERR: its code is no reading."""

    def __init__(self, message, lines):
        super().__init__(message)
        self.lines = lines


def report_conversion(prefix, conversion):
    lines = [
        (f"{prefix}{'flagged_' if conversion.flagged else ''}code", conversion.code),
        (f"{prefix}zero_counts", conversion.zero_counts),
        (f"{prefix}coarse_counts", conversion.coarse_counts),
        (f"{prefix}fine_counts", conversion.fine_counts),
        (f"{prefix}charge_lsb", round(conversion.charge_lsb, 3)),
        (f"{prefix}lsb_mv", round(conversion.lsb_v * 1e3, 4)),
        (f"{prefix}ovr", conversion.ovr),
        (f"{prefix}zerr", conversion.zerr),
    ]
    if conversion.overshoot_lsb is not None:
        lines.append((f"{prefix}overshoot_lsb", round(conversion.overshoot_lsb, 2)))
    return [f"{name} = {value}" for name, value in lines]


def margins(conversions):
    """Smallest and largest ZERO counts, the FINE counts after a coarse phase
    and with COARSE skipped (a FINE run with no coarse count is the charge
    itself, however small, and has a limit of its own), and the coarse
    overshoot, over every conversion of the run."""
    zeros = [conversion.zero_counts for conversion in conversions]
    lines = [f"zero_counts_min = {min(zeros)}", f"zero_counts_max = {max(zeros)}"]
    landed = [conversion.fine_counts for conversion in conversions if conversion.coarse_counts]
    alone = [conversion.fine_counts for conversion in conversions if not conversion.coarse_counts]
    if landed:
        lines.append(f"fine_counts_max = {max(landed)}")
        lines.append(f"coarse_landing_min = {min(landed)}")
    if alone:
        lines.append(f"fine_alone_max = {max(alone)}")
    overshoots = [conversion.overshoot_lsb for conversion in conversions if conversion.overshoot_lsb is not None]
    if overshoots:
        lines.append(f"overshoot_lsb_min = {min(overshoots):.2f}")
        lines.append(f"overshoot_lsb_max = {max(overshoots):.2f}")
    return lines


def figures(bench, columns, vdd):
    columns = simulated(columns, vdd)
    conversions = decode(columns, vdd)
    if not conversions:
        raise DecodeError("no conversion reached VALID")
    lines = []
    if bench == "fullscale":
        first = conversions[0]
        start = last_before(crossings(columns["time"], columns["v(start)"], vdd / 2, True), first.release_s)
        lines.append(f"{'flagged_' if first.flagged else ''}conversion_us = "
                     f"{(first.valid_s - start) * 1e6:.4f}")
        lines += report_conversion("", first)
        used = [first]
    elif bench == "linearity":
        if len(conversions) < 3:
            raise DecodeError(f"{len(conversions)} conversions reached VALID, 3 were run")
        low, middle, high = conversions[:3]
        for name, conversion in zip(("0p3", "2p5", "4p7"), (low, middle, high)):
            smallest, largest = input_during(columns, conversion)
            if largest - smallest > 0.01 * largest:
                raise DecodeError(f"input moved from {smallest:.4g} A to {largest:.4g} A while integrating")
            lines += report_conversion(f"i{name}_", conversion)
        flagged = any(conversion.flagged for conversion in (low, middle, high))
        lines.append(f"{'flagged_' if flagged else ''}midscale_error_lsb = "
                     f"{middle.code - (low.code + high.code) / 2:.3f}")
        lines.append(f"midscale_charge_error_lsb = "
                     f"{middle.charge_lsb - (low.charge_lsb + high.charge_lsb) / 2:.3f}")
        used = [low, middle, high]
    elif bench == "offset":
        first = conversions[0]
        lines.append(f"offset_lsb = {first.offset_lsb:.3f}")
        lines += report_conversion("", first)
        used = []
    else:
        raise DecodeError(f"unknown bench {bench}")
    lines += margins(used or conversions[:1])
    # offset keeps a flagged conversion, whose ZERO landing is its figure
    flagged = [index + 1 for index, conversion in enumerate(used) if conversion.flagged]
    if flagged:
        raise FlaggedConversion(f"conversion {', '.join(map(str, flagged))} raised OVR or ZERR", lines)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["fullscale", "linearity", "offset"])
    parser.add_argument("--table", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "conversions.txt"))
    parser.add_argument("--vdd", type=float, default=None)
    options = parser.parse_args(argv)
    vdd = options.vdd if options.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        print("conversions.py: no supply voltage (give --vdd or SIGNOFF_VDD)", file=sys.stderr)
        return 2
    try:
        for line in figures(options.bench, read_table(options.table), vdd):
            print(line)
    except FlaggedConversion as error:
        for line in error.lines:
            print(line)
        print(f"conversions.py: {error}", file=sys.stderr)
        return 1
    except DecodeError as error:
        print(f"conversions.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
