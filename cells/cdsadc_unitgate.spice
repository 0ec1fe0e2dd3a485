* ============================================================================
* cdsadc_unitgate.spice   per-unit enable latches and pulse gates
* ============================================================================

.subckt cdsadc_unitgate CLK EN0 EN1 EN2 EN3 PULSE0 PULSE1 PULSE2 PULSE3
+ PULSEB0 PULSEB1 PULSEB2 PULSEB3 VDD VSS

* ----------------------------------------------------------------------------
* CLK buffer
* ----------------------------------------------------------------------------
* x2 then x4 inverters: about 50 ps each into the latch and AND inputs of four
* gates, about 20 fF (delay_tt)
XMCKN1          clockb       CLK          VSS          VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCKP1          clockb       CLK          VDD          VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCKN2          clock        clockb       VSS          VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCKP2          clock        clockb       VDD          VDD  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Unit 0 gate
* ----------------------------------------------------------------------------
* latch open while CLK is low
XMTN0           EN0          clockb       store0       VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTP0           EN0          clock        store0       VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMHN0           holdb0       store0       VSS          VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMHP0           holdb0       store0       VDD          VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMFP0           fbp0         holdb0       VDD          VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMFPC0          store0       clockb       fbp0         VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMFNC0          store0       clock        fbn0         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMFN0           fbn0         holdb0       VSS          VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMQN0           hold0        holdb0       VSS          VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMQP0           hold0        holdb0       VDD          VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pulse = hold and CLK, both polarities
XMNORP10        norp0        holdb0       VDD          VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNORP20        PULSE0       clockb       norp0        VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNORN10        PULSE0       holdb0       VSS          VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNORN20        PULSE0       clockb       VSS          VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNANDN10       PULSEB0      clock        nandn0       VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNANDN20       nandn0       hold0        VSS          VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNANDP10       PULSEB0      clock        VDD          VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNANDP20       PULSEB0      hold0        VDD          VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Unit 1 gate
* ----------------------------------------------------------------------------
* latch open while CLK is low
XMTN1           EN1          clockb       store1       VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTP1           EN1          clock        store1       VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMHN1           holdb1       store1       VSS          VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMHP1           holdb1       store1       VDD          VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMFP1           fbp1         holdb1       VDD          VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMFPC1          store1       clockb       fbp1         VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMFNC1          store1       clock        fbn1         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMFN1           fbn1         holdb1       VSS          VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMQN1           hold1        holdb1       VSS          VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMQP1           hold1        holdb1       VDD          VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pulse = hold and CLK, both polarities
XMNORP11        norp1        holdb1       VDD          VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNORP21        PULSE1       clockb       norp1        VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNORN11        PULSE1       holdb1       VSS          VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNORN21        PULSE1       clockb       VSS          VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNANDN11       PULSEB1      clock        nandn1       VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNANDN21       nandn1       hold1        VSS          VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNANDP11       PULSEB1      clock        VDD          VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNANDP21       PULSEB1      hold1        VDD          VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Unit 2 gate
* ----------------------------------------------------------------------------
* latch open while CLK is low
XMTN2           EN2          clockb       store2       VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTP2           EN2          clock        store2       VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMHN2           holdb2       store2       VSS          VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMHP2           holdb2       store2       VDD          VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMFP2           fbp2         holdb2       VDD          VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMFPC2          store2       clockb       fbp2         VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMFNC2          store2       clock        fbn2         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMFN2           fbn2         holdb2       VSS          VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMQN2           hold2        holdb2       VSS          VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMQP2           hold2        holdb2       VDD          VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pulse = hold and CLK, both polarities
XMNORP12        norp2        holdb2       VDD          VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNORP22        PULSE2       clockb       norp2        VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNORN12        PULSE2       holdb2       VSS          VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNORN22        PULSE2       clockb       VSS          VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNANDN12       PULSEB2      clock        nandn2       VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNANDN22       nandn2       hold2        VSS          VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNANDP12       PULSEB2      clock        VDD          VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNANDP22       PULSEB2      hold2        VDD          VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Unit 3 gate
* ----------------------------------------------------------------------------
* latch open while CLK is low
XMTN3           EN3          clockb       store3       VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTP3           EN3          clock        store3       VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMHN3           holdb3       store3       VSS          VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMHP3           holdb3       store3       VDD          VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMFP3           fbp3         holdb3       VDD          VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMFPC3          store3       clockb       fbp3         VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMFNC3          store3       clock        fbn3         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMFN3           fbn3         holdb3       VSS          VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMQN3           hold3        holdb3       VSS          VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMQP3           hold3        holdb3       VDD          VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pulse = hold and CLK, both polarities
XMNORP13        norp3        holdb3       VDD          VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNORP23        PULSE3       clockb       norp3        VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNORN13        PULSE3       holdb3       VSS          VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNORN23        PULSE3       clockb       VSS          VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNANDN13       PULSEB3      clock        nandn3       VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNANDN23       nandn3       hold3        VSS          VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNANDP13       PULSEB3      clock        VDD          VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNANDP23       PULSEB3      hold3        VDD          VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends cdsadc_unitgate
