# ============================================================================
# blocks.py   levels, window charge, leakage and noise of the integrator
# ============================================================================

import math
import re

from model import comparator, spice
from model.spice import SpiceError

BOLTZMANN = 1.380649e-23
COUNT_S = 50e-9
PULSE_S = 3.125e-9
EDGE_S = 0.1e-9
SOURCE_OHM = 10e6

# As in the converter benches, so that without a step limit ngspice's own
# limit is the same 0.25 ns
RESOLUTION_S = 0.25e-9


# ============================================================================
# Fixture
# ============================================================================
# The converter benches' sources without the sequencer. PWL sources drive the
# control inputs through the same 1 kohm and 5 fF as the bridges do.
FIXTURE = """\
* ---------------------------------------------------------------------------
* Supply through 1 ohm
* ---------------------------------------------------------------------------
VSUP     vsup     0        {vdd}
RSUP     vsup     vdd      1

* ---------------------------------------------------------------------------
* Clock held low through 200 ohm
* ---------------------------------------------------------------------------
VCLK     clks     0        0
RCLK     clks     clk      200

* ---------------------------------------------------------------------------
* Bias and input fixture
* ---------------------------------------------------------------------------
IBIAS    0        ibias    2.5u
RBIAS    ibias    0        10Meg
VNOM     vnom     0        {vnom}
VIINS    iins     iin      0
RIIN     iin      vnom     10Meg
CIIN     iin      vnom     1p

* ---------------------------------------------------------------------------
* Control inputs through 1 kohm and 5 fF
* ---------------------------------------------------------------------------
VEN0     en0s     0        0
VEN1     en1s     0        0
VEN2     en2s     0        0
VEN3     en3s     0        0
VCMPEN   cmp_ens  0        0
VINSEL   in_sels  0        {in_sel}
VINTRST  int_rsts 0        {int_rst}
VREFSEL  ref_sels 0        {vdd}
REN0     en0s     en0      1k
REN1     en1s     en1      1k
REN2     en2s     en2      1k
REN3     en3s     en3      1k
RCMPEN   cmp_ens  cmp_en   1k
RINSEL   in_sels  in_sel   1k
RINTRST  int_rsts int_rst  1k
RREFSEL  ref_sels ref_sel  1k
CEN0     en0      0        5f
CEN1     en1      0        5f
CEN2     en2      0        5f
CEN3     en3      0        5f
CCMPEN   cmp_en   0        5f
CINSEL   in_sel   0        5f
CINTRST  int_rst  0        5f
CREFSEL  ref_sel  0        5f

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------
XCORE    iin ibias clk en0 en1 en2 en3 in_sel int_rst ref_sel cmp_en cmp_out vdd 0
+        {core}
CCMP     cmp_out  0        5f
"""

# The operating point leaves the comparator's slave latch balanced, and
# without a step limit its resolution stops the run with "timestep too
# small". The transient decks therefore start it where it rests, and the
# output latch at 0, as the trip deck does.
LATCH_START = (".ic v(xcore.xcmp.slave)={vdd:.6g} v(xcore.xcmp.slaveb)=0 "
               "v(xcore.xcmp.q)=0 v(xcore.xcmp.qb)={vdd:.6g}\n")

UNITS = 4


def idle_start(vdd):
    """The latch start and a Newton start at the idle core's logic levels
    (CLK and every EN low), which keep the operating point search off
    states that the idle logic never takes."""
    levels = {"xcore.xgate.clock": 0.0, "xcore.xgate.clockb": vdd}
    for unit in range(UNITS):
        levels.update({f"xcore.xgate.store{unit}": 0.0, f"xcore.xgate.hold{unit}": 0.0,
                       f"xcore.xgate.holdb{unit}": vdd, f"xcore.pulse{unit}": 0.0,
                       f"xcore.pulseb{unit}": vdd})
    levels.update(comparator.resting("xcore.xcmp", vdd))
    return LATCH_START.format(vdd=vdd) + comparator.nodeset(levels)


def pwl(points):
    """PWL source text from (time, value) pairs."""
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def fixture(corner, in_sel="0", int_rst="0", core="cdsadc_core"):
    """The fixture at the corner's supply, with IN_SEL and INT_RST given as
    SPICE source values."""
    return FIXTURE.format(vdd=f"{corner.vdd:.6g}", vnom=f"{0.65 * corner.vdd:.6g}",
                          in_sel=in_sel, int_rst=int_rst, core=core)


def transient(resolution_s, stop_s, step):
    """The tran line, with the maximum step under test when there is one."""
    line = f"tran {resolution_s:.6g} {stop_s:.6g}"
    if step:
        line += f" 0 {step:.6g}"
    return line


def run(deck, name, corner, needed=()):
    return spice.run(deck, name, corner.folder, needed=needed)


# ============================================================================
# Integrating capacitor
# ============================================================================
CAPACITOR = re.compile(r"^(X\w+)\s+(\w+)\s+(\w+)\s+cap_cmim\s+(.*)$", re.I)

CAPACITANCE_DECK = """\
* capacitance: the core's integrating capacitors at the corner's temperature

{preamble}
VCAPSUM  capsum   0        dc 0 ac 0
VCAPOUT  capout   0        dc 0 ac 1
{capacitors}

.control
ac lin 1 {frequency:.6g} {frequency:.6g}
let capacitor_current_a = imag(i(vcapsum))
print capacitor_current_a
.endc
.end
"""


def integrating_capacitors(text):
    """The cap_cmim instances between SUM and OUT of a core netlist, as
    (name, parameters) pairs."""
    found = []
    for line in text.splitlines():
        match = CAPACITOR.match(line.strip())
        if match and {match[2].upper(), match[3].upper()} == {"SUM", "OUT"}:
            found.append((match[1], match[4].strip()))
    if not found:
        raise SpiceError("no cap_cmim between SUM and OUT in the core netlist")
    return found


def capacitor_bank(text):
    """The core's integrating capacitors rebuilt between capsum and capout."""
    return "\n".join(f"{name}COPY capsum capout cap_cmim {parameters}"
                     for name, parameters in integrating_capacitors(text))


def capacitance(current_a, frequency_hz, volts=1.0):
    """Capacitance from the imaginary current it draws at frequency_hz."""
    farads = current_a / (2 * math.pi * frequency_hz * volts)
    if not 1e-12 < farads < 100e-12:
        raise ValueError(f"integrating capacitance {farads:.4g} F")
    return farads


def integrating_capacitance(corner, options):
    """C_int between SUM and OUT from an AC analysis of the core's own
    capacitor instances, in F."""
    frequency = 1e6
    deck = CAPACITANCE_DECK.format(preamble=spice.preamble(corner, options),
                                   capacitors=capacitor_bank(spice.CORE.read_text()),
                                   frequency=frequency)
    figures = run(deck, "capacitance", corner, needed=("capacitor_current_a",))
    return capacitance(figures["capacitor_current_a"], frequency)


# ============================================================================
# Levels
# ============================================================================
LEVELS_DECK = """\
* levels: references, reset level and dump node of the core

{preamble}
{fixture}
{latch}
* ---------------------------------------------------------------------------
* Input current, stepped while it goes to the dump
* ---------------------------------------------------------------------------
IIN      vnom     iins     {input}

.control
save v(xcore.vcmr) v(xcore.vtf) v(xcore.vtc) v(xcore.sum) v(xcore.out) v(iin) v(xcore.dump)
{tran}

* reset closed
meas tran vcmr_v find v(xcore.vcmr) at={held:.6g}
meas tran vtf_v find v(xcore.vtf) at={held:.6g}
meas tran vtc_v find v(xcore.vtc) at={held:.6g}
meas tran sum_v find v(xcore.sum) at={held:.6g}

* reset open, before the first ZERO pulse
meas tran out_level_v find v(xcore.out) at={level:.6g}
meas tran vtf_level_v find v(xcore.vtf) at={level:.6g}
meas tran out_late_v find v(xcore.out) at={late:.6g}

* input pin and dump node
meas tran dump_v_0ua find v(iin) at={dump0:.6g}
meas tran dump_v_2p5ua find v(iin) at={dump1:.6g}
meas tran dump_v_5ua find v(iin) at={dump2:.6g}
meas tran dump_node_v_5ua find v(xcore.dump) at={dump2:.6g}

print vcmr_v vtf_v vtc_v sum_v out_level_v vtf_level_v out_late_v
print dump_v_0ua dump_v_2p5ua dump_v_5ua dump_node_v_5ua
.endc
.end
"""

LEVELS_PRINTED = ("vcmr_v", "vtf_v", "vtc_v", "sum_v", "out_level_v", "vtf_level_v",
                  "out_late_v", "dump_v_0ua", "dump_v_2p5ua", "dump_v_5ua", "dump_node_v_5ua")

# The reset opens at RESET_OPEN_S and the level is read 45 ns later, where
# the first ZERO pulse of the converter starts. The read 50 ns after that
# shows how far the release charge has settled.
RESET_OPEN_S = 20e-9
LEVEL_S = RESET_OPEN_S + 45e-9
LATE_S = LEVEL_S + 50e-9
INPUT_STEPS_S = (130e-9, 260e-9)
DUMP_READS_S = (120e-9, 250e-9, 390e-9)
LEVELS_STOP_S = 400e-9


def levels(corner, options, step):
    """References, summing node, reset level, input pin at the dump and
    C_int at one corner, with CLK held low and every unit idle. Voltages in
    V, C_int in F."""
    first, second = INPUT_STEPS_S
    current = pwl([(0, 0), (first, 0), (first + 1e-9, 2.5e-6), (second, 2.5e-6),
                   (second + 1e-9, 5e-6)])
    reset = pwl([(0, corner.vdd), (RESET_OPEN_S, corner.vdd), (RESET_OPEN_S + EDGE_S, 0)])
    deck = LEVELS_DECK.format(
        preamble=spice.preamble(corner, options, core=True),
        fixture=fixture(corner, int_rst=reset),
        latch=idle_start(corner.vdd),
        input=current,
        tran=transient(RESOLUTION_S, LEVELS_STOP_S, step),
        held=RESET_OPEN_S - 1e-9, level=LEVEL_S, late=LATE_S,
        dump0=DUMP_READS_S[0], dump1=DUMP_READS_S[1], dump2=DUMP_READS_S[2])
    figures = run(deck, "levels", corner, needed=LEVELS_PRINTED)
    result = levels_from_figures(figures, corner.vdd)
    result["cint_f"] = integrating_capacitance(corner, options)
    return result


def levels_from_figures(figures, vdd):
    """The levels' figures from the deck's reads, refused when the
    references are out of order."""
    result = {name: figures[name] for name in ("vcmr_v", "vtf_v", "vtc_v", "sum_v")}
    result["reset_level_v"] = figures["out_level_v"] - figures["vtf_level_v"]
    result["reset_drift_v"] = figures["out_late_v"] - figures["out_level_v"]
    for name in ("dump_v_0ua", "dump_v_2p5ua", "dump_v_5ua", "dump_node_v_5ua"):
        result[name] = figures[name]
    if not 0 < result["vtc_v"] < result["vcmr_v"] < result["vtf_v"] < vdd:
        raise ValueError(f"references out of order: V_TC {result['vtc_v']:.4f}, "
                         f"V_CMR {result['vcmr_v']:.4f}, V_TF {result['vtf_v']:.4f} V")
    return result


# ============================================================================
# Integrate window
# ============================================================================
WINDOW_DECK = """\
* window: charge of a short integrate window at three input currents

{preamble}
{fixture}
{latch}
* ---------------------------------------------------------------------------
* Input current, stepped between the windows while it goes to the dump
* ---------------------------------------------------------------------------
IIN      vnom     iins     {input}

.control
save v(xcore.out) v(xcore.sum) v(iin)
{tran}
{measures}
.endc
.end
"""

WINDOW_MEASURES = """\
* window at {label}
meas tran out_before_{label} find v(xcore.out) at={before:.6g}
meas tran sum_before_{label} find v(xcore.sum) at={before:.6g}
meas tran out_after_{label} find v(xcore.out) at={after:.6g}
meas tran sum_after_{label} find v(xcore.sum) at={after:.6g}
meas tran pin_vs_{label} integ v(iin) from={rise:.6g} to={fall:.6g}
print out_before_{label} sum_before_{label} out_after_{label} sum_after_{label} pin_vs_{label}
"""

WINDOW_COUNTS = 4
WINDOW_CURRENTS = (("0ua", 0.0), ("2p5ua", 2.5e-6), ("5ua", 5e-6))

# Each window starts on a count edge two counts after the input current has
# stepped at the dump. The output is read 2 ns before IN_SEL rises and one
# count after it falls, when the pin and the loop have settled again.
WINDOW_FIRST_S = 100e-9
WINDOW_SETTLE_COUNTS = 2
WINDOW_AFTER_COUNTS = 1
SELECT_DELAY_S = 0.3e-9
READ_AHEAD_S = 2e-9


def window_schedule(counts=WINDOW_COUNTS, currents=WINDOW_CURRENTS):
    """Each window as (label, current, rise, fall, before, after), where rise
    and fall are the IN_SEL edges and before and after the reads of the
    output, and the stop time of the run."""
    windows = []
    start = WINDOW_FIRST_S
    for label, current in currents:
        rise = start + SELECT_DELAY_S
        fall = rise + counts * COUNT_S
        windows.append((label, current, rise, fall, rise - READ_AHEAD_S,
                        fall + WINDOW_AFTER_COUNTS * COUNT_S))
        start += (counts + WINDOW_AFTER_COUNTS + WINDOW_SETTLE_COUNTS) * COUNT_S
    return windows, windows[-1][5] + READ_AHEAD_S


def window_error(cint_f, current_a, window_s, before, after):
    """Charge stored on C_int over a window less the input's own, in C.
    before and after are (SUM, OUT) voltage pairs. The capacitor's own
    voltage is used, so that a slow move of V_CMR, which carries SUM and OUT
    alike, does not count as charge."""
    stored = cint_f * ((after[0] - after[1]) - (before[0] - before[1]))
    return stored - current_a * window_s


def source_loss(pin_integral_vs, vnom, window_s):
    """Charge that the fixture's 10 Mohm returns to vnom while the pin sits
    on the summing node, in C, from the time integral of the pin voltage."""
    return (pin_integral_vs - vnom * window_s) / SOURCE_OHM


def window(corner, options, step):
    """Charge error of a WINDOW_COUNTS-count window at 0, 2.5 and 5 uA in C,
    positive for more charge on C_int than the input's own, with the share
    lost in the fixture's 10 Mohm and the window length in s."""
    cint = integrating_capacitance(corner, options)
    windows, stop = window_schedule()
    select = [(0, 0)]
    current = [(0, 0)]
    for label, amps, rise, fall, before, after in windows:
        select += [(rise, 0), (rise + EDGE_S, corner.vdd), (fall, corner.vdd), (fall + EDGE_S, 0)]
        if amps != current[-1][1]:
            step_at = rise - WINDOW_SETTLE_COUNTS * COUNT_S + 20e-9
            current += [(step_at, current[-1][1]), (step_at + 1e-9, amps)]
    reset = pwl([(0, corner.vdd), (RESET_OPEN_S, corner.vdd), (RESET_OPEN_S + EDGE_S, 0)])
    deck = WINDOW_DECK.format(
        preamble=spice.preamble(corner, options, core=True),
        fixture=fixture(corner, in_sel=pwl(select), int_rst=reset),
        latch=idle_start(corner.vdd),
        input=pwl(current),
        tran=transient(RESOLUTION_S, stop, step),
        measures="\n".join(WINDOW_MEASURES.format(label=label, before=before, after=after,
                                                  rise=rise, fall=fall)
                           for label, amps, rise, fall, before, after in windows))
    needed = [f"{name}_{label}" for label, *_ in windows
              for name in ("out_before", "sum_before", "out_after", "sum_after", "pin_vs")]
    figures = run(deck, "window", corner, needed=needed)

    result = {"window_s": WINDOW_COUNTS * COUNT_S}
    for label, amps, rise, fall, before, after in windows:
        reads = [figures[f"{name}_{label}"] for name in
                 ("sum_before", "out_before", "sum_after", "out_after")]
        result[f"window_error_c_{label}"] = window_error(cint, amps, fall - rise,
                                                         reads[0:2], reads[2:4])
        result[f"source_loss_c_{label}"] = source_loss(figures[f"pin_vs_{label}"],
                                                       0.65 * corner.vdd, fall - rise)
    return result


# ============================================================================
# Leakage into the summing node
# ============================================================================
LEAKAGE_DECK = """\
* leakage: current into the summing node from the idle array and the off switches

{preamble}
VSUP     vsup     0        {vdd:.6g}
RSUP     vsup     vdd      1
VCLK     clks     0        0
RCLK     clks     clk      200
IBIAS    0        ibias    2.5u
RBIAS    ibias    0        10Meg
VIDLE    idles    0        0
RIDLE    idles    idle     1k

* ---------------------------------------------------------------------------
* Summing node, output and dump held by sources
* ---------------------------------------------------------------------------
* Each block's SUM terminal has its own source, so that each current is read
* alone. The pin reaches the dump through the input switch, as in RESET.
VSUMRST  sumreset 0        {vcmr:.6g}
VSUMARR  sumarray 0        {vcmr:.6g}
VSUMIN   suminput 0        {vcmr:.6g}
VOUT     out      0        {out_low:.6g}
VDUMP    dump     0        {vcmr:.6g}
VNOM     vnom     0        {vcmr:.6g}
RIIN     iin      vnom     10Meg

* ---------------------------------------------------------------------------
* Blocks, reset open and every unit idle
* ---------------------------------------------------------------------------
XGATE    clk idle idle idle idle pulse0 pulse1 pulse2 pulse3 pulseb0 pulseb1 pulseb2
+        pulseb3 vdd 0 cdsadc_unitgate
XREF     ibias pulse0 pulse1 pulse2 pulse3 pulseb0 pulseb1 pulseb2 pulseb3 sumarray vdd
+        vbn vdd 0 cdsadc_refarray
XRST     sumreset out idle vdd 0 cdsadc_reset
XIN      iin suminput dump idle vdd 0 cdsadc_inswitch

.control
dc VOUT {out_low:.6g} {out_high:.6g} {out_step:.6g}
let reset_a_0p45v = i(vsumrst)[0]
let reset_a_0p2v = i(vsumrst)[1]
let array_a = i(vsumarr)[0]
let inswitch_a = i(vsumin)[0]
print reset_a_0p2v reset_a_0p45v array_a inswitch_a
.endc
.end
"""

LEAKAGE_PRINTED = ("reset_a_0p2v", "reset_a_0p45v", "array_a", "inswitch_a")


def leakage(corner, options, step):
    """Current into SUM at 0.65 VDD from the open reset switch and the idle
    unit array, with OUT 0.2 and 0.45 V below, in A, positive for charge
    into SUM. The open input switch's share is returned apart. The deck is
    DC, so step does not apply."""
    vcmr = 0.65 * corner.vdd
    deck = LEAKAGE_DECK.format(preamble=spice.preamble(corner, options), vdd=corner.vdd,
                               vcmr=vcmr, out_low=vcmr - 0.45, out_high=vcmr - 0.2,
                               out_step=0.25)
    return leakage_from_figures(run(deck, "leakage", corner, needed=LEAKAGE_PRINTED))


def leakage_from_figures(figures):
    """Sums of the printed currents of each block."""
    return {
        "leakage_a_0p2v":         figures["reset_a_0p2v"] + figures["array_a"],
        "leakage_a_0p45v":        figures["reset_a_0p45v"] + figures["array_a"],
        "leakage_reset_a_0p2v":   figures["reset_a_0p2v"],
        "leakage_reset_a_0p45v":  figures["reset_a_0p45v"],
        "leakage_array_a":        figures["array_a"],
        "leakage_inswitch_a":     figures["inswitch_a"],
    }


# ============================================================================
# Integrator noise
# ============================================================================
# ngspice has no periodic noise analysis, so every figure here comes from
# .noise at one static state of the clocked circuit and is an estimate.
RESISTOR_NOISE_DECK = """\
* resistor noise: one rppd against 4kTR

{preamble}
.option sparse
INOISE   0        node     dc 0 ac 1
XRTEST   node     0        0        rppd w=0.5u l=19u b=0

.control
noise v(node) INOISE lin 1 {frequency:.6g} {frequency:.6g}
setplot noise1
let density_v2 = onoise_spectrum^2
print density_v2
ac lin 1 {frequency:.6g} {frequency:.6g}
let resistance_ohm = real(v(node))
print resistance_ohm
.endc
.end
"""

NOISE_DECK = """\
* noise: integrator output noise, reset open, {state}

{preamble}
.option sparse
{core}
{fixture}
IIN      vnom     iins     dc 0 ac 1

* ---------------------------------------------------------------------------
* Copy of the comparator's input low-pass
* ---------------------------------------------------------------------------
VFILTER  filterin 0        dc {vcmr:.6g} ac 1
{filter}

.control
noise v(xcore.out) IIN dec {points} {low:.6g} {high:.6g}
setplot noise1
wrdata {name}_out.txt onoise_spectrum
ac dec {points} {low:.6g} {high:.6g}
let gain = mag(v(filterout))
wrdata {name}_filter.txt gain
.endc
.end
"""

# A static operating point cannot hold a unit's gate latch at 1 with CLK
# high (gmin stepping drops the nodeset), so the unit's own noise comes from
# the array alone with one pulse input held high.
UNIT_NOISE_DECK = """\
* unit noise: current noise of one unit steered to the summing node

{preamble}
.option sparse
VSUP     vsup     0        {vdd:.6g}
RSUP     vsup     vdd      1
IBIAS    0        ibias    2.5u
RBIAS    ibias    0        10Meg
VON      ons      0        {vdd:.6g}
VOFF     offs     0        0
RON      ons      on       200
ROFF     offs     off      200

* summing node held at V_CMR through a noiseless 1 kohm sense resistor
VSUM     sumsrc   0        dc {vcmr:.6g} ac 0
RSENSE   sumsrc   sum      1k noisy=0

XREF     ibias on off off off off on on on sum vdd vbn vdd 0 cdsadc_refarray

.control
noise v(sum) VSUM lin 1 {frequency:.6g} {frequency:.6g}
setplot noise1
let sense_v_rthz = onoise_spectrum
print sense_v_rthz
.endc
.end
"""

FILTER_RESISTOR = re.compile(r"^XRSEEN\s+INP\s+seen\s+VSS\s+(rppd\s+.*)$", re.I)
FILTER_CAPACITOR = re.compile(r"^XCSEEN\s+seen\s+VSS\s+(cap_cmim\s+.*)$", re.I)

# The band starts at half the rate of the longest span from the last ZERO
# decision to the last FINE decision (about 200 counts), because slower noise
# is common to both and cancels. It ends a few hundred times past the
# low-pass corner.
NOISE_LOW_HZ = 1 / (2 * 200 * COUNT_S)
NOISE_HIGH_HZ = 10e9
NOISE_POINTS = 20
NOISE_STATES = (
    ("idle", "units idle and input at the dump, as in ZERO and FINE", False),
    ("integrate", "input on the summing node, as in INTEGRATE", True),
)


def resistor_noise_ratio(corner, options):
    """Noise density of one rppd over 4kTR, near 1 when the kit's resistors
    are noisy in .noise."""
    deck = RESISTOR_NOISE_DECK.format(preamble=spice.preamble(corner, options), frequency=1e5)
    figures = run(deck, "resistor_noise", corner, needed=("density_v2", "resistance_ohm"))
    kelvin = corner.temp + 273.15
    return figures["density_v2"] / (4 * BOLTZMANN * kelvin * figures["resistance_ohm"])


def comparator_filter(text):
    """The comparator's input low-pass rebuilt between filterin and
    filterout, from the comparator netlist."""
    resistor = capacitor = None
    for line in text.splitlines():
        line = " ".join(line.split())
        resistor = resistor or FILTER_RESISTOR.match(line)
        capacitor = capacitor or FILTER_CAPACITOR.match(line)
    if not resistor or not capacitor:
        raise SpiceError("no input low-pass (XRSEEN, XCSEEN) in the comparator netlist")
    return (f"XRFILTER filterin filterout 0 {resistor[1]}\n"
            f"XCFILTER filterout 0 {capacitor[1]}")


def core_for_noise(text):
    """The core renamed, with a 1 kH inductor from OUT to SUM that sets the
    operating point. It resonates with C_int near 1.3 kHz and is open across
    the band."""
    if len(re.findall(r"^\.subckt cdsadc_core\s", text, re.M)) != 1 \
            or len(re.findall(r"^\.ends cdsadc_core\s*$", text, re.M)) != 1:
        raise SpiceError("core netlist has no single cdsadc_core subcircuit")
    text = re.sub(r"^\.subckt cdsadc_core\s", ".subckt cdsadc_core_noise ", text, flags=re.M)
    return re.sub(r"^\.ends cdsadc_core\s*$", "LDC OUT SUM 1k\n.ends cdsadc_core_noise",
                  text, flags=re.M)


def read_spectrum(path):
    """(frequency, value) rows of a wrdata file of one real vector."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SpiceError(f"{path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected two columns, got {line!r}")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable line {line!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two points")
    return rows


def interpolate(points, frequency):
    """Value of rising (frequency, value) points at frequency, linear in
    log f. The ends may be missed by 0.1 %, as grids that ngspice steps
    apart are."""
    for (left, _), (right, _) in zip(points, points[1:]):
        if right <= left:
            raise ValueError(f"frequency not rising at {right:.6g} Hz")
    low, high = points[0][0], points[-1][0]
    if not low * (1 - 1e-3) <= frequency <= high * (1 + 1e-3):
        raise ValueError(f"{frequency:.6g} Hz lies outside {low:.6g} to {high:.6g} Hz")
    frequency = min(max(frequency, low), high)
    for (left, before), (right, after) in zip(points, points[1:]):
        if frequency <= right:
            share = math.log(frequency / left) / math.log(right / left)
            return before + share * (after - before)
    return points[-1][1]


def filtered_rms(noise, gain):
    """RMS of a noise density (V per root Hz) through a filter gain by the
    trapezoid rule in frequency. The gain is interpolated onto the noise
    grid, since ngspice steps the two analyses' grids apart."""
    if len(noise) < 2 or len(gain) < 2:
        raise ValueError("noise and filter need two or more points each")
    total = 0.0
    previous = None
    for frequency, density in noise:
        magnitude = interpolate(gain, frequency)
        if density < 0 or magnitude < 0:
            raise ValueError(f"negative density or gain at {frequency:.6g} Hz")
        power = (density * magnitude) ** 2
        if previous is not None:
            if frequency <= previous[0]:
                raise ValueError(f"frequency not rising at {frequency:.6g} Hz")
            total += (frequency - previous[0]) * (power + previous[1]) / 2
        previous = (frequency, power)
    return math.sqrt(total)


def pulse_charge_noise(density, width_s):
    """RMS charge of white current noise (one-sided density in A per root
    Hz) integrated over width_s."""
    if density < 0 or width_s <= 0:
        raise ValueError(f"density {density:.3g} and width {width_s:.3g} s")
    return density * math.sqrt(width_s / 2)


def noise(corner, options, step):
    """Output noise of the integrator through the comparator's input
    low-pass in V rms, with the input at the dump (amp_noise_v_rms) and on
    the summing node, and one unit's current noise. The analyses are small
    signal, so step does not apply."""
    ratio = resistor_noise_ratio(corner, options)
    if not 0.9 < ratio < 1.1:
        raise SpiceError(f"rppd noise is {ratio:.3g} of 4kTR, so .noise cannot be trusted")
    result = {"rppd_noise_ratio": ratio}

    core = core_for_noise(spice.CORE.read_text())
    low_pass = comparator_filter((spice.ROOT / "cells" / "cdsadc_comparator.spice").read_text())
    for state, description, selected in NOISE_STATES:
        name = f"noise_{state}"
        deck = NOISE_DECK.format(
            state=description,
            preamble=spice.preamble(corner, options),
            core=core,
            fixture=fixture(corner, in_sel=f"{corner.vdd:.6g}" if selected else "0",
                            core="cdsadc_core_noise"),
            vcmr=0.65 * corner.vdd, filter=low_pass,
            points=NOISE_POINTS, low=NOISE_LOW_HZ, high=NOISE_HIGH_HZ, name=name)
        run(deck, name, corner)
        folder = corner.folder / name
        value = filtered_rms(read_spectrum(folder / f"{name}_out.txt"),
                             read_spectrum(folder / f"{name}_filter.txt"))
        result["amp_noise_v_rms" if state == "idle" else f"amp_noise_v_rms_{state}"] = value

    deck = UNIT_NOISE_DECK.format(preamble=spice.preamble(corner, options), vdd=corner.vdd,
                                  vcmr=0.65 * corner.vdd, frequency=10e6)
    sense = run(deck, "unit_noise", corner, needed=("sense_v_rthz",))["sense_v_rthz"]
    result["unit_noise_a_rthz"] = sense / 1e3
    result["unit_pulse_noise_c_rms"] = pulse_charge_noise(sense / 1e3, PULSE_S)
    return result
