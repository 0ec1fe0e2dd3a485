#!/usr/bin/env python3
# ============================================================================
# bench.py   model bench, block characterisation and static figures
# ============================================================================
"""Characterises the blocks at the corner that signoff sets, builds the
model's parameters from them, and prints the model's figures over every
code and its range margins as "name = value" lines."""

import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import cdsadc_model as adc  # noqa: E402
from model import margins as range_margins  # noqa: E402
from model import spice  # noqa: E402

# One option set for the characterisation and the agreement conversions.
# The converter's charge at 4.7 uA still lies 0.77 LSB below the tightest
# run with it (design notes, simulator options); tighter sets cost two to
# three times the CPU. trtol 1 and a 0.25 ns step are what the converter
# decks get from their XSPICE parts and time step.
OPTIONS = "method=gear reltol=3e-4 chgtol=1e-14 trtol=1"
MAX_STEP_S = 2.5e-10
ZERO_SPREAD = Path(__file__).resolve().parent / "zero_spread.json"
CORNER_PASSIVES = {"typ": ("res_typ", "cap_typ"), "wcs": ("res_wcs", "cap_wcs"), "bcs": ("res_bcs", "cap_bcs")}


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------
def characterise(corner, options=OPTIONS, step=MAX_STEP_S):
    """Every block figure the model needs, one flat dict. The pulse deck,
    the longest, runs beside the others, each deck in a folder of its own."""
    from model import blocks, comparator, pulses
    with ThreadPoolExecutor(max_workers=1) as pool:
        pulsed = pool.submit(pulses.characterise, corner, options, step)
        figures = {f"levels_{name}": value for name, value in blocks.levels(corner, options, step).items()}
        figures.update(blocks.window(corner, options, step))
        figures.update(blocks.leakage(corner, options, step))
        figures.update(blocks.noise(corner, options, step))
        figures.update(comparator.trip(corner, options, step))
        figures.update(comparator.noise(corner, options))
        figures.update(pulsed.result())
    return figures


def need(figures, name):
    if name not in figures:
        raise KeyError(f"characterisation gave no {name}")
    value = float(figures[name])
    if value != value:
        raise ValueError(f"characterisation gave {name} = nan")
    return value


def parameters(figures):
    """Model parameters from the characterisation's figures."""
    # the 10 Mohm source loss grows with the window, the edge charge does not
    currents, errors = [], []
    lengthen = adc.WINDOW_S / need(figures, "window_s") - 1
    for label, current in (("0ua", 0.0), ("2p5ua", 2.5e-6), ("5ua", 5e-6)):
        if f"window_error_c_{label}" in figures:
            currents.append(current)
            errors.append(need(figures, f"window_error_c_{label}")
                          - lengthen * need(figures, f"source_loss_c_{label}"))
    return adc.Parameters(
        unit_step_v=tuple(need(figures, f"unit_step_v_{unit}") for unit in range(adc.UNITS)),
        coarse_step_v=need(figures, "coarse_step_v"),
        cint_f=need(figures, "levels_cint_f"),
        vtf_v=need(figures, "levels_vtf_v"),
        vtc_v=need(figures, "levels_vtc_v"),
        vcmr_v=need(figures, "levels_vcmr_v"),
        trip_v=need(figures, "trip_v"),
        reset_level_v=need(figures, "reset_level_v"),
        # the latch decides on the filtered output some 16 to 31 ns late, so
        # its own readings set where COARSE ends, not the filter node's
        overshoot_lsb=need(figures, "overshoot_latch_lsb"),
        integrate_lag_lsb=need(figures, "integrate_lag_latch_lsb"),
        window_error_c=tuple(errors),
        error_currents_a=tuple(currents),
        leakage_a=(need(figures, "leakage_a_0p2v") + need(figures, "leakage_a_0p45v")) / 2,
        comparator_noise_v=need(figures, "comparator_noise_v_rms"),
        integrator_noise_v=need(figures, "amp_noise_v_rms"),
    )


def zero_spread(path=ZERO_SPREAD):
    """Sigma of e in LSB at every grid temperature, {temp: sigma}, from the
    recorded mismatch runs."""
    try:
        summaries = json.loads(Path(path).read_text())["temperatures"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: no summaries by temperature ({error}), rerun make zero-spread") from None

    sigmas = {}
    for temp in range_margins.TEMPERATURES:
        key = f"{temp:g}"
        try:
            sigma = float(summaries[key]["sigma_lsb"])
        except (KeyError, ValueError, TypeError) as error:
            raise ValueError(f"{path}: no readable sigma_lsb at {key} C ({error})") from None
        if not math.isfinite(sigma) or sigma < 0:
            raise ValueError(f"{path}: sigma_lsb at {key} C is {sigma}")
        sigmas[temp] = sigma
    return sigmas


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def report(params, transfer, margins=None, sigma_e=None):
    lines = [
        ("inl_lsb", f"{transfer.inl_lsb:.3f}"),
        ("dnl_lsb", f"{transfer.dnl_lsb:.3f}"),
        ("worst_inl_code", transfer.worst_inl_code),
        ("missing_codes", transfer.missing_codes),
        ("gain_error_pct", f"{transfer.gain_error_pct:.3f}"),
        ("offset_lsb", f"{transfer.offset_lsb:.3f}"),
        ("noise_lsb_rms", f"{adc.noise_lsb(params):.3f}"),
        ("lsb_mv", f"{params.lsb_v * 1e3:.4f}"),
        ("ratio_lsb", f"{params.ratio_lsb:.3f}"),
        ("overshoot_lsb", f"{params.overshoot_lsb:.2f}"),
        ("z_lsb", f"{(params.vtf_v - params.vcmr_v) / params.lsb_v:.2f}"),
        ("s_lsb", f"{(params.vtf_v - params.vtc_v) / params.lsb_v:.2f}"),
        ("trip_mv", f"{params.trip_v * 1e3:.4f}"),
    ]
    if margins is not None:
        lines += [
            ("sigma_e_lsb", f"{max(sigma_e.values()):.2f}"),
            *((f"sigma_e_lsb_{temp:g}", f"{sigma:.2f}") for temp, sigma in sigma_e.items()),
            ("grid_zero_counts_min", margins.zero_min),
            ("grid_zero_counts_max", margins.zero_max),
            ("grid_fine_counts_max", margins.fine_max),
            ("grid_fine_alone_max", margins.fine_alone_max),
            ("grid_landing_min", margins.landing_min),
            ("grid_flagged", margins.flagged),
        ]
    return [f"{name} = {value}" for name, value in lines]


def main():
    try:
        corner = spice.Corner.from_environment()
        figures = characterise(corner)
        params = parameters(figures)
        (corner.folder / "parameters.json").write_text(json.dumps(figures, indent=1, sort_keys=True))
        transfer = adc.transfer(params)
        sigma_e = zero_spread()
        resistance, capacitance = range_margins.passives(corner.folder)
        here = CORNER_PASSIVES[os.environ.get("SIGNOFF_RES", "typ")][0], \
            CORNER_PASSIVES[os.environ.get("SIGNOFF_CAP", "typ")][1], corner.temp
        margins = range_margins.grid(params, resistance, capacitance, sigma_e, here)
    except (spice.SpiceError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for line in report(params, transfer, margins, sigma_e):
        print(line)
    if margins.one_coarse_min < 10**6:
        print(f"grid_one_coarse_landing_min = {margins.one_coarse_min}")
    for name, where in sorted(margins.worst.items()):
        print(f"# {name}: {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
