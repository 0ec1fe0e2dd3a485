=========================================
cdsadc design notes
=========================================

1. Design failures
==================

Each failure met while the first circuit was built is kept here with its
cause and its fix. Figures come from schematic runs at the typical corner
unless a corner is named.

1.1 Sequencer
-------------

The failures of the sequencer and its d_cosim wrapper are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - EN rose 1.16 ns after the falling edge of CLK under ngspice.
     - d_cosim delays its outputs by 1 ns unless told otherwise.
     - ``delay=100p`` on the d_cosim model, 100 ps bridges.
   * - The synthesised sequencer drew 160 uW.
     - Yosys mapped each falling-edge flop with its own clock inverter and
       copied the clock-gate logic per flop.
     - One shared inverted clock, AND-type latch clock gates, ``opt_merge``
       after mapping, and the EN and CMP_EN flops clocked in slots 6, 7 and
       0 only. It now draws 127 uW, still above its 100 uW budget.
   * - Icarus reported unknown outputs that were known.
     - In Icarus 13 ``$isunknown`` on a concatenation returns 1.
     - The test uses ``(^{...}) === 1'bx``.
   * - Flops were never reset in the Icarus testbench.
     - A reset variable initialised in its declaration gives no edge at
       time 0.
     - RST_N is driven from an initial block.

1.2 Amplifier and dump buffer
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - The first-stage mirror starved the input pair, with 40 mV of
       apparent offset.
     - V_CMR is only 0.65 VDD, so a 6/4 um PMOS diode at 0.63 V pulled the
       drain of the input device below its tail.
     - A 24/2 um mirror in weak inversion, VSG about 0.45 V.
   * - The class-AB PMOS bias stack ran out of headroom at ss_cold and the
       floating PMOS turned off.
     - Two stacked PMOS diodes with body effect left 95 mV for their sink.
     - MPS2 and MFP sit in their own wells, and the stack is fed by a sink
       biased from a wide NMOS diode (VDSsat about 0.1 V).
   * - Amplifier offset sigma was 1.28 mV.
     - 1/2 um bias devices of the floating pair mismatch by 2.8 %, about
       70 nA that the input pair must absorb.
     - Larger bias devices (NMOS 3 x 1/8 um, PMOS 8/4 um), 0.72 mV.

1.3 Unit array and comparator
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - At ff_hot the summing-node switch went into triode.
     - With steering gates driven to VDD the switch node sits at VDD minus
       VGS, above V_CMR.
     - The drivers run from a replica rail ``vhigh`` that holds the switch
       node one VGS above VSS.
   * - The switch node dipped from 0.40 to 0.275 V at each pulse.
     - Both switches were briefly off because the SUM gate came one gate
       later.
     - Strong pull-up and weak 0.15/1 um pull-down drivers, so one switch
       always conducts. The worst dip is 0.36 V.
   * - The switch node stepped 18 mV between SUM and DUMP.
     - Drain-induced barrier lowering of minimum-length switches.
     - L = 0.3 um, 13 mV.
   * - The ratio bench read 0.054 LSB where a converged run reads 0.030 LSB.
     - The default truncation tolerance of ngspice.
     - ``trtol=1`` in the ratio deck.
   * - The comparator of the first cut had a systematic offset of +7 mV.
     - The NAND set-reset latch loaded its two inputs unequally, by the state
       it held. Kickback through the multiplexer resistance added 5 mV.
     - A latch set by PMOS devices, which stay off until their input has
       fallen by a threshold.
   * - With 0.3 pF after the reference multiplexer (kickback offset 1.4 mV),
       a zero-input conversion read 1 for 3.9 LSB of charge.
     - Each change of REF_SEL shared 0.3 pF charged to V_TC with V_TF, which
       pulled V_TF about 10 mV low at the start of FINE.
     - No capacitor after the multiplexer and a 4/1 um input pair. The 5 mV
       systematic offset that remains is common to ZERO and FINE.
   * - With hold switches that float the comparator gates during evaluation,
       a decision took more than 3 ns at tt.
     - The floating gates followed the falling tail node down to 0.3 V.
     - Rejected, the gates stay driven.
   * - With a current-limited 0.3/1 um tail and 2/1 um latch devices the
       latch did not resolve within 3 ns at tt.
     - Too little regeneration current.
     - Rejected, a 0.5/0.26 um tail and 2/0.5 um latch devices.

1.4 References
--------------

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - V_TF read 28.6 LSB above V_CMR where 22 were designed.
     - Charge of the 4 um PMOS switches of the switched-capacitor resistor,
       comparable with the 3.9 fC that 0.625 uA moves in one period.
     - 2 um switches, and the V_TF capacitor 1.3 times the formula. The
       spacings read 24.8 and 54 LSB at tt.
   * - After power-up V_CMR sagged and recovered over more than 1 us.
     - The hold and filter capacitors of V_TF and V_TC were returned to VSS,
       so charging them drew about 8 pC from the divider.
     - They are returned to V_CMR, so that power-up charges only the 10 to
       30 mV offsets.
   * - V_TF was still 23 mV low 1.9 us after power-up, and ZERO of the first
       conversion ran on a moving reference.
     - The input gates of the amplifier and dump buffer load the divider,
       whose 600 kohm settles them slowly.
     - A 300 kohm divider (4 uA), and START 2 us after the supply ramp in
       every whole-converter bench.

1.5 Conversion
--------------

The failures below are open. They stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - At full scale FINE ran 71 counts at tt and reached its limit of 88 at
       ss_cold.
     - During COARSE every slot carries a pulse, so the decision 1.5 ns after
       the slot-6 pulse catches the integrator recovering from it. A run of
       the fullscale deck at tt with the summing node saved shows SUM
       15.7 mV above V_CMR at the coarse decisions and 5 mV below it in FINE,
       while the capacitor voltage steps by 15.4 mV a count as it should. The
       output therefore reads about 21 LSB high, so COARSE stops early and
       lands far below V_TF. The plan assumed a lag of the other sign. The
       steering rail vhigh also droops 54 mV during COARSE.
     - Not fixed. The overshoot belongs in the spacing of V_TC below V_TF (or
       in a later decision point), measured at each corner.
   * - At ss_cold ZERO reached its limit of 48 counts.
     - V_TF sits higher above V_CMR at ss_cold, where the 2 um switches of
       the switched-capacitor resistor do not settle, and the comparator adds
       its systematic offset of 3 to 5 mV.
     - Not fixed.

1.6 Simulation
--------------

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - The whole converter took 278 CPU seconds for its first microsecond.
     - ``reltol=1e-4`` with Gear integration gave 37,000 accepted and 12,000
       rejected time points per microsecond on 264 PSP devices.
     - ``reltol=1e-3`` and ``chgtol=1e-13``, about 11,000 time points per
       microsecond. Trapezoidal integration stops with "timestep too small"
       at 1.442 us, so Gear is kept. The ratio bench keeps ``reltol=1e-4``,
       ``trtol=1`` and the default ``chgtol`` for its 0.1 LSB figure.
   * - The linearity run at ff_hot stopped with "timestep too small" at
       10.84 us, and its second input step fell inside an integrate window.
     - The input stepped at fixed times, but ZERO runs 19 counts at ff_hot
       and 36 at tt, so the conversions drift apart. The time step failure
       is not understood (``chgtol=5e-14`` was too slow to finish the check).
     - The input now steps on the VALID of each conversion, counted by a
       bench integrator, and every whole-converter run stops after its last
       VALID. The time step failure stays open.
   * - A ``.control`` expression with ``>`` wrote a file named ``0.6)``.
     - ngspice reads ``>`` in a control line as an output redirect.
     - ``gt`` in control expressions.
   * - Measures of one deck landed in the wrong plot.
     - Plot names such as ``ac1`` shift when an ``op`` runs first, and a
       ``let`` vector belongs to the current plot.
     - Results are carried between analyses in ``set`` variables.
   * - ``wrdata`` stopped a 16 minute run at its end.
     - ngspice has no ``i()`` vector for a current source.
     - The input current is read through a 0 V source in series.

1.7 Layout
----------

The failures met while cdsadc_refarray and cdsadc_amp were drawn are listed
below. Each was found by signoff's DRC or LVS on the drawn block, except
where its row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - Two PCell runs at once failed with a missing ``/tmp/*_pre.py``.
     - The kit's PCell library writes its preprocessed code under fixed
       names in /tmp.
     - Each PCell run gets its own ``TMPDIR``.
   * - pSD.b between neighbouring PMOS devices of the array.
     - Each PMOS PCell draws its own pSD, and neighbours sat under 0.31 um
       apart.
     - The script fills those gaps with pSD.
   * - LU.a in the PMOS row of the array.
     - n-taps only at the row ends left its middle more than 20 um from a
       tap.
     - A third n-tap in the middle, one XMPHIGH copy moved beside it.
   * - LU.b in the NMOS rows of the array, found outside signoff: the
       middle of the reference column lay 20.1 um from a p-tap.
     - p-taps stood only at the row ends, 40.2 um apart. The kit's deck
       marks only a device wholly out of reach, so signoff's DRC passed.
     - A p-tap on the axis, in the free middle column of the steering row.
       The farthest N+ active point is now 18.1 um from a p-tap, measured
       on the drawn GDS by a scratch script outside the project.
   * - M2.d and M4.d on via stacks.
     - 0.29 um middle pads are under the 0.144 um2 minimum area.
     - 0.39 um middle pads, and every track at least 0.6 um long.
   * - M1.b, M2.b, V1.a and V1.b between stubs of one net.
     - Stubs 0.14 to 0.3 um apart each got a via, and the vias merged into
       notches.
     - Stubs closer than 0.5 um share one via through a Metal1 bar.
   * - LVS found pnp devices and DRC gave pSD.i, Cnt.f and Act.b in the
       amplifier.
     - The n-tap offset of the PMOS row assumed an unmirrored frame, so the
       strip landed inside the actives.
     - The same local offset in both rows.
   * - INP to INN coupling of 11.8 fF in the amplifier.
     - The two port tracks ran side by side out to the cell edge.
     - Shorter tracks with INN between bias tracks, 3.4 fF.
   * - The extracted amplifier showed 0.5 to 0.7 dB more gain than its
       schematic.
     - The schematic wrote wide devices as one finger, and the models give a
       single 24 um finger a VSG 74 mV higher than the same width in
       fingers.
     - The schematic now writes ``ng`` as drawn, and matches the extracted
       gain.

1.8 Second circuit
------------------

The failures met while the references, comparator and amplifier were
reworked for the range plan are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - The amplifier's open-loop gain was 59.4 dB at ff_hot against 60 dB.
     - The input pair's output conductance (5.1 uS against 0.37 uS for the
       mirror), and at ff_hot GN near 0.23 V, which pushed MIN out of
       saturation.
     - Input pair 24u/3u in four fingers, MNO 18u/4u with MNS1 scaled to
       keep the class-AB current, zero resistor 20.8 kohm. 61.9 dB or more
       at every corner, extracted.
   * - Wider single-finger output and mirror devices lowered the gain to 36
       to 57 dB.
     - The single-finger model problem above raised VSG instead of lowering
       it.
     - Rejected. Devices are written in fingers.
   * - The comparator read a 1 mV input the wrong way at tt.
     - The StrongARM kick, about 260 mV common mode on the 360 kohm
       preamplifier outputs, met unequal drain capacitance (two steering
       drains on one side), about 11 mV differential.
     - A dummy steering drain on the other output and a second
       low-impedance stage ahead of the StrongARM.
   * - The comparator reversed decisions up to 1.8 mV at ff_hot and stopped
       the simulator near balance in its own testbench.
     - The StrongARM inputs hung on 240 kohm with gate capacitance only, so
       the drain swing coupled back and reversed the input difference while
       the pair still steered.
     - 40 fF cap_cmim on each latch input.
   * - The comparator testbench took 6.5 minutes a corner.
     - A free-running CLK and a 0.1 ns step limit.
     - CLK pulses only around each decision, 1 ns step limit.
   * - At 0.3 and 4.7 uA the codes read 9 and 7 LSB above their charge at
       tt, with FINE at 0 counts.
     - The filtered comparator reads the output about 18 LSB low at the
       coarse decisions (o = -17.6 to -18 at tt, -20.8 at ss_cold), so with
       S = 46 COARSE took one count too many and landed above V_TF.
     - S chosen again from the lines of the range plan for o from -26 to
       -5 LSB: S = 78 (V_CMR less V_TC 52 LSB).
   * - The decoder's LSB read 0.647 mV at tt where the FINE steps are
       0.48 mV.
     - V_CMR was still settling from power-up during ZERO, and the output
       rose with it.
     - The LSB is taken against V_TF, which moves with V_CMR.
   * - A fullscale run started 1 us after the supply ramp read 29 LSB above
       its charge at ss_cold, with ZERO at 14 counts.
     - V_CMR, behind its 300 kohm divider and 5 pF of decoupling, had not
       settled.
     - The fullscale bench keeps its 2 us start. The other benches start
       from the operating point.
   * - The operating point of the whole-converter benches was singular.
     - The bench's conversion counter node had only a capacitor and a
       current source.
     - 1 Tohm from the counter node to ground.
   * - With ``xtrtol=7`` the fullscale run never started a conversion.
     - The XSPICE truncation tolerance breaks the d_cosim interface.
     - Not used. The options stay as before.
   * - Whole-converter runs stop with "timestep too small; timestep =
       3.125e-22: cause unrecorded" about 1.25 ns after a falling edge of
       CLK, at the comparator's delayed clock edge (tt at 4.59 and
       4.69 us, ss_hot_low of the crossed corners).
     - Not found. A run with the sequencer missing stopped at the same
       instant with CMP_EN low, so it is no decision near balance. The
       comparator alone on the same clock ran through. ngspice records no
       node, as for a non-converging OSDI device.
     - Open. The replica's MOS gate loads (drain, source and bulk on VSS)
       were replaced by cmim, which let two reproduced offset runs through,
       but the next CI run still stopped at this edge in other runs.
       ``rshunt=1e12`` stopped earlier (1.59 us). A 0.2 ns step limit
       ran past that instant at the same CPU rate, which shows only that
       the stop depends on the step sequence. The comparator
       bench resolves every step at the three corners.
   * - The planted Miller fault of the amplifier was not caught.
     - The amplifier is simulated from its layout, and with capacitors cut to
       a tenth the layout script left a plate unconnected (singular
       operating point) or found no riser column.
     - The circuit fault moved to the dump buffer's Miller capacitor, which
       stays schematic (dumpbuf_phase_margin 16 to 42 deg when cut).

1.9 Simulator stops at the comparator
-------------------------------------

The "timestep too small" stops of design review R17 were taken apart in
this session on scratch decks outside the project: the comparator bench at
tt and ss_cold reduced to one transient, a periodic-clock copy of it
(CLK every slot, CMP_EN every other slot, 16 input levels 11 uV apart,
0.6 us each) and the linearity deck at tt cut at 0.9 us. Counts below are
stopped runs out of runs, on that periodic copy unless said otherwise.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - Runs stop about 1.3 ns (tt) to 2.7 ns (ss_cold) after a falling
       edge of CLK, at the replica's delayed edge or while the StrongARM
       regenerates; "cause unrecorded" in the whole converter, "trouble
       with node vdd" in the comparator bench.
     - ``set ngdebug`` prints "non-convergence, node vdd is nan". A copy
       of the kit's PSP source with a check on its currents and charges,
       compiled outside the project, showed why: within one Newton step
       from a sane iterate every comparator node jumped to hundreds of
       volts and the next to 1e8 V, where the junction model returns NaN.
       The linear solve at that step is near singular. Every shorter step
       fails the same way, so the time step shrinks to 1e-21 s. The same
       source compiled again gave a byte-equal OSDI file, so the kit's
       binary is not stale; KLU in place of the default solver stopped 13
       of 16 at ss_cold.
     - Open (R17); see the two rows below for what was changed and the
       row after for what was measured.
   * - Always-on weak keepers in the master-slave latch of the fire path
       and an SR latch whose 0.6u set devices overdrove 0.15u keepers.
     - Ratioed fights at the delayed edge: 12 of 16 periodic runs stopped
       at tt. Without the keepers, or with either pass gate's PMOS
       removed, none of 8 stopped; wider or longer keepers still stopped
       (4 of 8).
     - Clocked feedback, on only while its pass gate is off, and a static
       NOR latch. 0 of 16 stopped at tt over 1.6 us and the comparator
       bench at tt runs through, but at ss_cold 15 of 16 periodic runs
       still stop, now during regeneration.
   * - The whole converter still stops with the new latches: linearity at
       tt (8.89 us), and a fullscale run at ff_hot ran through but read
       COARSE 0 counts and FINE 96 (OVR and ZERR), a wrong coarse decision.
     - The steps across the delayed edge are about 0.3 ns at
       ``chgtol=1e-13``, since the charge error of a few-fF node stays
       under that tolerance, so the Newton steps start far from the
       answer.
     - Measured, not adopted (CPU against the R13 budget):
       ``chgtol=1e-14`` 0 of 16 at ss_cold at 3.3 times the time points,
       but the fullscale run at ss_cold still stopped (2.74 us) at 336 CPU
       s per simulated us; ``maxord=1`` (backward Euler) 0 of 16 at 4.5
       times, and the linearity deck ran past its stop at 2.6 times the
       CPU; a 0.1 ns step limit 1 of 16 at 2.2 times; ``cshunt`` of 1, 3
       and 10 fF on every node 6, 0 and 0 of 16, but with 3 fF the
       whole-converter runs still stopped (linearity at 0.84 us at tt and
       7.39 us at ff_hot, fullscale at 2.44 us at ff_hot and 7.34 us at tt)
       and only power ran through; ideal resistors in place of every rppd
       and rhigh still stopped 16 of 16.
   * - The comparator bench stopped at ss_cold with the new latches.
     - As above, inside the bench's 26 transients.
     - The bench sets ngspice's default ``chgtol=1e-14`` beside its own
       ``reltol=1e-4``, and then ran through at tt, ss_cold and ff_hot
       (190 to 225 CPU s a corner against about 130). Backward Euler
       (``maxord=1``) ran through at ss_cold and ff_hot but stopped at tt
       (60.8 ns), so it was not kept. The bench is short, so the CPU is
       affordable there.

1.10 The cure of the simulator stops
------------------------------------

The stops of 1.9 were taken up again on scratch copies of the linearity
deck cut at 0.9 us (tt and ff_hot), outside the project. A second copy of
the kit's PSP source, compiled outside the project, printed the time and the
terminal voltages of every Newton iterate beyond 3 V, so the size of the
worst iterate in a run could be compared between circuits even where the
run did not stop. Every such iterate in these runs was in the comparator.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - Once a step failed, every shorter step failed too, down to
       1e-21 s.
     - Read in the public ngspice sources (analysis/dctran.c,
       maths/ni/niiter.c, osdi/osdiload.c), not in the installed build:
       after a failed step the next Newton iteration starts from the last
       iterate of the failed one. The built-in MOS models predict their
       terminal voltages from past time points at that start; a model
       compiled through OSDI is evaluated at the last iterate, so a
       diverged iterate is where every retry starts. Raising the iteration
       limit (``itl4`` 100, 300 and 1000) stopped at the same instant.
     - A step must not diverge in the first place (the rows below).
   * - Iterates of hundreds of volts, in the slave latch's clocked keeper
       stack and the margin chain, then NaN.
     - Our reading: a latch's Newton matrix turns singular when the step
       comes near 1.5C/gm of its loop (gear, second order). With a few fF
       on a latch node and gm of 0.2 to 2 mS that step is 5 to 20 ps, well
       inside the range of steps the simulator takes, and the iterate runs
       away. Iterates of 5 to 15 V that recover come from the fast
       inverters after each weak stage and from the StrongARM's internal
       nodes.
     - Capacitance on every latch loop: 40 fF on each StrongARM output
       (10 fF before; 80 fF for one CI run, two rows below), 50 fF on each
       NOR latch node, 20 fF on each master and slave node. In the cut deck
       the largest iterate fell from 102 V (tt) and 138 V (ff_hot) with the
       10 fF outputs to 10.4 and 12.7 V;
       20 fF on the master and slave nodes were needed (10 fF reached
       1.2 kV at ff_hot); 150 fF on the StrongARM outputs gave 8.6 and
       14.8 V but left decisions at ss_cold unresolved at the sampling
       edge (offset 0.797 mV, five wrong steps).
   * - The clean-clone CI run at 8bf722e (40 fF on the StrongARM outputs,
       steps up to 0.25 ns) still stopped in three of 17 converter runs:
       fullscale at ss_cold (2.99 us), offset sample 5 (1.89 us) and power
       (3.84 us); every linearity run finished.
     - The printing copy stopped in the fullscale run at ss_cold at the same
       instant: the StrongARM outputs and the SR latch inputs ran to
       hundreds of volts within one step.
     - Cut copies to just past each stop, printing iterates beyond 3 V after
       0.2 us: fullscale at ss_cold, largest iterate 3.4e10 V (stopped) with
       40 fF and 0.25 ns, 6.6 V with 80 fF, 4.2 V with a 0.1 ns step limit
       (40 or 80 fF); offset sample 5 at 110 C, 28 V with 40 fF, 7.4 V with
       80 fF, and 20 V in 7 time points (against 74) with 40 fF and 0.1 ns.
       80 fF and steps of at most 0.1 ns in the converter benches
       (fullscale, linearity, offset, power) were both taken. 80 fF costs
       little on the comparator bench at ss_cold (offset 0.144 mV against
       0.035, five wrong steps against four, settle 0.206 against 0.209
       LSB); the step limit cost 56 % more accepted time points, 28 % more
       Newton iterations and 19 % more time in the cut deck at tt.
   * - The clean-clone CI run at e6716ce (80 fF, 0.1 ns) had no simulator
       stop in any of its 17 converter runs, but at ss_cold FINE read 0
       counts in every conversion: fullscale 864 for a charge of 911 LSB,
       linearity 416 and 832 for 456 and 858 LSB, and ZERR at 0.3 uA.
     - Our reading, not traced in a waveform (CMP_OUT is not saved): the
       first FINE decision came after the sampling edge, and the sequencer
       read the last COARSE decision. On the comparator bench at ss_cold
       the fire comes 2.83 ns after the falling edge, and the decision on
       its 1 uV step 3.35 ns later with 40 and 80 fF alike, against
       6.25 ns to the sampling edge; the larger capacitance slows the
       decisions on larger inputs, which the bench does not time, and in
       the converter CMP_EN comes later than on the bench.
     - Back to 40 fF, keeping the 0.1 ns step limit (75fe0c7). The timing
       margin at ss_cold is small either way (pending).
   * - The fire came 2.98 ns after the falling edge at ss_cold against the
       limit of 3.1 ns with those capacitors.
     - The 20 fF slave node behind a 0.3u pass gate.
     - A 0.6u pass gate: 2.83 ns.
   * - The replica and margin chain toggled every slot.
     - It was clocked by CLK alone. It drew 11 uA of the comparator's
       15 uA, and in the cut deck at tt, with its clock held low, the run
       took 35 % fewer Newton iterations and 24 % less time.
     - The PULSEB gate of the replica is a NOR of the buffered clock and
       chainoff = NOR(CMP_EN, slaveb): the chain rests as in the high phase
       of CLK (master latch open) until CMP_EN rises just after the
       falling edge of slot 6, and rests again once the falling edge of
       slot 7 has taken CMP_EN = 0 in. The comparator bench then needs a
       clock edge at its start, as the converter's running clock gives,
       to clear a fire that the operating point may leave on; without it
       the preset before the decision under test did not hold (seven
       wrong steps at tt).
   * - The ratio bench takes about 500 CPU seconds a sample at reltol 1e-4
       and chgtol 1e-14.
     - Measured, not changed: with the project's reltol 1e-3 and
       chgtol 1e-13 two samples at tt read 0.756 and 0.812 LSB against
       0.013 and 0.039 LSB with the bench's own options (R16).
     - None; the bench keeps its options.

Scratch runs with the gated chain and 150 fF on the StrongARM outputs (the
other capacitors as committed, the slave pass gate still 0.3u; ``signoff
sim`` of the project's benches, one corner each) gave: fullscale 914 at tt
in 5.30 us and 940 at ff_hot in 6.60 us, where the previous circuit stopped
at tt and read its first coarse decision the wrong way at ff_hot; all three
linearity conversions at tt (codes 54, 456 and 859 for charges of 54.1,
456.2 and 858.5 LSB, midscale error -0.5 LSB), the first linearity run at tt
to finish; power 254.9 uW at tt. The committed sizes (8bf722e) were then
checked with the printing PSP copy in the cut deck (largest iterate 10.4 V
at tt, 12.7 V at ff_hot) and the comparator bench; the CI run of the
committed circuit is in the README.

The clean-clone CI run at 75fe0c7 (40 fF on the StrongARM outputs, the
0.1 ns step limit, the gated chain) had no simulator stop in its 17
converter runs, and every conversion gave a code: fullscale 915, 913 and 941
at tt, ss_cold and ff_hot, linearity midscale errors of 0.0, 0.0 and 0.5 LSB,
input offset 0.091 to 0.52 LSB over ten samples at 110 C with ZERO 11 to 37
counts, power 252.0 uW (README).

1.11 Comparator hand-off
------------------------

The failures met while the comparator's decision was handed to the
sequencer with margin are listed below. Figures come from ``signoff sim``
runs of this landing unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - At ss, 1.08 V, 110 C the 5 uA conversion raised ZERR, and FINE ran
       0 counts (flagged code 896 for a charge of 927.9 LSB, fullscale deck
       at 905dded).
     - The comparator fired after the falling edge of slot 6, and CMP_OUT
       was sampled on the falling edge of slot 7 straight into the phase,
       count and flag flops. The decision on 1 uV ended 6.2 ns after the
       edge against 6.25 ns to the sampling edge, before any setup or the
       launch of CMP_EN, so every decision was read a count late. ZERR came
       from the check at the end of RESET, which read the output latch's
       state from power-up.
     - CMP_OUT goes into one capture flop on the rising edge of slot 7 and
       every next-state term reads that flop. The comparator fires after
       the falling edge of slot 4, the code sum and the 1023 compare are
       registered in DONE, every RESET count decides, and START and the
       release of RST_N pass two flops.
   * - With the fire after slot 5 and CMP_EN launched on the falling edge
       by the kit's flop, the slowest decision at ss_cold reached the
       capture flop 9.15 ns after the launching clock, -0.62 ns of margin
       against the capture edge less the slow Liberty's setup, and the fire
       came 3.26 ns after the falling edge against 3.1 ns (comparator
       bench with the kit flop, scratch runs of this landing).
     - The comparator's replica chain starts on CMP_EN's rise, so the
       flop's 0.49 ns clock-to-output added to the fire instant. The NOR
       output latch and output stage then took 2.9 ns for a 0 to 1
       decision and 4.1 ns for 1 to 0.
     - CMP_EN rises on the rising edge half a slot ahead of the falling
       edge, so the chain follows CLK as its replica intends, and the fire
       moved one slot earlier to after slot 4, which gives the decision
       15.6 ns to the capture edge. Three coarse slots then follow the
       decision (1.12).
   * - The trip point appeared to move 0.1 to 0.2 mV with the decision
       that the latch held.
     - The comparator bench preset the latch with V_TC 20 mV away, which
       moved the tail current and the kick on V_TF at the REF_SEL change,
       and its operating point sometimes left the slave latch of the fire
       path half way, so the comparator fired at random in the first
       nanosecond. ``$&`` substitution also rounded the input levels to
       about 1 uV.
     - Presets at 2 mV, an ``.ic`` on every latch, and input levels kept
       as vectors. The two trip points now lie within 0.08 LSB of each
       other at the three corners (comparator bench).
   * - A user who drops START on VALID aborted the next conversion in its
       RESET, so every later single conversion took the long reset.
     - VALID now follows DONE and START passes two flops, so the drop
       reaches the phase machine in the next RESET, and every abort set
       the long reset.
     - An abort in RESET passes on only that RESET's own length, because
       RESET has held the capacitor at its reset level.

1.12 Range plan with three coarse slots after the decision
----------------------------------------------------------

With the fire after the falling edge of slot 4, three coarse slots (12 LSB)
follow the decision in its count, so P = 3 in the lines of the range plan.
The coarse overshoot o was measured again with this timing (fullscale, 5 uA,
``signoff sim`` at 1713f32, schematic blocks with the extracted array and
amplifier):

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - o (LSB)
     - Code
     - Charge (LSB)
     - n_c
     - n_f
   * - tt
     - -17.78
     - 916
     - 915.25
     - 27
     - 52
   * - ss_cold
     - -19.97
     - 916
     - 914.19
     - 27
     - 52
   * - ff_hot
     - -16.95
     - 937
     - 937.48
     - 28
     - 41

With k from 0.80 to 1.24 the lines are:

- one coarse count: 0.80 S minus 32 at least 4, so S at least 45
- two or more: 0.80 S + o_min minus 12 minus 32 at least 4
- 1.24 S + o_max minus 12 at most 92

S = 94 LSB meets both for o from -27.2 to -12.6 LSB, which holds the three
corners above and the -24.1 LSB measured at ss, 1.08 V, 110 C on the second
circuit with a margin of 3 LSB. V_CMR less V_TC is therefore S less Z =
68 LSB (33.2 mV, 98.4 um of rppd in cdsadc_vref). The earlier overshoot of
the second circuit (-17.8 to -21.0 LSB, fire after slot 6, S = 78) is kept
in 1.8. The make crossings record in the README gives o, n_c and n_f at the
six crossings.

1.13 Sequencer flow and power
-----------------------------

The failures met while the sequencer was taken through the kit's stock
OpenROAD flow and its power taken from the routed netlist are listed below
(flow and power benches of this landing).

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - OpenROAD stopped on an assertion in timing-driven global placement.
     - The count clock was a generated clock with ``-edges`` alone on the
       gate's output.
     - The gated clocks are generated with ``-combinational`` as well.
   * - The captured bit reached the EN flop with 0.64 ns of slack at the
       slow corner against the 1 ns wanted.
     - About 2.2 ns of logic from the decision to EN's D pin (nine cells).
     - ``SETUP_SLACK_MARGIN = 1.0`` in the flow's repair, which gives
       1.36 ns. Computing each next-state term for both values of the
       decision from registers, so that the bit passes a single mux, would
       do it in the RTL and was not tried.
   * - The CMP_EN flop's path from the count-rate state was the worst setup
       path (0.69 ns), and the flow added cells on it.
     - The state launches on the falling edge of slot 7 and CMP_EN reads it
       on the rising edge of slot 4, 28.1 ns later, but the timer took the
       next fire-clock edge, 3.1 ns later.
     - A multicycle of 5 for setup and 4 for hold from the count clock to
       the fire clock, with its reason beside it in the SDC.
   * - The routed netlist's delays could not be read into Icarus.
     - Icarus's delay-file reader splits escaped names at their dots.
     - The netlist and SPEF names are rewritten to plain ones, with a check
       for collisions.
   * - Logic power read 360 uW from the routed netlist, about 485 uW in
       all against 400.
     - The clock tree builder used its default large buffers on the gated
       160 MHz clocks.
     - ``CTS_BUF_LIST = sg13g2_buf_2``: 258 uW, and 244 uW once the slot
       clock passed only the falling edges of slots 7 and 0 (total
       368 uW at tt).

1.14 FINE with COARSE skipped
-----------------------------

When the decision that ends INTEGRATE still reads the output above V_TC,
COARSE is skipped and FINE counts the whole charge. The range lines of 1.12
bound FINE only after a coarse phase. With COARSE skipped FINE runs up to
k S plus the reading terms of that decision (the rest of the window after
it and the comparator's lag), about 97 counts at typical and about 121 at
k = 1.24. The failure is listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ``make sweep`` at tt converted a charge of 96.81 LSB (0.5357 uA) with
       COARSE skipped, FINE stopped at its limit of 96 and OVR raised
       (flagged code 96). 92.78 LSB read 93 with FINE at 93 counts.
     - FINE had one limit of 96 counts, chosen for FINE after a coarse
       phase, and S = 94 LSB lets the charge with COARSE skipped exceed it
       at every corner where k S passes about 93.
     - FINE may run 127 counts when COARSE was skipped (``FINE_ALONE`` in
       the sequencer, chosen on ``coarse_count == 0``) and keeps 96 after a
       coarse phase. The longest conversion stays at 222 counts, because a
       skipped COARSE saves its 33. Logic bench cases at 110, 127 and 128
       LSB with V_TC far down; the model's grid row grid_fine_alone_high.

1.15 Error model
----------------

The model (``model/cdsadc_model.py``) runs the sequencer's phases count by
count on levels and steps taken from block simulations at the corner. Every
level is at the integrator output and counted from V_TF plus the
comparator's trip point. ZERO adds one unit step a count from the reset
level until the level passes 0, INTEGRATE removes the window's charge
(the input's own plus the window error), COARSE adds one coarse step a
count until its reading passes V_TC, and FINE adds the rotating unit steps
until the level passes 0 again. The code is 32 n_c plus n_f, with the
sequencer's limits and flags. The characterisation is split over three
modules, each running its own decks through the corner's header and cell
list.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Module
     - Deck and figures
     - CPU at tt (s)
   * - ``model/pulses.py``
     - The analog core through a scripted conversion of 23 counts in the
       sequencer's timing: the four unit steps, the coarse step inside a
       run and alone, the reset level, o and the INTEGRATE decision's lag
       as the latch reads them, and the kick.
     - about 250
   * - ``model/blocks.py``
     - V_CMR, V_TF, V_TC, the summing node and the dump level, C_int from
       an AC analysis, the window's charge error at 0, 2.5 and 5 uA, the
       leakage into SUM, and the integrator's noise from ``.noise``.
     - about 110
   * - ``model/comparator.py``
     - The trip point from 14 bisecting fires from a latch holding 0, and
       the comparator's noise from ``.noise``.
     - about 45

Levels are read as the charge level, OUT less (1 + r) times the summing
node's move, where r (about 0.017) is the summing node's own capacitance
against C_int. Without it the first ZERO and FINE steps read 1 to 3 % off.
The window error is read across the capacitor (SUM less OUT), because after
a 5 uA window SUM, OUT and the dump node move together by about 0.7 mV for
about 1 us. Its 10 Mohm share is scaled from the 4-count window to 28.

The latch decides on the filtered output 16 to 31 ns late (ff_hot to
ss_cold), so the decisions that end INTEGRATE and COARSE read 8 to 20 LSB
further out than the filter node that the converter benches' decoder
reads. The model takes the latch's readings: o is -31.2, -37.5 and -25.0
LSB at tt, ss_cold and ff_hot, against -18.5, -19.9 and -17.8 LSB at the
filter node. The FINE counts after a coarse phase in the CI conversions
(29 at 4.7 uA at tt) need the latch's o. The range lines of 1.12 were
drawn with the filter node's o, so the model's grid carries the
difference.

The model puts ZERO at 25 counts at tt where the converter runs 27. The
decisions of ZERO and FINE read the same threshold, so the code does not
move, but the grid's ZERO counts sit about two counts low. The cause was
not traced; the comparator's lag on the slot-0 step and the reset level
read 45 ns after the release (-12.22 mV) against the level in the scripted
sequence (-11.92 mV) are the candidates.

The agreement bench starts its three conversion decks together. In its
first run one of them hung in d_cosim's Icarus start-up after 12 CPU
seconds while the other two ran on, all three reading one sequencer image.
Each deck now reaches the image through a link of its own, as signoff links
it for each of its runs, and the next run of three went through. In the
clean-clone CI run at c3dc0d4 none of the three sequencers ran, because
ngspice folds a deck to lower case and the link was named by its absolute
path, which held capitals in that clone. The link is now named relative to
the deck's folder, and the bench fails when d_cosim cannot open the image.

Noise is an estimate, because ngspice has no periodic noise analysis and
the latch is dynamic. The integrator's noise at OUT is integrated from
50 kHz through the comparator's input low-pass (125 uV rms at tt) and the
comparator's from its latch inputs (88 uV rms at tt, 70 uV at ss_cold and
150 uV at ff_hot, model bench at cc8ac3d). A one-resistor ``.noise`` run
gives rppd's 4kTR to 1.000 at all three corners.

1.16 Simulator options against a tight run
------------------------------------------

The agreement row needs a transistor reference whose charge has converged.
One 4.7 uA conversion (the fullscale deck from its operating point, tstart
0.4 us, tt) was run at seven option sets (``signoff sim`` with scratch
configurations, this landing's circuit, schematic blocks with the extracted
array and amplifier). The charge is the decoder's, the code plus both
residues.

.. list-table::
   :header-rows: 1
   :widths: 36 14 10 16 12 12

   * - Options (all gear)
     - Step limit
     - Code
     - Charge (LSB)
     - Against the tightest
     - CPU (s)
   * - reltol 1e-3, chgtol 1e-13 (the configuration's)
     - 0.1 ns
     - 861
     - 861.13
     - +2.19
     - 834
   * - reltol 1e-3, chgtol 1e-13
     - none
     - 859
     - 859.68
     - +0.74
     - 701
   * - reltol 3e-4, chgtol 1e-14
     - none
     - 858
     - 858.17
     - -0.77
     - 1,470
   * - reltol 1e-4, chgtol 1e-14
     - 0.1 ns
     - 859
     - 858.65
     - -0.29
     - 2,135
   * - reltol 1e-4, chgtol 1e-14
     - none
     - 859
     - 858.65
     - -0.29
     - 2,033
   * - reltol 3e-5, chgtol 1e-15
     - 0.1 ns
     - 859
     - 858.94
     - 0
     - 4,534
   * - reltol 3e-5, chgtol 1e-15
     - none
     - 859
     - 858.94
     - 0
     - 4,398

"None" means the deck's own time step of 0.25 ns. CPU is the user time of
each ``signoff sim``, run nine to twelve at once on eight cores. The two
tightest runs agree within 0.002 LSB, so the charge has converged at about
858.94 LSB, and the step limit stops mattering from reltol 1e-4 down. Only
reltol 3e-5 lies within 0.25 LSB of it, at about 73 CPU minutes for each
conversion, so no affordable set does. The model's characterisation and the
agreement conversions use reltol 3e-4, chgtol 1e-14 and trtol 1 with a
0.25 ns step, which reads 0.77 LSB low at 4.7 uA. The characterisation
also needs trtol 1, which the converter decks get from their XSPICE parts:
without it the unit step at ss_cold moved 1.6 % and the ratio 0.34 LSB.

1.17 Coarse to fine ratio at ff_hot
-----------------------------------

A coarse count inside a coarse run carried less charge than 32 fine pulses
at ff_hot, and the model's INL read 2.55 LSB there, while ratio_error passed
at tt. The figures below come from ``signoff sim`` of the ratio bench at two
mismatch samples a corner on the extracted array, and from one scratch run
of its deck on the schematic at ss_cold with the array's nodes saved.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - At ff_hot a coarse count inside a 28-count run read -0.86 to
       -1.15 LSB and a lone one -0.65 to -0.84 LSB.
     - In a coarse run the steering drivers drew most of the 10 uA that
       fed the rail vhigh, so vhigh fell by 85 mV (0.668 to 0.582 V at
       ff_hot). The pull-up of the rising steering gate runs from vhigh
       and has least overdrive at ff_hot, so the SUM switch turned on
       about 0.2 ns late.
     - Feed and replica doubled to 20 uA (XMPHIGH 4u/2u m=4, XMSWREP m=2,
       XMSWBOT 2u/2u m=4) and drawn. vhigh now falls 26 mV in a run
       (schematic, ss_cold). Counts inside the run read -0.18 to -0.27,
       0.12 to 0.14 and 0.21 to 0.24 LSB at ff_hot, tt and ss_cold, lone
       counts -0.21 to -0.27, 0.075 to 0.078 and 0.15 to 0.18 LSB.
   * - ratio_error passed while counts inside a run missed.
     - The deck took one lone coarse count, where the droop has hardly
       built up, and its mismatch run held only tt.
     - The deck also runs 28 coarse counts, as COARSE at full scale, and
       every count inside the run is judged beside the lone one.
       ratio_error_corners holds the mismatch run at ss_cold and ff_hot.
   * - Read from the output, counts inside a run scattered by 0.15 LSB,
       and one count read 0.2 LSB high at every corner.
     - The summing node sits 1.6 mV above V_CMR at rest and 3.7 mV in a
       coarse run, with slot ripple, and takes several counts to return.
     - The deck samples the capacitor voltage, out minus sum. Counts
       inside a run then agree within 2 uV.
   * - Attempts on the rail: wider driver pull-ups and four times the
       decoupling, on patched copies of the extracted array.
     - Neither changes the feed, so the droop stays. Wider pull-ups gave
       -0.86 LSB, and more decoupling -0.95 LSB with the error delayed
       over about three counts (pulse characterisation of the model).
     - Rejected. A feed of 15 uA read -0.18 to -0.27 LSB inside a run at
       ff_hot from the output, against -0.69 to -0.96 before and -0.05
       to 0.02 with 20 uA, so 20 uA was kept.
   * - CI at cc8ac3d did not finish in 7200 s.
     - The 30 ratio runs, each with the whole comparator on the output,
       took 418 of 1057 CPU minutes and delayed the benches queued after
       them.
     - The deck carries the comparator's input filter and input pair only
       (b191397). CI at 39e2e79 then ended the spec check but was stopped
       in the faults check.
   * - CI at 39e2e79 did not finish in 7200 s.
     - A ratio run still took about 290 s alone at tt at reltol 1e-4 with
       gear. The model bench ran its decks one after another (about 850 s
       a corner, 600 of them the pulse deck), in the spec check and again
       for the vref fault in the faults check.
     - The ratio deck integrates with trap at reltol 2e-4 (table below):
       two thirds of the Newton iterations, and nearer a tight run. The
       model's pulse deck runs in a thread beside its other decks. The
       clean-clone run at 44706d8 took 6702 s on this machine (spec check
       6033 s, faults 559 s); ratio runs 216 to 300 s, model 542 to 634 s.
   * - Tried for CI time: the converter decks at their own 0.25 ns step,
       without the 0.1 ns limit.
     - Two of five offset samples at 110 C stopped with a timestep too
       small (``signoff sim``, scratch); fullscale at ss_cold and power at
       tt ran through.
     - Rejected; the 0.1 ns limit of 1.10 stays.

The ratio deck's options were chosen on its nominal deck at each corner
(scratch runs of the deck that ``signoff sim`` writes, run at once with up
to eleven others). Errors in LSB, the lone count and the mean of the counts
inside the run; iterations in thousands.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Options (trtol 1, chgtol 1e-14 unless named)
     - tt
     - ss_cold
     - ff_hot
   * - gear, reltol 3e-5, chgtol 1e-15 (reference)
     - 0.041, 0.094
     - 0.086, 0.136
     - -0.280, -0.261
   * - gear, reltol 1e-4 (before)
     - 0.073, 0.129; 194
     - 0.151, 0.210; 195
     - -0.254, -0.230; 197
   * - trap, reltol 1e-4
     - 0.060, 0.112; 152
     - 0.108, 0.163; 149
     - -0.275, -0.255; 156
   * - trap, reltol 2e-4 (taken)
     - 0.055, 0.108; 127
     - 0.089, 0.135; 121
     - -0.272, -0.257; 128

At tt, gear at reltol 2e-4 read 0.092 and 0.151, and gear at reltol 1e-4
with chgtol 1e-13 0.143 and 0.202; a 0.5 or 1 ns print step in place of
0.2 ns moved the figures by about 0.01 LSB and saved 6 % of the time.

1.18 ZERO at 110 C over mismatch
--------------------------------

The comparator's trip point spread 2.4 times more at 110 C than at 27 C,
so e, where ZERO lands, left the ZERO lines on some samples at 110 C. The
figures below come from ``signoff sim`` of the zero_spread and comparator
benches and from scratch runs of the model's trip deck over seeds 1 to 30
(trip point in mV, 14 bisecting fires), all at tt unless a corner is
named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The zero_spread rows at 110 C read a sigma of e of 12.5 LSB against
       4.2 and one sample at 22.2 LSB against 19.76 (10 samples). The trip
       point spread 3.3 mV at 27 C and 6.5 mV at 110 C over 30 samples.
     - The first stage's input pair and its 0.5u/1u steering devices sat in
       triode (VDS of 50 mV at tt, 14 mV at ss_cold), so the first stage
       gained 3.5 at 27 C and 2.4 at 110 C, and the two stages 16 and 7.5.
       With mismatch on one group at a time, the StrongARM's 1u/0.13u NMOS
       latch pair gave 4.8 mV of the trip spread at 110 C (about 45 mV at
       the latch inputs), the preamplifier 1.85 mV and the latch's input
       pair 0.85 mV. The latch's share grows as the preamplifier's rhigh
       loads and gm/ID fall with temperature.
     - Steering devices 4u/0.5u in weak inversion, so the input pair keeps
       0.13 V of VDS or more at every corner, 260 kohm first-stage loads, a
       4u/1u second-stage pair and a 4u/0.26u NMOS latch pair. The stages
       gain 8.6 and 40 at 27 C and 5.8 and 18.6 at 110 C. make zero-spread
       (100 samples at each of 0, 27 and 110 C) reads a trip point sigma of
       0.79, 0.83 and 0.99 mV and a sigma of e of 2.53, 2.56 and 2.79 LSB.
       The preamplifier's input pair (0.79 mV at 110 C in the group runs)
       and loads (0.58 mV) now lead.
   * - Attempts on the NMOS latch pair alone, mismatch on that pair only,
       110 C, with the old preamplifier: 1u/0.5u gave 2.9 mV, 2u/0.5u
       1.42 mV and 2u/1u 1.47 mV. With the new preamplifier, full mismatch:
       2u/0.5u 1.14 mV, 2u/0.26u 1.14 mV, 3u/0.35u 1.02 mV and 4u/0.26u
       0.99 mV. Wider 1u/176u loads gave 1.16 mV, and a 48u/2u input pair
       1.08 mV with one of 30 trip decks stopped by a singular operating
       point, so neither was kept.
     - The latch pair's VTH spread (11 mV at 1u/0.13u) and the length
       spread of a minimum device, referred through the low preamplifier
       gain.
     - 4u/0.26u with the preamplifier fix above.
   * - make zero-spread lost one trip deck in 100 to "timestep too small"
       about 0.2 ns after the fire edge ("trouble with node vdd";
       ``set ngdebug``: node vdd is nan): sample 58 at 0 C with a 2u/0.5u
       NMOS latch pair, sample 32 at 27 C with 4u/0.26u, and sample 86 at
       0 C with 4u/0.26u and 20 fF on the internal nodes.
     - The Newton runaway of 1.9 and 1.10, at the fire edge, where the
       StrongARM's internal nodes fall by half a volt within one step. The
       trip deck ran at the converter benches' chgtol of 1e-13. Fired 80
       times within 20 uV of its own trip point, the three samples stopped
       7, 7 and 10 times.
     - The trip deck runs at chgtol 1e-14, as the comparator bench does,
       and the three samples then stopped in none of their 80 fires, at
       about the same CPU. 20 fF cmim on each internal node (nodep, noden)
       is kept, because it alone cleared samples 58 and 32 at chgtol
       1e-13 and so lowers the risk in the converter benches.
   * - make zero-spread lost 1 to 3 levels or trip decks in 100 at each
       temperature to "singular matrix", which the model's runner counted
       as a failed run although the operating point was then found by gmin
       or source stepping. In one trip deck at 0 C (sample 19) every
       stepping failed and the operating point fell back to a transient
       one, which the runner did not refuse for the trip deck.
     - The warnings named the unit gates' latch and pulse nodes, the
       comparator's output latch and the amplifier's Miller zero nodes.
       Skipping the plain Newton start or 1 Tohm from every node to ground
       moved them to other samples.
     - The runner now refuses a transient operating point in every deck
       and lets a singular matrix on the way to an operating point pass.
       The core and trip decks give Newton the idle logic levels as a
       ``.nodeset`` and start the output latch at 0, after which sample 19
       found its operating point by gmin stepping.
