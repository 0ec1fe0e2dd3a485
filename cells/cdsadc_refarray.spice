* ============================================================================
* cdsadc_refarray.spice   reference unit array, steering and gates
* ============================================================================

.subckt cdsadc_refarray IBIAS PULSE0 PULSE1 PULSE2 PULSE3 PULSEB0 PULSEB1 PULSEB2
+ PULSEB3 SUM DUMP VBN VDD VSS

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
* eight unit copies (20 uA): the steering drivers of a coarse run draw their
* gate charge from vhigh, which then falls about 26 mV
XMPHIGH         vhigh        pbias        VDD          VDD  sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4

* cascode gate
* cascode replica over 2.5 uA into rhigh: unit drains 0.23 V up at tt, above
* the 0.18 V vdsat of the L=2 row and tracking it
XMCASREP        VCAS         VCAS         casbot       VSS  sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRCAS           casbot       VSS          VSS          rhigh w=0.5u l=26u b=0

* steering gate high level
* switch replica at the switches' 2.5 uA/um, so the switch node sits at swbot
XMSWREP         vhigh        vhigh        swbot        VSS  sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
* 2u/2u diodes at 2.5 uA/um: swbot 0.34 to 0.45 V (vgs, L=2 row, ff_hot to ss_cold),
* so the cascode keeps 0.15 V and the SUM switch 0.25 V at SUM = 0.70 V
XMSWBOT         swbot        swbot        VSS          VSS  sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4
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
* Steering drivers on the high-level rail
* ----------------------------------------------------------------------------
* strong 0.5u pull-up, weak 0.15u/1u pull-down: the rising gate leads the
* falling one at both edges, so one switch always conducts
XMDSP0          gsum0        PULSEB0      vhigh        VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDSN0          gsum0        PULSEB0      VSS          VSS  sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDDP0          gdump0       PULSE0       vhigh        VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDDN0          gdump0       PULSE0       VSS          VSS  sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDSP1          gsum1        PULSEB1      vhigh        VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDSN1          gsum1        PULSEB1      VSS          VSS  sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDDP1          gdump1       PULSE1       vhigh        VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDDN1          gdump1       PULSE1       VSS          VSS  sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDSP2          gsum2        PULSEB2      vhigh        VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDSN2          gsum2        PULSEB2      VSS          VSS  sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDDP2          gdump2       PULSE2       vhigh        VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDDN2          gdump2       PULSE2       VSS          VSS  sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDSP3          gsum3        PULSEB3      vhigh        VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDSN3          gsum3        PULSEB3      VSS          VSS  sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDDP3          gdump3       PULSE3       vhigh        VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDDN3          gdump3       PULSE3       VSS          VSS  sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends cdsadc_refarray
