#!/usr/bin/env python3
# ============================================================================
# logic_power.py   sequencer power from Liberty with conversion activity
# ============================================================================
"""Synthesise cdsadc_seq onto the typical Liberty, simulate one full-scale
conversion on the netlist, and let OpenSTA turn the VCD into power."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CLOCK_PERIOD_NS = 6.25
FULL_SCALE_NA   = 5000.0
FULL_SCALE_CODE = 896
CODE_TOLERANCE  = 1

RTL       = ROOT / "rtl" / "cdsadc_seq.sv"
TESTBENCH = [ROOT / "rtl" / "tb" / "cdsadc_frontend_model.sv",
             ROOT / "rtl" / "tb" / "cdsadc_seq_power_tb.sv"]
TB_SCOPE  = "cdsadc_seq_power_tb/dut"


class PowerError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------------
def stdcell_dir():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise PowerError("PDK_ROOT is not set")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    if not path.is_dir():
        raise PowerError(f"no standard cells under {path}")
    return path


def kit_files():
    cells = stdcell_dir()
    files = {
        "liberty": cells / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
        "udp":     cells / "verilog" / "sg13g2_udp.v",
        "models":  cells / "verilog" / "sg13g2_stdcell.v",
    }
    for path in files.values():
        if not path.is_file():
            raise PowerError(f"missing kit file {path}")
    return files


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------
def parse_total_power_w(report):
    """Total power in watts from the summary table of report_power."""
    totals = [line for line in report.splitlines()
              if line.strip().startswith("Total")]
    if len(totals) != 1:
        raise PowerError(f"expected one Total row, found {len(totals)}")
    fields = totals[0].split()
    if len(fields) < 5:
        raise PowerError(f"short Total row: {totals[0]!r}")
    try:
        internal, switching, leakage, total = (float(x) for x in fields[1:5])
    except ValueError as error:
        raise PowerError(f"unreadable Total row: {totals[0]!r}") from error
    if total <= 0.0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise PowerError(f"inconsistent Total row: {totals[0]!r}")
    return total


def parse_annotation(report):
    """Number of pins annotated from the VCD, which must be non-zero."""
    match = re.search(r"Annotated (\d+) pin activities", report)
    if not match or int(match.group(1)) == 0:
        raise PowerError("OpenSTA annotated no activity from the VCD")
    return int(match.group(1))


def parse_conversion(log):
    match = re.search(r"power_tb code=(\d+) ovr=(\d) zerr=(\d)", log)
    if not match:
        raise PowerError("the netlist simulation finished no conversion")
    return int(match.group(1)), int(match.group(2)), int(match.group(3))


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------
def run(command, log_path, cwd):
    env = dict(os.environ)
    if not env.get("HOME"):
        env["HOME"] = str(cwd)
    result = subprocess.run(command, cwd=cwd, env=env, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise PowerError(f"{command[0]} failed, see {log_path}")
    return result.stdout


def synthesise(out, files):
    liberty = files["liberty"]
    script = "\n".join([
        f"read_slang {RTL}",
        "synth -top cdsadc_seq -flatten",
        f"dfflibmap -liberty {liberty}",
        "opt_merge",
        f"abc -liberty {liberty}",
        "opt_clean",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "setundef -zero",
        "splitnets",
        "opt_clean",
        f"stat -liberty {liberty}",
        "write_verilog -noattr -noexpr netlist.v",
    ]) + "\n"
    (out / "synth.ys").write_text(script)
    log = run(["yosys", "-q", "-l", "yosys.log", "-s", "synth.ys"],
              out / "yosys.stdout", out)
    netlist = out / "netlist.v"
    if not netlist.is_file() or "sg13g2_" not in netlist.read_text():
        raise PowerError("yosys wrote no mapped netlist")
    return log


def simulate(out, files):
    command = ["iverilog", "-g2012", "-o", "power.vvp", "netlist.v",
               str(files["udp"]), str(files["models"])]
    command += [str(path) for path in TESTBENCH]
    run(command, out / "iverilog.log", out)
    log = run(["vvp", "-n", "power.vvp", f"+iin_na={FULL_SCALE_NA}",
               "+vcd=activity.vcd"], out / "vvp.log", out)
    code, ovr, zerr = parse_conversion(log)
    if abs(code - FULL_SCALE_CODE) > CODE_TOLERANCE or ovr or zerr:
        raise PowerError(f"netlist converted {FULL_SCALE_NA} nA to code {code} "
                         f"(ovr {ovr}, zerr {zerr}), expected {FULL_SCALE_CODE}")
    if not (out / "activity.vcd").is_file():
        raise PowerError("no VCD written")
    return code


def report_power(out, files):
    script = "\n".join([
        f"read_liberty {files['liberty']}",
        "read_verilog netlist.v",
        "link_design cdsadc_seq",
        f"create_clock -name clk -period {CLOCK_PERIOD_NS} [get_ports CLK]",
        f"read_vcd -scope {TB_SCOPE} activity.vcd",
        "report_power",
        "exit",
    ]) + "\n"
    (out / "power.tcl").write_text(script)
    report = run(["sta", "-no_init", "-exit", "power.tcl"],
                 out / "sta.log", out)
    parse_annotation(report)
    return parse_total_power_w(report)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "logic_power"))
    args = parser.parse_args(argv)

    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        files = kit_files()
        synthesise(out, files)
        code = simulate(out, files)
        total_w = report_power(out, files)
    except PowerError as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1

    print(f"logic_power: netlist converted {FULL_SCALE_NA:.0f} nA to code {code}",
          file=sys.stderr)
    print(f"logic_uw = {total_w * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
