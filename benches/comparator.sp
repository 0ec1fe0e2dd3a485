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

* Slot k ends with a falling edge at 6.25k + 3.125 ns and has its rising
* edge at 6.25k ns. CLK pulses only in the two slots around each decision,
* since the comparator ignores other edges and each clock edge costs the run
* about 30 time points. The bisection runs end at the capture edge and skip
* the pulse that closes fire 2 (Eclosing at gain 0), because the decision is
* taken before it.
Vclock   clocksrc closing pwl(0 0
+  25n 0     25.1n {vdd}  28.125n {vdd}  28.225n 0
+  31.25n 0  31.35n {vdd}  34.375n {vdd}  34.475n 0
+ 175n 0    175.1n {vdd} 178.125n {vdd} 178.225n 0)
Vclosingpulse closingpulse 0 pwl(0 0 181.25n 0 181.35n {vdd} 184.375n {vdd} 184.475n 0)
Eclosing closing 0     closingpulse 0 1
Rclock   clocksrc clk  200

* ============================================================================
* CMP_EN launch and CMP_OUT capture, kit flops
* ============================================================================
* The flop raises CMP_EN on the rising edge of slot 4 and drops it on that of
* slot 5, half a slot before and after the falling edge that fires. Its D
* follows the slot counter on the falling edges, and the flop is held in
* reset through the operating point.
Vdata    datasrc 0     pwl(0 {vdd}
+  28.125n {vdd}  28.225n 0  34.375n 0  34.475n {vdd}
+ 178.125n {vdd} 178.225n 0)
Rdata    datasrc data  1k
Vlaunchreset launchresetsrc 0 pwl(0 0 9.525n 0 9.625n {vdd})
Rlaunchreset launchresetsrc launchreset 1k

* CLK clocks the flop as the sequencer's gated clock (fire_clk = CLK &
* fire_open) would with no insertion delay; a kit buffer there cost 4 % more
* time points. In the CMP_EN setup runs Vshift alone clocks it, and the
* control block moves its edge.
Elaunch  launchclk launchmix clk 0 1
Eshift   launchmix 0 shiftsrc 0 0
Vshift   shiftsrc 0    pulse(0 {vdd} 25n 0.1n 0.1n 1u 2u)
Xlaunch  cmpen  cmpenb launchclk data launchreset vdd vss sg13g2_dfrbp_1

* The capture flop's clock rises 15.625 ns after the falling edge of slot 4,
* in the flow's timing. Here it rests low, the state just before its edge,
* and serves as the load of CMP_OUT.
Xcapture captured capturedb vss cmpout vdd vdd vss sg13g2_dfrbp_1

* about 100 um of route between the macros on each pin
Cwireen  cmpen  vss    20f
Cwireout cmpout vss    20f

* ============================================================================
* Other sequencer outputs, 0.15 ns after a falling edge, through 1 kohm
* ============================================================================
* Fire 1 (slot 4 of count 0) presets the SR latch against VTC, and REF_SEL
* turns to VTF at the count boundary. Fire 2 (slot 4 of count 3) is the
* decision under test, 131.25 ns after the REF_SEL change as the first FINE
* decision is after GAP. The residue of its kick is read one count later.
Vreset   rstsrc 0      pwl(0 {vdd} 9.525n {vdd} 9.625n 0)
Rreset   rstsrc rst    1k
Vselect  selsrc 0      pwl(0 0 47.025n 0 47.125n {vdd})
Rselect  selsrc sel    1k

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
* Comparator
* ============================================================================
Xcmp     inp vtf vtc sel clk cmpen cmpout vbn vdd vss cdsadc_comparator

* The operating point starts every latch at rest: the fire path's slave
* latch high (no fire), the SR latch and the capture flop at 0. Left free,
* the slave latch settled half way in some runs, the comparator fired in
* their first ns, and its kick moved the input at fire 2 by tens of uV from
* run to run.
.ic v(xcmp.slave)={vdd} v(xcmp.slaveb)=0 v(xcmp.q)=0 v(xcmp.qb)={vdd}
+ v(xcapture.net5)=0 v(xcapture.net2)={vdd}

* ngspice's default chgtol in place of the project's 1e-13: with the looser
* value the bench stopped with "timestep too small" at one corner or another
* (design notes 1.9)
.option method=gear reltol=1e-4 chgtol=1e-14
.save v(vdd) v(clk) v(cmpen) v(inp) v(vtf) v(cmpout) v(xcmp.fire)
+ v(xcmp.seen) v(xcmp.seenref) v(xcmp.prep) v(xcmp.pren)

* ============================================================================
* Trip search from each preset, steps about the trip points, CMP_EN setup
* ============================================================================
* Every run starts from the operating point with the integrator reset, so the
* thresholds are settled exactly. Levels stay vectors of the const plot and
* reach the source by name, because a "$&" substitution keeps six digits,
* about 1 uV at these levels. The trip point is bisected with the SR latch
* preset to 0 (12 runs over 3.2 mV, which covers the 1 mV offset limit),
* then preset to 1 (9 runs over 0.4 mV about the first), each to 0.4 uV.
*
* Fire 1 presets against V_TC set only 2 mV above or below the input, because
* the preset level itself moves the trip points apart by about 6 uV a mV at
* tt. V_TC sets the coarse device's share of the preamplifier tail through
* fire 2, and at the REF_SEL change it sets how far the fine device's gate
* charge moves, which kicks V_TF for about 50 ns. With 20 mV presets V_TF
* differed by 53 uV at fire 2 and the trip points read 113 uV apart, with
* 5 mV 31 uV, with 2 mV 12 uV.
*
* The steps then put the input above the preset-0 trip point or below the
* preset-1 one, so a correct decision always flips CMP_OUT and its edge can be
* timed. The 1 mV pair comes first because its preamplifier gain refers every
* residue to the input. Every run prints a record line for
* benches/comparator.py, which judges the decisions.
*
* Steps are limited to 4 ns, since between the fires nothing moves faster
* than the thresholds. Against 1 ns the trip points moved by at most the last
* bisection step and the slowest decision by 0.1 ns, for 8 % less CPU.
.control
let start_level = 0
let supply = 0
op
let const.start_level = v(inp)
let const.supply = v(vdd)
destroy all
setplot const

let lsb = 0.49e-3
let fall1 = 28.125e-9
let fall2 = 178.125e-9
let guard2 = fall2 + 0.9e-9
let capture2 = fall2 + 15.625e-9
let guard3 = fall2 + 50.9e-9
let half = supply/2

let input_level = 0
let fire_worst = 0
let fire_best = 10
let kick_worst = 0
let kick_ref_worst = 0
let settle_worst = 0
let gain = 0
let seen_first = 0
let pre_first = 0
let seen_residue_first = 0
let pre_residue_first = 0
let steps = 0

* bisection
alter @eclosing[gain] = 0
let trip0 = 0
let trip1 = 0
let low = 0
let high = 0
let preset = 0
while preset lt 2
  if preset eq 0
    let low = start_level - 1.6e-3
    let high = start_level + 1.6e-3
    let runs = 12
  else
    let low = trip0 - 0.2e-3
    let high = trip0 + 0.2e-3
    let runs = 9
  end
  let coarse = start_level + 2e-3 - 4e-3*preset
  let run = 0
  while run lt runs
    let level = (low + high)/2
    alter vfine dc = level
    alter vcoarse dc = coarse
    tran 1n 194n 0 4n
    meas tran before find v(cmpout) at=$&guard2
    meas tran after find v(cmpout) at=$&capture2
    meas tran level_in find v(inp) at=$&guard2
    let held = (before gt half) eq preset
    let decided = after gt half
    let level_uv = 1e6*(level - start_level)
    echo bisection $&preset $&level_uv $&held $&decided
    if decided
      let const.low = level
    else
      let const.high = level
    end
    if preset eq 0
      let const.input_level = level_in
    end
    destroy all
    setplot const
    let run = run + 1
  end
  if preset eq 0
    let trip0 = (low + high)/2
  else
    let trip1 = (low + high)/2
  end
  let preset = preset + 1
end

* steps
alter @eclosing[gain] = 1
foreach delta 1e-3 -1e-3 1e-2 -1e-2 1e-4 -1e-4 1e-5 -1e-5 1e-6 -1e-6
  let expect = $delta gt 0
  let preset = $delta lt 0
  let level = expect*trip0 + preset*trip1 - $delta
  let coarse = start_level + 2e-3 - 4e-3*preset
  alter vfine dc = level
  alter vcoarse dc = coarse
  tran 1n 229.25n 0 4n

  * preset held before fire 2, decision at the capture edge
  meas tran before find v(cmpout) at=$&guard2
  meas tran after find v(cmpout) at=$&capture2
  let decided = after gt half
  let held = (before gt half) eq preset

  * fire instant after the falling edge at the comparator's CLK pin, forced to
  * 5 ns when fire never rises
  meas tran clock_fall when v(clk)=$&half fall=1 from=$&fall2
  let forced = v(xcmp.fire)/supply + (time ge (clock_fall + 5e-9))
  meas tran fire_at when forced=0.5 rise=1 from=$&clock_fall
  let fire_ns = 1e9*(fire_at - clock_fall)
  if fire_ns gt fire_worst
    let const.fire_worst = fire_ns
  end
  if fire_ns lt fire_best
    let const.fire_best = fire_ns
  end

  * decision time from the same falling edge to CMP_OUT at the capture flop,
  * forced to the capture edge when CMP_OUT does not flip the expected way
  let toward = expect*v(cmpout)/supply + (1 - expect)*(1 - v(cmpout)/supply)
  let forced_out = toward*(time ge fire_at) + (time ge capture2)
  meas tran flip_at when forced_out=0.5 rise=1 from=$&clock_fall
  let decision_ns = 1e9*(flip_at - clock_fall)
  let level_uv = 1e6*(level - start_level)
  let delta_uv = 1e6*$delta
  echo step $&delta_uv $&preset $&level_uv $&expect $&decided $&held $&decision_ns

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
  if kick gt kick_worst
    let const.kick_worst = kick
  end
  if kick_ref gt kick_ref_worst
    let const.kick_ref_worst = kick_ref
  end

  * residue before fire 3: filtered difference plus preamplifier output over
  * gain
  let seen_difference = v(xcmp.seen) - v(xcmp.seenref)
  let pre_difference = v(xcmp.pren) - v(xcmp.prep)
  meas tran seen_before find seen_difference at=$&kick_from
  meas tran seen_after find seen_difference at=$&guard3
  meas tran pre_before find pre_difference at=$&kick_from
  meas tran pre_after find pre_difference at=$&guard3
  let seen_residue = abs(seen_after - seen_before)
  let pre_residue = abs(pre_after - pre_before)
  if steps eq 0
    let const.seen_first = seen_before
    let const.pre_first = pre_before
    let const.seen_residue_first = seen_residue
    let const.pre_residue_first = pre_residue
  else
    if steps eq 1
      let const.gain = (pre_before - pre_first)/(seen_before - seen_first)
      let const.settle_worst = (seen_residue_first + pre_residue_first/gain)/lsb
    end
    let settle = (seen_residue + pre_residue/gain)/lsb
    if settle gt settle_worst
      let const.settle_worst = settle
    end
  end

  destroy all
  setplot const
  let steps = steps + 1
end

* CMP_EN setup
* Fire 1 alone, at the start level with the integrator held in reset. The
* first run launches CMP_EN on the rising edge of slot 4 and sets the
* reference fire instant, and seven more bisect the launch for the latest one
* that keeps the fire within 10 ps of it (to 31 ps of launch time).
alter @elaunch[gain] = 0
alter @eshift[gain] = 1
alter vfine dc = start_level
alter vcoarse dc = start_level + 2e-3
alter @vreset[pwl] = [ 0 $&supply 1e-6 $&supply ]
alter @vdata[pwl] = [ 0 $&supply 1e-6 $&supply ]
alter @vclock[pwl] = [ 0 0 25e-9 0 25.1e-9 $&supply 28.125e-9 $&supply 28.225e-9 0 ]
let early = 25e-9
let late = 29e-9
let fire_reference = 0
let run = 0
while run lt 8
  if run eq 0
    let shift = early
  else
    let shift = (early + late)/2
  end
  alter @vshift[pulse] = [ 0 $&supply $&shift 0.1e-9 0.1e-9 1e-6 2e-6 ]
  tran 1n 33.5n 0 4n
  meas tran clock_fall when v(clk)=$&half fall=1 from=$&fall1
  meas tran enable_rise when v(cmpen)=$&half rise=1 from=10e-9
  let forced = v(xcmp.fire)/supply + (time ge (clock_fall + 5e-9))
  meas tran fire_at when forced=0.5 rise=1 from=$&clock_fall
  let fire_ns = 1e9*(fire_at - clock_fall)
  let lead_ns = 1e9*(clock_fall - enable_rise)
  let shift_ns = 1e9*shift
  echo setup $&shift_ns $&lead_ns $&fire_ns
  if run eq 0
    let const.fire_reference = fire_ns
  else
    if abs(fire_ns - fire_reference) le 0.01
      let const.early = shift
    else
      let const.late = shift
    end
  end
  destroy all
  setplot const
  let run = run + 1
end

let fire_ns = fire_worst
let fire_ns_min = fire_best
let kick_mv = kick_worst
let kick_ref_mv = kick_ref_worst
let settle_lsb = settle_worst
let offset_mv = 1e3*(input_level - trip0)
let preamp_gain = gain
print fire_ns fire_ns_min kick_mv kick_ref_mv settle_lsb offset_mv preamp_gain
.endc
.end
