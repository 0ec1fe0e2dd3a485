* dump_loop.sp   dump buffer loop gain, broken at its output

* ============================================================================
* Dump buffer with the idle input on its output
* ============================================================================
* The follower's own feedback is opened between OUT (loaded by the input
* switch and the sensor source) and the OTA's inverting input. The injection
* sources are measurement fixtures, not part of the IP.
.subckt dump_loop INN OUT IIN
Vsupply  supply 0      {vdd}
Rsupply  supply vdd    1
Vground  ground 0      0
Rground  ground vss    1

* reference diode as cdsadc_refarray holds it
Ibias    vdd    ibias  2.5u
Rbias    vdd    ibias  10meg
Xref     ibias  ibias  vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input steered to the dump
Vselect  selsrc 0      0
Rselect  selsrc sel    200

Vcmr     cmrsrc 0      {0.65*vdd}
Rcmr     cmrsrc vcmr   10k
Ccmr     vcmr   0      10p
Rsum     vcmr   sum    10k

Xbuffer  vcmr INN OUT ibias vdd vss cdsadc_dumpbuf_ota
Xinput   IIN sum OUT sel vdd vss cdsadc_inswitch
.ends dump_loop

* ============================================================================
* Double injection
* ============================================================================
Xvoltage inn1 out1 iin1 dump_loop
Vinject1 inn1   out1   dc 0 ac 1
Xcurrent inn2 out2 iin2 dump_loop
Vinject2 inn2   out2   dc 0
Iinject2 0      out2   dc 0 ac 1

* sensor current source, 10 Mohm and 1 pF to the nominal pin voltage
* closed follower for its DC shift
Vcmrc    cmrc   0      {0.65*vdd}
Xclosed  cmrc   dumpc  vbnc   vdd0   0   cdsadc_dumpbuf
Vsup0    vdd0   0      {vdd}
Ibiasc   vdd0   vbnc   2.5u
Xrefc    vbnc   vbnc   0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Iloadc   0      dumpc  0

Vpin     pin    0      {0.65*vdd}
Iin1     pin    iin1   0
Rin1     iin1   pin    10meg
Cin1     iin1   pin    1p
Iin2     pin    iin2   0
Rin2     iin2   pin    10meg
Cin2     iin2   pin    1p

.option method=gear reltol=1e-4
.save v(inn1) v(out1) i(vinject2) v(dumpc) v(cmrc)

* ============================================================================
* Margins with no input current and with 5 uA into the dump
* ============================================================================
.control
set units=degrees

op
let dump_offset_mv = 1000*(v(dumpc) - v(cmrc))
set offset = "$&dump_offset_mv"
print dump_offset_mv
alter iloadc dc = 5u
op
let dump_shift_5ua_mv = 1000*(v(dumpc) - v(cmrc)) - $offset
print dump_shift_5ua_mv

alter iin1 dc = 0
alter iin2 dc = 0
ac dec 40 10 1g
let tv = -v(out1)/v(inn1)
let ti = -(1 + i(vinject2))/i(vinject2)
let loopgain = (tv*ti - 1)/(tv + ti + 2)
let gain_mag = mag(loopgain)
let gain_phase = cph(loopgain)
meas ac ugf when gain_mag=1 fall=1
meas ac phase_at_ugf find gain_phase when gain_mag=1 fall=1
let margin = 180 + phase_at_ugf
let dc_gain_db = db(gain_mag[0])
set margin1 = "$&margin"
set ugf1 = "$&ugf"
set gain1 = "$&dc_gain_db"

alter iin1 dc = 5u
alter iin2 dc = 5u
ac dec 40 10 1g
let tv = -v(out1)/v(inn1)
let ti = -(1 + i(vinject2))/i(vinject2)
let loopgain = (tv*ti - 1)/(tv + ti + 2)
let gain_mag = mag(loopgain)
let gain_phase = cph(loopgain)
meas ac ugf when gain_mag=1 fall=1
meas ac phase_at_ugf find gain_phase when gain_mag=1 fall=1
let margin = 180 + phase_at_ugf
let dc_gain_db = db(gain_mag[0])
set margin2 = "$&margin"
set ugf2 = "$&ugf"
set gain2 = "$&dc_gain_db"

let margins = vector(2)
let margins[0] = $margin1
let margins[1] = $margin2
let pm_idle_deg = $margin1
let pm_5ua_deg = $margin2
let phase_margin_deg = vecmin(margins)
let ugf_idle_mhz = $ugf1/1e6
let ugf_5ua_mhz = $ugf2/1e6
let loop_gain_idle_db = $gain1
let loop_gain_5ua_db = $gain2
print phase_margin_deg pm_idle_deg pm_5ua_deg
print ugf_idle_mhz ugf_5ua_mhz loop_gain_idle_db loop_gain_5ua_db
.endc
.end
