* ratio.sp   coarse counts against 32 rotated fine pulses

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
* Count k starts at 50k ns. Counts 3 to 30 are a coarse run as long as the
* COARSE phase at full scale, count 33 a coarse count alone between quiet
* counts, and counts 36 to 43 carry four fine pulses each, in slots 0, 2, 4
* and 6 from units 0, 1, 2 and 3, so every fine pulse still stands alone
* between idle slots as in FINE.
Venable0 en0src 0 pwl(
+  0n 0  147.175n 0  147.275n {vdd}  1547.175n {vdd}  1547.275n 0
+  1647.175n 0  1647.275n {vdd}  1697.175n {vdd}  1697.275n 0  1797.075n 0
+  1797.175n {vdd}  1803.425n {vdd}  1803.525n 0  1847.075n 0
+  1847.175n {vdd}  1853.425n {vdd}  1853.525n 0  1897.075n 0
+  1897.175n {vdd}  1903.425n {vdd}  1903.525n 0  1947.075n 0
+  1947.175n {vdd}  1953.425n {vdd}  1953.525n 0  1997.075n 0
+  1997.175n {vdd}  2003.425n {vdd}  2003.525n 0  2047.075n 0
+  2047.175n {vdd}  2053.425n {vdd}  2053.525n 0  2097.075n 0
+  2097.175n {vdd}  2103.425n {vdd}  2103.525n 0  2147.075n 0
+  2147.175n {vdd}  2153.425n {vdd}  2153.525n 0)
Venable1 en1src 0 pwl(
+  0n 0  147.175n 0  147.275n {vdd}  1547.175n {vdd}  1547.275n 0
+  1647.175n 0  1647.275n {vdd}  1697.175n {vdd}  1697.275n 0  1809.575n 0
+  1809.675n {vdd}  1815.925n {vdd}  1816.025n 0  1859.575n 0
+  1859.675n {vdd}  1865.925n {vdd}  1866.025n 0  1909.575n 0
+  1909.675n {vdd}  1915.925n {vdd}  1916.025n 0  1959.575n 0
+  1959.675n {vdd}  1965.925n {vdd}  1966.025n 0  2009.575n 0
+  2009.675n {vdd}  2015.925n {vdd}  2016.025n 0  2059.575n 0
+  2059.675n {vdd}  2065.925n {vdd}  2066.025n 0  2109.575n 0
+  2109.675n {vdd}  2115.925n {vdd}  2116.025n 0  2159.575n 0
+  2159.675n {vdd}  2165.925n {vdd}  2166.025n 0)
Venable2 en2src 0 pwl(
+  0n 0  147.175n 0  147.275n {vdd}  1547.175n {vdd}  1547.275n 0
+  1647.175n 0  1647.275n {vdd}  1697.175n {vdd}  1697.275n 0  1822.075n 0
+  1822.175n {vdd}  1828.425n {vdd}  1828.525n 0  1872.075n 0
+  1872.175n {vdd}  1878.425n {vdd}  1878.525n 0  1922.075n 0
+  1922.175n {vdd}  1928.425n {vdd}  1928.525n 0  1972.075n 0
+  1972.175n {vdd}  1978.425n {vdd}  1978.525n 0  2022.075n 0
+  2022.175n {vdd}  2028.425n {vdd}  2028.525n 0  2072.075n 0
+  2072.175n {vdd}  2078.425n {vdd}  2078.525n 0  2122.075n 0
+  2122.175n {vdd}  2128.425n {vdd}  2128.525n 0  2172.075n 0
+  2172.175n {vdd}  2178.425n {vdd}  2178.525n 0)
Venable3 en3src 0 pwl(
+  0n 0  147.175n 0  147.275n {vdd}  1547.175n {vdd}  1547.275n 0
+  1647.175n 0  1647.275n {vdd}  1697.175n {vdd}  1697.275n 0  1834.575n 0
+  1834.675n {vdd}  1840.925n {vdd}  1841.025n 0  1884.575n 0
+  1884.675n {vdd}  1890.925n {vdd}  1891.025n 0  1934.575n 0
+  1934.675n {vdd}  1940.925n {vdd}  1941.025n 0  1984.575n 0
+  1984.675n {vdd}  1990.925n {vdd}  1991.025n 0  2034.575n 0
+  2034.675n {vdd}  2040.925n {vdd}  2041.025n 0  2084.575n 0
+  2084.675n {vdd}  2090.925n {vdd}  2091.025n 0  2134.575n 0
+  2134.675n {vdd}  2140.925n {vdd}  2141.025n 0  2184.575n 0
+  2184.675n {vdd}  2190.925n {vdd}  2191.025n 0)
Renable0 en0src en0 1k
Renable1 en1src en1 1k
Renable2 en2src en2 1k
Renable3 en3src en3 1k

* The integrator starts 0.43 V below V_CMR with the reset open, as after
* INTEGRATE at full scale, so the run ends near V_CMR. An input phase would
* take another 1.4 us at 5 uA.
Vreset   rstsrc 0      0
Rreset   rstsrc rst    1k
.ic v(out)={0.65*vdd-0.43} v(sum)={0.65*vdd}

* ============================================================================
* Integrator with the unit array
* ============================================================================
Xgate    clk en0 en1 en2 en3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 vdd vss cdsadc_unitgate
Xarray   ibias p0 p1 p2 p3 pb0 pb1 pb2 pb3 sum vdd vbn vdd vss cdsadc_refarray
Xamp     vcmr sum out vbn vdd vss cdsadc_amp
Xcint    out sum cap_cmim w=103.3u l=103.3u
Xreset   sum out rst vdd vss cdsadc_reset
* The comparator's load on OUT: its input filter and the three 32u/2u input
* devices on a 2.5 uA tail, as in cdsadc_comparator. With CMP_EN low nothing
* behind them moves charge onto OUT, and the whole comparator would almost
* double the run time.
XRSEEN   out seen vss rppd w=0.5u l=19u b=0
XCSEEN   seen vss cap_cmim w=25.8u l=25.8u
XMPIN    vdd seen ptail vss sg13_lv_nmos w=32u l=2u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMPFINE  vdd vcmr ptail vss sg13_lv_nmos w=32u l=2u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMPCOARSE vdd vcmr ptail vss sg13_lv_nmos w=32u l=2u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
Itail    ptail 0 2.5u

* Trapezoidal steps at reltol 2e-4 read within 0.015 LSB of a gear run at
* reltol 3e-5 and chgtol 1e-15 at tt, ss_cold and ff_hot, where gear at
* reltol 1e-4 read 0.025 to 0.074 LSB high, in two thirds of its Newton
* iterations (design notes 1.17)
.option method=trap reltol=2e-4 trtol=1 chgtol=1e-14
.save v(out) v(sum)

* ============================================================================
* Samples, 1.5 ns after the falling edge of slot 6 of every count
* ============================================================================
* The capacitor voltage is sampled, not the output. The summing node rises
* about 2 mV in a coarse run and takes counts to return, which the output
* alone would read as charge. echo prints six digits, so each record holds
* the step from the sample before in uV.
.control
tran 0.2n 2300n
let charge = v(out) - v(sum)
echo plan run 3 28 lone 33 fine 36 8
meas tran vbefore find charge at=42.125e-9
let k = 1
while k < 46
  let t = k*50e-9 + 42.125e-9
  meas tran vk find charge at=$&t
  let step_uv = 1e6*(vk - vbefore)
  echo step $&k $&step_uv
  let vbefore = vk
  let k = k + 1
end
.endc
.end
