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
     - Thresholds built (cdsadc_vref). The model's grid over rppd and
       cap_cmim corners and temperature is built (model bench) and misses
       its ZERO and landing rows (signoff/pending); supply enters only
       through the three corners' own characterisation.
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
     - Met. The flow times EN against the handoff bench's window (at most
       2.62 ns and at the earliest 0.33 ns after the falling edge, ss_cold)
       and routes with no violation; worst hold slack 0.080 ns, on EN at
       the fast corner (flow bench, CI).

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
     - Met. flow/cdsadc_seq.sdc takes CMP_OUT's arrival from the
       comparator bench and the EN and CMP_EN windows from the handoff
       bench, and the flow's setup and hold slack cover these port paths
       (0.864 and 0.080 ns worst, flow bench, CI).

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
     - S = 94 meets the line (design notes 1.12). make sweep at tt found
       the FINE limit fault of R29 at 96.81 LSB (README section 4).
   * - R13
     - medium
     - About 150 us of whole-circuit simulation at 52 to 87 CPU seconds a
       microsecond cannot land on a 2-core machine.
     - 180 CPU minutes for CI, .ic starts, shorter ZERO and FINE, no
       clocked references.
     - .ci/run prints its CPU time; README table of simulated time and
       rate per bench.
     - Not met. The clean-clone run at e126db0 took 410.0 CPU minutes
       (4140 s wall on eight cores), and the one at 44706d8 701.6 on a
       slower day. Converter runs take 11 to 31 minutes each at e126db0
       (README table); the comparator's replica chain runs only
       around a decision, the ratio deck integrates with trap at reltol
       2e-4, and the model runs its pulse deck beside its other decks.
       The 0.1 ns step limit against R17 stays: without it two of five
       offset samples stopped (design notes 1.17) (pending).
   * - R14
     - high
     - An RC fire delay moved from 0.85 to 2.2 ns over corners, so the
       coarse reading depended on where in the slot ripple it fell (o from
       -26 to +18 LSB).
     - A 10 ns low-pass on OUT with a matching path on each threshold, and
       a fire delay from a replica of the unit gate path.
     - comparator bench (fire_ns) at three corners; overshoot_lsb in every
       whole-converter run.
     - Met. CMP_EN now rises half a slot ahead of the falling edge, so the
       chain starts on CLK. fire_ns 1.65, 2.67 and 1.34 ns at tt, ss_cold
       and ff_hot (CI) and 1.07 to 2.99 ns at the six crossings, against
       3.1 ns. The overshoot keeps one sign at every corner and crossing
       (-15.3 to -22.9 LSB).
   * - R15
     - low
     - k spans 0.806 to 1.231 and e reaches 13.3 LSB, and no run covered
       the resistor corner.
     - k 0.80 to 1.24 and e 13.3 LSB in the lines of the range plan.
     - The model's margin grid (not built yet); the crossed-corner runs.
     - The crossed corners were run once on the block benches (README).
       The model's grid covers the resistor and capacitor corners and
       temperature, with e at four sigma from 100 samples.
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
       It now integrates with trap at reltol 2e-4, nearer a tight run
       than gear at reltol 1e-4 (design notes 1.17).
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
       runs only around a decision. The comparator bench reads no wrong
       step at the three corners and the six crossings, now that each step
       stands on the trip point of its preset (R24). make sweep was not run
       in this landing (sweep_record).
   * - R18
     - medium
     - The comparator kicked the integrator output by about 45 mV in every
       FINE count.
     - Filtered inputs and a preamplifier between OUT and the latch.
     - comparator bench (kick_mv, kick_ref_mv, settle_lsb); offset bench.
     - Met at the three corners. kick_mv 0.32, 0.17 and 0.34 mV and
       settle_lsb 0.120, 0.134 and 0.036 at tt, ss_cold and ff_hot (CI).
       At ss, 1.32 V, 0 C settle reads 0.260 LSB against 0.2
       (crossed:comparator).

4. Review of the second circuit
===============================

The second circuit met every transistor row at the three locked corners,
but failed at ss, 1.08 V, 110 C. Its landed project was read block by block
by two reviewers with no part in it, and the revised hand-off was read by a
third. Each finding is entered with the test or run that covers it and its
status on the circuit of this landing. Figures marked CI come from the
clean-clone run recorded in the README; figures marked crossings come from
``tools/crossings.py`` on the same circuit (README section 4).

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 22 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R19
     - high
     - At ss, 1.08 V, 110 C every decision reached the sequencer after its
       sampling edge, so FINE read 0 counts and ZERR was raised (flagged
       896 for a charge of 927.9 LSB at 905dded). CMP_OUT also fed the
       state flops directly.
     - One capture flop on the rising edge of slot 7 feeds every
       next-state term. The comparator fires after the falling edge of
       slot 4 from a CMP_EN launched on the rising edge half a slot ahead,
       which gives the decision 15.625 ns (design notes 1.11).
     - comparator_margin at three corners; fullscale, ratio and comparator
       at the six crossings; logic bench cases with CMP_OUT changing at the
       capture edge; flow slack on CMP_OUT with its arrival from the
       comparator bench.
     - Met. Decision margin 10.86, 7.56 and 11.83 ns at tt, ss_cold and
       ff_hot (comparator bench, schematic comparator with kit flops) and
       7.39 ns at ss, 1.08 V, 110 C (the same bench at the crossings),
       against 1 ns. The 5 uA conversion there gives a code with no flag
       (crossings, README section 5). CMP_OUT slack at the slow corner in
       README section 3 (flow, routed).
   * - R20
     - high
     - ZERO ran 11 to 37 counts over ten offset samples, so e has a sigma
       near 8 LSB and four sigma leaves the ZERO lines.
     - At least 100 block-level mismatch samples measure e, and its
       dominant term is cut.
     - A make target of 100 samples with a named seed; the model's e term.
     - Mended (R31). make zero-spread, 100 samples at each of 0, 27 and
       110 C (seeds 1 to 100): e has a sigma of 2.53, 2.56 and 2.79 LSB and
       the comparator's trip point 0.79, 0.83 and 0.99 mV, so four sigma of
       e lies within -11.8 and +10.9 LSB, inside the ZERO lines.
   * - R21
     - medium
     - The ratio read -0.543 and -0.663 LSB at two crossings at 1.08 V,
       110 C, no mismatch.
     - Find whether the bench or the circuit causes it, and mend it.
     - ratio at the six crossings.
     - Mended (R32). The rail vhigh of the steering drivers drooped
       85 mV in a coarse run. Its feed and replica are doubled and drawn
       (design notes 1.17).
   * - R22
     - medium
     - cdsadc_unitgate sets every pulse edge but stays schematic with
       estimated loads.
     - Draw it with the same layout script, with a layout key and a row.
     - signoff's DRC and LVS; ratio_error on the extracted gates.
     - Open. Not drawn in this landing (unitgate_layout).
   * - R23
     - medium
     - The converter's options were never compared with a tight run, and
       five option sets moved the 5 uA code from 911 to 915.
     - Find where the charge converges with a series of tighter runs, then
       use one option set for the model and the agreement bench.
     - A recorded series of tight fullscale runs at tt.
     - Run. Seven option sets at 4.7 uA (design notes 1.16): the charge
       converges at 858.94 LSB, the CI options read 2.19 LSB high and
       reltol 3e-4 with chgtol 1e-14, the set of the model and agreement
       benches, 0.77 LSB low.
   * - R24
     - high
     - The trip point moves with the held decision, so a 1 uV step on the
       other side never flipped and read as late.
     - The trip point is found from each preset, each step stands on its
       own trip point, and the distance gets its own bound.
     - comparator bench: comparator_decisions, comparator_trip_distance.
     - Met. No wrong decision at the three corners or the six crossings.
       The trip points lie 0.012, 0.071 and 0.004 LSB apart at tt,
       ss_cold and ff_hot and at most 0.071 LSB at the crossings
       (comparator bench). The 0.1 to 0.2 mV seen before came from the
       bench's 20 mV presets (design notes 1.11).
   * - R25
     - high
     - The model and agreement benches add about 45 CPU minutes to a CI
       that already took 309 to 361 against 180.
     - The agreement bench may split its currents into parallel decks; the
       CPU budget stays open.
     - .ci/run's CPU and wall time in the README.
     - Open (cpu_budget). The clean-clone run at c3dc0d4 took 439.2 CPU
       minutes and 4953 s wall. The agreement bench took 2053 s wall with
       its three decks in parallel (84 CPU minutes), the model bench about
       7 CPU minutes a corner, and its planted fault reruns it at every
       corner.
   * - R26
     - high
     - The range lines left out the coarse slots that follow a decision in
       its count.
     - The lines carry 4P, and S is chosen with them.
     - coarse_landing_min in every converter run; the model's landing
       grid.
     - Met on the runs. With P = 3, S = 94 LSB meets the lines for o from
       -27.2 to -12.6 LSB (design notes 1.12). o read -15.3 to -22.9 LSB
       and FINE 16 to 68 counts over the three corners and six crossings at
       5 uA at the filter node. The latch reads o further out, and the
       model's grid lands COARSE 1 LSB below V_TF at k = 0.81 (R30).
   * - R27
     - medium
     - The first sequencer spent 2.27 ns of slow-library logic from
       CMP_OUT through the code sum and the 1023 compare, and START
       reached many flops without a synchroniser.
     - Sums and compares are registered in DONE, and START and the release
       of RST_N pass two flops.
     - The flow's slack from the captured bit to the state flops at the
       slow corner; the logic bench.
     - Met. 1.362 ns from the captured bit to every state flop at the slow
       corner, routed with a 5 % derate (the flow repairs to a 1 ns setup
       margin). The logic bench's abort and reset cases pass.
   * - R28
     - medium
     - Options compared on the code can leave the agreement row 2 LSB
       out.
     - Options are compared on the printed charge, within 0.25 LSB of a
       reltol 1e-4, chgtol 1e-14 run.
     - The recorded tight run against the CI options.
     - Open. Only reltol 3e-5 and chgtol 1e-15 lie within 0.25 LSB of the
       converged charge, at 73 CPU minutes a conversion, so the agreement
       row is printed beside the spread of 0.77 LSB (design notes 1.16,
       signoff/pending agreement_options).

5. Findings of the error model
==============================

The model's margin grid and the residue sweep, run for the first time in
this landing, found the two faults below, and the change that mends R29 was
read by one reviewer with no part in it, who worked its paths through the
sequencer and its testbench and found no fault in it. The architecture's
sections 2 and 5 still give one FINE limit of 96 counts; the sequencer and
README section 2 are ahead of them.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 22 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R29
     - high
     - With COARSE skipped, FINE counts the whole charge, up to k S plus
       the reading terms of the decision that ends INTEGRATE, about 97
       counts at tt and 121 at k = 1.24, against one FINE limit of 96. The
       residue sweep at tt converted 96.81 LSB with OVR raised and FINE at
       96. The range lines had no line for this case.
     - FINE may run 127 counts when COARSE was skipped and 96 after a
       coarse phase (design notes 1.14). The longest conversion stays at
       222 counts.
     - Logic bench cases at 110, 118, 119, 127 and 128 LSB; the model's
       grid_fine_alone_high row; fine_alone_high_linearity; make sweep.
     - Mended in the RTL. make sweep at tt reads 97 at 96.8 LSB with no
       flag. The model's grid gives 122 counts at most at tt, against 123,
       and 127 at ff_hot (signoff/pending); the mismatch of S is not in the
       grid. The routed slack from the captured bit to the state flops is
       1.252 ns at the slow corner (CI at c3dc0d4), against 1.362 ns before
       the change.
   * - R30
     - high
     - The latch decides on the filtered output 16 to 31 ns late, so the
       decision that ends COARSE reads the output -25 to -38 LSB off at
       ff_hot to ss_cold, not the -17 to -20 LSB that the decoder reads at
       the filter node and that S = 94 was chosen with. At k = 0.81 (bcs
       resistors and capacitors at 0 C) the model lands COARSE 1 LSB below
       V_TF, against the 4 LSB of the range lines.
     - Not mended. A faster path from the filter to the latch or S chosen
       again with the latch's o, which the FINE limit with COARSE skipped
       bounds from above.
     - The model's grid_landing row at every corner.
     - Open (signoff/pending, grid_landing).
   * - R31
     - high
     - At 110 C the trip point spread 6.5 mV and e 12.5 LSB, so ZERO ran
       out on some chips.
     - Preamplifier stages saturated, 4u/0.26u latch pair (design notes
       1.18).
     - zero_spread_hot rows, make zero-spread at 0, 27 and 110 C.
     - Mended.
   * - R32
     - high
     - At ff_hot a count inside a full-scale coarse run read down to
       -1.15 LSB, unseen by the lone-count deck.
     - vhigh feed and replica doubled, drawn (design notes 1.17).
     - Ratio rows on every count of a 28-count run.
     - Mended.
