* ratio.sp   one coarse count against 32 rotated fine pulses

* ============================================================================
* Supply, bias and clock
* ============================================================================
Vsupply  supply 0      {vdd}
Rsupply  supply vdd    1
Vground  ground 0      0
Rground  ground vss    1

Ibias    0      ibias  2.5u
Rbias    ibias  0      10meg

Vclock   clocksrc 0    pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
Rclock   clocksrc clk  200

* ============================================================================
* Amplifier reference
* ============================================================================
Vcmr     cmrsrc 0      {0.65*vdd}
Rcmr     cmrsrc vcmr   10k
Ccmr     vcmr   0      10p

* ============================================================================
* Enables, launched 0.3 ns after falling edges
* ============================================================================
* Count k starts at 50k ns. Count 5 is the coarse count. Counts 8 to 15 carry
* four fine pulses each, in slots 0, 2, 4 and 6 from units 0, 1, 2 and 3, so
* every fine pulse still stands alone between idle slots as in FINE.
Venable0 en0src 0 pwl(
+  0 0  247.175n 0  247.275n {vdd}  297.175n {vdd}  297.275n 0  397.075n 0
+  397.175n {vdd}  403.425n {vdd}  403.525n 0  447.075n 0  447.175n {vdd}
+  453.425n {vdd}  453.525n 0  497.075n 0  497.175n {vdd}  503.425n {vdd}
+  503.525n 0  547.075n 0  547.175n {vdd}  553.425n {vdd}  553.525n 0
+  597.075n 0  597.175n {vdd}  603.425n {vdd}  603.525n 0  647.075n 0
+  647.175n {vdd}  653.425n {vdd}  653.525n 0  697.075n 0  697.175n {vdd}
+  703.425n {vdd}  703.525n 0  747.075n 0  747.175n {vdd}  753.425n {vdd}
+  753.525n 0)
Venable1 en1src 0 pwl(
+  0 0  247.175n 0  247.275n {vdd}  297.175n {vdd}  297.275n 0  409.575n 0
+  409.675n {vdd}  415.925n {vdd}  416.025n 0  459.575n 0  459.675n {vdd}
+  465.925n {vdd}  466.025n 0  509.575n 0  509.675n {vdd}  515.925n {vdd}
+  516.025n 0  559.575n 0  559.675n {vdd}  565.925n {vdd}  566.025n 0
+  609.575n 0  609.675n {vdd}  615.925n {vdd}  616.025n 0  659.575n 0
+  659.675n {vdd}  665.925n {vdd}  666.025n 0  709.575n 0  709.675n {vdd}
+  715.925n {vdd}  716.025n 0  759.575n 0  759.675n {vdd}  765.925n {vdd}
+  766.025n 0)
Venable2 en2src 0 pwl(
+  0 0  247.175n 0  247.275n {vdd}  297.175n {vdd}  297.275n 0  422.075n 0
+  422.175n {vdd}  428.425n {vdd}  428.525n 0  472.075n 0  472.175n {vdd}
+  478.425n {vdd}  478.525n 0  522.075n 0  522.175n {vdd}  528.425n {vdd}
+  528.525n 0  572.075n 0  572.175n {vdd}  578.425n {vdd}  578.525n 0
+  622.075n 0  622.175n {vdd}  628.425n {vdd}  628.525n 0  672.075n 0
+  672.175n {vdd}  678.425n {vdd}  678.525n 0  722.075n 0  722.175n {vdd}
+  728.425n {vdd}  728.525n 0  772.075n 0  772.175n {vdd}  778.425n {vdd}
+  778.525n 0)
Venable3 en3src 0 pwl(
+  0 0  247.175n 0  247.275n {vdd}  297.175n {vdd}  297.275n 0  434.575n 0
+  434.675n {vdd}  440.925n {vdd}  441.025n 0  484.575n 0  484.675n {vdd}
+  490.925n {vdd}  491.025n 0  534.575n 0  534.675n {vdd}  540.925n {vdd}
+  541.025n 0  584.575n 0  584.675n {vdd}  590.925n {vdd}  591.025n 0
+  634.575n 0  634.675n {vdd}  640.925n {vdd}  641.025n 0  684.575n 0
+  684.675n {vdd}  690.925n {vdd}  691.025n 0  734.575n 0  734.675n {vdd}
+  740.925n {vdd}  741.025n 0  784.575n 0  784.675n {vdd}  790.925n {vdd}
+  791.025n 0)
Renable0 en0src en0 1k
Renable1 en1src en1 1k
Renable2 en2src en2 1k
Renable3 en3src en3 1k

* reset released after the falling edge of count 2 slot 7
Vreset   rstsrc 0      pwl(0 {vdd} 147.175n {vdd} 147.275n 0)
Rreset   rstsrc rst    1k

* ============================================================================
* Integrator with the unit array
* ============================================================================
Xgate    clk en0 en1 en2 en3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 vdd vss cdsadc_unitgate
Xarray   ibias p0 p1 p2 p3 pb0 pb1 pb2 pb3 sum vdd vbn vdd vss cdsadc_refarray
Xamp     vcmr sum out vbn vdd vss cdsadc_amp
Xcint    out sum cap_cmim w=103.3u l=103.3u
Xreset   sum out rst vdd vss cdsadc_reset
Xcomp    out vcmr vcmr vss clk vss cmpout vbn vdd vss cdsadc_comparator

.option method=gear reltol=1e-4 trtol=1 chgtol=1e-14
.save v(out) v(sum)

* ============================================================================
* Samples, 1.5 ns after the falling edge of slot 6 of a count
* ============================================================================
.control
tran 0.2n 900n
let ts = 42.125e-9
let k = 0
let vsample = vector(18)
while k < 18
  let t = k*50e-9 + ts
  meas tran vk find v(out) at=$&t
  let vsample[k] = vk
  let k = k + 1
end
let dv_coarse = vsample[7] - vsample[4]
let dv_fine32 = vsample[17] - vsample[7]
let error_lsb = (dv_coarse - dv_fine32)/(dv_fine32/32)
let dv_coarse_mv = 1000*dv_coarse
let dv_fine32_mv = 1000*dv_fine32
print error_lsb dv_coarse_mv dv_fine32_mv
.endc
.end
