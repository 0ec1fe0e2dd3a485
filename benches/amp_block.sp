* amp_block.sp   integrator amplifier open-loop gain at V_CMR

* ============================================================================
* Supply, bias and reference
* ============================================================================
Vsupply  supply   0        {vdd}
Rsupply  supply   vdd      1
Vground  ground   0        0
Rground  ground   vss      1

* VBN from a 1u/2u diode, the unit device of the reference array
Ibias    vdd      vbn      2.5u
Rbias    vdd      vbn      10meg
XMREF    vbn      vbn      vss      vss  sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

Vcmr     cmrsrc   0        {0.65*vdd}
Rcmr     cmrsrc   vcmr     10k
Ccmr     vcmr     0        10p

* ============================================================================
* Amplifier, opened for AC
* ============================================================================
* The inductor closes the loop at DC only, so that OUT settles at V_CMR plus
* the offset. The capacitor carries the AC drive onto INN.
Xamp     vcmr     inn      out      vbn      vdd      vss      cdsadc_amp
Lopen    out      inn      1g
Cdrive   drive    inn      1
Vdrive   drive    0        dc 0 ac 1

* ============================================================================
* Loads
* ============================================================================
* 16 pF integrating capacitor into a 1 pF summing-node load (beta 0.94), as
* OUT sees it in the integrator
XCI1     sum      out      cap_cmim w=51.64u l=51.64u
XCI2     sum      out      cap_cmim w=51.64u l=51.64u
XCI3     sum      out      cap_cmim w=51.64u l=51.64u
XCI4     sum      out      cap_cmim w=51.64u l=51.64u
XCSUM    sum      vss      cap_cmim w=25.8u l=25.8u

* comparator idle on OUT, fine reference selected, clock held low
Vtf      vtf      0        {0.65*vdd + 0.011}
Vtc      vtc      0        {0.65*vdd - 0.026}
Vselect  selsrc   0        {vdd}
Rselect  selsrc   sel      200
Vclock   clocksrc 0        0
Rclock   clocksrc clk      200
Xcmp     out      vtf      vtc      sel      clk      clk      cmpout   vbn      vdd      vss
+        cdsadc_comparator

.include ../cells/cdsadc_comparator.spice

.option method=gear reltol=1e-4

* ============================================================================
* Open-loop response
* ============================================================================
.save v(out) v(inn)
.control
op
let out_v = v(out)
print out_v
ac dec 40 1 1g
let gain = -v(out)/v(inn)
let gain_mag = mag(gain)
let gain_db = db(gain)
let gain_phase = cph(gain)*180/pi
meas ac a0_db find gain_db at=1
meas ac gbw when gain_mag=1 fall=1
meas ac phase_at_gbw find gain_phase when gain_mag=1 fall=1
let gbw_mhz = gbw/1e6
let phase_margin_open_deg = 180 + phase_at_gbw
print a0_db gbw_mhz phase_margin_open_deg
.endc
.end
