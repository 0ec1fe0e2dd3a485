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

Every figure comes from the schematic (sg13_lv devices with junction areas and
estimated wire loads, the sequencer in d_cosim). No layout is drawn and the
Python model is not written yet.

The figures below come from the clean-clone run of `.ci/run` at commit
3c3c9b8 on this machine (8 cores, 39 minutes wall, 253 CPU minutes), on the
schematic. The limits are the specification's. Rows marked open stand in
signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| midscale_linearity (LSB) | within 2 | 0.50 | no reading (ZERR, OVR) | no reading (time step) | open |
| conversion_time (us) | at most 12 | 8.35 | no reading (ZERR, OVR) | 6.70 | open at ss_cold |
| fullscale_code | 768 to 1022 | 903 | no reading (ZERR, OVR) | 918 | open at ss_cold |
| fullscale_code_typical | 806 to 986 at tt | 903 | | | met |
| ratio_error (LSB), 10 samples at tt | within 0.5 | 0.081 to 0.119 | | | met |
| input_offset (LSB), 10 samples at tt, 110 C | within 2 | -0.37 to 7.65, 3 outside | | | open |
| power (uW) | at most 400 at tt | 261.6 (134.6 analog, 127.0 sequencer) | | | met |
| phase_margin (deg), 0 C / 110 C | at least 55 | 70.9 / 67.8 | 74.0 / 71.5 | 67.5 / 65.1 | met |
| dumpbuf_phase_margin (deg), 0 C / 110 C | at least 55 | 85.3 / 76.4 | 93.6 / 84.3 | 78.8 / 70.5 | met |
| inl, inl_stretch, model_agreement | | | | | open, no model yet |
| logic_failures, logic_checked, logic_reset | | | | | open, no logic bench yet |
| flow_violations, flow_setup_slack, flow_hold_slack | | | | | open, no flow yet |

At ss_cold ZERO reaches
its limit of 48 counts and FINE its limit of 88, so the converter flags the
conversion with ZERR and OVR, and the decoder gives no reading from a flagged
conversion (the flagged full-scale code is 888 in 9.75 us). The linearity run
at ff_hot stops with "timestep too small" at 10.84 us.

The planted fault (Miller capacitors of the amplifier cut to a tenth) is
caught by phase_margin (7.9 deg at ff_hot and 110 C in the run at 67f8de9).

The whole-converter runs took about 83 CPU seconds per simulated microsecond
in that run, with all 8 cores busy (linearity at ss_cold, 27.8 us in 2305 s),
and about 52 alone, against the plan's 25. The longest bench, linearity, took
34 minutes at tt and 38 minutes at ss_cold.

Rows that are not met, and parts not built yet, stand in signoff/pending with
their best figure and the number of attempts.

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
