# cdsadc

cdsadc is a current-input cascaded dual-slope ADC for IHP SG13G2, built with
sg13_lv devices only. It converts a 0 to 5 uA sensor current into a 10-bit
code within 12 us from one 1.08 to 1.32 V supply, between 0 and 110 C. The
input is integrated onto a 16 pF cap_cmim for 28 counts of 50 ns, then removed
again by current pulses from four matched unit sinks, first in coarse counts
and then in fine counts.

A coarse count switches all four units on for the eight 160 MHz slots of a
count, and a fine count switches one unit on for one slot. Every pulse is the
high phase of the same clock through the same per-unit gate, so one coarse
count holds exactly 32 fine pulses with the same edges, and the 32:1 ratio is
set by time and count. The fine pulse rotates through the four units, one per
count, so that their mismatch averages out. Idle units are steered into VDD.

## 1. Block diagram

The analog core and the sequencer are delivered as two macros on one supply.

```
            IBIAS                         CLK (160 MHz)
              |                              |
   +----------v-----------+   EN[3:0]   +----v------------------+
   | cdsadc_refarray      |<------------|                       |
   | 4 unit sinks, gates, |             |  cdsadc_seq           |
   | steering to SUM/VDD  |             |  (SystemVerilog)      |
   +----------+-----------+   IN_SEL    |  RESET ZERO INTEGRATE |
              | SUM        +------------|  COARSE GAP FINE DONE |
   IIN --[cdsadc_inswitch]-+            |                       |
              |      \                  |                       |--> CODE[9:0]
              |       +--> DUMP <-[cdsadc_dumpbuf]              |--> VALID OVR ZERR
              |                         |                       |
     +--||----+  16 pF cap_cmim         |                       |
     |  [cdsadc_reset] <-- INT_RST -----|                       |
     +--[cdsadc_amp]--> OUT             |                       |
                         |              |                       |
   [cdsadc_vref] V_CMR, V_TF, V_TC      |                       |
                         |   REF_SEL    |                       |
                 [cdsadc_comparator]<---| CMP_EN                |
                         |              |                       |
                         +--- CMP_OUT ->|                       |
                                        +-----------------------+
```

## 2. Ports

The analog core (cdsadc_core) has the ports listed in the following table.

| Port | Direction | Function |
|---|---|---|
| IIN | in | sensor current, 0 to 5 uA into the pin, held near V_CMR = 0.65 VDD |
| IBIAS | in | 2.5 uA bias current into the pin |
| CLK | in | 160 MHz pulse clock, 50 % duty |
| EN[3:0] | in | unit enables, taken while CLK is low |
| IN_SEL | in | 1 steers IIN to the summing node, 0 to the dump buffer |
| INT_RST | in | 1 shorts the integrating capacitor |
| REF_SEL | in | 0 selects V_TC, 1 selects V_TF |
| CMP_EN | in | raised on a rising edge of CLK for one slot: the comparator fires 1.1 to 3.0 ns after the falling edge that follows, and its replica chain runs only then |
| CMP_OUT | out | 1 when the integrator output is above the selected threshold, held until the next fire |
| VDD, VSS | supply | 1.08 to 1.32 V |

The sequencer (cdsadc_seq) takes CLK, RST_N, START and CMP_OUT and drives the
core inputs, CODE[9:0], VALID, OVR and ZERR. RST_N is asserted at once and
released through two flops, and START passes two flops on the count clock.
A conversion starts on the count after START is seen high and repeats while
START stays high. Dropping START ends the conversion at the count after it is
seen, with INT_RST held. The phases are RESET (3 counts, 6 after OVR, ZERR or
a conversion aborted after RESET), ZERO (up to 56), INTEGRATE (28), COARSE
(up to 33), GAP (2), FINE (up to 96 after a coarse phase, up to 127 when
COARSE was skipped) and DONE (1). DONE forms CODE = 32 n_c +
n_f, saturated at 1023, and VALID is high for the count after it, with CODE,
OVR and ZERR changing on its rising edge. The longest conversion is 222
counts (11.1 us) from RESET to VALID, and up to three counts more from
START.

The comparator fires after the falling edge of slot 4 of a count (slots are
numbered from the count boundary, which is the falling edge of CLK that ends
slot 7). CMP_EN is launched on the rising edge of slot 4, half a slot ahead,
so the comparator's replica chain starts on the CLK edge and not on the
sequencer's clock-to-output. CMP_OUT enters one capture flop on the rising
edge of slot 7, 15.625 ns after the fire's edge, and every next-state term
reads that flop. The state flops and EN for slot 0 take the falling edge of
slot 7. Every RESET count decides, so the comparator's output latch holds a
real reading before the one that counts at the end of RESET. The hand-off
budgets, counted from the falling edge of CLK at the core and taken into
flow/cdsadc_seq.sdc, are listed below.

| Signal | Budget | Source |
|---|---|---|
| CMP_OUT | settles at most 9.7 ns and changes at the earliest 1.0 ns after the falling edge of slot 4 | comparator bench, 7.22 ns at ss_cold and 7.39 ns at ss, 1.08 V, 110 C; earliest fire 1.07 ns at ff, 1.32 V, 0 C (comparator bench at the crossings) |
| CMP_EN rise | at least 0.02 ns before the falling edge of slot 4 | handoff bench, latest rise that keeps the fire within 10 ps, worst of three corners (comparator bench: 0.124 ns at ss_cold) |
| CMP_EN fall | at most 0.97 ns after the falling edge of slot 5 | handoff bench, ff_hot |
| EN[3:0] | at most 2.62 ns and at the earliest 0.33 ns after the falling edge | handoff bench, ss_cold (full pulse width) |
| IN_SEL | within half a slot of the count edge | both edges come from one flop, so the window keeps its 28 counts |
| INT_RST, REF_SEL | within one slot | the next decision is about 33 ns later |

The fire slot sets how many coarse slots still follow a decision in its count
(P = 3), and with it the coarse threshold: V_TF sits Z = 26 LSB above V_CMR
and V_TC sits S = 94 LSB below V_TF. Both come from quarter-unit current
copies through rppd resistors, so in LSB they follow rppd times cap_cmim. The
range plan and the measured overshoot behind S are in doc/design_notes.rst
1.12.

## 3. Results

The figures below come from the clean-clone run of `.ci/run` at commit
e126db0 on this machine (8 cores). cdsadc_refarray and cdsadc_amp are
simulated from their extracted layouts (capacitance only); every other block
is its schematic with junction areas and estimated wire loads, the
comparator bench launches CMP_EN and loads CMP_OUT with the kit's own flop
at transistor level, and the sequencer runs in d_cosim. The logic and flow
rows come from the RTL in Icarus and the routed sequencer. The limits are
the specification's. The run ended SIGNOFF PASS for the drawn core and
SIGNOFF OPEN for the converter. The failed rows (the model's range margins)
stand in signoff/pending, and the three planted faults were caught.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| midscale_linearity (LSB) | within 2 | 0.0 | 0.0 | 0.5 | met |
| conversion_time (us) | at most 12 | 6.71 | 6.76 | 5.61 | met |
| fullscale_code | 768 to 1022 | 908 | 908 | 917 | met |
| fullscale_code_typical | 806 to 986 at tt | 908 | | | met |
| ratio_error (LSB), 10 samples at tt, extracted array | within 0.5 | 0.032 to 0.160 | | | met |
| ratio_error_corners (LSB), 10 samples at ss_cold and ff_hot, extracted array | within 0.5 | | 0.081 to 0.218 | -0.354 to -0.168 | met |
| input_offset (LSB), 10 samples at tt, 110 C | within 2 | 0.215 to 0.443 | | | met |
| power (uW) | at most 400 at tt | 382.60 (137.60 analog, 245.00 logic) | | | met |
| phase_margin (deg), worst of 0 and 110 C | at least 55 | 65.0 | 65.9 | 62.2 | met |
| dumpbuf_phase_margin (deg), worst of 0 and 110 C | at least 55 | 76.4 | 84.3 | 70.5 | met |
| logic_failures, logic_checked, logic_reset | 0, at least 200, 0 | 0, 241, 0 | | | met |
| flow_violations, flow_setup_slack (ns), flow_hold_slack (ns) | 0, at least 0, at least 0 | 0, 0.791, 0.074 | | | met |
| inl (LSB), model | at most 1 | 0.431 | 0.758 | 0.397 | met |
| inl_stretch (LSB), model | at most 0.5, printed | 0.431 | 0.758 | 0.397 | stretch, missed at ss_cold |
| model_agreement (LSB) | at most 1 at tt | 1 | | | met |

The ratio rows take every coarse count of the ratio bench: one lone count
between quiet counts, and the 27 counts inside a run of 28 coarse counts, as
long as COARSE at full scale. Each is held against 32 rotated fine pulses
of the same run, read as the integrating capacitor's voltage. The lone count
reads 0.032 to 0.093, 0.081 to 0.138 and -0.352 to -0.211 LSB at tt,
ss_cold and ff_hot, and the counts inside the run 0.084 to 0.160, 0.136 to
0.218 and -0.354 to -0.168 LSB. The deck carries the comparator's input
filter and input pair on the output, and integrates with trap at reltol
2e-4, which reads within 0.015 LSB of a reltol 3e-5 run of the nominal deck
at each corner (design notes 1.17).

The project's own rows are met in every run. They are listed below.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ZERO counts, fullscale and linearity | 4 to 52 | 27 | 28 to 29 | 27 |
| ZERO counts, offset samples at 110 C | 4 to 52 | 25 to 34 | | |
| FINE counts, most | at most 92 | 44 | 53 | 43 |
| FINE counts after a coarse phase, fewest | at least 4 | 22 | 37 | 21 |
| comparator_kick (mV) | at most 2 | 0.25 | 0.18 | 0.35 |
| comparator_settle (LSB) | at most 0.2 | 0.040 | 0.125 | 0.030 |
| comparator_fire (ns after the falling edge) | at most 3.1 | 1.65 | 2.67 | 1.34 |
| comparator_offset (mV) | within 1 | -0.020 | -0.022 | -0.012 |
| comparator_decisions (wrong steps) | 0 | 0 | 0 | 0 |
| comparator_margin (ns) | at least 1 | 10.86 | 7.56 | 11.83 |
| comparator_trip_distance (LSB) | at most 0.2 | 0.012 | 0.071 | 0.004 |
| zero_spread_hot, e of 10 samples at 110 C (LSB) | -16.8 to 19.76 | -4.98 to 2.49 | | |
| zero_spread_hot_sigma (LSB) | at most 4.2 | 2.61 | | |

The conversions of the run are listed below (schematic blocks with the
extracted array and amplifier). o is the coarse overshoot, the reading error
of the decision that ends COARSE with the three slots after it taken out.

| Run | Input (uA) | Code | Charge (LSB) | ZERO | n_c | n_f | o (LSB) |
|---|---|---|---|---|---|---|---|
| fullscale tt | 5.0 | 908 | 907.76 | 27 | 27 | 44 | -18.5 |
| fullscale ss_cold | 5.0 | 908 | 906.14 | 28 | 27 | 44 | -20.8 |
| fullscale ff_hot | 5.0 | 917 | 917.33 | 27 | 28 | 21 | -17.5 |
| linearity tt | 0.3, 2.5, 4.7 | 54, 454, 854 | 54.20, 454.12, 853.96 | 27 | 0, 13, 26 | 54, 38, 22 | -18.5 |
| linearity ss_cold | 0.3, 2.5, 4.7 | 53, 453, 853 | 55.24, 453.73, 853.31 | 28 to 29 | 0, 13, 25 | 53, 37, 53 | -20.9 |
| linearity ff_hot | 0.3, 2.5, 4.7 | 55, 459, 862 | 55.43, 459.11, 862.52 | 27 | 0, 13, 26 | 55, 43, 30 | -17.6 |

The comparator bench finds the trip point from a latch holding 0 and from one
holding 1, and steps the input 1 uV to 10 mV beyond the trip point that
applies. The slowest of these decisions reaches the capture flop 3.93,
7.22 and 2.96 ns after the falling edge of slot 4 at
tt, ss_cold and ff_hot, which leaves the margins of the table before the
capture edge 15.625 ns later, after the slow Liberty's largest setup of
sg13g2_dfrbp_1 (0.838 ns). CMP_EN must rise at least 0.063, 0.124 and
0.022 ns before the falling edge for the fire to stay within 10 ps, against
2.7 to 2.9 ns with its launch on the rising edge of slot 4.

The sequencer's logic bench runs the RTL once in Icarus against a
behavioural core whose comparator decides a set delay after the fire. Each
conversion's code, OVR, ZERR and length in counts are compared with a
reference that the testbench computes from the charge, the thresholds and
the conversion sequence. The cases cover 0 uA and the range at three reset
levels, charges 0.4 LSB either side of every multiple of 32 LSB and 0.3 LSB
either side of every step of the COARSE count up to its limit, full scale,
code 1023, over-range by the sum and by the COARSE limit, ZERR from an early
decision and from the ZERO limit, the FINE limit, COARSE landing above V_TF,
START dropped and RST_N asserted in every phase, and single decisions whose
CMP_OUT changes exactly at the capture edge or after it. A decision at the
capture edge may be read in its own count or one count later, and either is
accepted. The same run counts every output bit seen as X or Z from the
power-up reset on; with the reset left out it counts 20 of the 21 output
bits. The run takes about 20 CPU seconds. The planted fault
seq_fine_exit_cmp_out ends FINE on CMP_OUT instead of the captured decision
and is caught by logic_failures.

The sequencer is routed by flow/flow.py through the kit's stock OpenROAD
flow in 448 cells with no violation, in about 320 CPU seconds. It is timed
with one Liberty corner loaded at a time (slow 1.08 V, 125 C and fast
1.32 V, -40 C), a 5 % derate and the routed SPEF. Its slack figures are
listed below.

| Figure (ns) | slow | fast |
|---|---|---|
| Setup slack | 0.791 | 1.852 |
| Hold slack | 0.191 | 0.074 |
| CMP_OUT to the capture flop, setup | 5.619 | |
| Captured bit to the state flops, setup | 1.252 | |

The power row takes the sequencer from the routed netlist, simulated in
Icarus with its typical delays and one full-scale conversion's activity, and
read by OpenSTA with its SPEF (245 uW). The power bench routes the sequencer again in its own
folder, because benches share no results.

The drawn blocks pass signoff's DRC and LVS (`signoff run signoff/core.toml`,
SIGNOFF PASS in the same run), and the planted layout fault is caught by LVS.
Their own rows are listed below.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| unit_rout (Mohm), extracted array | at least 10 | 227 | 156 | 57.6 |
| amp_gain (dB), extracted amplifier | at least 60 | 62.6 | 61.9 | 62.0 |

| Block | Area (um2) | Picture |
|---|---|---|
| cdsadc_refarray | 2688.6 | ![cdsadc_refarray](doc/layout_refarray.png) |
| cdsadc_amp | 5626.4 | ![cdsadc_amp](doc/layout_amp.png) |

The clean-clone run at e126db0 took 4140 s wall and 410.0 CPU minutes
(spec check 3620 s, faults check 437 s), against the budget of 180 CPU
minutes for the whole of CI (open, cpu_budget). The same decks at 44706d8,
whose circuit lacks only one substrate tie, took 6702 s and 701.6 CPU
minutes here on another day: run times on this machine vary that much from
day to day. The wall time of each run of e126db0, taken
from the times of its first and its last file, is given below; up to eight
runs share the eight cores. The agreement bench starts among the last and
ends the spec check alone.

| Bench | Runs | Wall time per run (s) |
|---|---|---|
| linearity | 3 | 1649 (tt), 1727 (ss_cold), 1863 (ff_hot) |
| fullscale | 3 | 778 (tt), 801 (ss_cold), 679 (ff_hot) |
| ratio, extracted array | 30 | 123 to 178 |
| offset, 110 C | 10 | 302 to 641 |
| model, the pulse deck beside the others | 3 | 333 (tt), 351 (ss_cold), 402 (ff_hot) |
| agreement, three decks in parallel | 1 | 1557 |
| power, with the flow | 1 | 1095 |
| comparator | 3 | 282 (tt), 288 (ss_cold), 222 (ff_hot) |
| zero_spread, 110 C | 10 | 52 to 67 |
| flow | 1 | 274 |
| logic | 1 | 21 |
| loop, dump_loop | 12 | AC analyses |

The residue sweep is recorded in section 4.

## 4. Error model

The Python model (`model/cdsadc_model.py`) runs the sequencer's phases count
by count on levels and steps taken from block simulations at the corner.
ZERO adds one unit step a count from the reset level until the comparator
reads above V_TF, INTEGRATE removes the window's charge, COARSE adds one
coarse step a count until its reading passes V_TC, and FINE adds the
rotating unit steps until the output passes V_TF again. The decisions that
end INTEGRATE and COARSE read the output as the comparator's latch sees it,
16 to 31 ns late. The code is 32 n_c + n_f with the sequencer's limits and
flags, so the model shows a missing code or a flag wherever a range line
breaks. INL and DNL are taken over every code from 1 to 1023 against the
line through the first and last transitions, gain error against the
nominal 179.2 codes per uA before trim, and offset against a rounding
quantiser.

The command bench `model` characterises the blocks at its corner through
signoff's header and cell list (`model/pulses.py`, `model/blocks.py` and
`model/comparator.py`, design notes 1.15), then prints the figures below and
the range margins. The command bench `agreement` converts 0.3, 2.5 and
4.7 uA on the whole converter at tt in three parallel decks beside its own
characterisation, and compares the codes. Both use one simulator option set
(reltol 3e-4, chgtol 1e-14, trtol 1, 0.25 ns step). A series of seven
option sets on one 4.7 uA conversion put the converged charge at 858.94 LSB
(design notes 1.16). This set reads 0.77 LSB low, the converter benches'
own options 2.19 LSB high, and only reltol 3e-5 with chgtol 1e-15 lies within
0.25 LSB, at 73 CPU minutes a conversion, which is not affordable in CI.
The agreement row is therefore printed beside that spread
(agreement_options in signoff/pending).

The model's figures at the three corners are listed below (model bench in
the clean-clone CI run at e126db0, the model on block figures from schematic
blocks with the extracted array and amplifier; the noise is an estimate from `.noise`,
because ngspice has no periodic noise analysis).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| inl_lsb (limit 1, stretch 0.5) | 0.431 | 0.758 | 0.397 |
| dnl_lsb | 0.281 | 0.422 | 0.290 |
| gain error before trim (%) | 1.11 | 0.53 | 2.68 |
| offset (LSB) | 0.21 | -0.64 | -0.09 |
| noise (LSB rms, estimate) | 0.45 | 0.42 | 0.59 |
| V_LSB (mV) | 0.4795 | 0.4375 | 0.5293 |
| ratio, coarse count in a run (LSB) | 0.143 | 0.216 | -0.171 |
| o at the latch (LSB) | -33.9 | -41.6 | -26.7 |
| Z, S (LSB) | 26.06, 94.09 | 29.97, 109.33 | 23.98, 85.73 |

The INL follows the ratio. Below S the code is all FINE pulses, so a ratio
error of epsilon a coarse count opens a step of about (S/32 - 1) epsilon
against the end-point line, plus a sawtooth of epsilon. At ss_cold, where S
is largest, the ratio of 0.216 LSB gives 0.76 LSB, inside the row's 1 LSB
and outside the stretch row's 0.5 LSB.

The agreement bench at tt (schematic blocks with the extracted array and
amplifier, in the same CI run) gave the codes below, so model_agreement
reads 1 LSB against its limit of 1. The charges agree within 0.1 LSB, and
the code of 0.3 uA differs by one because the model's ZERO lands at a
different residue. The bench took 1557 s wall, its three conversions in
parallel, and the model bench 333 to 402 s a corner.

| Input (uA) | Transistor code | Transistor charge (LSB) | Model code | Model charge (LSB) |
|---|---|---|---|---|
| 0.3 | 54 | 54.359 | 55 | 54.434 |
| 2.5 | 453 | 452.885 | 453 | 452.916 |
| 4.7 | 852 | 851.474 | 852 | 851.374 |

`make sweep` converted the residue set of `tools/sweep.py` at tt on
transistors (fullscale deck, `python3 tools/sweep.py -j 3` at commit
7870435, the converter benches' options, the sequencer with one FINE limit
of 96). The charges of 100 and 104 LSB, added to the set after that run,
and 96.8 LSB again were then converted with the FINE limit of 127 (rows
marked). The model's codes for the same currents, with the bench's options,
are given beside them.

| Input (uA) | Charge (LSB) | Code | n_c | n_f | Flags | Model code | Model n_c, n_f |
|---|---|---|---|---|---|---|---|
| 0.000000 | 0.658 | 0 | 0 | 0 | none | 0 | 0, 0 |
| 0.468750 | 84.68 | 84 | 0 | 84 | none | 85 | 0, 85 |
| 0.491071 | 88.745 | 89 | 0 | 89 | none | 90 | 0, 90 |
| 0.513393 | 92.778 | 93 | 0 | 93 | none | 94 | 0, 94 |
| 0.535714 | 96.81 | 96 | 0 | 96 | OVR | 98 | 0, 98 |
| 0.535714 (FINE limit 127) | 96.828 | 97 | 0 | 97 | none | 98 | 0, 98 |
| 0.558036 (FINE limit 127) | 101.665 | 101 | 2 | 37 | none | 102 | 2, 38 |
| 0.580357 (FINE limit 127) | 105.743 | 106 | 2 | 42 | none | 106 | 2, 42 |
| 2.500000 | 457.609 | 457 | 13 | 41 | none | 457 | 13, 41 |
| 2.511161 | 459.673 | 459 | 13 | 43 | none | 459 | 13, 43 |
| 2.522321 | 461.472 | 461 | 13 | 45 | none | 461 | 13, 45 |
| 2.533482 | 463.676 | 463 | 13 | 47 | none | 463 | 13, 47 |
| 2.544643 | 465.752 | 466 | 13 | 50 | none | 465 | 13, 49 |
| 2.555804 | 467.592 | 467 | 13 | 51 | none | 467 | 13, 51 |
| 2.566964 | 469.959 | 470 | 14 | 22 | none | 469 | 14, 21 |
| 2.578125 | 472.156 | 472 | 14 | 24 | none | 471 | 14, 23 |
| 2.589286 | 474.223 | 474 | 14 | 26 | none | 473 | 14, 25 |
| 2.600446 | 476.016 | 476 | 14 | 28 | none | 475 | 14, 27 |
| 2.611607 | 478.288 | 478 | 14 | 30 | none | 477 | 14, 29 |
| 2.622768 | 480.257 | 480 | 14 | 32 | none | 479 | 14, 31 |
| 2.633929 | 482.385 | 482 | 14 | 34 | none | 481 | 14, 33 |
| 2.645089 | 484.282 | 484 | 14 | 36 | none | 483 | 14, 35 |
| 2.656250 | 486.269 | 486 | 14 | 38 | none | 485 | 14, 37 |
| 2.667411 | 488.343 | 488 | 14 | 40 | none | 487 | 14, 39 |
| 5.000000 | 915.974 | 916 | 27 | 52 | none | 913 | 27, 49 |
| 6.500000 | 1060.314 | 1023 | 33 | 96 | OVR | 1023 OVR | 33, 96 |
| 10.000000 | 1677.171 | 1023 | 33 | 96 | OVR | 1023 OVR | 33, 96 |

Every in-range code lies within 1 LSB of the model, except 96.8 LSB with
the old FINE limit, where the transistors raised OVR (design notes 1.14) and
read 97 once FINE could run on, and 5 uA, where they read 916 against the
model's 913. The sweep runs at the converter benches' options, which read
the 4.7 uA charge 2.19 LSB high and the model's options 0.77 LSB low
(design notes 1.16), so about 3 LSB of that difference is numerical. The
model reads ZERO at 25 counts where the transistors run 27 (design notes
1.15), which moves no code.

`make zero-spread` ran 100 mismatch samples at tt (signoff's seeds 1 to 100)
at each of 0, 27 and 110 C, of the blocks that set where ZERO lands, with no
sequencer, and wrote `model/zero_spread.json` (at commit 34f28bc, about 37
CPU seconds a sample). Its figures are listed below.

| Figure | 0 C | 27 C | 110 C |
|---|---|---|---|
| e, mean (LSB) | -1.67 | -1.51 | -0.24 |
| e, sigma (LSB) | 2.53 | 2.56 | 2.79 |
| e, lowest and highest sample (LSB) | -9.78, 4.58 | -9.64, 4.67 | -8.41, 5.93 |
| comparator trip point, sigma (mV) | 0.79 | 0.83 | 0.99 |
| amplifier offset and release residue, sigma (mV) | 0.80 | 0.80 | 0.81 |
| V_TF above V_CMR, sigma (mV) | 0.46 | 0.43 | 0.34 |

Four sigma of e lies between -11.8 and +10.9 LSB at every temperature,
inside the ZERO lines of -16.8 and +19.76 LSB (4 to 52 counts at Z = 26 LSB
for k from 0.80 to 1.24). The rows zero_spread_hot and zero_spread_hot_sigma
hold ten of these samples at 110 C to those lines and to a sigma of 4.2 LSB
in every CI run.

The model bench also prints the range margins over the rppd and cap_cmim
corners and 0, 27 and 110 C, scaled from the corner's own characterisation,
with e at plus and minus four sigma of that temperature's record. The supply
enters only through the three corners' own characterisation. The margins
are listed below (model bench, clean-clone CI run at e126db0).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| grid_zero_low, fewest ZERO counts | at least 4 | 10 | 7 | 14 |
| grid_zero_high, most ZERO counts | at most 52 | 42 | 38 | 48 |
| grid_fine_high, most FINE counts after a coarse phase | at most 92 | 70 | 58 | 90 |
| grid_fine_alone_high, most FINE counts with COARSE skipped | at most 123 | 122 | 119 | **127** |
| grid_landing, fewest FINE counts after a coarse phase | at least 4 | **0** | **0** | 14 |
| grid_flagged, in-range conversions flagged with e at its mean | 0 | 0 | 0 | **30** |

The landing misses at k near 0.81 because the latch reads o at -33.9 and
-41.6 LSB at tt and ss_cold, 11 to 25 LSB further out than the -17 to
-23 LSB that S = 94 was chosen for (R30). At ff_hot with wcs resistors
and capacitors at 0 C, S reaches about 125 LSB, because the ff devices add
about 11 % to S in LSB on top of the passives' 1.23, so FINE with COARSE
skipped overflows its 127 counts. Each miss stands in signoff/pending.

The planted fault vref_coarse_resistor_short draws the coarse threshold
resistor 39.4 um long instead of 98.4 um. S falls to 53 LSB, COARSE lands
above V_TF for part of every residue, and the model reads an INL of 19.8 LSB
with 605 missing codes at tt (`signoff sim` of the model bench on a patched
copy of an earlier landing). In the CI run at e126db0 spec:inl caught it
with 20.0 to 22.0 LSB at the three corners.

## 5. Crossed corners

The fullscale, ratio and comparator benches were run at six crossings of
supply, temperature, process and passives that the three locked corners
miss. Each run is one `signoff sim` of the converter's configuration at a
scratch corner, without mismatch, so the ratio rows, which signoff judges
over samples, are held to their limits here on the nominal figures. The
blocks are as in section 3. The ratio and comparator benches were run on the
circuit of commit cc8ac3d (`python3 tools/crossings.py --bench ratio -j 4`
and `--bench comparator -j 2`, 12 runs, about 115 CPU minutes). The
fullscale columns come from `make crossings` at commit 9df7ef0 and were not
run again on the present comparator and array. The crossings are listed
below.

| Name | Process | VDD (V) | Temp (C) | res, hbt | cap |
|---|---|---|---|---|---|
| ss_hot_low | ss | 1.08 | 110 | wcs | wcs |
| ff_cold_high | ff | 1.32 | 0 | bcs | bcs |
| ff_hot_low | ff | 1.08 | 110 | bcs | bcs |
| ss_cold_high | ss | 1.32 | 0 | wcs | wcs |
| tt_res_slow_cap_fast | tt | 1.08 | 110 | wcs | bcs |
| tt_res_fast_cap_slow | tt | 1.32 | 0 | bcs | wcs |

Every row of the ratio and comparator benches is met at every crossing. The
results are summarised in the following table. The ratio columns give the
lone coarse count and the lowest and highest of the 27 counts inside the
28-count run.

| Crossing | Code | Time (us) | ZERO | n_c | n_f | o (LSB) | ratio, lone (LSB) | ratio, in run (LSB) | margin (ns) | fire (ns) | settle (LSB) | trip distance (LSB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_low | 932 | 8.06 | 30 | 27 | 68 | -22.9 | -0.006 | 0.018 to 0.034 | 7.39 | 2.99 | 0.062 | 0.017 |
| ff_cold_high | 912 | 5.26 | 25 | 28 | 16 | -15.3 | 0.065 | 0.112 to 0.123 | 12.33 | 1.07 | 0.026 | 0.002 |
| ff_hot_low | 937 | 6.46 | 24 | 28 | 41 | -16.8 | -0.215 | -0.216 to -0.189 | 10.80 | 1.70 | 0.022 | 0.004 |
| ss_cold_high | 922 | 7.61 | 31 | 27 | 58 | -19.7 | 0.033 | 0.088 to 0.098 | 10.66 | 1.77 | 0.106 | 0.071 |
| tt_res_slow_cap_fast | 943 | 6.86 | 26 | 28 | 47 | -18.3 | -0.196 | -0.143 to -0.137 | 9.66 | 2.12 | 0.155 | 0.028 |
| tt_res_fast_cap_slow | 907 | 6.71 | 28 | 27 | 43 | -18.4 | 0.123 | 0.181 to 0.187 | 11.42 | 1.42 | 0.033 | 0.004 |

The code, time, ZERO, n_c, n_f and o columns are from 9df7ef0, where every
crossing converted 5 uA with no flag and met every row of the fullscale
bench. The comparator makes no wrong decision at any crossing, with kick
0.16 to 0.39 mV and offset -0.079 to 0.004 mV. The dump buffer's shift at
1.08 V, 110 C (crossed:dumpbuf_shift) was not run again.

## 6. Set-up

The project needs the `signoff` command (the project's sign-off, installed on
this machine), ngspice 45 with d_cosim and Icarus, Icarus Verilog, Yosys with
read_slang, OpenROAD-flow-scripts in `FLOW_HOME` with OpenROAD and OpenSTA
(`sta`), KLayout with its Python module, Magic and Netgen (for signoff's DRC,
LVS and extraction), the IHP SG13G2 PDK under `PDK_ROOT`, GNU make and
Python 3. Only SIGNOFF PASS on the last line of a `signoff run` is signed
off. On a fresh machine the Python packages that the project imports are
installed with one line, and two commands then do the whole set-up:

```
python3 -m pip install pytest numpy gdstk klayout
make convert CURRENT=2.5     # one transistor-level conversion at typical, about 20 minutes on one core
make test                    # project tests, signoff run on every configuration, open items
```

`make test` runs pytest on the project's own measurements and tools, draws
the layout (`make layout`), then runs `signoff run signoff/core.toml` (the
drawn blocks) and `signoff run signoff/cdsadc.toml` (every row on
transistors, the logic bench and the flow), then prints signoff/pending; each
step runs even when an earlier one fails. `SIGNOFF OPEN` means that
everything that failed is on the pending list. `.ci/run` installs what it
uses, calls `make test` and prints its wall and CPU time. `make convert`
accepts 0 to 10 uA, so over-range inputs show OVR. Four targets run outside
CI: `make sweep` converts the residue set at tt (`python3 tools/sweep.py -j N`
sets the runs at a time), `make crossings` runs the fullscale, ratio and
comparator benches at the six crossings of section 5 (at most four runs at a
time, one folder each under build/crossings), `make zero-spread` runs 100
mismatch samples at each of 0, 27 and 110 C of the blocks that set where ZERO
lands and writes model/zero_spread.json, which the model bench reads
(`ZERO_SPREAD_JOBS` sets the runs at a time), and `make flow` routes the
sequencer alone.

## 7. Layout of the repository

The files of the project are listed in the following table.

| Path | Content |
|---|---|
| cells/ | one SPICE subcircuit a block, and cdsadc_core above them |
| layout/ | gdstk script that draws cdsadc_refarray and cdsadc_amp from the kit's PCells |
| rtl/ | the sequencer, its d_cosim wrapper, and in rtl/tb the behavioural core and the logic testbench |
| flow/ | the OpenROAD flow script, its settings and the sequencer's SDC with the hand-off budgets |
| benches/ | ngspice decks of the signoff benches, their decoders, the logic bench and the agreement bench |
| model/ | the Python model, its characterisation decks, the model bench and the recorded spread of e (generated by make zero-spread) |
| tools/ | sizing tables, sequencer power, one-shot conversion, residue sweep, crossings, summary of the spread of e |
| tables/ | gm/ID and delay tables, generated by tools/gm_id_tables.py |
| signoff/ | the models and analog configurations, the locked limits copy and the pending list |
| tests/ | pytest tests, test inputs (cases/) and planted faults (faults/) |
| doc/ | design review table, design notes and the layout pictures (generated by layout/draw.py and layout/amp.py) |
