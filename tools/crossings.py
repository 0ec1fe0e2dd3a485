#!/usr/bin/env python3
# ============================================================================
# crossings.py   block benches at the crossings the locked corners miss
# ============================================================================
"""Runs the fullscale, ratio and comparator benches at the six crossings of
supply, temperature, process and passives that the three locked corners
miss, one signoff sim run per bench and crossing, each in its own folder and
at most four at a time, without mismatch. Prints each run's figures and
signoff's verdict on every row, and exits non-zero when a run gives no result
or a row is missed. Rows over mismatch samples, which signoff leaves out of a
run without samples, are held here to their limits on the nominal figure."""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = Path("build") / "crossings"
BENCHES = ("fullscale", "ratio", "comparator")

# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------
# name: process, supply, temperature, resistor and bipolar corner, capacitor corner
CROSSINGS = {
    "ss_hot_low":           ("ss", 1.08, 110, "wcs", "wcs"),
    "ff_cold_high":         ("ff", 1.32, 0,   "bcs", "bcs"),
    "ff_hot_low":           ("ff", 1.08, 110, "bcs", "bcs"),
    "ss_cold_high":         ("ss", 1.32, 0,   "wcs", "wcs"),
    "tt_res_slow_cap_fast": ("tt", 1.08, 110, "wcs", "bcs"),
    "tt_res_fast_cap_slow": ("tt", 1.32, 0,   "bcs", "wcs"),
}

# Figures shown in the table, per bench
SHOWN = {
    "fullscale":  ("code", "flagged_code", "ovr", "zerr", "conversion_us", "zero_counts", "coarse_counts",
                   "fine_counts", "overshoot_lsb"),
    "ratio":      ("error_lsb", "error_lone_lsb", "error_run_mean_lsb"),
    "comparator": ("decision_margin_ns", "decision_ns_max", "trip_distance_lsb", "fire_ns", "fire_ns_min",
                   "settle_lsb", "kick_mv", "offset_mv", "wrong_decisions"),
}


def configuration():
    """A scratch configuration: the converter's own, plus the crossings."""
    lines = ['include = "signoff/cdsadc.toml"', 'name    = "crossings"', ""]
    for name, (process, vdd, temp, passive, cap) in CROSSINGS.items():
        lines += ["[[corner]]", f'name    = "{name}"', f'process = "{process}"', f"vdd     = {vdd}",
                  f"temp    = {temp}", f'res     = "{passive}"', f'cap     = "{cap}"', f'hbt     = "{passive}"', ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Reading signoff sim
# ---------------------------------------------------------------------------
def figures(output, bench, corner):
    """Figures of the bench's runs at the corner, from lines such as
    'ratio ss_hot_low: error_lsb=-0.12, ...'. A name printed by several runs
    keeps every value."""
    found = {}
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}\b[^:]*:(.*)$")
    for line in output.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        for item in match[1].split(","):
            name, _, value = item.strip().partition("=")
            if name and value:
                found.setdefault(name, []).append(value)
    return found


def verdicts(output):
    """signoff's own verdict lines on rows, 'row NAME, met ...' or otherwise."""
    rows = []
    for line in output.splitlines():
        match = re.match(r"^row (\S+), (.*)$", line.strip())
        if match:
            rows.append((match[1], match[2], match[2].startswith("met")))
    return rows


def sampled_rows(paths=(ROOT / "signoff" / "cdsadc.limits.toml", ROOT / "signoff" / "cdsadc.toml")):
    """Rows judged over mismatch samples, as (name, bench, figure, min, max)."""
    rows = []
    for path in paths:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            if "samples" in spec:
                bench, _, figure = spec["figure"].partition(".")
                rows.append((spec["name"], bench, figure, spec.get("min"), spec.get("max")))
    return rows


def nominal_verdicts(bench, found, rows):
    """The sampled rows of the bench held to their limits on the nominal
    figures, in the form of signoff's own verdicts."""
    verdicts = []
    for name, row_bench, figure, low, high in rows:
        if row_bench != bench:
            continue
        values = found.get(figure)
        if not values:
            verdicts.append((name, f"no figure {figure} without mismatch", False))
            continue
        for text in values:
            # a figure printed several times in one run shows as its range, lowest..highest
            try:
                ends = [float(end) for end in text.split("..")]
            except ValueError:
                verdicts.append((name, f"{figure} = {text} is no number", False))
                continue
            if len(ends) > 2:
                verdicts.append((name, f"{figure} = {text} is no number", False))
                continue
            for value in ends:
                met = (low is None or value >= low) and (high is None or value <= high)
                verdicts.append((name, f"{'met' if met else 'missed'} without mismatch: {value:g} "
                                       f"(from {low} to {high})", met))
    return verdicts


def shown(bench, found):
    parts = []
    for name in SHOWN[bench]:
        if name in found:
            values = found[name]
            parts.append(f"{name}={values[0] if len(values) == 1 else '/'.join(values)}")
    return ", ".join(parts)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def run(config, bench, corner):
    folder = OUT / corner / bench
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    (ROOT / folder / "sim.log").write_text(result.stdout + result.stderr)
    return result


def outcome(bench, corner, result, sampled=()):
    """Printed lines of one run and whether it failed or missed a row."""
    found = figures(result.stdout, bench, corner)
    rows = verdicts(result.stdout) + nominal_verdicts(bench, found, sampled)
    lines = [f"{corner:22s} {bench:11s} {shown(bench, found) or 'no result'}"]
    lines += [f"{'':22s} {'':11s} row {name}: {text}" for name, text, _ in rows]
    bad = not found or result.returncode != 0 or any(not met for _, _, met in rows)
    # a flagged conversion prints flagged_code in place of code
    if bench == "fullscale" and "code" not in found:
        bad = True
    return lines, bad


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS))
    options = parser.parse_args(argv)
    benches = options.bench or list(BENCHES)
    corners = options.crossing or list(CROSSINGS)

    config = OUT / "crossings.toml"
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    (ROOT / config).write_text(configuration())

    jobs = [(bench, corner) for bench in benches for corner in corners]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(lambda job: run(config, *job), jobs))

    sampled = sampled_rows()
    failures = 0
    for (bench, corner), result in sorted(zip(jobs, results), key=lambda item: (item[0][1], item[0][0])):
        lines, bad = outcome(bench, corner, result, sampled)
        failures += bad
        print("\n".join(lines))
    print(f"crossings: {len(jobs)} runs, {failures} failed or missed a row")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
