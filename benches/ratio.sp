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
* Count k starts at 50k ns. Count 5 is the coarse count; counts 8 to 39 carry
* one fine pulse each in slot 0, rotating through units 0, 1, 2, 3.
Venable0 en0src 0 pwl(
+ 0 0  247.175n 0  247.275n {vdd}  297.175n {vdd}
+ 297.275n 0  397.175n 0  397.275n {vdd}  403.425n {vdd}
+ 403.525n 0  597.175n 0  597.275n {vdd}  603.425n {vdd}
+ 603.525n 0  797.175n 0  797.275n {vdd}  803.425n {vdd}
+ 803.525n 0  997.175n 0  997.275n {vdd}  1003.425n {vdd}
+ 1003.525n 0  1197.175n 0  1197.275n {vdd}  1203.425n {vdd}
+ 1203.525n 0  1397.175n 0  1397.275n {vdd}  1403.425n {vdd}
+ 1403.525n 0  1597.175n 0  1597.275n {vdd}  1603.425n {vdd}
+ 1603.525n 0  1797.175n 0  1797.275n {vdd}  1803.425n {vdd}
+ 1803.525n 0)
Venable1 en1src 0 pwl(
+ 0 0  247.175n 0  247.275n {vdd}  297.175n {vdd}
+ 297.275n 0  447.175n 0  447.275n {vdd}  453.425n {vdd}
+ 453.525n 0  647.175n 0  647.275n {vdd}  653.425n {vdd}
+ 653.525n 0  847.175n 0  847.275n {vdd}  853.425n {vdd}
+ 853.525n 0  1047.175n 0  1047.275n {vdd}  1053.425n {vdd}
+ 1053.525n 0  1247.175n 0  1247.275n {vdd}  1253.425n {vdd}
+ 1253.525n 0  1447.175n 0  1447.275n {vdd}  1453.425n {vdd}
+ 1453.525n 0  1647.175n 0  1647.275n {vdd}  1653.425n {vdd}
+ 1653.525n 0  1847.175n 0  1847.275n {vdd}  1853.425n {vdd}
+ 1853.525n 0)
Venable2 en2src 0 pwl(
+ 0 0  247.175n 0  247.275n {vdd}  297.175n {vdd}
+ 297.275n 0  497.175n 0  497.275n {vdd}  503.425n {vdd}
+ 503.525n 0  697.175n 0  697.275n {vdd}  703.425n {vdd}
+ 703.525n 0  897.175n 0  897.275n {vdd}  903.425n {vdd}
+ 903.525n 0  1097.175n 0  1097.275n {vdd}  1103.425n {vdd}
+ 1103.525n 0  1297.175n 0  1297.275n {vdd}  1303.425n {vdd}
+ 1303.525n 0  1497.175n 0  1497.275n {vdd}  1503.425n {vdd}
+ 1503.525n 0  1697.175n 0  1697.275n {vdd}  1703.425n {vdd}
+ 1703.525n 0  1897.175n 0  1897.275n {vdd}  1903.425n {vdd}
+ 1903.525n 0)
Venable3 en3src 0 pwl(
+ 0 0  247.175n 0  247.275n {vdd}  297.175n {vdd}
+ 297.275n 0  547.175n 0  547.275n {vdd}  553.425n {vdd}
+ 553.525n 0  747.175n 0  747.275n {vdd}  753.425n {vdd}
+ 753.525n 0  947.175n 0  947.275n {vdd}  953.425n {vdd}
+ 953.525n 0  1147.175n 0  1147.275n {vdd}  1153.425n {vdd}
+ 1153.525n 0  1347.175n 0  1347.275n {vdd}  1353.425n {vdd}
+ 1353.525n 0  1547.175n 0  1547.275n {vdd}  1553.425n {vdd}
+ 1553.525n 0  1747.175n 0  1747.275n {vdd}  1753.425n {vdd}
+ 1753.525n 0  1947.175n 0  1947.275n {vdd}  1953.425n {vdd}
+ 1953.525n 0)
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
Xcomp    out vcmr vcmr vss clk vss cmpout vdd vss cdsadc_comparator

.option method=gear reltol=1e-4 trtol=1 chgtol=1e-14
.save v(out) v(sum)

* ============================================================================
* Samples, 1.5 ns after the falling edge of slot 6 of a count
* ============================================================================
.control
tran 0.2n 2100n
let ts = 42.125e-9
let k = 0
let vsample = vector(42)
while k < 42
  let t = k*50e-9 + ts
  meas tran vk find v(out) at=$&t
  let vsample[k] = vk
  let k = k + 1
end
let dv_coarse = vsample[7] - vsample[4]
let dv_fine32 = vsample[41] - vsample[7]
let error_lsb = (dv_coarse - dv_fine32)/(dv_fine32/32)
let dv_coarse_mv = 1000*dv_coarse
let dv_fine32_mv = 1000*dv_fine32
let step = vector(4)*0
let k = 8
while k < 40
  let unit = k - 8 - 4*floor((k - 8)/4)
  let step[unit] = step[unit] + (vsample[k] - vsample[k-1])/8
  let k = k + 1
end
let fine_step0_mv = 1000*step[0]
let fine_step1_mv = 1000*step[1]
let fine_step2_mv = 1000*step[2]
let fine_step3_mv = 1000*step[3]
print error_lsb dv_coarse_mv dv_fine32_mv
print fine_step0_mv fine_step1_mv fine_step2_mv fine_step3_mv
.endc
.end
