* handoff.sp   core-side timing of EN and CMP_EN from the sequencer

* ============================================================================
* Supply, bias and clock
* ============================================================================
Vsupply  supply 0      {vdd}
Rsupply  supply vdd    1
Vground  ground 0      0
Rground  ground vss    1

Ibias    0      ibias  2.5u
Rbias    ibias  0      10meg

* Rising edges (R_k) start at 1 + 6.25k ns and falling edges (F_k) at
* 4.125 + 6.25k ns. The clock is low at the operating point, so the unit
* latches start transparent and hold their enables.
Vclock   clocksrc 0    pulse(0 {vdd} 1n 100p 100p 3.025n 6.25n)
Rclock   clocksrc clk  200
Cwire    clk      vss  60f

* ============================================================================
* Enables and CMP_EN, 100 ps edges through 1 kohm
* ============================================================================
* Unit 2 is enabled in the slots that end at F2 and F3 from an enable set
* 0.3 ns after F1, and gives the full pulse width. Unit 0 is enabled for the
* slot that ends at F3 by a rise at F2 + rise_at, unit 1 disabled for it by a
* fall at F2 + fall_at, and unit 3 disabled by a fall at F2 + hold_at that
* must leave its pulse before F2 whole. CMP_EN rises at F1 + cmp_rise_at
* and falls at R2 + drop_at, as the sequencer raises it on the rising edge
* before the falling edge that the comparator fires after (F1 here) and
* drops it on the next rising edge.
.param rise_at=0.3n fall_at=0.3n hold_at=0.5n cmp_rise_at=-3.075n drop_at=-0.2n
.param f1=10.375n f2=16.625n f3=22.875n r2=13.5n
Venable0 en0src 0      pwl(0 0 {f2+rise_at} 0 {f2+rise_at+0.1n} {vdd} {f3+1n} {vdd} {f3+1.1n} 0)
Venable1 en1src 0      pwl(0 0 {f1+0.3n} 0 {f1+0.4n} {vdd} {f2+fall_at} {vdd} {f2+fall_at+0.1n} 0)
Venable2 en2src 0      pwl(0 0 {f1+0.3n} 0 {f1+0.4n} {vdd} {f3+1n} {vdd} {f3+1.1n} 0)
Venable3 en3src 0      pwl(0 0 {f1+0.3n} 0 {f1+0.4n} {vdd} {f2+hold_at} {vdd} {f2+hold_at+0.1n} 0)
Renable0 en0src en0    1k
Renable1 en1src en1    1k
Renable2 en2src en2    1k
Renable3 en3src en3    1k

Vcmpen   cmpensrc 0    pwl(0 0 {f1+cmp_rise_at} 0 {f1+cmp_rise_at+0.1n} {vdd} {r2+drop_at} {vdd} {r2+drop_at+0.1n} 0)
Rcmpen   cmpensrc cmpen 1k

* ============================================================================
* Unit gates with the array as their load
* ============================================================================
Xgate    clk en0 en1 en2 en3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 vdd vss cdsadc_unitgate
Xarray   ibias p0 p1 p2 p3 pb0 pb1 pb2 pb3 sum vdd vbn vdd vss cdsadc_refarray
Vsum     sum    0      {0.65*vdd}
Cp0      p0     vss    3f
Cp1      p1     vss    3f
Cp2      p2     vss    3f
Cp3      p3     vss    3f
Cpb0     pb0    vss    3f
Cpb1     pb1    vss    3f
Cpb2     pb2    vss    3f
Cpb3     pb3    vss    3f

* ============================================================================
* Comparator, input 5 mV above V_TF, and one sequencer input as its load
* ============================================================================
Vcmr     cmrsrc 0      {0.65*vdd}
Rcmr     cmrsrc vcmr   10k
Ccmr     vcmr   vss    10p
Vinput   inpsrc 0      {0.65*vdd+17.7m}
Rinput   inpsrc inp    1k
Vfine    finesrc 0     {0.65*vdd+12.7m}
Xrfine   finesrc vtf   vss  rppd w=0.5u l=38.5u b=0
Xcfine   vtf     vcmr  cap_cmim w=36.5u l=36.5u
Vcoarse  coarsesrc 0   {0.65*vdd-25.4m}
Xrcoarse coarsesrc vtc vss  rppd w=0.5u l=38.5u b=0
Xccoarse vtc     vcmr  cap_cmim w=36.5u l=36.5u
Vselect  sel    0      {vdd}

Xcmp     inp vtf vtc sel clk cmpen cmpout vbn vdd vss cdsadc_comparator
XMLOADN  loadb  cmpout vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLOADP  loadb  cmpout vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Pulse widths are compared to 1 ps. A 20 ps step limit read them within
* 0.3 ps of a 5 ps one, with the difference between units within 0.03 ps.
.option method=gear reltol=1e-4 chgtol=1e-14
.save v(vdd) v(clk) v(en0) v(en1) v(en3) v(cmpen) v(p0) v(p1) v(p2) v(p3)
+ v(pb0) v(pb1) v(pb2) v(pb3) v(xcmp.delay) v(xcmp.fire)

* ============================================================================
* Bisections
* ============================================================================
* Each run moves the four late or early edges together, and each search
* keeps its own interval. A pulse is measured as its width, the time integral
* of PULSE and of PULSEB over VDD. Unit 0 passes within 1 ps of unit 2's
* width in the same run, because a pulse moves by up to 4 ps with the number
* of units that pulse beside it. Units 1 and 3 pass within 1 ps of their own
* width in the first run, whose enables change 0.3 and 0.5 ns after F2.
* CMP_EN's rise passes while the fire instant stays within 10 ps of the
* first run's, where CMP_EN rose just after R1 and the replica chain started
* from F1. Its fall passes when the fire holds past F2 and has ended before
* F3, so the fall was taken on F2's delayed edge and not earlier. The first
* run drops CMP_EN 0.2 ns before R2, where the chain resets while the master
* latch opens. The first two runs check that every search starts between a
* pass and a fail.
.control
let f2 = 16.625e-9
let f3 = 22.875e-9
let tolerance = 1e-12
let fire_tolerance = 10e-12

set rise_pass = 0.3e-9
set rise_fail = 4.5e-9
set fall_pass = 0.3e-9
set fall_fail = 4.5e-9
set hold_pass = 0.5e-9
set hold_fail = -3.5e-9
set cmp_rise_pass = -3.075e-9
set cmp_rise_fail = 0.4e-9
set drop_pass = -0.2e-9
set drop_fail = 7.625e-9
set ends_wrong = 0

let run = 0
while run lt 14
  if run eq 0
    set rise_try = "$rise_pass"
    set fall_try = "$fall_pass"
    set hold_try = "$hold_pass"
    set cmp_rise_try = "$cmp_rise_pass"
    set drop_try = "$drop_pass"
  end
  if run eq 1
    set rise_try = "$rise_fail"
    set fall_try = "$fall_fail"
    set hold_try = "$hold_fail"
    set cmp_rise_try = "$cmp_rise_fail"
    set drop_try = "$drop_fail"
  end
  if run gt 1
    let middle = (($rise_pass) + ($rise_fail))/2
    set rise_try = "$&middle"
    let middle = (($fall_pass) + ($fall_fail))/2
    set fall_try = "$&middle"
    let middle = (($hold_pass) + ($hold_fail))/2
    set hold_try = "$&middle"
    let middle = (($cmp_rise_pass) + ($cmp_rise_fail))/2
    set cmp_rise_try = "$&middle"
    let middle = (($drop_pass) + ($drop_fail))/2
    set drop_try = "$&middle"
  end
  alterparam rise_at = $rise_try
  alterparam fall_at = $fall_try
  alterparam hold_at = $hold_try
  alterparam cmp_rise_at = $cmp_rise_try
  alterparam drop_at = $drop_try
  reset
  tran 5p 24.5n 0 20p

  * clock edges at the gate pin
  let half = v(vdd)[0]/2
  meas tran clock_f1 when v(clk)=$&half fall=2
  meas tran clock_f2 when v(clk)=$&half fall=3
  meas tran clock_r1 when v(clk)=$&half rise=2
  meas tran clock_r3 when v(clk)=$&half rise=4
  meas tran clock_r2 when v(clk)=$&half rise=3
  let slot2_from = clock_r2 - 0.3e-9
  let slot2_to = f2 + 1.2e-9
  let slot3_from = clock_r3 - 0.3e-9
  let slot3_to = f3 + 1.2e-9

  * pulse widths
  let high = v(vdd)[0]
  let low_b = high - v(pb0)
  meas tran width0 integ v(p0) from=$&slot3_from to=$&slot3_to
  meas tran width0b integ low_b from=$&slot3_from to=$&slot3_to
  let low_b = high - v(pb1)
  meas tran width1 integ v(p1) from=$&slot3_from to=$&slot3_to
  meas tran width1b integ low_b from=$&slot3_from to=$&slot3_to
  let low_b = high - v(pb2)
  meas tran width2 integ v(p2) from=$&slot3_from to=$&slot3_to
  meas tran width2b integ low_b from=$&slot3_from to=$&slot3_to
  let low_b = high - v(pb3)
  meas tran width3 integ v(p3) from=$&slot2_from to=$&slot2_to
  meas tran width3b integ low_b from=$&slot2_from to=$&slot2_to

  if run eq 0
    set fall_ref = "$&width1"
    set fall_ref_b = "$&width1b"
    set hold_ref = "$&width3"
    set hold_ref_b = "$&width3b"
  end

  * larger of the PULSE and PULSEB errors, (a + b + |a - b|)/2
  let error_p = abs(width0 - width2)
  let error_b = abs(width0b - width2b)
  let rise_error = (error_p + error_b + abs(error_p - error_b))/(2*high)
  let error_p = abs(width1 - ($fall_ref))
  let error_b = abs(width1b - ($fall_ref_b))
  let fall_error = (error_p + error_b + abs(error_p - error_b))/(2*high)
  let error_p = abs(width3 - ($hold_ref))
  let error_b = abs(width3b - ($hold_ref_b))
  let hold_error = (error_p + error_b + abs(error_p - error_b))/(2*high)

  * fire instant after F1, held past F2, over before F3
  meas tran fire_at when v(xcmp.fire)=$&half rise=1 from=$&clock_r1
  let check_at = f2 + 0.5e-9
  meas tran fire_held find v(xcmp.fire) at=$&check_at
  let check_at = f3 - 0.2e-9
  meas tran fire_left find v(xcmp.fire) at=$&check_at
  meas tran delayed_at when v(xcmp.delay)=$&half rise=1 from=$&clock_f1

  * edges at the pins, kept for the last passing run of each search
  meas tran en0_at when v(en0)=$&half rise=1 from=$&f2
  meas tran en1_at when v(en1)=$&half fall=1 from=$&f2
  let hold_from = clock_r2 - 0.5e-9
  meas tran en3_at when v(en3)=$&half fall=1 from=$&hold_from
  meas tran cmpen_rise_at when v(cmpen)=$&half rise=1
  meas tran cmpen_fall_at when v(cmpen)=$&half fall=1

  if run eq 0
    let full_ps = 1e12*width2/high
    set full_ps = "$&full_ps"
    let delayed_ns = 1e9*(delayed_at - clock_f1)
    set delayed_ns = "$&delayed_ns"
    let fire_ns = 1e9*(fire_at - clock_f1)
    set fire_ns = "$&fire_ns"
    set fire_ref = "$&fire_at"
  end
  let fire_shift = abs(fire_at - ($fire_ref))
  let dropped = (fire_held gt half) and (fire_left lt half)

  if rise_error le tolerance
    set rise_pass = "$rise_try"
    let arrival = 1e9*(en0_at - clock_f2)
    set rise_arrival = "$&arrival"
  else
    set rise_fail = "$rise_try"
  end
  if fall_error le tolerance
    set fall_pass = "$fall_try"
    let arrival = 1e9*(en1_at - clock_f2)
    set fall_arrival = "$&arrival"
  else
    set fall_fail = "$fall_try"
  end
  if hold_error le tolerance
    set hold_pass = "$hold_try"
    let arrival = 1e9*(en3_at - clock_f2)
    set hold_arrival = "$&arrival"
  else
    set hold_fail = "$hold_try"
  end
  if fire_shift le fire_tolerance
    set cmp_rise_pass = "$cmp_rise_try"
    let arrival = 1e9*(cmpen_rise_at - clock_f1)
    set cmp_rise_arrival = "$&arrival"
  else
    set cmp_rise_fail = "$cmp_rise_try"
  end
  if dropped
    set drop_pass = "$drop_try"
    let arrival = 1e9*(cmpen_fall_at - clock_f2)
    set drop_arrival = "$&arrival"
  else
    set drop_fail = "$drop_try"
  end

  * a start that fails, or an end that passes, voids the search, and so
  * does a first fire that comes before F1
  if run lt 2
    let pass_now = (rise_error le tolerance) + (fall_error le tolerance)
    let pass_now = pass_now + (hold_error le tolerance) + dropped
    let pass_now = pass_now + (fire_shift le fire_tolerance)
    if ((run eq 0) and (pass_now lt 5)) or ((run eq 1) and (pass_now gt 0))
      set ends_wrong = 1
    end
    if (run eq 0) and (fire_at le clock_f1)
      set ends_wrong = 1
    end
  end

  destroy all
  setplot const
  let run = run + 1
end

if $ends_wrong eq 1
  echo "handoff: a search did not start between a pass and a fail"
  quit 1
end

let en_late_rise_ns = $rise_arrival
let en_late_fall_ns = $fall_arrival
let en_late_ns = (($rise_arrival) + ($fall_arrival) - abs(($rise_arrival) - ($fall_arrival)))/2
let en_early_ns = $hold_arrival
let cmp_en_rise_late_ns = $cmp_rise_arrival
let cmp_en_fall_late_ns = $drop_arrival
let delayed_edge_ns = $delayed_ns
let fire_ns = $fire_ns
let pulse_width_ps = $full_ps
print en_late_rise_ns en_late_fall_ns en_late_ns en_early_ns
print cmp_en_rise_late_ns cmp_en_fall_late_ns delayed_edge_ns fire_ns pulse_width_ps
.endc
.end
