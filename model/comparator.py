# ============================================================================
# comparator.py   comparator trip point and input-referred noise
# ============================================================================

import re
import resource
from pathlib import Path

from model import spice

# ----------------------------------------------------------------------------
# Fire timing and bisection
# ----------------------------------------------------------------------------
SLOT_S       = 6.25e-9
RISE_S       = 5e-9                     # rising edge of slot 4
FALL_S       = RISE_S + SLOT_S / 2      # the falling edge that fires
CAPTURE_S    = FALL_S + 15.625e-9       # rising edge of slot 7
STOP_S       = CAPTURE_S + 0.25e-9
CLOCK_TO_Q_S = 0.45e-9                  # CMP_EN after the rising edge

# The search runs on VSHIFT about the nominal spacing of V_TF above V_CMR,
# which the held integrator's OUT sits below. 14 fires over 64 mV resolve
# 3.9 uV. Over 100 mismatch samples the trip point lay within 7.4 mV of V_TF,
# so the span is wide; a trip beyond it is an error, never a clipped value.
FIRES        = 14
CENTRE_V     = 26 * 2.5e-6 * 3.125e-9 / 16e-12
SPAN_V       = 32e-3
RESOLUTION_V = 10e-6

RECORD = re.compile(r"^fire\s+(\S+)\s+(\S+)\s+(\S+)\s*$")

# A mismatch sample draws its devices in netlist order from the header's
# seed, so a second deck of the same sample would give its first devices the
# numbers that the levels deck gave to other blocks. The trip deck takes its
# own seed, set ahead of the header because ngspice keeps the first one.
TRIP_SEED_OFFSET = 1000003
SEED = re.compile(r"^\s*\.option\b.*\bseed\s*=\s*(\d+)", re.I | re.M)

# ----------------------------------------------------------------------------
# Logic levels at rest
# ----------------------------------------------------------------------------
# CLK, CMP_EN and the fire low, REF_SEL high and the slave latch at 1. Given
# to Newton as a start, they kept the operating point search off states
# where gmin and source stepping failed in some mismatch samples.
RESTING_HIGH = ("rclockb", "chainoff", "rgate", "margin2", "margin4", "delayb", "masterb",
                "outp", "outn", "nodep", "noden")
RESTING_LOW  = ("rclock", "rpulseb", "margin1", "margin3", "delay", "master", "fire", "selb",
                "setq", "resetq")


def nodeset(levels):
    """A .nodeset card from {node: volts}, a few nodes a line."""
    items = [f"v({node})={value:.6g}" for node, value in levels.items()]
    lines = [" ".join(items[start:start + 4]) for start in range(0, len(items), 4)]
    return ".nodeset " + "\n+ ".join(lines) + "\n"


def resting(instance, vdd):
    """Levels of the comparator instance at rest, {node: volts}."""
    levels = {f"{instance}.{node}": vdd for node in RESTING_HIGH}
    levels.update({f"{instance}.{node}": 0.0 for node in RESTING_LOW})
    return levels


# ----------------------------------------------------------------------------
# Fixture shared by both decks
# ----------------------------------------------------------------------------
FIXTURE = """\
* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
VSUP     vsup     0        {vdd}
RSUP     vsup     vdd      1
IBIAS    0        ibias    2.5u
RBIAS    ibias    0        10Meg

* ----------------------------------------------------------------------------
* Unit array as bias, every unit steered to VDD
* ----------------------------------------------------------------------------
XREF     ibias 0 0 0 0 vdd vdd vdd vdd sum vdd vbn vdd 0 cdsadc_refarray

* ----------------------------------------------------------------------------
* References
* ----------------------------------------------------------------------------
XVREF    vbn      vcmr     vtf      vtc      vdd      0        cdsadc_vref

* ----------------------------------------------------------------------------
* Control inputs through 1 kohm with 5 fF
* ----------------------------------------------------------------------------
VRST     rsts     0        {vdd}
RRST     rsts     int_rst  1k
CRST     int_rst  0        5f
VSEL     sels     0        {vdd}
RSEL     sels     ref_sel  1k
CSEL     ref_sel  0        5f

* ----------------------------------------------------------------------------
* Wire loads of the core
* ----------------------------------------------------------------------------
CW1      clk      0        60f
CW4      vbn      0        30f
CW5      vcmr     0        20f
CW6      vtf      0        10f
CW7      vtc      0        10f
CCMP     cmp_out  0        5f
"""

# ----------------------------------------------------------------------------
# Trip point deck
# ----------------------------------------------------------------------------
TRIP_DECK = """\
* trip   comparator trip point from a latch holding 0
{seed}{preamble}
{fixture}
* ----------------------------------------------------------------------------
* Integrator held in reset
* ----------------------------------------------------------------------------
* VSHIFT moves the amplifier's reference, and with it OUT, against V_TF
VSHIFT   ampin    vcmr     0
XAMP     ampin    sum      out      vbn      vdd      0        cdsadc_amp
XCI1     sum      out      cap_cmim w=51.64u l=51.64u
XCI2     sum      out      cap_cmim w=51.64u l=51.64u
XCI3     sum      out      cap_cmim w=51.64u l=51.64u
XCI4     sum      out      cap_cmim w=51.64u l=51.64u
XRST     sum      out      int_rst  vdd      0        cdsadc_reset

* ----------------------------------------------------------------------------
* Slot 4 of one count, CLK through 200 ohm
* ----------------------------------------------------------------------------
VCLK     clks     0        pwl(0 0 {rise} 0 {rise_end} {vdd} {fall} {vdd} {fall_end} 0)
RCLK     clks     clk      200
VEN      ens      0        pwl(0 0 {enable} 0 {enable_end} {vdd} {disable} {vdd} {disable_end} 0)
REN      ens      cmp_en   1k
CEN      cmp_en   0        5f

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------
XCMP     out vtf vtc ref_sel clk cmp_en cmp_out vbn vdd 0 cdsadc_comparator

* Every fire starts with the fire path at rest and the SR latch at 0
.ic v(xcmp.slave)={vdd} v(xcmp.slaveb)=0 v(xcmp.q)=0 v(xcmp.qb)={vdd}
{resting}
* The plain Newton start never converges here and gmin stepping always
* follows, so it is skipped. With chgtol 1e-13 about one sample in 100
* stopped with "timestep too small" just after the fire edge, where the
* StrongARM's nodes move half a volt in one step; 1e-14 costs little here.
.option noopiter chgtol=1e-14
.save v(out) v(vtf) v(cmp_out)

.control
* Bisection on VSHIFT. The level is printed in uV, because "$&" keeps six
* digits.
let low = {centre} - {span}
let high = {centre} + {span}
let half = {vdd}/2
let run = 0
while run lt {fires}
  let shift = (low + high)/2
  alter vshift dc = shift
  tran 0.1n {stop}{max_step}
  let difference = v(out) - v(vtf)
  meas tran level find difference at={fall}
  meas tran reading find v(cmp_out) at={capture}
  let decided = reading gt half
  let level_uv = 1e6*level
  echo fire $&run $&level_uv $&decided
  if decided
    let const.high = shift
  else
    let const.low = shift
  end
  destroy all
  setplot const
  let run = run + 1
end
.endc
.end
"""

# ----------------------------------------------------------------------------
# Noise deck
# ----------------------------------------------------------------------------
NOISE_DECK = """\
* comparator_noise   input-referred noise of the comparator's preamplifier
{preamble}
{fixture}
* ----------------------------------------------------------------------------
* Comparator between fires, input at V_TF
* ----------------------------------------------------------------------------
* VINPUT ties OUT to V_TF, so the thresholds' own noise reaches both sides
VINPUT   out      vtf      dc 0 ac 1
VCLK     clk      0        0
VEN      cmp_en   0        0
XCMP     out vtf vtc ref_sel clk cmp_en cmp_out vbn vdd 0 cdsadc_comparator
.nodeset v(xcmp.slave)={vdd} v(xcmp.slaveb)=0 v(xcmp.q)=0 v(xcmp.qb)={vdd}

* This is an estimate. ngspice has no periodic noise analysis and the
* StrongARM latch is dynamic, so the input low-pass and both preamplifier
* stages are taken at their operating point during a fire, and their noise
* is read at the latch inputs, where the StrongARM samples it. The latch's
* own noise is left out. Noise below 10 kHz is left out too, because it is
* common to the two decisions that bound the charge, about 5 us apart.
.control
ac lin 1 10k 10k
let first_gain = mag(v(xcmp.pren) - v(xcmp.prep))
let latch_gain = mag(v(xcmp.latchp) - v(xcmp.latchn))
print first_gain latch_gain
noise v(xcmp.pren, xcmp.prep) vinput dec 20 10k 10g
setplot noise2
let first_noise = onoise_total
print first_noise
noise v(xcmp.latchp, xcmp.latchn) vinput dec 20 10k 10g
setplot noise4
let latch_noise = onoise_total
print latch_noise
.endc
.end
"""


def _format(template, corner, options, **timing):
    return template.format(preamble=spice.preamble(corner, options).rstrip("\n"),
                           fixture=FIXTURE.format(vdd=corner.vdd), vdd=corner.vdd, **timing)


def _child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------------
# Trip point from the bisection records
# ----------------------------------------------------------------------------
def parse_fires(text):
    """Every fire record of a trip run as (run, level_v, decided)."""
    fires = []
    for line in text.splitlines():
        if not line.startswith("fire"):
            continue
        match = RECORD.match(line.strip())
        if not match:
            raise ValueError(f"unreadable fire record: {line.strip()!r}")
        try:
            run, level_uv, decided = int(float(match[1])), float(match[2]), float(match[3])
        except ValueError:
            raise ValueError(f"unreadable fire record: {line.strip()!r}") from None
        if decided not in (0.0, 1.0) or level_uv != level_uv:
            raise ValueError(f"unreadable fire record: {line.strip()!r}")
        fires.append((run, level_uv * 1e-6, int(decided)))
    return fires


def trip_point(fires, expected=FIRES, resolution_v=RESOLUTION_V):
    """Middle of the closest pair of fires that read 0 below and 1 above.
    Fails unless both readings were seen, every 0 lies below every 1, and
    the pair is within resolution_v."""
    if len(fires) != expected:
        raise ValueError(f"{len(fires)} fire records, {expected} expected")
    if [run for run, _, _ in fires] != list(range(expected)):
        raise ValueError("fire records out of order")
    zeros = [level for _, level, decided in fires if not decided]
    ones = [level for _, level, decided in fires if decided]
    if not zeros or not ones:
        seen = "1" if ones else "0"
        raise ValueError(f"every fire read {seen}: trip point outside the search")
    below, above = max(zeros), min(ones)
    if below >= above:
        raise ValueError(f"decisions not monotonic: 0 at {below * 1e6:.2f} uV, 1 at {above * 1e6:.2f} uV")
    if above - below > resolution_v:
        raise ValueError(f"trip point bracketed to {(above - below) * 1e6:.2f} uV only")
    return (below + above) / 2


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------
def trip_seed(header_text):
    """Seed line of the trip deck, or nothing when the header sets none."""
    match = SEED.search(header_text)
    return f".option seed={int(match[1]) + TRIP_SEED_OFFSET}\n" if match else ""


def trip_deck(corner, options, step):
    max_step = f" 0 {step:.6g}" if step else ""
    seed = trip_seed(Path(corner.header).read_text())
    return _format(TRIP_DECK, corner, options, seed=seed, centre=CENTRE_V, span=SPAN_V, fires=FIRES,
                   max_step=max_step, rise=RISE_S, rise_end=RISE_S + 0.1e-9, fall=FALL_S, fall_end=FALL_S + 0.1e-9,
                   enable=RISE_S + CLOCK_TO_Q_S, enable_end=RISE_S + CLOCK_TO_Q_S + 0.1e-9,
                   disable=RISE_S + SLOT_S + CLOCK_TO_Q_S,
                   disable_end=RISE_S + SLOT_S + CLOCK_TO_Q_S + 0.1e-9,
                   capture=CAPTURE_S, stop=STOP_S, resting=nodeset(resting("xcmp", corner.vdd)))


def trip(corner, options, step):
    """Comparator input less V_TF at which a latch holding 0 turns to 1 (V),
    and the CPU time of the run (s)."""
    before = _child_cpu_s()
    spice.run(trip_deck(corner, options, step), "trip", corner.folder)
    cpu_s = _child_cpu_s() - before
    log = Path(corner.folder) / "trip" / "trip.log"
    return {"trip_v": trip_point(parse_fires(log.read_text())), "trip_cpu_s": cpu_s}


def noise_deck(corner, options):
    return _format(NOISE_DECK, corner, options)


def noise(corner, options):
    """Input-referred rms noise of the comparator (V): the integrated noise
    at the latch inputs over the preamplifier's low-frequency gain. The
    first stage alone is given as first_stage_noise_v_rms."""
    figures = spice.run(noise_deck(corner, options), "comparator_noise", corner.folder,
                        needed=("first_gain", "latch_gain", "first_noise", "latch_noise"))
    result = {"comparator_noise_v_rms": input_noise(figures["latch_noise"], figures["latch_gain"])}
    # the first stage alone is informative; at ss_cold it has no gain at this
    # operating point, and the figure is then left out
    if figures["first_gain"] > 1:
        result["first_stage_noise_v_rms"] = input_noise(figures["first_noise"], figures["first_gain"])
    return result


def input_noise(output_rms_v, gain):
    if not gain > 1:
        raise ValueError(f"preamplifier gain {gain} is no gain")
    if not output_rms_v > 0:
        raise ValueError(f"output noise {output_rms_v} V is not positive")
    return output_rms_v / gain
