* refarray_block.sp   unit output resistance into SUM at V_CMR

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
Vsupply  supply   0        {vdd}
Rsupply  supply   vdd      1
Vground  ground   0        0
Rground  ground   vss      1

Ibias    vdd      ibias    2.5u
Rbias    vdd      ibias    10meg

* ----------------------------------------------------------------------------
* Steering levels
* ----------------------------------------------------------------------------
* on_k = 1 steers unit k to SUM (PULSE high, PULSEB low), 0 to DUMP. Each
* level comes through 200 ohm, as from the unit gate's output stage.
.param on0=0 on1=0 on2=0 on3=0
Vpulse0  p0src    0        {on0*vdd}
Rpulse0  p0src    pulse0   200
Vpulseb0 pb0src   0        {(1-on0)*vdd}
Rpulseb0 pb0src   pulseb0  200
Vpulse1  p1src    0        {on1*vdd}
Rpulse1  p1src    pulse1   200
Vpulseb1 pb1src   0        {(1-on1)*vdd}
Rpulseb1 pb1src   pulseb1  200
Vpulse2  p2src    0        {on2*vdd}
Rpulse2  p2src    pulse2   200
Vpulseb2 pb2src   0        {(1-on2)*vdd}
Rpulseb2 pb2src   pulseb2  200
Vpulse3  p3src    0        {on3*vdd}
Rpulse3  p3src    pulse3   200
Vpulseb3 pb3src   0        {(1-on3)*vdd}
Rpulseb3 pb3src   pulseb3  200

* ----------------------------------------------------------------------------
* Array under test
* ----------------------------------------------------------------------------
* SUM is held at V_CMR and carries the AC probe. DUMP sits on VDD, as the
* idle units see it in the converter.
Vsum     sum      0        dc {0.65*vdd} ac 1
Vdump    dump     vdd      0
Xarray   ibias    pulse0   pulse1   pulse2   pulse3   pulseb0  pulseb1  pulseb2
+        pulseb3  sum      dump     vbn      vdd      vss      cdsadc_refarray

.option method=gear reltol=1e-4

* ============================================================================
* One unit on SUM at a time
* ============================================================================
* The probe is at 10 Hz, where the node capacitance is far below 1/(2 pi f r_out).
.save i(vsum)
.control
set rout = ( )

alterparam on0=1
reset
op
let unit0_ua = -i(vsum)*1e6
print unit0_ua
ac lin 1 10 10
let r = 1e-6/mag(i(vsum))
let unit0_rout_mohm = r
print unit0_rout_mohm
set rout = ( $rout $&unit0_rout_mohm )

alterparam on0=0
alterparam on1=1
reset
op
let unit1_ua = -i(vsum)*1e6
print unit1_ua
ac lin 1 10 10
let r = 1e-6/mag(i(vsum))
let unit1_rout_mohm = r
print unit1_rout_mohm
set rout = ( $rout $&unit1_rout_mohm )

alterparam on1=0
alterparam on2=1
reset
op
let unit2_ua = -i(vsum)*1e6
print unit2_ua
ac lin 1 10 10
let r = 1e-6/mag(i(vsum))
let unit2_rout_mohm = r
print unit2_rout_mohm
set rout = ( $rout $&unit2_rout_mohm )

alterparam on2=0
alterparam on3=1
reset
op
let unit3_ua = -i(vsum)*1e6
print unit3_ua
ac lin 1 10 10
let r = 1e-6/mag(i(vsum))
let unit3_rout_mohm = r
print unit3_rout_mohm
set rout = ( $rout $&unit3_rout_mohm )

* worst of the four
let worst = 1e30
foreach value $rout
  if $value < worst
    let worst = $value
  end
end
let unit_rout_mohm = worst
print unit_rout_mohm
.endc
.end
