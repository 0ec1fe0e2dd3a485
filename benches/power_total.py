#!/usr/bin/env python3
# ============================================================================
# power_total.py   analog plus sequencer power of a conversion
# ============================================================================
"""Adds the routed sequencer's power from OpenSTA to the analog power that the
power deck printed, and prints logic_uw and total_uw."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class PowerError(Exception):
    pass


def figure(text, name, source):
    """The one value printed as 'name = value' in text."""
    found = re.findall(FIGURE.pattern.format(name=re.escape(name)), text, re.M)
    if len(found) != 1:
        raise PowerError(f"{source}: {len(found)} lines give {name}, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise PowerError(f"{source}: {name} = {found[0]} is no number") from None
    if not value > 0:
        raise PowerError(f"{source}: {name} = {value} is not a power")
    return value


def logic_power(folder):
    command = [sys.executable, str(ROOT / "tools" / "logic_power.py"), "--out", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise PowerError(f"logic_power.py exited {result.returncode}: {result.stderr.strip()[-400:]}")
    return figure(result.stdout, "logic_uw", "logic_power.py")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        print(f"power_total.py: {log} is missing", file=sys.stderr)
        return 1
    try:
        analog = figure(log.read_text(errors="replace"), "analog_uw", str(log))
        logic = logic_power(folder / "logic_power")
    except PowerError as error:
        print(f"power_total.py: {error}", file=sys.stderr)
        return 1
    print(f"logic_uw = {logic:.2f}")
    print(f"total_uw = {analog + logic:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
