#!/usr/bin/env python3
# ============================================================================
# convert.py   one transistor-level conversion at typical
# ============================================================================
"""Converts one input current (in uA, 0 to 5.7) on the whole circuit at the
typical corner through the fullscale bench, and prints the code."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FULL_SCALE_UA = 5.71


def parse_current(text):
    """Microamps from '2.5', '2.5u' or '2.5uA'."""
    if text is None or not text.strip():
        raise ValueError("give the input current in uA, as in: make convert CURRENT=2.5")
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*(u|uA)?\s*", text)
    if not match:
        raise ValueError(f"'{text}' is not a current in uA")
    value = float(match[1])
    if not 0 <= value <= FULL_SCALE_UA:
        raise ValueError(f"{value} uA lies outside 0 to {FULL_SCALE_UA} uA")
    return value


def code_from(output):
    """The code from signoff's line 'fullscale tt: ..., code=904, ...'."""
    found = re.findall(r"^fullscale tt\b[^:\n]*:.*?(?<![\w])code=([0-9]+)\b", output, re.M)
    if len(found) != 1:
        raise ValueError(f"the bench printed {len(found)} valid codes")
    return int(found[0])


def main(argv):
    try:
        current = parse_current(argv[0] if argv else None)
    except ValueError as error:
        print(f"convert: {error}", file=sys.stderr)
        return 2
    command = ["signoff", "sim", "signoff/cdsadc.toml", "fullscale", "--corner", "tt", "--at", f"iin_ua={current}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    try:
        code = code_from(result.stdout)
    except ValueError as error:
        print(result.stdout + result.stderr, file=sys.stderr)
        print(f"convert: {error}", file=sys.stderr)
        return 1
    print(f"{current} uA -> code {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
