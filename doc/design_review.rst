=========================================
cdsadc design review findings
=========================================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it.
Each finding below was worked through a failing case and folded into the
architecture. The table gives the case, its severity, the fix and the test or
run that covers it, with its status on the first transistor-level circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 22 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R1
     - high
     - One common-mode buffer served as amplifier reference and as the dump
       for IIN, moved 30 to 45 mV at 4.7 uA and pushed the reset level above
       V_TF, so ZERO ended at once and the upper codes read low.
     - The amplifier takes V_CMR from an unloaded, decoupled divider tap in
       cdsadc_vref. A separate dump buffer (cdsadc_dumpbuf) takes IIN. ZERR
       is raised when the first ZERO decision already reads above V_TF.
     - linearity and fullscale print the ZERO count of every conversion
       (zero_counts, at least 1); offset bench; sequencer test of ZERR.
     - Covered. ZERO ran 36 counts at tt and 19 at ff_hot, and reached its
       limit of 48 at ss_cold, where ZERR is raised (open in
       signoff/pending).
   * - R2
     - high
     - The comparator was clocked on the edge that ends a four-unit coarse
       pulse, so the pulse dip and the integrator lag (about 54 LSB) let
       COARSE stop above V_TF and FINE run 0 counts.
     - The comparator fires about 1.5 ns after the falling edge of slot 6,
       with no pulse current flowing. V_TC sits 76 LSB below V_TF and GAP is
       2 counts.
     - fullscale and linearity print coarse_landing_lsb (the FINE count
       needed from where COARSE stopped), at least 4.
     - FINE ran 71, 54 and 88 counts at tt, ff_hot and ss_cold for 5 uA.
       The overshoot at the decisions has the other sign from the plan
       (about 22 LSB high), so FINE runs near its limit (open). The model's
       grid is not built yet.
   * - R3
     - high
     - A threshold spacing set by VDD times C_int, or R times C_int, spread
       from 0.81 to 1.21 of nominal and pushed FINE past its limit or COARSE
       onto V_TF at corners that the locked three miss.
     - V_TF and V_TC come from a quarter-unit current through switched
       capacitors clocked by CLK, so the spacing follows C_int over C_sw.
       ZERO is limited to 48 counts and FINE to 88.
     - ZERO and FINE counts printed by the whole-circuit benches; the model's
       grid of supply, capacitor and temperature.
     - Thresholds built (cdsadc_vref). Model grid not built yet (pending).
   * - R4
     - high
     - A free-running 160 MHz sequencer of about 45 flops costs 215 to
       300 uW and leaves the 400 uW row with no margin.
     - Only the slot counter and per-slot outputs run on CLK. The rest sits
       behind a clock gate enabled once per count.
     - power bench, logic_uw from OpenSTA on the synthesised netlist with the
       activity of its own Icarus run.
     - Covered. 261.6 uW at tt, of which the sequencer takes 127 uW
       (against its 100 uW budget).
   * - R5
     - medium
     - A one-count reset through 7 kohm leaves 7 mV on 17.6 pF, so dies with
       more than 3 mV of offset start ZERO above V_TF and read low with no
       flag. After an over-range conversion the residue is hundreds of LSB.
     - RESET is 3 counts, 6 after OVR or ZERR. The reset gate is at most
       2 kohm at ss_cold, and INT_RST stays high while idle or in reset.
     - offset bench at 110 C over mismatch; sequencer test of the long reset;
       fullscale starts from power-up.
     - Covered by the sequencer tests. The switch size is scaled from DC runs
       of 1/2 um and 2/4 um gates at ss_cold (6.1 and 3.1 kohm), giving
       about 1.75 kohm for 3.5/7 um. The offset row is open.
   * - R6
     - medium
     - Between 5.71 and about 6 uA the code clips at 1023 with OVR low.
     - OVR is also raised when 32 n_c + n_f exceeds 1023.
     - Sequencer tests at and beyond full scale.
     - Covered by tests/test_sequencer.py.
   * - R7
     - medium
     - About twenty whole-circuit runs (145 us of simulated time) did not fit
       a budget stated in CPU minutes on 2 cores.
     - The budget is 25 CPU seconds per simulated microsecond, CI at most
       30 minutes on 8 cores.
     - CI wall time and the CPU rate of the longest run, in the README.
     - Recorded in the README for each landing.
   * - R8
     - low
     - d_cosim bridges default to 1 ns, and the EN path from the sequencer
       to the per-unit latch had no constraint.
     - Bridges use 100 ps edges. EN is launched on the falling edge of CLK,
       so it settles while the per-unit latch is open.
     - ratio bench; flow slack rows.
     - Bridges and launch edge built. Flow not built yet (pending).

2. Second review
================

A second reading of the plan raised the case below. It holds for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 22 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - S1
     - high
     - At the slow corner a routed EN that arrives 3.3 ns after its launch
       edge misses the latch window of slot 0 and falls again before slot 1,
       so no pulse is made while n_f counts one. The flow's slack covers
       register-to-register paths only, and the whole-circuit benches run
       the RTL with 100 ps bridges, so no row sees it.
     - The flow's SDC must give CMP_OUT an arrival time and EN, CMP_EN,
       IN_SEL and INT_RST output budgets taken from core simulations at each
       corner (EN within the 3.125 ns low phase less the latch set-up), and
       the slack rows must include these port paths.
     - flow bench (setup and hold slack with port budgets).
     - Not built yet. Listed in signoff/pending under flow_port_budgets.

3. Review of the first circuit
==============================

The first circuit converted at tt but failed at ss_cold and over the offset
mismatch run. Its measured runs and a reading of the revised range plan gave
the findings below. Each is entered with the test or run that covers it and
its status on the present circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 22 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R9
     - high
     - The coarse decisions read the output about 21 LSB high at tt, so
       with V_TC 76 LSB below V_TF FINE needed up to 97 counts and about a
       quarter of all inputs overflowed.
     - Range plan with the measured overshoot o, S chosen from it, FINE
       limit 96.
     - fullscale and linearity print overshoot_lsb, fine_counts_max and
       coarse_landing_min for every conversion; project rows on the FINE
       margin; make sweep.
     - Overshoot measured on the schematic with the drawn core: -18.9 LSB
       at tt, -21.0 at ss_cold and -17.8 at ff_hot (fullscale runs of the
       CI run at 75fe0c7). S moved to 78 LSB for o from -26 to -5 LSB.
       FINE ran at most 55 counts in every CI conversion. Corner figures
       are in the README.
   * - R10
     - high
     - The switched-capacitor thresholds did not settle at ss_cold and
       their switch charge was comparable with the signal, so ZERO reached
       48.
     - PMOS and NMOS copies of I_U/4 through rppd to V_CMR, nothing
       clocked (cdsadc_vref).
     - zero_counts_min and zero_counts_max of every whole-converter run,
       project rows on the ZERO margin.
     - Built. ZERO ran 26 counts at tt and 27 at ss_cold from power-up
       (fullscale). Z read 26.0, 27.3 and 26.3 LSB of nominal 0.488 mV at
       tt, ss_cold and ff_hot in DC runs of the block.
   * - R11
     - high
     - About 5 mV systematic and 2.8 mV sigma of comparator offset sent
       three of ten offset samples to the ZERO limit.
     - Comparator within 1 mV sigma and 1 mV systematic, ZERO limit 56.
     - comparator bench (offset_mv) at three corners; offset bench, ten
       samples at 110 C.
     - Comparator systematic offset within 0.2 mV at the three corners
       (comparator bench, helper runs). Offset sigma not simulated,
       estimated at 0.95 mV (tt) and 1.3 mV (ff_hot). The offset bench read
       0.091 to 0.52 LSB in all ten samples, ZERO 11 to 37 counts (CI run
       at 75fe0c7).
   * - R12
     - high
     - A charge just above k S takes one coarse count and lands above V_TF
       when k S is under 36 LSB, so code 31 never appears.
     - S at least 45 LSB, FINE limit 96.
     - make sweep converts charges of 40 to 52 LSB at tt; coarse_landing_min.
     - S = 78 meets the line. make sweep was not run in this landing
       (pending).
   * - R13
     - medium
     - About 150 us of whole-circuit simulation at 52 to 87 CPU seconds a
       microsecond cannot land on a 2-core machine.
     - 180 CPU minutes for CI, .ic starts, shorter ZERO and FINE, no
       clocked references.
     - .ci/run prints its CPU time; README table of simulated time and
       rate per bench.
     - Not met. The clean-clone run at 75fe0c7, the first with every
       converter run finished, took 361.1 CPU minutes (2979 s wall).
       Converter runs take 135 to 226 seconds a simulated microsecond with
       eight at once (README table); the comparator's replica chain now
       runs only around a decision (35 % fewer Newton iterations in a cut
       run with it held), and the 0.1 ns step limit against R17 costs
       about a fifth more (pending).
   * - R14
     - high
     - An RC fire delay moved from 0.85 to 2.2 ns over corners, so the
       coarse reading depended on where in the slot ripple it fell (o from
       -26 to +18 LSB).
     - A 10 ns low-pass on OUT with a matching path on each threshold, and
       a fire delay from a replica of the unit gate path.
     - comparator bench (fire_ns) at three corners; overshoot_lsb in every
       whole-converter run.
     - Built. fire_ns 1.81, 2.83 and 1.50 ns at tt, ss_cold and ff_hot
       (CI run at 75fe0c7) against 3.1 ns; the chain now starts from
       CMP_EN, which follows the falling edge by the sequencer's delay.
       The overshoot keeps one sign at every corner run. The fire and the
       decision on the bench's 1 uV step end 5.97, 6.17 and 6.10 ns after
       the falling edge at tt, ss_cold and ff_hot, against 6.25 ns to the
       sampling edge (design notes 1.10). At the crossed corner ss_hot_low
       the fire comes 3.16 ns after the edge, over its 3.1 ns (pending,
       crossed:comparator).
   * - R15
     - low
     - k spans 0.806 to 1.231 and e reaches 13.3 LSB, and no run covered
       the resistor corner.
     - k 0.80 to 1.24 and e 13.3 LSB in the lines of the range plan.
     - The model's margin grid (not built yet); the crossed-corner runs.
     - The crossed corners were run once on the block benches (README).
       The model grid is not built (pending).
   * - R16
     - medium
     - Looser transient options moved the 5 uA code by up to 12 LSB.
     - Options change only with the code within 1 LSB of a reltol 1e-4 run.
     - Recorded runs in the README.
     - No option was loosened. The converter benches' step limit was
       tightened from 0.25 to 0.1 ns against the simulator stops (R17);
       the comparator bench uses ngspice's default chgtol=1e-14. The ratio
       bench was tried at the project's reltol 1e-3 and chgtol 1e-13 and
       read 0.756 and 0.812 LSB against 0.013 and 0.039 with its own
       options in two samples at tt, so it keeps them (design notes 1.10).
       ``xtrtol=7`` was tried earlier and broke the d_cosim interface.
   * - R17
     - high
     - Decisions near balance stopped the simulator, so two of six
       currents tried at tt gave no result.
     - The latch resolves from any input difference down to balance.
     - comparator bench steps of 1 uV to 10 mV of both signs at three
       corners; make sweep with no failed run.
     - Built. The clean-clone CI run at 75fe0c7 had no simulator stop in
       its 17 converter runs and every conversion gave a code. The stop was
       a Newton step that ran away from a sane iterate (design notes 1.9).
       After one diverged step every retry starts from its last iterate,
       since the kit's PSP runs through OSDI without the built-in models'
       predictor, so one runaway ends the run (read in the ngspice
       sources). A latch's Newton solve turns singular at a step near
       1.5C/gm of its loop; with a few fF on its nodes that step lay among
       the simulator's steps. Fixes (design notes 1.10): capacitors on
       every latch loop of the comparator (40 fF on the StrongARM outputs,
       50 fF on the NOR latch, 20 fF on the master and slave nodes), steps
       of at most 0.1 ns in the converter benches, and a replica chain that
       runs only around a decision. The comparator bench still reads 2 to 4
       wrong near-balance steps (R17's own row, comparator_decisions,
       pending), and make sweep was not run (pending).
   * - R18
     - medium
     - The comparator kicked the integrator output by about 45 mV in every
       FINE count.
     - Filtered inputs and a preamplifier between OUT and the latch.
     - comparator bench (kick_mv, kick_ref_mv, settle_lsb); offset bench.
     - Built. kick_mv 0.22, 0.12 and 0.34 mV and settle_lsb 0.146, 0.209
       and 0.112 at tt, ss_cold and ff_hot (comparator bench, CI run at
       75fe0c7); ss_cold misses 0.2 LSB (pending).
