#!/usr/bin/env python3
# ============================================================================
# zero_spread.py   summary and record of ZERO's landing over mismatch
# ============================================================================
"""Reads every sample that `signoff sim ... zero_spread --at temp=T
--samples N` left in each folder, prints the spread of e and its parts at
each temperature, and writes the record that the model reads
(model/zero_spread.json)."""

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
TEMP = re.compile(r"^\s*\.temp\s+(\S+)", re.I | re.M)
SAMPLE = re.compile(r"^(\w+?)(?:_temp_([-+]?\d+(?:\.\d*)?))?_sample_(\d+)$")
PARTS = ("trip", "offset", "threshold")
NEEDED = ("e_lsb", "trip_mv", "offset_mv", "threshold_mv", "cpu_s")

# e is printed to 1e-4 LSB and the parts to 1e-5 mV
SUM_TOLERANCE_LSB = 2e-3

COMMAND = ("signoff sim signoff/cdsadc.toml zero_spread --corner {corner} --at temp={temp} "
           "--samples {count} --out {source}")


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


def header_temp(text, where):
    found = set(TEMP.findall(text))
    if not found:
        raise SampleError(f"{where}: no .temp")
    if len(found) > 1:
        raise SampleError(f"{where}: several .temp lines ({', '.join(sorted(found))})")
    value = found.pop()
    try:
        return float(value)
    except ValueError:
        raise SampleError(f"{where}: unreadable .temp {value!r}") from None


def read_sample(folder):
    match = SAMPLE.match(folder.name)
    if not match:
        raise SampleError(f"{folder}: not a sample folder")
    if match[2] is None:
        raise SampleError(f"{folder}: no temperature in the name (run with --at temp=T)")
    log, header = folder / "command.log", folder / "header.spice"
    for path in (log, header):
        if not path.is_file():
            raise SampleError(f"{path}: no such file")
    text = header.read_text()
    seed = SEED.search(text)
    if not seed:
        raise SampleError(f"{header}: no seed")
    named, headed = float(match[2]), header_temp(text, header)
    if abs(named - headed) > 1e-9:
        raise SampleError(f"{folder}: named {named:g} C but its header has .temp {headed:g}")
    sample = read_figures(log.read_text(), folder.name)
    sample.update(name=folder.name, corner=match[1], seed=int(seed[1]), temp=named)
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
    if not samples:
        raise SampleError(f"{runs}: no samples")
    return samples


def temp_key(temp):
    return f"{temp:g}"


def by_temperature(runs):
    """{temperature key: (run folder, samples)} from {run folder: samples},
    coldest first."""
    corners = {sample["corner"] for samples in runs.values() for sample in samples}
    if len(corners) != 1:
        raise SampleError(f"samples of several corners: {', '.join(sorted(corners))}")

    groups = {}
    for out, samples in runs.items():
        for sample in samples:
            key = temp_key(sample["temp"])
            source, group = groups.setdefault(key, (out, []))
            # one run for each temperature, so that its command reproduces it
            if source != out:
                raise SampleError(f"{key} C samples in both {source} and {out}")
            group.append(sample)

    for key, (source, group) in groups.items():
        if len(group) < 2:
            raise SampleError(f"{source}: {len(group)} sample at {key} C, at least 2 needed")
        seeds = [sample["seed"] for sample in group]
        repeated = sorted({seed for seed in seeds if seeds.count(seed) > 1})
        if repeated:
            raise SampleError(f"{source}: seed {', '.join(map(str, repeated))} more than once at {key} C")
    return dict(sorted(groups.items(), key=lambda item: float(item[0])))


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


def record(summaries, sources):
    """The committed record, with its generator and, for each temperature,
    the run it read."""
    temperatures = {}
    for key, summary in summaries.items():
        temperatures[key] = {"command": COMMAND.format(corner=summary["corner"], temp=key,
                                                       count=summary["count"], source=sources[key]),
                             "source": str(sources[key]),
                             "seed_set": seed_text(summary["seeds"]),
                             **summary}
    return {"generated_by": "tools/zero_spread.py (make zero-spread); do not edit",
            "meaning": "e in LSB of the nominal V_LSB: ZERO runs k Z + e counts; "
                       "e = (trip - offset + threshold) / V_LSB, parts in mV; "
                       "one summary for each temperature in C",
            "temperatures": temperatures}


def record_text(fields, depth=0):
    """JSON with lists of numbers, and each sample, on one line."""
    def nested(value):
        items = value.values() if isinstance(value, dict) else value
        return any(isinstance(item, (dict, list)) for item in items)

    if not isinstance(fields, (dict, list)) or not nested(fields):
        return json.dumps(fields)
    inner, outer = " " * (depth + 1), " " * depth
    if isinstance(fields, dict):
        items = [f"{inner}{json.dumps(name)}: {record_text(value, depth + 1)}" for name, value in fields.items()]
        text = "{\n" + ",\n".join(items) + f"\n{outer}}}"
    else:
        items = [inner + record_text(value, depth + 1) for value in fields]
        text = "[\n" + ",\n".join(items) + f"\n{outer}]"
    return text + "\n" * (depth == 0)


def seed_text(seeds):
    if seeds == list(range(seeds[0], seeds[0] + len(seeds))):
        return f"{seeds[0]} to {seeds[-1]}"
    return ", ".join(str(seed) for seed in seeds)


def lines(summary, key):
    out = [
        f"# {key} C",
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
    parser.add_argument("folders", nargs="+", help="--out folders of the signoff sim runs")
    parser.add_argument("--out", help="record to write (JSON)")
    arguments = parser.parse_args(argv)

    errors, runs = [], {}
    for folder in arguments.folders:
        try:
            runs[folder] = read_samples(folder)
        except SampleError as error:
            errors.append(str(error))
    try:
        if errors:
            raise SampleError("\n".join(errors))
        groups = by_temperature(runs)
        summaries = {key: summarise(samples) for key, (_, samples) in groups.items()}
    except (SampleError, ValueError) as error:
        print(f"zero_spread: {error}", file=sys.stderr)
        return 1

    for key, summary in summaries.items():
        print("\n".join(lines(summary, key)))
    if arguments.out:
        sources = {key: source for key, (source, _) in groups.items()}
        Path(arguments.out).write_text(record_text(record(summaries, sources)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
