#!/usr/bin/env python3
# ============================================================================
# zero_spread.py   summary and record of ZERO's landing over mismatch
# ============================================================================
"""Reads every sample that `signoff sim ... zero_spread --samples N` left in
its folder, prints the spread of e and its parts, and writes the record
that the model reads (model/zero_spread.json)."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.zero_spread import LSB_V, Z_LSB  # noqa: E402

FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")
SEED = re.compile(r"^\s*\.option\b.*\bseed\s*=\s*(\d+)", re.I | re.M)
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")
PARTS = ("trip", "offset", "threshold")
NEEDED = ("e_lsb", "trip_mv", "offset_mv", "threshold_mv", "cpu_s")

# e is printed to 1e-4 LSB and the parts to 1e-5 mV
SUM_TOLERANCE_LSB = 2e-3

COMMAND = ("signoff sim signoff/cdsadc.toml zero_spread --corner tt --samples {count} -j 2 "
           "--out build/zero_spread")


class SampleError(Exception):
    pass


# ----------------------------------------------------------------------------
# One sample
# ----------------------------------------------------------------------------
def read_figures(text, where):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in NEEDED:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise SampleError(f"{where}: unreadable {match[1]}: {match[2]!r}") from None
        if not math.isfinite(value):
            raise SampleError(f"{where}: {match[1]} is {match[2]}")
        figures[match[1]] = value
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise SampleError(f"{where}: no {', '.join(missing)}")
    contributions = figures["trip_mv"] - figures["offset_mv"] + figures["threshold_mv"]
    if abs(contributions * 1e-3 / LSB_V - figures["e_lsb"]) > SUM_TOLERANCE_LSB:
        raise SampleError(f"{where}: e_lsb {figures['e_lsb']} is not the sum of its parts")
    return figures


def read_sample(folder):
    match = SAMPLE.match(folder.name)
    if not match:
        raise SampleError(f"{folder}: not a sample folder")
    log, header = folder / "command.log", folder / "header.spice"
    for path in (log, header):
        if not path.is_file():
            raise SampleError(f"{path}: no such file")
    seed = SEED.search(header.read_text())
    if not seed:
        raise SampleError(f"{header}: no seed")
    sample = read_figures(log.read_text(), folder.name)
    sample.update(name=folder.name, corner=match[1], seed=int(seed[1]))
    return sample


def read_samples(out):
    runs = Path(out) / "spec" / "zero_spread"
    if not runs.is_dir():
        raise SampleError(f"{runs}: no such folder")
    folders = sorted((path for path in runs.iterdir() if path.is_dir()),
                     key=lambda path: (len(path.name), path.name))
    strays = [path.name for path in folders if not SAMPLE.match(path.name)]
    if strays:
        raise SampleError(f"{runs}: runs without mismatch: {', '.join(strays)}")
    samples, errors = [], []
    for folder in folders:
        try:
            samples.append(read_sample(folder))
        except SampleError as error:
            errors.append(str(error))
    if errors:
        raise SampleError(f"{len(errors)} of {len(folders)} samples unreadable:\n  " + "\n  ".join(errors))
    if len(samples) < 2:
        raise SampleError(f"{runs}: {len(samples)} samples, at least 2 needed")
    corners = {sample["corner"] for sample in samples}
    if len(corners) != 1:
        raise SampleError(f"samples of several corners: {', '.join(sorted(corners))}")
    return samples


# ----------------------------------------------------------------------------
# Spread
# ----------------------------------------------------------------------------
def spread(values):
    """Mean, sigma (n - 1), min and max."""
    count = len(values)
    if count < 2:
        raise ValueError("a spread needs two values or more")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return mean, sigma, min(values), max(values)


def summarise(samples, lsb_v=LSB_V):
    mean, sigma, low, high = spread([sample["e_lsb"] for sample in samples])
    lowest = min(samples, key=lambda sample: sample["e_lsb"])
    highest = max(samples, key=lambda sample: sample["e_lsb"])
    parts = {}
    for part in PARTS:
        part_mean, part_sigma, part_low, part_high = spread([sample[f"{part}_mv"] for sample in samples])
        parts[part] = {"mean_mv": round(part_mean, 5), "sigma_mv": round(part_sigma, 5),
                       "min_mv": part_low, "max_mv": part_high,
                       "sigma_lsb": round(part_sigma * 1e-3 / lsb_v, 4)}
    dominant = max(PARTS, key=lambda part: parts[part]["sigma_mv"])
    cpu = [sample["cpu_s"] for sample in samples]
    return {
        "corner": samples[0]["corner"],
        "count": len(samples),
        "seeds": sorted(sample["seed"] for sample in samples),
        "lsb_mv": lsb_v * 1e3,
        "z_lsb": Z_LSB,
        "mean_lsb": round(mean, 4),
        "sigma_lsb": round(sigma, 4),
        "min_lsb": low,
        "max_lsb": high,
        "min_sample": lowest["name"],
        "max_sample": highest["name"],
        "parts": parts,
        "dominant": dominant,
        "cpu_s_mean": round(sum(cpu) / len(cpu), 1),
        "cpu_s_max": max(cpu),
        "samples": [{name: sample[name] for name in ("name", "seed", "e_lsb", "trip_mv", "offset_mv",
                                                     "threshold_mv")} for sample in samples],
    }


def record(summary, source):
    """The committed record, with its generator and the run it read."""
    return {"generated_by": "tools/zero_spread.py (make zero-spread); do not edit",
            "command": COMMAND.format(count=summary["count"]),
            "source": str(source),
            "seed_set": seed_text(summary["seeds"]),
            "meaning": "e in LSB of the nominal V_LSB: ZERO runs k Z + e counts; "
                       "e = (trip - offset + threshold) / V_LSB, parts in mV",
            **summary}


def record_text(fields):
    """JSON with the seeds and each sample on one line."""
    head = {name: value for name, value in fields.items() if name not in ("seeds", "samples")}
    text = json.dumps(head, indent=1)[:-2]
    text += ',\n "seeds": ' + json.dumps(fields["seeds"])
    text += ',\n "samples": [\n' + ",\n".join("  " + json.dumps(sample) for sample in fields["samples"])
    return text + "\n ]\n}\n"


def seed_text(seeds):
    if seeds == list(range(seeds[0], seeds[0] + len(seeds))):
        return f"{seeds[0]} to {seeds[-1]}"
    return ", ".join(str(seed) for seed in seeds)


def lines(summary):
    out = [
        f"samples = {summary['count']}",
        f"e_mean_lsb = {summary['mean_lsb']:.3f}",
        f"e_sigma_lsb = {summary['sigma_lsb']:.3f}",
        f"e_min_lsb = {summary['min_lsb']:.3f}",
        f"e_max_lsb = {summary['max_lsb']:.3f}",
        f"e_low_4sigma_lsb = {summary['mean_lsb'] - 4 * summary['sigma_lsb']:.3f}",
        f"e_high_4sigma_lsb = {summary['mean_lsb'] + 4 * summary['sigma_lsb']:.3f}",
    ]
    for part in PARTS:
        figures = summary["parts"][part]
        out.append(f"{part}_mean_mv = {figures['mean_mv']:.4f}")
        out.append(f"{part}_sigma_mv = {figures['sigma_mv']:.4f}")
    out.append(f"# dominant part: {summary['dominant']}")
    out.append(f"# corner {summary['corner']}, seeds {seed_text(summary['seeds'])}")
    out.append(f"# lowest e in {summary['min_sample']}, highest in {summary['max_sample']}")
    out.append(f"# CPU per sample {summary['cpu_s_mean']:.1f} s mean, {summary['cpu_s_max']:.1f} s most")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="--out folder of the signoff sim run")
    parser.add_argument("--out", help="record to write (JSON)")
    arguments = parser.parse_args(argv)
    try:
        summary = summarise(read_samples(arguments.folder))
    except (SampleError, ValueError) as error:
        print(f"zero_spread: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(summary)))
    if arguments.out:
        Path(arguments.out).write_text(record_text(record(summary, arguments.folder)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
