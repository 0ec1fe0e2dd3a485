* comparator.sp   comparator decisions, fire instant and kick on the integrator

* ============================================================================
* Supply, bias and clock
* ============================================================================
Vsupply  supply 0      {vdd}
Rsupply  supply vdd    1
Vground  ground 0      0
Rground  ground vss    1

* one unit-sized diode stands in for the array's reference device
Ibias    vdd    vbn    2.5u
Rbias    vdd    vbn    10meg
XMBIAS   vbn    vbn    vss    vss  sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Slot k ends with a falling edge at 6.25k + 3.125 ns. CLK pulses only in the
* two slots around each decision, since the comparator ignores other edges
* and each clock edge costs the run about 30 time points, and once in slot 0,
* during the integrator reset: its delayed edge takes CMP_EN = 0 in, as the
* running clock does in the converter, and clears a fire that the operating
* point may have left on.
Vclock   clocksrc 0    pwl(0 0
+   0.1n 0   0.2n {vdd}   3.125n {vdd}   3.225n 0
+  53.125n 0  53.225n {vdd}  59.375n {vdd}  59.475n 0
+  62.5n 0  62.6n {vdd}  65.625n {vdd}  65.725n 0
+ 203.125n 0 203.225n {vdd} 209.375n {vdd} 209.475n 0
+ 212.5n 0 212.6n {vdd} 215.625n {vdd} 215.725n 0
+ 253.125n 0 253.225n {vdd} 259.375n {vdd} 259.475n 0
+ 262.5n 0 262.6n {vdd} 265.625n {vdd} 265.725n 0)
Rclock   clocksrc clk  200

* ============================================================================
* Sequencer outputs, each 0.15 ns after a falling edge, through 1 kohm
* ============================================================================
* Fire 1 (edge of slot 9) presets the SR latch against VTC and REF_SEL turns to
* VTF at the next edge. Fire 2 (slot 33) is the decision under test, 144 ns
* after the REF_SEL change as the first FINE decision is after GAP. Fire 3
* (slot 41) sees the residue of its kick.
Vreset   rstsrc 0      pwl(0 {vdd} 9.525n {vdd} 9.625n 0)
Rreset   rstsrc rst    1k
Vselect  selsrc 0      pwl(0 0 65.775n 0 65.875n {vdd})
Rselect  selsrc sel    1k
Venable  ensrc  0      pwl(0 0
+  59.525n 0  59.625n {vdd}  65.775n {vdd}  65.875n 0
+ 209.525n 0 209.625n {vdd} 215.775n {vdd} 215.875n 0
+ 259.525n 0 259.625n {vdd} 265.775n {vdd} 265.875n 0)
Renable  ensrc  en     1k

* ============================================================================
* Integrator
* ============================================================================
Vcmr     cmrsrc 0      {0.65*vdd}
Rcmr     cmrsrc vcmr   10k
Xccmr    vcmr   vss    cap_cmim w=81.6u l=81.6u

Xamp     vcmr   sum    inp    vbn    vdd    vss    cdsadc_amp
Xcint    inp    sum    cap_cmim w=103.3u l=103.3u
Xreset   sum    inp    rst    vdd    vss    cdsadc_reset

* ============================================================================
* Thresholds, 20 kohm rppd and 2 pF cap_cmim to V_CMR
* ============================================================================
Vfine    finesrc   0   {0.65*vdd}
Xrfine   finesrc   vtf    vss  rppd w=0.5u l=38.5u b=0
Xcfine   vtf       vcmr   cap_cmim w=36.5u l=36.5u
Vcoarse  coarsesrc 0   {0.65*vdd}
Xrcoarse coarsesrc vtc    vss  rppd w=0.5u l=38.5u b=0
Xccoarse vtc       vcmr   cap_cmim w=36.5u l=36.5u

* ============================================================================
* Comparator and its load
* ============================================================================
Xcmp     inp vtf vtc sel clk en cmpout vbn vdd vss cdsadc_comparator

* one sequencer input
XMLOADN  loadb  cmpout vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLOADP  loadb  cmpout vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ngspice's default chgtol in place of the project's 1e-13: with the looser
* value the bench stopped with "timestep too small" at one corner or another
* (design notes 1.9)
.option method=gear reltol=1e-4 chgtol=1e-14
.save v(vdd) v(clk) v(inp) v(vtf) v(cmpout) v(xcmp.fire) v(xcmp.seen) v(xcmp.seenref)
+ v(xcmp.prep) v(xcmp.pren)

* ============================================================================
* Trip search, then steps of the input about the trip point
* ============================================================================
* Every run starts from the operating point with the integrator reset, so the
* thresholds are settled exactly. Sixteen runs bisect V_TF for the trip point
* with the SR latch preset to 0. The steps then put the input above the trip
* point (latch preset to 0) or below it (preset to 1), so a correct decision
* always flips CMP_OUT and its edge can be timed. The 1 mV pair comes first
* because its preamplifier gain refers every residue to the input.
.control
op
let start_level = v(inp)
let supply = v(vdd)
set start_level = "$&start_level"
set supply = "$&supply"
destroy all
setplot const

let lsb = 0.49e-3
let fall2 = 209.375e-9
let fire2_guard = fall2 + 0.9e-9
let sample2 = fall2 + 6.25e-9
let fire3_guard = fall2 + 50.9e-9
let half = $supply/2

let low = $start_level - 12e-3
let high = $start_level + 12e-3
set low = "$&low"
set high = "$&high"
set input_level = 0
set wrong = 0
set decision_worst = 0
set fire_worst = 0
set fire_best = 10
set kick_worst = 0
set kick_ref_worst = 0
set settle_worst = 0
set steps = 0

* bisection
let run = 0
while run lt 16
  let level = ($low + $high)/2
  let coarse = $start_level + 20e-3
  alter vfine dc = $&level
  alter vcoarse dc = $&coarse
  tran 1n 217n
  meas tran after find v(cmpout) at=$&sample2
  meas tran level_in find v(inp) at=$&fire2_guard
  if after gt half
    set low = "$&level"
  else
    set high = "$&level"
  end
  set input_level = "$&level_in"
  destroy all
  setplot const
  let run = run + 1
end
let trip = ($low + $high)/2
set trip = "$&trip"

* steps
foreach delta 1e-3 -1e-3 1e-2 -1e-2 1e-4 -1e-4 1e-5 -1e-5 1e-6 -1e-6
  let level = $trip - $delta
  let expect = $delta gt 0
  let preset = $delta lt 0
  let coarse = $start_level + 20e-3 - 40e-3*preset
  alter vfine dc = $&level
  alter vcoarse dc = $&coarse
  tran 1n 267n

  * preset held before fire 2, decision at the sampling edge
  meas tran before find v(cmpout) at=$&fire2_guard
  meas tran after find v(cmpout) at=$&sample2
  let decided = after gt half
  let held = (before gt half) eq preset
  if (decided ne expect) or (held eq 0)
    let count = $wrong + 1
    set wrong = "$&count"
  end

  * fire instant, forced to cross 5 ns late when fire never rises
  let forced = v(xcmp.fire)/$supply + (time ge (fall2 + 5e-9))
  meas tran fire_at when forced=0.5 rise=1 from=$&fall2
  let fire_ns = 1e9*(fire_at - fall2 - 0.05e-9)
  if fire_ns gt $fire_worst
    set fire_worst = "$&fire_ns"
  end
  if fire_ns lt $fire_best
    set fire_best = "$&fire_ns"
  end

  * decision time, forced to cross at the sampling edge when CMP_OUT does
  * not flip the expected way
  let toward = expect*v(cmpout)/$supply + (1 - expect)*(1 - v(cmpout)/$supply)
  let forced_out = toward*(time ge fire_at) + (time ge sample2)
  meas tran flip_at when forced_out=0.5 rise=1 from=$&fall2
  let decision_ns = 1e9*(flip_at - fire_at)
  if decision_ns gt $decision_worst
    set decision_worst = "$&decision_ns"
  end

  * kick of fire 2 and its precharge at the integrator output and at VTF
  let kick_from = fire_at - 0.2e-9
  let kick_to = fire_at + 12e-9
  meas tran inp_rest find v(inp) at=$&kick_from
  meas tran inp_max max v(inp) from=$&kick_from to=$&kick_to
  meas tran inp_min min v(inp) from=$&kick_from to=$&kick_to
  meas tran vtf_rest find v(vtf) at=$&kick_from
  meas tran vtf_max max v(vtf) from=$&kick_from to=$&kick_to
  meas tran vtf_min min v(vtf) from=$&kick_from to=$&kick_to
  let up = inp_max - inp_rest
  let down = inp_rest - inp_min
  let kick = 500*(up + down + abs(up - down))
  let up = vtf_max - vtf_rest
  let down = vtf_rest - vtf_min
  let kick_ref = 500*(up + down + abs(up - down))
  if kick gt $kick_worst
    set kick_worst = "$&kick"
  end
  if kick_ref gt $kick_ref_worst
    set kick_ref_worst = "$&kick_ref"
  end

  * residue at fire 3: filtered difference plus preamplifier output over gain
  let seen_difference = v(xcmp.seen) - v(xcmp.seenref)
  let pre_difference = v(xcmp.pren) - v(xcmp.prep)
  meas tran seen_before find seen_difference at=$&kick_from
  meas tran seen_after find seen_difference at=$&fire3_guard
  meas tran pre_before find pre_difference at=$&kick_from
  meas tran pre_after find pre_difference at=$&fire3_guard
  let seen_residue = abs(seen_after - seen_before)
  let pre_residue = abs(pre_after - pre_before)
  if $steps eq 0
    set seen_first = "$&seen_before"
    set pre_first = "$&pre_before"
    set seen_residue_first = "$&seen_residue"
    set pre_residue_first = "$&pre_residue"
  else
    if $steps eq 1
      let gain = (pre_before - $pre_first)/(seen_before - $seen_first)
      set gain = "$&gain"
      let first = ($seen_residue_first + $pre_residue_first/gain)/lsb
      set settle_worst = "$&first"
    end
    let settle = (seen_residue + pre_residue/$gain)/lsb
    if settle gt $settle_worst
      set settle_worst = "$&settle"
    end
  end
  let count = $steps + 1
  set steps = "$&count"

  destroy all
  setplot const
end

let decision_ns_max = $decision_worst
let fire_ns = $fire_worst
let fire_ns_min = $fire_best
let wrong_decisions = $wrong
let kick_mv = $kick_worst
let kick_ref_mv = $kick_ref_worst
let settle_lsb = $settle_worst
let offset_mv = 1e3*($input_level - $trip)
let preamp_gain = $gain
print decision_ns_max fire_ns fire_ns_min wrong_decisions
print kick_mv kick_ref_mv settle_lsb offset_mv preamp_gain
.endc
.end
