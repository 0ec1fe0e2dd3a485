#!/usr/bin/env python3
# ============================================================================
# sweep.py   transistor-level conversions over every coarse residue
# ============================================================================
"""Converts at the typical corner, one fullscale-bench run per current and
the runs in parallel, a set of currents whose charges step through every
coarse residue, with zero, full scale and two over-range currents. Prints
code, flags and phase counts for each, and exits non-zero when any run gives
no result or an in-range current is flagged."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LSB_PER_UA = 179.2
FULL_SCALE_UA = 5.0
IN_RANGE_UA = 1023 / LSB_PER_UA

# ---------------------------------------------------------------------------
# Current set
# ---------------------------------------------------------------------------
# Charges 448 to 478 LSB step through a whole coarse count in 2 LSB, and the
# small charges straddle the charge below which COARSE is skipped, about
# 98 LSB at typical (S = 94 LSB plus the reading terms of the decision that
# ends INTEGRATE), where FINE runs past the 96 counts of a coarse phase.
RESIDUE_CHARGES = range(448, 480, 2)
BOUNDARY_CHARGES = (84, 88, 92, 96, 100, 104)
OVER_RANGE_UA = (6.5, 10.0)
CORNER = "tt"
OUT = "build/sweep"


def corner_vdd(name, limits=ROOT / "signoff" / "cdsadc.limits.toml"):
    """Supply of a corner of the specification's limits file."""
    corners = tomllib.loads(Path(limits).read_text())["corner"]
    for corner in corners:
        if corner["name"] == name:
            return float(corner["vdd"])
    raise KeyError(f"no corner {name} in {limits}")


def currents():
    chosen = [0.0, FULL_SCALE_UA, *OVER_RANGE_UA]
    chosen += [round(charge / LSB_PER_UA, 6) for charge in (*BOUNDARY_CHARGES, *RESIDUE_CHARGES)]
    return sorted(set(chosen))


# ---------------------------------------------------------------------------
# Reading signoff's lines
# ---------------------------------------------------------------------------
LINE = re.compile(rf"^fullscale {re.escape(CORNER)} ([^:]*\biin_ua=([0-9.eE+-]+)[^:]*):(.*)$")


def results(output):
    """Figures of each run, keyed by current, from
    'fullscale CORNER iin_ua=X tstart=Y: a=1, b=2'."""
    found = {}
    for line in output.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        figures = {}
        for item in match[3].split(","):
            name, _, value = item.strip().partition("=")
            if name and value:
                figures[name] = value
        found[float(match[2])] = figures
    return found


RUN_FOLDER = re.compile(rf"^{re.escape(CORNER)}_iin_ua_([0-9.eE+-]+)_")


def folder_results(out):
    """Figures of each run from the post.log that the decoder left in its
    run folder. A flagged conversion makes the decoder exit 1, and signoff
    then prints no figure on the run's line."""
    found = {}
    for folder in sorted(Path(out).glob(f"spec/fullscale/{CORNER}_iin_ua_*")):
        match = RUN_FOLDER.match(folder.name)
        log = folder / "post.log"
        if not match or not log.is_file():
            continue
        figures = {}
        for line in log.read_text().splitlines():
            name, separator, value = line.partition(" = ")
            if separator and re.fullmatch(r"[A-Za-z_0-9]+", name.strip()):
                figures[name.strip()] = value.strip()
        found[float(match[1])] = figures
    return found


def row(current, figures):
    """One printed row, and whether the run counts as failed."""
    code = figures.get("code", figures.get("flagged_code"))
    if code is None:
        return f"{current:8.6f}  no result", True
    ovr, zerr = int(figures.get("ovr", -1)), int(figures.get("zerr", -1))
    flagged = "code" not in figures
    wrong = (current <= IN_RANGE_UA and flagged) or (current > IN_RANGE_UA and not (ovr == 1 and int(code) == 1023))
    text = (f"{current:8.6f}  {int(code):5d}  {ovr:3d}  {zerr:4d}  {figures.get('zero_counts', '-'):>5}"
            f"  {figures.get('coarse_counts', '-'):>6}  {figures.get('fine_counts', '-'):>5}"
            f"  {figures.get('overshoot_lsb', '-'):>9}")
    return text + ("  wrong" if wrong else ""), wrong


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=8)
    options = parser.parse_args(argv)
    chosen = currents()
    command = ["signoff", "sim", "signoff/cdsadc.toml", "fullscale", "--corner", CORNER, "--samples", "0",
               "-j", str(options.jobs), "--out", OUT,
               "--at", "iin_ua=" + ",".join(f"{current:.6f}" for current in chosen),
               # from the operating point with the supply up, not from power-up
               "--at", f"vdd_start={corner_vdd(CORNER)}", "--at", "tstart=4e-7"]
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    found = results(completed.stdout)
    for current, figures in folder_results(ROOT / OUT).items():
        if figures and not found.get(current):
            found[current] = figures
    print(" iin_ua    code  ovr  zerr   zero  coarse   fine  overshoot")
    failures = 0
    for current in chosen:
        figures = next((value for key, value in found.items() if abs(key - current) < 1e-5), None)
        text, failed = row(current, figures or {})
        failures += failed
        print(text)
    print(f"sweep: {len(chosen)} runs, {failures} failed or wrong")
    if failures:
        print(completed.stdout[-4000:] + completed.stderr[-2000:], file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
