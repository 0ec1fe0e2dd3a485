# ============================================================================
# pulses.py   unit and coarse steps, overshoot and decision readings
# ============================================================================

import sys
from dataclasses import dataclass

from model import spice
from model.spice import SpiceError

sys.path.insert(0, str(spice.ROOT / "benches"))
import conversions  # noqa: E402

UNITS   = conversions.UNITS
SLOTS   = conversions.SLOTS
COUNT_S = conversions.COUNT_S
SLOT_S  = COUNT_S / SLOTS
EDGE_S  = 0.1e-9
INPUT_A = 5e-6

# The bridges of the sequencer put their outputs 0.22 to 0.33 ns after the
# CLK edge at the core pins, so every control edge starts 0.25 ns after it.
LAUNCH_S      = 0.25e-9
CLOCK_DELAY_S = 1e-9

# Levels are read 0.5 ns before the rising edge of the fire slot, the latest
# instant of a ZERO or FINE count that neither CMP_EN nor a fire disturbs.
SAMPLE_BEFORE_FIRE_SLOT_S = 0.5e-9
KICK_WINDOW_S             = (0.2e-9, 12e-9)

TABLE   = "pulses.txt"
COLUMNS = ("v(xcore.out)", "v(xcore.sum)", "v(xcore.vtf)", "v(xcore.vtc)", "v(xcore.xcmp.seen)",
           "v(xcore.xcmp.seencoarse)", "v(xcore.xcmp.latchn)", "v(xcore.xcmp.latchp)",
           "v(xcore.xcmp.fire)", "v(cmp_en)")


# ============================================================================
# Scripted sequence
# ============================================================================
# The run starts from the operating point with the capacitor shorted, so one
# shorted RESET count gives the comparator's latch a real reading before the
# released one. The output passes V_TC early in INTEGRATE, so the latch inputs
# follow it across within the phase at the three corners. Five counts at 5 uA
# leave the output about 180 LSB below V_TF, and four coarse counts bring it
# back to about 54 LSB below V_TF, where FINE would start.
INTEGRATE_COUNTS = 5
COARSE_COUNTS    = 4


@dataclass(frozen=True)
class Count:
    phase: str
    units: tuple = ()
    coarse: bool = False
    decide: bool = True
    in_sel: bool = False
    int_rst: bool = False
    ref_sel: bool = True


def sequence():
    """RESET, four ZERO counts with units 0 to 3, INTEGRATE, COARSE, GAP, a
    single coarse count between quiet counts, and four FINE counts."""
    gap_counts = conversions.sequencer_count("GAP_LEN")
    counts = [Count("reset", int_rst=True), Count("reset")]
    counts += [Count("zero", units=(unit,)) for unit in range(UNITS)]
    counts += [Count("integrate", decide=False, in_sel=True, ref_sel=False) for _ in range(INTEGRATE_COUNTS - 1)]
    counts += [Count("integrate", in_sel=True, ref_sel=False)]
    counts += [Count("coarse", coarse=True, ref_sel=False) for _ in range(COARSE_COUNTS)]
    counts += [Count("gap", decide=False) for _ in range(gap_counts - 1)] + [Count("gap")]
    counts += [Count("step", coarse=True), Count("settle", decide=False)]
    counts += [Count("fine", units=(unit,)) for unit in range(UNITS)]
    return tuple(counts)


# ============================================================================
# Timing
# ============================================================================
def boundary_s(count):
    """Count boundary: the middle of the falling CLK edge that ends slot 7 of
    the count before. Count 0 begins before the clock starts."""
    return CLOCK_DELAY_S + EDGE_S / 2 - SLOT_S / 2 + count * COUNT_S


def rising_s(count, slot):
    """Middle of the rising CLK edge of a slot."""
    return boundary_s(count) + slot * SLOT_S + SLOT_S / 2


def sample_s(count):
    return rising_s(count, conversions.sequencer_count("FIRE_SLOT")) - SAMPLE_BEFORE_FIRE_SLOT_S


def control_edges(counts):
    """Instants at which each control input changes, with its new level."""
    fire_slot = conversions.sequencer_count("FIRE_SLOT")
    edges = {name: [] for name in ("en0", "en1", "en2", "en3", "in_sel", "int_rst", "ref_sel", "cmp_en")}
    state = {name: False for name in edges}
    first = counts[0]
    state.update(in_sel=first.in_sel, int_rst=first.int_rst, ref_sel=first.ref_sel)
    initial = dict(state)

    def change(name, at, level):
        if state[name] != level:
            edges[name].append((at, level))
            state[name] = level

    for index, count in enumerate(counts):
        start = boundary_s(index) + LAUNCH_S
        for name in ("in_sel", "int_rst", "ref_sel"):
            change(name, start, getattr(count, name))
        for unit in range(UNITS):
            change(f"en{unit}", start, count.coarse or unit in count.units)
        if count.units and not count.coarse:
            for unit in range(UNITS):
                change(f"en{unit}", start + SLOT_S, False)
        if count.decide:
            change("cmp_en", rising_s(index, fire_slot) + LAUNCH_S, True)
            change("cmp_en", rising_s(index, fire_slot + 1) + LAUNCH_S, False)
    for unit in range(UNITS):
        change(f"en{unit}", boundary_s(len(counts)) + LAUNCH_S, False)
    return initial, edges


def pwl(initial, edges, vdd):
    """A PWL source holding each level until its edge, with 100 ps edges."""
    points = [(0.0, vdd if initial else 0.0)]
    for at, level in edges:
        points.append((at, points[-1][1]))
        points.append((at + EDGE_S, vdd if level else 0.0))
    return "pwl(" + " ".join(f"{at * 1e9:.4f}n {value:.4g}" for at, value in points) + ")"


# ============================================================================
# Deck
# ============================================================================
DECK = """\
* pulses   scripted conversion of the analog core, {corner}
{preamble}
* ---------------------------------------------------------------------------
* Supply through 1 ohm
* ---------------------------------------------------------------------------
VSUP     vsup     0        {vdd}
RSUP     vsup     vdd      1

* ---------------------------------------------------------------------------
* Clock, 160 MHz, 100 ps edges through 200 ohm
* ---------------------------------------------------------------------------
VCLK     clks     0        pulse(0 {vdd} {clock_delay} 100p 100p 3.025n 6.25n)
RCLK     clks     clk      200

* ---------------------------------------------------------------------------
* Bias and input currents
* ---------------------------------------------------------------------------
IBIAS    0        ibias    2.5u
RBIAS    ibias    0        10Meg
VNOM     vnom     0        {vnom}
VIINS    iins     iin      0
RIIN     iin      vnom     10Meg
CIIN     iin      vnom     1p
IIN      vnom     iins     {input}

* ---------------------------------------------------------------------------
* Control inputs in the sequencer's timing, through 1 kohm and 5 fF
* ---------------------------------------------------------------------------
VEN0     en0s     0        {en0}
VEN1     en1s     0        {en1}
VEN2     en2s     0        {en2}
VEN3     en3s     0        {en3}
VINSEL   in_sels  0        {in_sel}
VINTRST  int_rsts 0        {int_rst}
VREFSEL  ref_sels 0        {ref_sel}
VCMPEN   cmp_ens  0        {cmp_en}
REN0     en0s     en0      1k
REN1     en1s     en1      1k
REN2     en2s     en2      1k
REN3     en3s     en3      1k
RINSEL   in_sels  in_sel   1k
RINTRST  int_rsts int_rst  1k
RREFSEL  ref_sels ref_sel  1k
RCMPEN   cmp_ens  cmp_en   1k
CEN0     en0      0        5f
CEN1     en1      0        5f
CEN2     en2      0        5f
CEN3     en3      0        5f
CINSEL   in_sel   0        5f
CINTRST  int_rst  0        5f
CREFSEL  ref_sel  0        5f
CCMPEN   cmp_en   0        5f

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------
XCORE    iin ibias clk en0 en1 en2 en3 in_sel int_rst ref_sel cmp_en cmp_out vdd 0
+        cdsadc_core
CCMP     cmp_out  0        5f

.control
save {columns}
tran {transient}
set wr_singlescale
set wr_vecnames
wrdata {table} {columns}
.endc
.end
"""


def deck(corner, options, step, counts):
    initial, edges = control_edges(counts)
    sources = {name: pwl(initial[name], edges[name], corner.vdd) for name in edges}
    transient = f"0.25n {boundary_s(len(counts)) * 1e9:.4f}n"
    if step:
        transient += f" 0 {step:.6g}"
    return DECK.format(corner=corner.name, preamble=spice.preamble(corner, options, core=True),
                       vdd=f"{corner.vdd:.6g}", vnom=f"{0.65 * corner.vdd:.6g}",
                       clock_delay=f"{CLOCK_DELAY_S * 1e9:.4g}n", input=f"{INPUT_A:.6g}",
                       columns=" ".join(COLUMNS), transient=transient, table=TABLE, **sources)


# ============================================================================
# Record
# ============================================================================
def read_table(path):
    """Columns of the deck's wrdata table, by name."""
    try:
        return conversions.read_table(path, required=COLUMNS)
    except conversions.DecodeError as error:
        raise SpiceError(str(error)) from None


class Record:
    """Interpolated reads of the table, with the charge level of the output."""

    def __init__(self, columns):
        self.columns = columns
        self.time = columns["time"]
        self.sum_ratio = 0.0
        self.sum_rest = 0.0

    def at(self, name, instant):
        return conversions.sample(self.time, self.columns[name], instant)

    def charge_level(self, instant):
        """The output once the summing node is back at rest. The summing
        node's own capacitance keeps a share of its excursion, so the output
        follows it by (1 + sum_ratio) and not by one."""
        return (self.at("v(xcore.out)", instant)
                - (1 + self.sum_ratio) * (self.at("v(xcore.sum)", instant) - self.sum_rest))

    def reading(self, instant):
        """The coarse decision's reading referred to the output."""
        return (self.at("v(xcore.xcmp.seen)", instant) - self.at("v(xcore.xcmp.seencoarse)", instant)
                + self.at("v(xcore.vtc)", instant))

    def slot_average(self, instant):
        """The reading averaged over one slot around an instant. The
        preamplifier's poles leave little of the slot ripple at the latch."""
        start, stop = instant - SLOT_S / 2, instant + SLOT_S / 2
        moments = [start] + [moment for moment in self.time if start < moment < stop] + [stop]
        values = [self.reading(moment) for moment in moments]
        area = sum((right - left) * (low + high) / 2
                   for left, right, low, high in zip(moments, moments[1:], values, values[1:]))
        return area / SLOT_S


# ============================================================================
# Figures
# ============================================================================
def decisions(record, counts, vdd):
    """The decoder's decision instant of every count that decides, by index."""
    fire_slot = conversions.sequencer_count("FIRE_SLOT")
    rises = conversions.crossings(record.time, record.columns["v(cmp_en)"], vdd / 2, True)
    found = {}
    for index, count in enumerate(counts):
        inside = [rise for rise in rises if boundary_s(index) < rise <= boundary_s(index + 1)]
        if count.decide and len(inside) != 1:
            raise ValueError(f"count {index} ({count.phase}) has {len(inside)} CMP_EN rises, 1 expected")
        if not count.decide and inside:
            raise ValueError(f"CMP_EN rose in count {index} ({count.phase}), which does not decide")
        if inside:
            late = inside[0] - rising_s(index, fire_slot)
            if not 0 <= late < SLOT_S / 2:
                raise ValueError(f"CMP_EN of count {index} rose {late * 1e9:.3f} ns after the fire slot's edge")
            found[index] = inside[0] + conversions.DECISION_DELAY_S
    return found


def sum_ratio(record, counts):
    """Capacitance on the summing node against C_int, from GAP: no current
    reaches the node there, so while it settles the capacitor voltage moves
    by that share of its excursion."""
    gap = [index for index, count in enumerate(counts) if count.phase == "gap"]
    start, stop = boundary_s(gap[0]) + 2 * SLOT_S, sample_s(gap[-1])
    swing = record.at("v(xcore.sum)", start) - record.at("v(xcore.sum)", stop)
    if abs(swing) < 0.2e-3:
        raise ValueError(f"the summing node moved only {swing * 1e3:.3f} mV in GAP, too little to weigh")
    ratio = ((record.at("v(xcore.out)", start) - record.at("v(xcore.sum)", start))
              - (record.at("v(xcore.out)", stop) - record.at("v(xcore.sum)", stop))) / swing
    if not 0 <= ratio < 0.1:
        raise ValueError(f"summing node capacitance of {ratio:.4f} C_int is not credible")
    return ratio


def comparator_delay(record, counts):
    """How long the latch inputs take to follow the filtered reading across
    V_TC on the falling ramp of INTEGRATE."""
    integrate = [index for index, count in enumerate(counts) if count.phase == "integrate"]
    start, stop = boundary_s(integrate[0]), boundary_s(integrate[-1] + 1)
    inside = [index for index, moment in enumerate(record.time) if start <= moment <= stop]
    time = [record.time[index] for index in inside]

    def falling(first, second):
        difference = [record.columns[first][index] - record.columns[second][index] for index in inside]
        return conversions.crossings(time, difference, 0.0, False)

    reading = falling("v(xcore.xcmp.seen)", "v(xcore.xcmp.seencoarse)")
    latch = falling("v(xcore.xcmp.latchn)", "v(xcore.xcmp.latchp)")
    if not reading:
        raise ValueError("the filtered output did not fall through V_TC in INTEGRATE")
    if not latch or latch[-1] < reading[-1]:
        raise ValueError("the latch inputs did not follow the reading through V_TC in INTEGRATE")
    return latch[-1] - reading[-1]


def kick(record, counts, vdd):
    """Largest excursion of the output within 12 ns of a fire in a ZERO or
    FINE count, from its level 0.2 ns before the fire."""
    fire_slot = conversions.sequencer_count("FIRE_SLOT")
    fires = conversions.crossings(record.time, record.columns["v(xcore.xcmp.fire)"], vdd / 2, True)
    before, after = KICK_WINDOW_S
    largest = None
    for index, count in enumerate(counts):
        if not (count.decide and count.units):
            continue
        inside = [fire for fire in fires if rising_s(index, fire_slot) < fire < boundary_s(index + 1)]
        if not inside:
            raise ValueError(f"the comparator did not fire in count {index} ({count.phase})")
        rest = record.at("v(xcore.out)", inside[0] - before)
        window = [value for moment, value in zip(record.time, record.columns["v(xcore.out)"])
                  if inside[0] - before <= moment <= inside[0] + after]
        peak = max(abs(value - rest) for value in window)
        largest = peak if largest is None else max(largest, peak)
    if largest is None:
        raise ValueError("no ZERO or FINE count fired")
    return largest


def unit_steps(record, counts, phase):
    """Charge-level step of every pulse of a phase, one list per unit."""
    steps = [[] for _ in range(UNITS)]
    for index, count in enumerate(counts):
        if count.phase == phase:
            if len(count.units) != 1 or count.coarse:
                raise ValueError(f"{phase} count {index} does not pulse one unit")
            steps[count.units[0]].append(record.charge_level(sample_s(index))
                                         - record.charge_level(sample_s(index - 1)))
    if not all(steps):
        raise ValueError(f"{phase} pulses no unit {[unit for unit in range(UNITS) if not steps[unit]]}")
    return [sum(unit) / len(unit) for unit in steps]


def last(counts, phase):
    found = [index for index, count in enumerate(counts) if count.phase == phase]
    if not found:
        raise ValueError(f"the sequence has no {phase} count")
    return found[-1]


def readings(columns, vdd, counts):
    """Every figure of the run from its table."""
    try:
        return _readings(Record(columns), vdd, counts)
    except conversions.DecodeError as error:
        raise ValueError(str(error)) from None


def _readings(record, vdd, counts):
    if record.time[-1] < boundary_s(len(counts)) - SLOT_S:
        raise ValueError(f"the run stopped at {record.time[-1] * 1e9:.2f} ns, "
                         f"before the end of the sequence at {boundary_s(len(counts)) * 1e9:.2f} ns")
    decided = decisions(record, counts, vdd)
    record.sum_ratio = sum_ratio(record, counts)
    record.sum_rest = record.at("v(xcore.sum)", sample_s(last(counts, "zero")))

    zero, fine = unit_steps(record, counts, "zero"), unit_steps(record, counts, "fine")
    units = [(early + late) / 2 for early, late in zip(zero, fine)]
    lsb = sum(units) / UNITS
    if lsb <= 0:
        raise ValueError(f"the unit pulses moved the output by {lsb * 1e3:.4f} mV")

    # A coarse count inside a run moves 0.02 to 0.06 LSB more charge than one
    # alone, which over 27 counts adds up to 1.6 LSB. The step that every
    # COARSE count adds is therefore read between the last two counts of the
    # run, and the single count is kept apart.
    run = [index for index, count in enumerate(counts) if count.phase == "coarse"]
    if len(run) < 2:
        raise ValueError(f"the COARSE run has {len(run)} counts, the step within a run needs 2")
    coarse = record.charge_level(sample_s(run[-1])) - record.charge_level(sample_s(run[-2]))
    single = last(counts, "step")
    if not counts[single].coarse:
        raise ValueError(f"count {single} is no coarse count")
    alone = record.charge_level(sample_s(single + 1)) - record.charge_level(sample_s(single - 1))

    # ZERO counts up from where the output settles after the release, which
    # the last RESET decision reads before the summing node is back at rest
    reset = decided[last(counts, "reset")]
    vtf = record.at("v(xcore.vtf)", reset)

    # The lag is taken against the charge level, since the amplifier's own
    # lag on the input current holds the output above it while integrating
    window_end = decided[last(counts, "integrate")]
    reading = record.reading(window_end)

    # The latch decides on the reading as the preamplifier passed it on, one
    # comparator delay late and without the slot ripple
    delay = comparator_delay(record, counts)

    # o as the decoder takes it, and against the charge level in GAP
    coarse_end = decided[last(counts, "coarse")]
    settled = record.charge_level(coarse_end + conversions.gap_sample_delay_s())
    true_level = settled - conversions.pulses_after_decision() * lsb

    figures = {f"unit_step_v_{unit}": value for unit, value in enumerate(units)}
    figures.update(
        coarse_step_v=coarse,
        ratio_lsb=(coarse - 8 * sum(units)) / lsb,
        coarse_single_v=alone,
        ratio_single_lsb=(alone - 8 * sum(units)) / lsb,
        lsb_v=lsb,
        overshoot_lsb=conversions.coarse_overshoot(record.columns, coarse_end, lsb),
        integrate_lag_lsb=(reading - record.charge_level(window_end)) / lsb,
        reset_level_v=record.charge_level(reset) - vtf,
        kick_v=kick(record, counts, vdd),
        overshoot_charge_lsb=(record.reading(coarse_end) - true_level) / lsb,
        overshoot_latch_lsb=(record.slot_average(coarse_end - delay) - true_level) / lsb,
        integrate_lag_output_lsb=(reading - record.at("v(xcore.out)", window_end)) / lsb,
        integrate_lag_latch_lsb=(record.slot_average(window_end - delay)
                                 - record.charge_level(window_end)) / lsb,
        comparator_delay_s=delay,
        reset_reading_v=record.at("v(xcore.out)", reset) - vtf,
        unit_spread_zero_v=max(zero) - min(zero),
        unit_spread_fine_v=max(fine) - min(fine),
        unit_zero_fine_v=max(abs(early - late) for early, late in zip(zero, fine)),
        sum_capacitance_ratio=record.sum_ratio,
    )
    return figures


# ============================================================================
# Characterisation
# ============================================================================
def characterise(corner, options, step):
    """Unit and coarse steps, overshoot, INTEGRATE lag, reset level and kick
    of the core at one corner, from one scripted run."""
    counts = sequence()
    spice.run(deck(corner, options, step, counts), "pulses", corner.folder)
    # A transient operating point leaves the references and latches wherever
    # its ramp ended, and the levels read here would not be settled ones
    log = (corner.folder / "pulses" / "pulses.log").read_text()
    if "transient op" in log.lower():
        raise SpiceError("pulses: the operating point failed and ngspice fell back to a transient one")
    columns = read_table(corner.folder / "pulses" / TABLE)
    return readings(columns, corner.vdd, counts)
