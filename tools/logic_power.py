#!/usr/bin/env python3
# ============================================================================
# logic_power.py   sequencer power of the routed netlist, conversion activity
# ============================================================================
"""Route cdsadc_seq with flow/flow.py, simulate one full-scale conversion on
the routed netlist with its typical delays, and let OpenSTA turn the VCD and
the SPEF into power."""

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

FLOW      = ROOT / "flow" / "flow.py"
TESTBENCH = [ROOT / "rtl" / "tb" / "cdsadc_frontend_model.sv",
             ROOT / "rtl" / "tb" / "cdsadc_seq_power_tb.sv"]
TB_TOP    = "cdsadc_seq_power_tb"
TB_SCOPE  = "cdsadc_seq_power_tb/dut"
ROUTED    = Path("results") / "ihp-sg13g2" / "cdsadc_seq" / "base"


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


def check_annotation(log):
    """Icarus reports SDF entries it could not apply; timing checks are
    never simulated and are the only warning allowed."""
    errors = [line for line in log.splitlines() if line.startswith("SDF ERROR")]
    if errors:
        raise PowerError(f"{len(errors)} SDF entries not applied, first: {errors[0]}")
    if not re.search(r"^VCD info: dumpfile", log, re.M):
        raise PowerError("the netlist simulation opened no VCD")


# ----------------------------------------------------------------------------
# Plain names
# ----------------------------------------------------------------------------
# Icarus's SDF reader splits escaped names at their dots, so the routed
# netlist and its SPEF get plain names, each character outside [A-Za-z0-9_]
# written as _hh_ with its code.
ESCAPED = re.compile(r"\\(\S+)(?=\s)")


def plain_name(name):
    return re.sub(r"[^A-Za-z0-9_]", lambda match: f"_{ord(match.group()):02x}_", name)


def plain_verilog(text):
    escaped = set(ESCAPED.findall(text))
    plain = {plain_name(name) for name in escaped}
    words = set(re.findall(r"\b[A-Za-z_][A-Za-z0-9_]*\b", ESCAPED.sub(" ", text)))
    if len(plain) != len(escaped) or plain & words:
        raise PowerError("plain names of the routed netlist collide")
    return ESCAPED.sub(lambda match: plain_name(match.group(1)), text)


def plain_spef(text):
    lines = []
    in_map = False
    for line in text.splitlines():
        if line.startswith("*NAME_MAP"):
            in_map = True
        elif in_map and line.strip() and not re.match(r"\*\d+ ", line):
            in_map = False
        if in_map and re.match(r"\*\d+ ", line):
            key, name = line.split(" ", 1)
            name = re.sub(r"\\(.)", r"\1", name)
            line = f"{key} {plain_name(name)}"
        elif "\\" in line:
            raise PowerError(f"escaped name outside the SPEF name map: {line!r}")
        lines.append(line)
    return "\n".join(lines) + "\n"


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


def route(out):
    """Routed netlist and SPEF from the flow, run in a folder of its own."""
    run([sys.executable, str(FLOW), "--flow-only", "--out", str(out / "flow")],
        out / "flow.stdout", ROOT)
    results = out / "flow" / ROUTED
    (out / "routed.v").write_text(plain_verilog((results / "6_final.v").read_text()))
    (out / "routed.spef").write_text(plain_spef((results / "6_final.spef").read_text()))


def design_script(files, *lines):
    return "\n".join([
        f"read_liberty {files['liberty']}",
        "read_verilog routed.v",
        "link_design cdsadc_seq",
        f"create_clock -name clk -period {CLOCK_PERIOD_NS} [get_ports CLK]",
        "read_spef routed.spef",
        "set_propagated_clock [all_clocks]",
        *lines,
        "exit",
    ]) + "\n"


def write_sdf(out, files):
    (out / "sdf.tcl").write_text(design_script(
        files, "write_sdf -include_typ -no_timestamp -no_version routed.sdf"))
    run(["sta", "-no_init", "-exit", "sdf.tcl"], out / "sdf.log", out)
    # Icarus cannot read the header's voltage, process and temperature
    # triples, which carry no delay
    lines = (out / "routed.sdf").read_text().splitlines()
    kept = [line for line in lines
            if not re.match(r"\s*\((VOLTAGE|PROCESS|TEMPERATURE) ", line)]
    if not any("IOPATH" in line for line in kept):
        raise PowerError("OpenSTA wrote an SDF without cell delays")
    (out / "routed.sdf").write_text("\n".join(kept) + "\n")
    (out / "annotate.v").write_text(
        "module routed_sdf;\n"
        f"  initial $sdf_annotate(\"routed.sdf\", {TB_TOP}.dut);\n"
        "endmodule\n")


def simulate(out, files):
    command = ["iverilog", "-g2012", "-gspecify", "-ginterconnect",
               "-o", "power.vvp", "routed.v", "annotate.v",
               str(files["udp"]), str(files["models"])]
    command += [str(path) for path in TESTBENCH]
    run(command, out / "iverilog.log", out)
    log = run(["vvp", "-n", "power.vvp", f"+iin_na={FULL_SCALE_NA}",
               "+vcd=activity.vcd"], out / "vvp.log", out)
    check_annotation(log)
    code, ovr, zerr = parse_conversion(log)
    if abs(code - FULL_SCALE_CODE) > CODE_TOLERANCE or ovr or zerr:
        raise PowerError(f"netlist converted {FULL_SCALE_NA} nA to code {code} "
                         f"(ovr {ovr}, zerr {zerr}), expected {FULL_SCALE_CODE}")
    if not (out / "activity.vcd").is_file():
        raise PowerError("no VCD written")
    return code


def report_power(out, files):
    (out / "power.tcl").write_text(design_script(
        files, f"read_vcd -scope {TB_SCOPE} activity.vcd", "report_power"))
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
        route(out)
        write_sdf(out, files)
        code = simulate(out, files)
        total_w = report_power(out, files)
    except (PowerError, OSError) as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1

    print(f"logic_power: routed netlist converted {FULL_SCALE_NA:.0f} nA to code {code}",
          file=sys.stderr)
    print(f"logic_uw = {total_w * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
