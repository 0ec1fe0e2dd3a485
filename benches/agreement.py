#!/usr/bin/env python3
# ============================================================================
# agreement.py   model against transistors at the three bench currents
# ============================================================================
"""Converts 0.3, 2.5 and 4.7 uA on the whole converter, one deck each and
the three in parallel, characterises the blocks for the model at the same
corner and options, and prints each code of both and the largest
difference."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import conversions  # noqa: E402
from model import bench as model_bench  # noqa: E402
from model import cdsadc_model as adc  # noqa: E402
from model import spice  # noqa: E402

CURRENTS_UA = (0.3, 2.5, 4.7)
IMAGE = ROOT / "build" / "rtl" / "cdsadc_seq_cosim.vvp"

CONVERSION_DECK = """\
* agreement conversion at {current} uA
{preamble}
.param tstart=0.4u vdd_start={vdd}
.ic v(xcore.vcmr)={{0.65*vdd}} v(xcore.vtf)={{0.65*vdd+12.7m}} v(xcore.vtc)={{0.65*vdd-33.2m}}
.include converter.inc
IIN   vnom iins {current}u

.control
save v(vdd) v(start) v(valid) v(int_rst) v(in_sel) v(cmp_en) v(en0) v(en1) v(en2) v(en3)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
+ v(code9) v(ovr) v(zerr) v(xcore.out) v(xcore.vtf) v(xcore.vtc) v(xcore.xcmp.seen)
+ v(xcore.xcmp.seencoarse) i(viins) v(count)
stop when v(count) > 0.75
tran 0.25n 12.5u{limit}
linearize
set wr_singlescale
set wr_vecnames
wrdata conversions.txt v(vdd) v(start) v(valid) v(int_rst) v(in_sel) v(cmp_en) v(en0)
+ v(en1) v(en2) v(en3) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(code7) v(code8) v(code9) v(ovr) v(zerr) v(xcore.out) v(xcore.vtf) v(xcore.vtc)
+ v(xcore.xcmp.seen) v(xcore.xcmp.seencoarse) i(viins)
.endc
.end
"""


def label(current):
    return f"i{current:g}".replace(".", "p")


def fixture(folder, name):
    """The converter fixture in folder, its sequencer image reached through a
    link of its own, as signoff links it for each of its runs. Three decks
    started together on the one image left one hung in d_cosim after 12 CPU
    seconds."""
    if not IMAGE.is_file():
        raise FileNotFoundError(f"{IMAGE}: no such file (make rtl)")
    link = folder / f"cosim_{name.lower()}.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(IMAGE)
    # ngspice folds the deck to lower case, so the image is named relative
    # to the deck's folder, where ngspice runs
    cosim = replaced((ROOT / "benches" / "seq_cosim.inc").read_text(),
                     "$ROOT/build/rtl/cdsadc_seq_cosim.vvp", link.name)
    (folder / "seq_cosim.inc").write_text(cosim)
    converter = (ROOT / "benches" / "include" / "converter.inc").read_text()
    converter = replaced(converter, ".include ../../cells/cdsadc_core.spice",
                         f".include {ROOT / 'cells' / 'cdsadc_core.spice'}")
    converter = replaced(converter, ".include ../seq_cosim.inc", ".include seq_cosim.inc")
    (folder / "converter.inc").write_text(converter)


def replaced(text, old, new):
    if text.count(old) != 1:
        raise spice.SpiceError(f"fixture: expected one '{old}', found {text.count(old)}")
    return text.replace(old, new)


def start(corner, current, options, step):
    """Writes and starts one conversion deck; returns its process and folder."""
    folder = corner.folder / label(current)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit())
    fixture(folder, label(current))
    deck = CONVERSION_DECK.format(current=f"{current:g}", preamble=spice.preamble(corner, options).rstrip(),
                                  vdd=f"{corner.vdd:g}",
                                  limit=f" 0 {step:g}" if step else "")
    (folder / "conversion.sp").write_text(deck)
    log = open(folder / "conversion.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "conversion.sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    return process, folder, log


def transistor_result(folder, vdd):
    """Code and charge of the first conversion a deck wrote."""
    log = (folder / "conversion.log").read_text(errors="replace")
    if "Unable to open input file" in log:
        raise conversions.DecodeError(f"{folder}: d_cosim could not open the sequencer image")
    columns = conversions.simulated(conversions.read_table(folder / "conversions.txt"), vdd)
    found = conversions.decode(columns, vdd)
    if not found:
        raise conversions.DecodeError(f"{folder}: no conversion reached VALID")
    return found[0]


def compare(model_codes, transistor_codes):
    """Largest code difference over the currents, both lists in the same
    order; a flagged conversion on either side counts as no agreement."""
    if len(model_codes) != len(transistor_codes) or not model_codes:
        raise ValueError("model and transistor codes do not pair up")
    return max(abs(model - transistor) for model, transistor in zip(model_codes, transistor_codes))


def main():
    try:
        corner = spice.Corner.from_environment()
    except spice.SpiceError as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    options, step = model_bench.OPTIONS, model_bench.MAX_STEP_S
    try:
        runs = [start(corner, current, options, step) for current in CURRENTS_UA]
    except (OSError, spice.SpiceError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    failure = None
    try:
        params = model_bench.parameters(model_bench.characterise(corner, options, step))
    except (spice.SpiceError, KeyError, ValueError) as error:
        failure = f"characterisation: {error}"
    for process, _, log in runs:
        process.wait()
        log.close()
    lines, model_codes, transistor_codes, flagged = [], [], [], False
    for (process, folder, _), current in zip(runs, CURRENTS_UA):
        name = label(current)
        if process.returncode != 0:
            failure = failure or f"{name}: ngspice exited with {process.returncode}"
            continue
        try:
            measured = transistor_result(folder, corner.vdd)
        except conversions.DecodeError as error:
            failure = failure or f"{name}: {error}"
            continue
        lines += [f"{name}_transistor_code = {measured.code}",
                  f"{name}_transistor_charge_lsb = {measured.charge_lsb:.3f}"]
        flagged |= measured.flagged
        transistor_codes.append(measured.code)
        if failure is None:
            result = adc.convert(params, current * 1e-6)
            flagged |= result.flagged
            lines += [f"{name}_model_code = {result.code}",
                      f"{name}_model_charge_lsb = {adc.charge_lsb(params, result):.3f}"]
            model_codes.append(result.code)
    for line in lines:
        print(line)
    if failure:
        print(f"agreement: {failure}", file=sys.stderr)
        return 1
    prefix = "flagged_" if flagged else ""
    print(f"{prefix}max_error_lsb = {compare(model_codes, transistor_codes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
