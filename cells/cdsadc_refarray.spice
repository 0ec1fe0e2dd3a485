* ============================================================================
* cdsadc_refarray.spice   reference unit array, steering and gates
* ============================================================================

.subckt cdsadc_refarray IBIAS CLK EN0 EN1 EN2 EN3 SUM DUMP VBN VDD VSS

* ----------------------------------------------------------------------------
* Reference and bias
* ----------------------------------------------------------------------------
* 1u/2u at 2.5 uA/um: gm/ID 10, gm/gds 41, vdsat 0.18 V (gm_id_nmos_tt, L=2);
* long L for matching. Cascoded like a unit, so its drain sits where theirs do.
XMREF           refcas       VBN          VSS          VSS  sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1u/1u at 2.5 uA/um: gm/gds 34 (gm_id_nmos_tt, L=1), r_out above 60 Mohm
XMREFC          IBIAS        VCAS         refcas       VSS  sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pin and gate line are one net at DC; no current flows here
XRGATE          IBIAS        VBN          VSS          rppd w=0.5u l=2u b=0

* PMOS bias from one NMOS copy
* one unit copy into a 2u/2u PMOS diode: vgs 0.57 V, vdsat 0.22 V (gm_id_pmos_tt, L=2)
XMBIAS          pbias        VBN          VSS          VSS  sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPDIODE        pbias        pbias        VDD          VDD  sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPCAS          VCAS         pbias        VDD          VDD  sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* four copies (10 uA), so that the driver charge of a coarse count moves vhigh by mV only
XMPHIGH         vhigh        pbias        VDD          VDD  sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4

* cascode gate
* cascode replica over 2.5 uA into rhigh: unit drains 0.23 V up at tt, above
* the 0.18 V vdsat of the L=2 row and tracking it
XMCASREP        VCAS         VCAS         casbot       VSS  sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRCAS           casbot       VSS          VSS          rhigh w=0.5u l=26u b=0

* steering gate high level
* switch replica at the switches' 2.5 uA/um, so the switch node sits at swbot
XMSWREP         vhigh        vhigh        swbot        VSS  sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1u/2u diode at 2.5 uA/um: swbot 0.34 to 0.45 V (vgs, L=2 row, ff_hot to ss_cold),
* so the cascode keeps 0.15 V and the SUM switch 0.25 V at SUM = 0.70 V
XMSWBOT         swbot        swbot        VSS          VSS  sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=4
XCHIGH          vhigh        VSS          cap_cmim w=20u l=20u

* ----------------------------------------------------------------------------
* Unit sinks, cascodes and dummies
* ----------------------------------------------------------------------------
* 1:1 copies of the reference, separate instances so that each unit draws its
* own mismatch; rows A B B A / B A A B between the dummies
XMUNIT0         cas0         VBN          VSS          VSS  sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUNIT1         cas1         VBN          VSS          VSS  sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUNIT2         cas2         VBN          VSS          VSS  sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUNIT3         cas3         VBN          VSS          VSS  sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* dummies at the row ends
XMDUMMY0        VSS          VSS          VSS          VSS  sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDUMMY1        VSS          VSS          VSS          VSS  sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDUMMY2        VSS          VSS          VSS          VSS  sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDUMMY3        VSS          VSS          VSS          VSS  sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 1u/1u at 2.5 uA/um: gm/gds 34 (gm_id_nmos_tt, L=1), r_out above 60 Mohm
XMCAS0          steer0       VCAS         cas0         VSS  sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCAS1          steer1       VCAS         cas1         VSS  sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCAS2          steer2       VCAS         cas2         VSS  sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCAS3          steer3       VCAS         cas3         VSS  sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Steering pairs
* ----------------------------------------------------------------------------
* 1u/0.3u at 2.5 uA/um: vgs 0.37 V, vdsat 0.13 V (gm_id_nmos_tt, L=0.26 row);
* L above minimum keeps the node step between SUM and DUMP near 13 mV
XMSUM0          SUM          gsum0        steer0       VSS  sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDUMP0         DUMP         gdump0       steer0       VSS  sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSUM1          SUM          gsum1        steer1       VSS  sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDUMP1         DUMP         gdump1       steer1       VSS  sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSUM2          SUM          gsum2        steer2       VSS  sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDUMP2         DUMP         gdump2       steer2       VSS  sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSUM3          SUM          gsum3        steer3       VSS  sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDUMP3         DUMP         gdump3       steer3       VSS  sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
XMNORP20        pulse0       clockb       norp0        VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNORN10        pulse0       holdb0       VSS          VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNORN20        pulse0       clockb       VSS          VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNANDN10       pulseb0      clock        nandn0       VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNANDN20       nandn0       hold0        VSS          VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNANDP10       pulseb0      clock        VDD          VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNANDP20       pulseb0      hold0        VDD          VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* steering drivers on the high-level rail
* strong 0.5u pull-up, weak 0.15u/1u pull-down: the rising gate leads the
* falling one at both edges, so one switch always conducts
XMDSP0          gsum0        pulseb0      vhigh        VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDSN0          gsum0        pulseb0      VSS          VSS  sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDDP0          gdump0       pulse0       vhigh        VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDDN0          gdump0       pulse0       VSS          VSS  sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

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
XMNORP21        pulse1       clockb       norp1        VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNORN11        pulse1       holdb1       VSS          VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNORN21        pulse1       clockb       VSS          VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNANDN11       pulseb1      clock        nandn1       VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNANDN21       nandn1       hold1        VSS          VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNANDP11       pulseb1      clock        VDD          VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNANDP21       pulseb1      hold1        VDD          VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* steering drivers on the high-level rail
XMDSP1          gsum1        pulseb1      vhigh        VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDSN1          gsum1        pulseb1      VSS          VSS  sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDDP1          gdump1       pulse1       vhigh        VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDDN1          gdump1       pulse1       VSS          VSS  sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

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
XMNORP22        pulse2       clockb       norp2        VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNORN12        pulse2       holdb2       VSS          VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNORN22        pulse2       clockb       VSS          VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNANDN12       pulseb2      clock        nandn2       VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNANDN22       nandn2       hold2        VSS          VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNANDP12       pulseb2      clock        VDD          VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNANDP22       pulseb2      hold2        VDD          VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* steering drivers on the high-level rail
XMDSP2          gsum2        pulseb2      vhigh        VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDSN2          gsum2        pulseb2      VSS          VSS  sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDDP2          gdump2       pulse2       vhigh        VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDDN2          gdump2       pulse2       VSS          VSS  sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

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
XMNORP23        pulse3       clockb       norp3        VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNORN13        pulse3       holdb3       VSS          VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNORN23        pulse3       clockb       VSS          VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNANDN13       pulseb3      clock        nandn3       VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNANDN23       nandn3       hold3        VSS          VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNANDP13       pulseb3      clock        VDD          VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNANDP23       pulseb3      hold3        VDD          VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* steering drivers on the high-level rail
XMDSP3          gsum3        pulseb3      vhigh        VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDSN3          gsum3        pulseb3      VSS          VSS  sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDDP3          gdump3       pulse3       vhigh        VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDDN3          gdump3       pulse3       VSS          VSS  sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends cdsadc_refarray
