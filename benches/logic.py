#!/usr/bin/env python3
# ============================================================================
# logic.py   sequencer logic bench and reset test in Icarus
# ============================================================================
"""Compiles the sequencer with its self-checking testbench, runs it in vvp
and prints the bench's figures as "name = value" lines."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

SOURCES = [ROOT / "rtl" / "cdsadc_seq.sv",
           ROOT / "rtl" / "tb" / "cdsadc_frontend_model.sv",
           ROOT / "rtl" / "tb" / "cdsadc_logic_tb.sv"]
IMAGE     = "logic.vvp"
FIGURES   = ("failures", "checked_conversions", "unknown_outputs")
TIMEOUT_S = 300


class LogicError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------------
def parse_summary(log):
    """The three figures of the summary, each printed exactly once."""
    figures = {}
    for line in log.splitlines():
        match = re.fullmatch(r"(\w+) = (.*)", line.strip())
        if not match or match[1] not in FIGURES:
            continue
        name, value = match[1], match[2].strip()
        if name in figures:
            raise LogicError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"unreadable summary line: {line.strip()!r}")
        figures[name] = int(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise LogicError(f"no summary line for {', '.join(missing)}")
    return figures


def failure_lines(log):
    return [line for line in log.splitlines()
            if line.startswith(("FAIL ", "UNKNOWN "))]


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
def run(command, cwd, log_path, timeout_s=TIMEOUT_S):
    try:
        result = subprocess.run(command, cwd=cwd, text=True, timeout=timeout_s,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except FileNotFoundError as error:
        raise LogicError(f"{command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        output = error.stdout or ""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
        log_path.write_text(output)
        raise LogicError(f"{command[0]} timed out after {timeout_s} s, "
                         f"see {log_path}") from error
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, "
                         f"see {log_path}")
    return result.stdout


def compile_bench(out, sources=SOURCES):
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"missing {source}")
    run(["iverilog", "-g2012", "-o", IMAGE] + [str(source) for source in sources],
        out, out / "iverilog.log")


def simulate(out, plusargs=(), log_name="logic_tb.log", timeout_s=TIMEOUT_S):
    log = run(["vvp", "-n", IMAGE] + list(plusargs), out, out / log_name,
              timeout_s)
    return log, parse_summary(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR")
                        or str(ROOT / "build" / "logic"))
    args = parser.parse_args(argv)

    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        compile_bench(out)
        log, figures = simulate(out)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in failure_lines(log):
        print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
