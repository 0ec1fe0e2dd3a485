#!/usr/bin/env python3
# ============================================================================
# flow.py   sequencer through ORFS, then slack at each corner
# ============================================================================
"""Route cdsadc_seq with the kit's stock OpenROAD flow and time it with one
corner loaded at a time."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN   = "cdsadc_seq"

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# A latch that borrows reads exactly 0 at its D pin, and the time borrowed is
# charged to the paths that leave it, so such an end is no figure of its own
BORROW_NS = 1e-6


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Folders
# ----------------------------------------------------------------------------
def stage_dirs(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {
        "results": work / "results" / tail,
        "logs":    work / "logs" / tail,
    }


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    return Path(home)


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------
def parse_violations(log):
    """Routing violations after the last detailed-routing iteration."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log)
    if not found:
        raise FlowError("the route log gives no DRT-0199 violation count")
    return int(found[-1])


def parse_timing(report):
    """Slack figures of one corner's report written by TIMING_SCRIPT."""
    lines = [line.split() for line in report.splitlines() if line.strip()]
    if not lines or lines[-1] != ["done"]:
        raise FlowError("timing report is cut short")

    ends = {"setup": [], "hold": []}
    named = {}
    for fields in lines[:-1]:
        kind = fields[0]
        try:
            if kind in ends and len(fields) == 4:
                slack, latch = float(fields[1]), int(fields[2])
                ends[kind].append((slack, latch, fields[3]))
            elif kind in ("cmp_out", "captured", "cells") and len(fields) == 2:
                if kind in named:
                    raise FlowError(f"timing report gives {kind} twice")
                named[kind] = float(fields[1])
            elif kind != "corner" or len(fields) != 2:
                raise FlowError(f"unread timing line: {' '.join(fields)}")
        except ValueError:
            raise FlowError(f"garbled timing line: {' '.join(fields)}") from None

    for kind, found in ends.items():
        if not found:
            raise FlowError(f"timing report has no {kind} end")
    for kind in ("cmp_out", "captured", "cells"):
        if kind not in named:
            raise FlowError(f"timing report has no {kind} line")
    values = [slack for found in ends.values() for slack, _, _ in found]
    values += list(named.values())
    if not all(math.isfinite(value) for value in values):
        raise FlowError("timing report holds a slack that is no number")

    setup = [slack for slack, latch, _ in ends["setup"]
             if not (latch and 0.0 <= slack < BORROW_NS)]
    if not setup:
        raise FlowError("every setup end is a borrowing latch")
    return {
        "setup": min(setup),
        "hold": min(slack for slack, _, _ in ends["hold"]),
        "cmp_out": named["cmp_out"],
        "captured": named["captured"],
        "cells": int(named["cells"]),
    }


def worst(first, second):
    """Worst setup and hold of two corners' figures."""
    return {kind: min(first[kind], second[kind]) for kind in ("setup", "hold")}


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
def run_flow(work):
    dirs = stage_dirs(work)
    targets = [dirs["logs"] / "6_report.log", dirs["results"] / "6_final.sdc"]
    env = dict(os.environ)
    env.pop("PDK", None)
    env["PYTHONDONTWRITEBYTECODE"] = "1"
    command = ["make", "-f", str(flow_home() / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1"]
    command += [str(target) for target in targets]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=env, text=True,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped (exit {result.returncode}), see {work / 'flow.log'}")
    for name in ("6_final.v", "6_final.sdc", "6_final.spef"):
        if not (dirs["results"] / name).is_file():
            raise FlowError(f"the flow wrote no {name}")
    return dirs


# ----------------------------------------------------------------------------
# Timing, one corner a session
# ----------------------------------------------------------------------------
TIMING_SCRIPT = """\
read_liberty {liberty}
read_verilog {results}/6_final.v
link_design {design}
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]

set report [open {report} w]
puts $report "corner {corner}"
foreach {{kind delay}} {{setup max hold min}} {{
  foreach end [find_timing_paths -path_delay $delay -group_path_count 100000 -endpoint_path_count 1] {{
    set pin [get_full_name [[$end vertex] pin]]
    puts $report "$kind [sta::time_sta_ui [$end slack]] [$end is_latch_check] $pin"
  }}
}}

proc worst_from {{from}} {{
  set ends [find_timing_paths -from $from -path_delay max -group_path_count 1]
  if {{![llength $ends]}} {{ error "no timed path from [get_full_name $from]" }}
  set slacks {{}}
  foreach end $ends {{ lappend slacks [sta::time_sta_ui [$end slack]] }}
  return [tcl::mathfunc::min {{*}}$slacks]
}}
set capture [all_registers -clock capture_clk]
if {{[llength $capture] != 1}} {{ error "capture_clk does not clock exactly one flop" }}
puts $report "cmp_out [worst_from [get_ports CMP_OUT]]"
puts $report "captured [worst_from $capture]"
puts $report "cells [llength [get_cells *]]"
puts $report "done"
close $report
"""


def liberty_dir():
    return flow_home() / "platforms" / PLATFORM / "lib"


def time_corner(work, results, corner):
    liberty = liberty_dir() / LIBERTY[corner]
    if not liberty.is_file():
        raise FlowError(f"missing Liberty {liberty}")
    report = work / f"timing_{corner}.rpt"
    script = work / f"timing_{corner}.tcl"
    script.write_text(TIMING_SCRIPT.format(liberty=liberty, results=results,
                                           design=DESIGN, report=report,
                                           corner=corner))
    if report.exists():
        report.unlink()
    with open(work / f"timing_{corner}.log", "w") as log:
        result = subprocess.run(["sta", "-no_init", "-exit", str(script)],
                                cwd=work, text=True, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0 or not report.is_file():
        raise FlowError(f"OpenSTA failed at the {corner} corner, see timing_{corner}.log")
    return parse_timing(report.read_text())


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def default_out():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / "flow" if folder else ROOT / "build" / "flow"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=None)
    parser.add_argument("--flow-only", action="store_true",
                        help="route and stop, for the power bench")
    args = parser.parse_args(argv)

    work = (args.out or default_out()).resolve()
    work.mkdir(parents=True, exist_ok=True)
    start_wall = time.monotonic()
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        dirs = run_flow(work)
        flow_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu_s = (flow_cpu.ru_utime - start_cpu.ru_utime
                 + flow_cpu.ru_stime - start_cpu.ru_stime)
        wall_s = time.monotonic() - start_wall
        print(f"flow: routed in {wall_s:.0f} s wall, {cpu_s:.0f} s CPU", file=sys.stderr)
        if args.flow_only:
            return 0
        violations = parse_violations((dirs["logs"] / "5_2_route.log").read_text())
        slow = time_corner(work, dirs["results"], "slow")
        fast = time_corner(work, dirs["results"], "fast")
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    figures = worst(slow, fast)
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {figures['setup']:.3f}")
    print(f"hold_slack_ns = {figures['hold']:.3f}")
    for corner, values in (("slow", slow), ("fast", fast)):
        print(f"setup_slack_{corner}_ns = {values['setup']:.3f}")
        print(f"hold_slack_{corner}_ns = {values['hold']:.3f}")
    print(f"cmp_out_slack_ns = {slow['cmp_out']:.3f}")
    print(f"captured_slack_ns = {slow['captured']:.3f}")
    print(f"cells = {slow['cells']}")
    print(f"flow_wall_s = {wall_s:.0f}")
    print(f"flow_cpu_s = {cpu_s:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
