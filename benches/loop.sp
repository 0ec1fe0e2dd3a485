* loop.sp   integrator loop gain, broken at the summing node

* ============================================================================
* Integrator with its real loads
* ============================================================================
* The loop is opened between the summing node (SUM, loaded by every cell the
* core hangs on it) and the amplifier input (INN). An ideal inductor and a
* controlled source close the loop for DC only, so that the output sits at
* V(SUM) + V(LEVEL); they are measurement fixtures, not part of the IP.
.subckt integrator_loop INN SUM LEVEL IIN
Vsupply  supply 0      {vdd}
Rsupply  supply vdd    1
Vground  ground 0      0
Rground  ground vss    1

Ibias    vdd    ibias  2.5u
Rbias    vdd    ibias  10meg

* clock held low and units idle, so every unit is steered to the dump
Vclock   clocksrc 0    0
Rclock   clocksrc clk  200
Vidle    idle   0      0
Renable  idle   en     200
Vselect  selsrc 0      {vdd}
Rselect  selsrc sel    200

Vcmr     cmrsrc 0      {0.65*vdd}
Rcmr     cmrsrc vcmr   10k
Ccmr     vcmr   0      10p
Vtf      vtf    0      {0.65*vdd + 0.011}
Vtc      vtc    0      {0.65*vdd - 0.026}

Xgate    clk en en en en p0 p1 p2 p3 pb0 pb1 pb2 pb3 vdd vss cdsadc_unitgate
Xarray   ibias p0 p1 p2 p3 pb0 pb1 pb2 pb3 SUM vdd vbn vdd vss cdsadc_refarray
Xamp     vcmr INN out vbn vdd vss cdsadc_amp
Xcint    out SUM cap_cmim w=103.3u l=103.3u
Xreset   SUM out idle vdd vss cdsadc_reset
Xinput   IIN SUM dump sel vdd vss cdsadc_inswitch
Xdump    vcmr dump vbn vdd vss cdsadc_dumpbuf
Xcomp    out vtf vtc sel clk idle cmpout vbn vdd vss cdsadc_comparator

Lopen    out    shifted 1g
Elevel   shifted SUM   LEVEL 0 1
.ends integrator_loop

* ============================================================================
* Double injection
* ============================================================================
* Copy 1 takes the voltage injection, copy 2 the current injection; the loop
* gain follows from both by Middlebrook's formula.
Xvoltage inn1 sum1 level iin1 integrator_loop
Vinject1 inn1   sum1   dc 0 ac 1
Xcurrent inn2 sum2 level iin2 integrator_loop
Vinject2 inn2   sum2   dc 0
Iinject2 0      sum2   dc 0 ac 1

Vlevel   level  0      0
Vsense   sense  0      {vdd}

* sensor current source, 10 Mohm and 1 pF to the nominal pin voltage
Vpin     pin    0      {0.65*vdd}
Iin1     pin    iin1   0
Rin1     iin1   pin    10meg
Cin1     iin1   pin    1p
Iin2     pin    iin2   0
Rin2     iin2   pin    10meg
Cin2     iin2   pin    1p

.option method=gear reltol=1e-4

* ============================================================================
* Margins at the bottom, middle and top of the output range
* ============================================================================
* Each level is run idle and with 5 uA flowing, the output stage sinking it.
.save v(inn1) v(sum1) i(vinject2) v(sense)
.control
set units=degrees
op
let cmr_level = 0.65*v(sense)
let shift_bottom = 0.2 - cmr_level
let shift_top = 0.05
let shift_middle = (shift_bottom + shift_top)/2

setplot op1
alter vlevel dc = $&shift_bottom

alter iin1 dc = 0
alter iin2 dc = 0
ac dec 40 10 1g
let tv = -v(sum1)/v(inn1)
let ti = -(1 + i(vinject2))/i(vinject2)
let loopgain = (tv*ti - 1)/(tv + ti + 2)
let gain_mag = mag(loopgain)
let gain_phase = cph(loopgain)
meas ac ugf when gain_mag=1 fall=1
meas ac phase_at_ugf find gain_phase when gain_mag=1 fall=1
let margin = 180 + phase_at_ugf
set margin1 = "$&margin"
set ugf1 = "$&ugf"

alter iin1 dc = 5u
alter iin2 dc = 5u
ac dec 40 10 1g
let tv = -v(sum1)/v(inn1)
let ti = -(1 + i(vinject2))/i(vinject2)
let loopgain = (tv*ti - 1)/(tv + ti + 2)
let gain_mag = mag(loopgain)
let gain_phase = cph(loopgain)
meas ac ugf when gain_mag=1 fall=1
meas ac phase_at_ugf find gain_phase when gain_mag=1 fall=1
let margin = 180 + phase_at_ugf
set margin2 = "$&margin"
set ugf2 = "$&ugf"

setplot op1
alter vlevel dc = $&shift_middle

alter iin1 dc = 0
alter iin2 dc = 0
ac dec 40 10 1g
let tv = -v(sum1)/v(inn1)
let ti = -(1 + i(vinject2))/i(vinject2)
let loopgain = (tv*ti - 1)/(tv + ti + 2)
let gain_mag = mag(loopgain)
let gain_phase = cph(loopgain)
meas ac ugf when gain_mag=1 fall=1
meas ac phase_at_ugf find gain_phase when gain_mag=1 fall=1
let margin = 180 + phase_at_ugf
set margin3 = "$&margin"
set ugf3 = "$&ugf"

alter iin1 dc = 5u
alter iin2 dc = 5u
ac dec 40 10 1g
let tv = -v(sum1)/v(inn1)
let ti = -(1 + i(vinject2))/i(vinject2)
let loopgain = (tv*ti - 1)/(tv + ti + 2)
let gain_mag = mag(loopgain)
let gain_phase = cph(loopgain)
meas ac ugf when gain_mag=1 fall=1
meas ac phase_at_ugf find gain_phase when gain_mag=1 fall=1
let margin = 180 + phase_at_ugf
set margin4 = "$&margin"
set ugf4 = "$&ugf"

setplot op1
alter vlevel dc = $&shift_top

alter iin1 dc = 0
alter iin2 dc = 0
ac dec 40 10 1g
let tv = -v(sum1)/v(inn1)
let ti = -(1 + i(vinject2))/i(vinject2)
let loopgain = (tv*ti - 1)/(tv + ti + 2)
let gain_mag = mag(loopgain)
let gain_phase = cph(loopgain)
meas ac ugf when gain_mag=1 fall=1
meas ac phase_at_ugf find gain_phase when gain_mag=1 fall=1
let margin = 180 + phase_at_ugf
set margin5 = "$&margin"
set ugf5 = "$&ugf"

alter iin1 dc = 5u
alter iin2 dc = 5u
ac dec 40 10 1g
let tv = -v(sum1)/v(inn1)
let ti = -(1 + i(vinject2))/i(vinject2)
let loopgain = (tv*ti - 1)/(tv + ti + 2)
let gain_mag = mag(loopgain)
let gain_phase = cph(loopgain)
meas ac ugf when gain_mag=1 fall=1
meas ac phase_at_ugf find gain_phase when gain_mag=1 fall=1
let margin = 180 + phase_at_ugf
set margin6 = "$&margin"
set ugf6 = "$&ugf"

let margins = vector(6)
let ugfs = vector(6)
let margins[0] = $margin1
let ugfs[0] = $ugf1
let margins[1] = $margin2
let ugfs[1] = $ugf2
let margins[2] = $margin3
let ugfs[2] = $ugf3
let margins[3] = $margin4
let ugfs[3] = $ugf4
let margins[4] = $margin5
let ugfs[4] = $ugf5
let margins[5] = $margin6
let ugfs[5] = $ugf6
let pm_bottom_deg = vecmin(margins[0,1])
let pm_middle_deg = vecmin(margins[2,3])
let pm_top_deg = vecmin(margins[4,5])
let phase_margin_deg = vecmin(margins)
let ugf_min_mhz = vecmin(ugfs)/1e6
let ugf_max_mhz = vecmax(ugfs)/1e6
print phase_margin_deg pm_bottom_deg pm_middle_deg pm_top_deg
print ugf_min_mhz ugf_max_mhz
.endc
.end
