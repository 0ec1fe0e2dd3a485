#!/usr/bin/env python3
# ============================================================================
# zero_spread.py   where ZERO lands, one mismatch sample
# ============================================================================
"""Prints e, the offset of ZERO's count from k Z, and its parts for the
sample that signoff sets. ZERO runs n_z = k Z + e counts, with

    e = (trip - offset + threshold) / V_LSB

where trip is the comparator input less V_TF at which a latch holding 0
turns to 1, offset is OUT after the reset release less V_CMR (amplifier
offset and release residue), and threshold is V_TF - V_CMR less its nominal
26 LSB. The parts are printed in mV with these signs."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import blocks, comparator, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Nominal figures
# ----------------------------------------------------------------------------
UNIT_A      = 2.5e-6
PULSE_S     = 3.125e-9
CINT_F      = 16e-12
LSB_V       = UNIT_A * PULSE_S / CINT_F
Z_LSB       = 26

# The converter benches' options and step limit
OPTIONS     = None
MAX_STEP_S  = 1e-10


def parts(levels, trip_v, lsb_v=LSB_V, z_lsb=Z_LSB):
    """e in LSB and its parts in V from the levels and the trip point."""
    for name in ("vcmr_v", "vtf_v", "reset_level_v"):
        if name not in levels:
            raise ValueError(f"levels gave no {name}")
    spacing = levels["vtf_v"] - levels["vcmr_v"]
    offset = levels["reset_level_v"] + spacing
    threshold = spacing - z_lsb * lsb_v
    return {"e_lsb": (trip_v - offset + threshold) / lsb_v,
            "trip_v": trip_v, "offset_v": offset, "threshold_v": threshold}


def cpu_s():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    try:
        corner = spice.Corner.from_environment()
        levels = blocks.levels(corner, OPTIONS, MAX_STEP_S)
        trip = comparator.trip(corner, OPTIONS, MAX_STEP_S)
        result = parts(levels, trip["trip_v"])
    except (spice.SpiceError, ValueError, OSError) as error:
        print(f"zero_spread: {error}", file=sys.stderr)
        return 1
    print(f"e_lsb = {result['e_lsb']:.4f}")
    for name in ("trip", "offset", "threshold"):
        print(f"{name}_mv = {result[name + '_v'] * 1e3:.5f}")
    print(f"cpu_s = {cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
