# ============================================================================
# margins.py   range margins of the model over passives and temperature
# ============================================================================
"""ZERO and FINE counts and the coarse landing of the model over the
resistor and capacitor corners and the temperature range, with the spread
of e at each temperature, from the parameters of one characterised corner.
Z and S follow rppd times cap_cmim, so the grid scales the thresholds by
the kit's rppd and the steps by its cap_cmim."""

import itertools
import os
from dataclasses import dataclass, replace
from pathlib import Path

from model import cdsadc_model as adc
from model import spice

RES_CORNERS = ("res_wcs", "res_typ", "res_bcs")
CAP_CORNERS = ("cap_wcs", "cap_typ", "cap_bcs")
TEMPERATURES = (0.0, 27.0, 110.0)
SIGMAS = 4.0

PASSIVES_DECK = """\
* passives   rppd and cap_cmim at one kit corner
.lib {models}/cornerRES.lib {res}
.lib {models}/cornerCAP.lib {cap}
Vres  top 0 0.1
XR    top 0 0 rppd w=0.5u l=98.4u b=0
Vcap  plate 0 dc 0 ac 1
XC1   plate 0 cap_cmim w=51.64u l=51.64u
XC2   plate 0 cap_cmim w=51.64u l=51.64u
XC3   plate 0 cap_cmim w=51.64u l=51.64u
XC4   plate 0 cap_cmim w=51.64u l=51.64u
.control
foreach temperature {temperatures}
  set temp = $temperature
  op
  let resistance = 0.1 / abs(i(vres))
  echo "resistance_$temperature = $&resistance"
  ac lin 1 1meg 1meg
  let capacitance = abs(imag(i(vcap))) / (2 * pi * 1e6)
  echo "capacitance_$temperature = $&capacitance"
end
.endc
.end
"""


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise spice.SpiceError("PDK_ROOT is not set")
    return Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def passives(folder):
    """rppd resistance and cap_cmim bank capacitance at every pair of kit
    corners and every grid temperature, {(res, cap, temp): (R, C)}."""
    found = {}
    temperatures = " ".join(f"{value:g}" for value in TEMPERATURES)
    for res, cap in zip(RES_CORNERS, CAP_CORNERS):
        deck = PASSIVES_DECK.format(models=kit_models(), res=res, cap=cap, temperatures=temperatures)
        names = [f"{kind}_{value:g}" for kind in ("resistance", "capacitance") for value in TEMPERATURES]
        figures = spice.run(deck, f"passives_{res}", folder, needed=names)
        for value in TEMPERATURES:
            found[(res, cap, value)] = (figures[f"resistance_{value:g}"], figures[f"capacitance_{value:g}"])
    resistance = {(res, value): found[(res, cap, value)][0] for res, cap, value in found}
    capacitance = {(cap, value): found[(res, cap, value)][1] for res, cap, value in found}
    return resistance, capacitance


def scaled(parameters, resistance_ratio, capacitance_ratio):
    """Parameters with the threshold resistors and C_int moved by the given
    ratios. Thresholds are currents through rppd, steps are charges on C_int."""
    p = parameters
    steps = tuple(step / capacitance_ratio for step in p.unit_step_v)
    spacing = p.vtf_v - p.vcmr_v
    reset_offset = p.reset_level_v + spacing
    return replace(
        p,
        unit_step_v=steps,
        coarse_step_v=p.coarse_step_v / capacitance_ratio,
        cint_f=p.cint_f * capacitance_ratio,
        vtf_v=p.vcmr_v + spacing * resistance_ratio,
        vtc_v=p.vcmr_v - (p.vcmr_v - p.vtc_v) * resistance_ratio,
        reset_level_v=reset_offset - spacing * resistance_ratio,
    )


@dataclass
class Margins:
    zero_min: int
    zero_max: int
    fine_max: int
    fine_alone_max: int
    landing_min: int
    one_coarse_min: int
    flagged: int
    worst: dict


def charges():
    """Charges in LSB that cover the small inputs, where COARSE is skipped
    or runs one count, a whole coarse residue in the middle, and the top."""
    values = [step * 0.5 for step in range(0, 321)]
    values += [440 + step * 0.5 for step in range(0, 81)]
    values += [880 + step for step in range(0, 144)]
    return values


def grid(parameters, resistance, capacitance, sigma_e_lsb, here):
    """Counts over every resistor corner, capacitor corner, temperature and
    e at plus and minus four sigma of that temperature. sigma_e_lsb =
    {temp: sigma of e in LSB}; here = (res, cap, temp) of the characterised
    corner, whose R and C the ratios are taken against."""
    missing = [f"{temp:g} C" for temp in TEMPERATURES if temp not in sigma_e_lsb]
    if missing:
        raise ValueError(f"no sigma of e at {', '.join(missing)}")

    r0, c0 = resistance[(here[0], here[2])], capacitance[(here[1], here[2])]
    result = Margins(10**6, -1, -1, -1, 10**6, 10**6, 0, {})
    for res, cap, temp in itertools.product(RES_CORNERS, CAP_CORNERS, TEMPERATURES):
        point = scaled(parameters, resistance[(res, temp)] / r0, capacitance[(cap, temp)] / c0)
        sigma = sigma_e_lsb[temp]
        for e_lsb in (-SIGMAS * sigma, 0.0, SIGMAS * sigma):
            # a larger e needs more ZERO counts, so the start moves down
            offset = -e_lsb * point.lsb_v
            for charge in charges():
                current = charge * point.lsb_c / adc.WINDOW_S
                out = adc.convert(point, current, zero_offset_v=offset)
                where = f"{res} {cap} {temp:g} C, e {e_lsb + 0.0:+.1f} LSB, {charge:g} LSB"
                if out.zero_counts < result.zero_min:
                    result.zero_min, result.worst["zero_min"] = out.zero_counts, where
                if out.zero_counts > result.zero_max:
                    result.zero_max, result.worst["zero_max"] = out.zero_counts, where
                if charge > adc.CODE_MAX - 1:
                    continue
                # flags from e beyond the ZERO lines show in the ZERO counts,
                # and a sum past 1023 is the top of the range, not a fault
                if e_lsb == 0.0 and (out.zerr or out.ovr and out.code < adc.CODE_MAX):
                    result.flagged += 1
                    result.worst.setdefault("flagged", where)
                if out.coarse_counts and out.fine_counts > result.fine_max:
                    result.fine_max, result.worst["fine_max"] = out.fine_counts, where
                if not out.coarse_counts and out.fine_counts > result.fine_alone_max:
                    result.fine_alone_max, result.worst["fine_alone_max"] = out.fine_counts, where
                if out.coarse_counts and out.fine_counts < result.landing_min:
                    result.landing_min, result.worst["landing_min"] = out.fine_counts, where
                if out.coarse_counts == 1 and out.fine_counts < result.one_coarse_min:
                    result.one_coarse_min, result.worst["one_coarse_min"] = out.fine_counts, where
    return result
