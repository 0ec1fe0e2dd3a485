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
| CMP_EN | in | raised just after a falling edge of CLK for one slot: the comparator fires 1.5 to 2.8 ns after that edge, and its replica chain runs only then |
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
75fe0c7 on this machine (8 cores, all busy). cdsadc_refarray and cdsadc_amp
are simulated from their extracted layouts (capacitance only); every other
block is its schematic with junction areas and estimated wire loads, and the
sequencer runs in d_cosim. The limits are the specification's. Rows marked
open stand in signoff/pending. That run ended SIGNOFF FAIL only because the
pending list still named rows that it met; the list was then written from
it (e7f713d), and a second clean-clone run of e7f713d is recorded at the end
of this section.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| midscale_linearity (LSB) | within 2 | 0.0 | 0.0 | 0.5 | met |
| conversion_time (us) | at most 12 | 5.35 | 6.90 | 5.10 | met |
| fullscale_code | 768 to 1022 | 915 | 913 | 941 | met |
| fullscale_code_typical | 806 to 986 at tt | 915 | | | met |
| ratio_error (LSB), 10 samples at tt, extracted array | within 0.5 | -0.055 to 0.086 | | | met |
| input_offset (LSB), 10 samples at tt, 110 C | within 2 | 0.091 to 0.52 | | | met |
| power (uW) | at most 400 at tt | 252.0 (125.0 analog, 127.0 logic) | | | met |
| phase_margin (deg), worst of 0 and 110 C | at least 55 | 65.0 | 65.9 | 62.2 | met |
| dumpbuf_phase_margin (deg), worst of 0 and 110 C | at least 55 | 76.4 | 84.3 | 70.5 | met |
| inl, inl_stretch, model_agreement | | | | | open, no model yet |
| logic_failures, logic_checked, logic_reset | | | | | open, no logic bench yet |
| flow_violations, flow_setup_slack, flow_hold_slack | | | | | open, no flow yet |

Every conversion of the run gave a code; no run stopped. The linearity runs
converted 0.3, 2.5 and 4.7 uA to 54, 457 and 860 at tt, 54, 456 and 858 at
ss_cold and 55, 470 and 884 at ff_hot. The project's own rows on the range
plan are met in every conversion: ZERO 26 to 28 counts in the fullscale and
linearity runs and 11 to 37 in the offset samples at 110 C (4 to 52), FINE
at most 55 counts (at most 92) and at least 13 after the coarse phase. The
coarse overshoot o reads -18.9 LSB at tt, -21.0 at ss_cold and -17.8 at
ff_hot.

The comparator bench reads kick 0.12 to 0.34 mV (at most 2), fire 1.50 to
2.83 ns after the falling edge (at most 3.1), systematic offset -0.007 to
0.035 mV (within 1) and settle 0.146, 0.209 and 0.112 LSB at tt, ss_cold
and ff_hot; ss_cold misses the 0.2 LSB of its row. Steps of 1 to 100 uV
read 2 to 4 wrong, since the trip point moves 0.1 to 0.2 mV with the
previous decision (both open).

The whole-converter runs of the earlier landings stopped with "timestep too
small" (design review R17). The cause and cure are in doc/design_notes.rst
1.9 and 1.10: a latch's Newton solve turns singular at a step near 1.5C/gm
of its loop, and the kit's PSP, run through OSDI, restarts a failed step
from its diverged iterate. The comparator now has capacitors on every latch
loop, its replica chain runs only around a decision, and the converter
benches limit the step to 0.1 ns.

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

The clean-clone run at 75fe0c7 took 361.1 CPU minutes (2979 s wall),
against the budget of 180 CPU minutes for the whole of CI (open, design
review R13). The table below gives each bench's runs in that run: simulated
time up to the conversion's VALID, and the wall time of each single-threaded
ngspice run, taken from the times of its deck and log with eight runs at
once, so close to its CPU time.

| Bench | Runs | Simulated time per run (us) | Wall time per run (s) | Rate (s per simulated us) |
|---|---|---|---|---|
| fullscale | 3 | 7.39 (tt), 8.94 (ss_cold), 7.14 (ff_hot) | 1096, 1456, 1104 | 148 to 163 |
| linearity | 3 | 17.54 (tt), 17.59 (ss_cold), 16.34 (ff_hot) | 2676, 2722, 2631 | 153 to 161 |
| offset, 110 C | 10 | 2.69 to 3.99 | 405 to 778 | 135 to 226 |
| power | 1 | about 5.7 | 777 | about 136 |
| ratio, extracted array | 10 | 0.90 | 227 to 400 | about 250 to 450 (reltol 1e-4, trtol 1) |
| comparator | 3 | 26 transients of 217 to 267 ns | 165 to 215 | |
| loop, dump_loop | 12 | AC analyses | 1 to 46 | |

`make sweep` was not run for this landing, and the residue set is therefore
not recorded yet (open). The full-scale conversions of the same CI run are
listed below (schematic blocks with the extracted core).

| Run | Input (uA) | Code | Charge (LSB) | ZERO | n_c | n_f | o (LSB) |
|---|---|---|---|---|---|---|---|
| fullscale tt, 75fe0c7 CI | 5.0 | 915 | 914.2 | 26 | 28 | 19 | -18.9 |
| fullscale ss_cold, 75fe0c7 CI | 5.0 | 913 | 910.8 | 28 | 27 | 49 | -21.0 |
| fullscale ff_hot, 75fe0c7 CI | 5.0 | 941 | 940.5 | 26 | 29 | 13 | -17.8 |

The second clean-clone run, at e7f713d (the pending list written from the
run above; circuits and benches unchanged), gave the same 22 of 32 rows met
and ended SIGNOFF OPEN (core SIGNOFF PASS) in 2693 s wall and 309.5 CPU
minutes; its linearity runs took 2372 to 2450 s. Later commits change
comments and documents only.

## 4. Crossed corners

The block benches were run once, outside CI, at six crossings of supply,
temperature, process and passives that the three locked corners miss. Each
run used the committed circuit of 143b6df (extracted amplifier and array,
the rest schematic), with no mismatch, through a scratch configuration that
declares only these corners; the comparator bench was run again at 75fe0c7
after this landing's comparator changes. The fullscale crossings were not
run again. The crossings are listed below.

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
| comparator, run again at 75fe0c7 | all six crossings ran through (two stopped at 143b6df); fire 1.24 to 3.16 ns, over the 3.1 ns of its row at ss_hot_low, where fire and the decision on the 1 uV step end 6.2 ns after the falling edge; settle 0.275 LSB at ss_cold_high and 0.221 at tt_res_slow_cap_fast against 0.2; 2 to 5 wrong near-balance steps at every crossing; kick 0.11 to 0.38 mV; offset -0.002 to 0.035 mV |
| ratio, no mismatch | -0.543 LSB at ff_hot_low and -0.663 LSB at tt_res_slow_cap_fast against 0.5; the rest within -0.14 to 0.14 |
| fullscale, at 143b6df only | ss_hot_low stopped with "timestep too small" during COARSE, 45 mV from the threshold; ff_hot_low ended COARSE 143 mV short and raised OVR with FINE at 96; the other four crossings were not run |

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
