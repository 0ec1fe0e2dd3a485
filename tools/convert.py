#!/usr/bin/env python3
# ============================================================================
# convert.py   one transistor-level conversion at typical
# ============================================================================
"""Converts one input current (in uA, 0 to twice full scale) on the whole
circuit at the typical corner through the fullscale bench, and prints the
code and the flags."""

import re
import subprocess
import sys
from pathlib import Path

from sweep import results

ROOT = Path(__file__).resolve().parents[1]
LARGEST_UA = 10.0


def parse_current(text):
    """Microamps from '2.5', '2.5u' or '2.5uA'."""
    if text is None or not text.strip():
        raise ValueError("give the input current in uA, as in: make convert CURRENT=2.5")
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*(u|uA)?\s*", text)
    if not match:
        raise ValueError(f"'{text}' is not a current in uA")
    value = float(match[1])
    if not 0 <= value <= LARGEST_UA:
        raise ValueError(f"{value} uA lies outside 0 to {LARGEST_UA} uA")
    return value


def reading_from(output):
    """Code, OVR and ZERR of the one run that signoff printed."""
    found = list(results(output).values())
    if len(found) != 1:
        raise ValueError(f"the bench printed {len(found)} runs")
    figures = found[0]
    code = figures.get("code", figures.get("flagged_code"))
    if code is None or "ovr" not in figures or "zerr" not in figures:
        raise ValueError("the bench printed no code and flags")
    return int(code), int(figures["ovr"]), int(figures["zerr"])


def main(argv):
    try:
        current = parse_current(argv[0] if argv else None)
    except ValueError as error:
        print(f"convert: {error}", file=sys.stderr)
        return 2
    command = ["signoff", "sim", "signoff/cdsadc.toml", "fullscale", "--corner", "tt", "--samples", "0",
               "--at", f"iin_ua={current}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    try:
        code, ovr, zerr = reading_from(result.stdout)
    except ValueError as error:
        print(result.stdout + result.stderr, file=sys.stderr)
        print(f"convert: {error}", file=sys.stderr)
        return 1
    print(f"{current} uA -> code {code}, OVR {ovr}, ZERR {zerr}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
