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
| CMP_EN | in | fires the comparator about 1.5 ns after the next falling edge of CLK |
| CMP_OUT | out | 1 when the integrator output is above the selected threshold |
| VDD, VSS | supply | 1.08 to 1.32 V |

The sequencer (cdsadc_seq) takes CLK, RST_N, START and CMP_OUT and drives the
core inputs, CODE[9:0], VALID, OVR and ZERR. A conversion starts on the count
after START is seen high and repeats while START stays high. Dropping START
ends the conversion at the next count with INT_RST held. The phases are RESET
(3 counts, 6 after OVR, ZERR or an aborted conversion), ZERO (up to 56), INTEGRATE
(28), COARSE (up to 33), GAP (2), FINE (up to 96) and DONE (1), so a
conversion never takes more than 222 counts (11.1 us). CODE is 32 n_c + n_f,
saturated at 1023.

The fine threshold V_TF sits Z = 26 LSB above V_CMR and the coarse threshold
V_TC sits S = 78 LSB below V_TF. Both come from quarter-unit current copies
through rppd resistors, so in LSB they follow rppd times cap_cmim. S was
chosen for the comparator's coarse overshoot, which reads the output 18 to
23 LSB low because its 10 ns input filter lags the coarse ramp.

## 3. Results

The figures below come from the clean-clone run of `.ci/run` at commit
c1108e1 on this machine (8 cores, all busy). cdsadc_refarray and cdsadc_amp
are simulated from their extracted layouts (capacitance only); every other
block is its schematic with junction areas and estimated wire loads, and the
sequencer runs in d_cosim. The limits are the specification's. Rows marked
open stand in signoff/pending. That run ended SIGNOFF FAIL only because the
pending list still named the run before it; with the list written from it, a
second clean-clone run at ecf094b gave the same figures and ended SIGNOFF
OPEN (core SIGNOFF PASS), 2952 s wall and 354.9 CPU minutes.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| midscale_linearity (LSB) | within 2 | no reading (simulator stop at 8.89 us) | no reading (stop at 10.09 us) | no reading (stop at 7.90 us) | open |
| conversion_time (us) | at most 12 | no reading (stop at 5.14 us) | 6.20 | no reading (OVR and ZERR) | open |
| fullscale_code | 768 to 1022 | no reading | 901 | no reading (COARSE 0, FINE 96) | open |
| fullscale_code_typical | 806 to 986 at tt | no reading | | | open |
| ratio_error (LSB), 10 samples at tt, extracted array | within 0.5 | -0.060 to 0.071 | | | met |
| input_offset (LSB), 10 samples at tt, 110 C | within 2 | 0.20 to 1.95 in 8 samples, 2 stopped | | | open |
| power (uW) | at most 400 at tt | no reading (stop at 3.59 us) | | | open |
| phase_margin (deg), worst of 0 and 110 C | at least 55 | 65.0 | 65.9 | 62.2 | met |
| dumpbuf_phase_margin (deg), worst of 0 and 110 C | at least 55 | 76.4 | 84.3 | 70.5 | met |
| inl, inl_stretch, model_agreement | | | | | open, no model yet |
| logic_failures, logic_checked, logic_reset | | | | | open, no logic bench yet |
| flow_violations, flow_setup_slack, flow_hold_slack | | | | | open, no flow yet |

The project's own rows on the range plan read ZERO 26, FINE 37 and a coarse
overshoot of -21.2 LSB in the fullscale run at ss_cold; at ff_hot the first
coarse decision read the wrong way (COARSE 0 counts, FINE to its limit of
96). The offset samples ran ZERO 1 to 19 counts at 110 C, under the 4 of the
range plan in four samples. The comparator bench now runs through at the
three corners: kick 0.10 to 0.29 mV, fire 1.27 to 2.37 ns, systematic offset
-0.004 to 0.019 mV, settle 0.22 LSB at ss_cold against 0.2, and 2 to 3 wrong
near-balance steps, since the trip point moves 0.1 to 0.2 mV with the
previous decision.

The master-slave latch of the comparator's fire path and its SR latch were
redrawn without weak keepers that the pass gates or set devices overdrive,
and the comparator bench uses ngspice's default charge tolerance. A scratch
power run with 3 fF on every node ran through and read 271.5 uW at tt (144.5
analog, 127 logic), within 400; it is not a sign-off figure. The stops of the
whole-converter runs are taken apart in doc/design_notes.rst 1.9.

The drawn blocks pass signoff's DRC and LVS (`signoff run signoff/core.toml`,
SIGNOFF PASS in the same run). Their own rows are listed below.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| unit_rout (Mohm), extracted array | at least 10 | 268 | 197 | 64.0 |
| amp_gain (dB), extracted amplifier | at least 60 | 62.6 | 61.9 | 62.0 |

| Block | Area (um2) | Picture |
|---|---|---|
| cdsadc_refarray | 2550.5 | ![cdsadc_refarray](doc/layout_refarray.png) |
| cdsadc_amp | 5626.4 | ![cdsadc_amp](doc/layout_amp.png) |

Two planted faults stand in the configurations: the dump buffer's Miller
capacitor cut to a tenth (caught by dumpbuf_phase_margin, 16 to 42 deg in a
separate run of the patched copy at the three corners) and the reference
cascode gate drawn without its strap (caught by LVS in the core run). The
amplifier's Miller fault of the first circuit was dropped, because the
amplifier is now simulated from its layout and the layout script cannot draw
the smaller capacitors.

Whole-converter runs in this landing stop with "timestep too small" at the
comparator's delayed edge (design review R17), so most rows have no reading.
The clean-clone runs at c1108e1 and ecf094b took 312.6 and 354.9 CPU
minutes (2581 and 2952 s wall),
against the budget of 180 CPU minutes for the whole of CI, although most
whole-converter runs stopped early: a whole-converter run takes 100 to 180
CPU seconds a simulated microsecond with eight runs at once (extracted core,
preamplified comparator). The table below gives each bench's runs in that
CI run: simulated time up to the conversion's VALID (or the stop), and the
wall time of each single-threaded ngspice run, taken from the times of its
deck and log with eight runs at once, so close to its CPU time.

| Bench | Runs | Simulated time per run (us) | Wall time per run (s) | Rate (s per simulated us) |
|---|---|---|---|---|
| fullscale | 3 | 8.20 (ss_cold), 10.10 (ff_hot), 5.14 (tt, stopped) | 1445, 1722, 862 | 168 to 176 |
| linearity | 3 | 8.89 (tt), 10.09 (ss_cold), 7.90 (ff_hot), all stopped | 1439, 1848, 1453 | 162 to 184 |
| offset, 110 C | 10 | 2.15 to 3.05 in 8 runs; 0.94 and 2.14 stopped | 299 to 637 | 136 to 209 |
| power | 1 | 3.59 (stopped) | 503 | 140 |
| ratio, extracted array | 10 | 0.90 | 453 to 534 | about 550 (reltol 1e-4, trtol 1) |
| comparator | 3 | 26 transients of 217 to 267 ns | 145 to 149 | |
| loop, dump_loop | 12 | AC analyses | 1 to 46 | |

`make sweep` was not run for this landing, and the residue set is therefore
not recorded yet. The full-scale conversions of the same CI run are listed
below (schematic blocks with the extracted core).

| Run | Input (uA) | Code | ZERO | n_c | n_f | o (LSB) |
|---|---|---|---|---|---|---|
| fullscale ss_cold, c1108e1 CI | 5.0 | 901 | 26 | 27 | 37 | -21.2 |
| fullscale ff_hot, c1108e1 CI | 5.0 | flagged (OVR, ZERR) | 32 | 0 | 96 | |
| fullscale tt, f74c21f CI | 5.0 | 908 | 25 | 28 | 12 | -19.0 |

## 4. Crossed corners

The block benches were run once, outside CI, at six crossings of supply,
temperature, process and passives that the three locked corners miss. Each
run used the committed circuit of 143b6df (extracted amplifier and array,
the rest schematic), with no mismatch, through a scratch configuration that
declares only these corners. The crossings are listed below.

| Name | Process | VDD (V) | Temp (C) | res, hbt | cap |
|---|---|---|---|---|---|
| ss_hot_low | ss | 1.08 | 110 | wcs | wcs |
| ff_cold_high | ff | 1.32 | 0 | bcs | bcs |
| ff_hot_low | ff | 1.08 | 110 | bcs | bcs |
| ss_cold_high | ss | 1.32 | 0 | wcs | wcs |
| tt_res_slow_cap_fast | tt | 1.08 | 110 | wcs | bcs |
| tt_res_fast_cap_slow | tt | 1.32 | 0 | bcs | wcs |

The results are summarised in the following table. Misses stand in
signoff/pending under keys starting with crossed.

| Bench | Result |
|---|---|
| loop, 0 and 110 C | met everywhere, worst 59.5 deg at ff_hot_low, 110 C |
| dump_loop, 0 and 110 C | phase margin met everywhere (worst 70.2 deg); the 2 mV shift budget is missed at 110 C for the 1.08 V corners (3.63 mV at ss_hot_low) |
| comparator | fire 0.92 to 2.14 ns; stopped with "timestep too small" at ff_cold_high and tt_res_fast_cap_slow; a 1 mV step decided wrong at ff_cold_high, ff_hot_low and tt_res_slow_cap_fast; offset 1.80 mV at ff_hot_low; settle 0.31 LSB at ss_cold_high |
| ratio, no mismatch | -0.543 LSB at ff_hot_low and -0.663 LSB at tt_res_slow_cap_fast against 0.5; the rest within -0.14 to 0.14 |
| fullscale | ss_hot_low stopped with "timestep too small" during COARSE, 45 mV from the threshold; ff_hot_low ended COARSE 143 mV short and raised OVR with FINE at 96; the other four crossings were not run |

## 5. Set-up

The project needs the `signoff` command (the project's sign-off, installed on
this machine), ngspice 45 with d_cosim and Icarus, Icarus Verilog, Yosys with
read_slang, OpenSTA (`sta`), KLayout with its Python module, Magic and Netgen
(for signoff's DRC, LVS and extraction), the IHP SG13G2 PDK under `PDK_ROOT`,
GNU make and Python 3 with pytest, numpy, gdstk and matplotlib (from PyPI).
On a fresh machine two commands do the whole set-up:

```
make convert CURRENT=2.5     # one transistor-level conversion at typical, prints the code and flags
make test                    # project tests, signoff run on every configuration, open items
```

`make test` runs pytest on the project's own measurements and tools, draws
the layout (`make layout`), then runs `signoff run signoff/core.toml` (the
drawn blocks) and `signoff run signoff/cdsadc.toml` (every row on
transistors), then prints signoff/pending. Only a last line of `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list. `.ci/run` installs what it uses, calls `make test` and prints
its wall and CPU time. `make convert` accepts 0 to 10 uA, so over-range
inputs show OVR. `make sweep` converts the residue set at tt outside CI.

## 6. Layout of the repository

The files of the project are listed in the following table.

| Path | Content |
|---|---|
| cells/ | one SPICE subcircuit a block, and cdsadc_core above them |
| layout/ | gdstk script that draws cdsadc_refarray and cdsadc_amp from the kit's PCells |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice decks of the signoff benches and their decoders |
| tools/ | sizing tables, sequencer power, one-shot conversion, residue sweep |
| tables/ | gm/ID and delay tables, generated by tools/gm_id_tables.py |
| signoff/ | the models and analog configurations, the locked limits copy and the pending list |
| tests/ | pytest tests, test inputs (cases/) and planted faults (faults/) |
| doc/ | design review table, design notes and the layout pictures (generated by layout/draw.py and layout/amp.py) |
