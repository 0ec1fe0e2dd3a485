* ============================================================================
* cdsadc_amp.spice   integrator OTA, Miller, class-AB output
* ============================================================================

.subckt cdsadc_amp INP INN OUT VBN VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* PMOS bias at gm/ID 11, L 4u. The long NMOS (3 x 1u/8u, about one unit)
* keeps the floating-pair current mismatch, which enters the offset, near 20 nA.
XMB1  VBP  VBN  VSS  VSS  sg13_lv_nmos w=1u  l=8u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u m=3
XMPB  VBP  VBP  VDD  VDD  sg13_lv_pmos w=8u  l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Wide NMOS diode at gm/ID 20, so that the PMOS stack sink saturates at 0.1 V
XMPW  VBW  VBP  VDD  VDD  sg13_lv_pmos w=8u  l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNW  VBW  VBW  VSS  VSS  sg13_lv_nmos w=10u l=1u ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u

* ----------------------------------------------------------------------------
* Input pair and mirror
* ----------------------------------------------------------------------------

* Tail of four units, 10 uA
XMT   TAIL VBN  VSS  VSS  sg13_lv_nmos w=1u  l=2u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u m=4

* gm/ID 22 at 5 uA, area for 0.7 mV offset sigma
XM1   GP   INP  TAIL VSS  sg13_lv_nmos w=32u l=2u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XM2   D2   INN  TAIL VSS  sg13_lv_nmos w=32u l=2u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u

* gm/ID 16 keeps VSG near 0.45 V so that M2 stays saturated at V_CMR
XM3   D2   D2   VDD  VDD  sg13_lv_pmos w=24u l=2u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XM4   GP   D2   VDD  VDD  sg13_lv_pmos w=24u l=2u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u

* ----------------------------------------------------------------------------
* Class-AB control
* ----------------------------------------------------------------------------

* PMOS loop, 14 uA quiescent at tt, set by MPS1 and MPS2 against MPO and MFP.
* MPS2 and MFP sit in their own wells to drop the body effect, because the
* stack must leave 0.15 V for its sink at 1.08 V.
XMPS1 PS1  PS1  VDD  VDD  sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMPS2 VBP2 VBP2 PS1  PS1  sg13_lv_pmos w=20u l=0.5u ng=1 as=6.8p  ad=6.8p  ps=40.68u pd=40.68u
XMSK  VBP2 VBW  VSS  VSS  sg13_lv_nmos w=10u l=1u ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u

* NMOS loop: MNS1 is MNO over 4, MNS2 is MFN times 2
XMSC  VBN2 VBP  VDD  VDD  sg13_lv_pmos w=8u  l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNS2 VBN2 VBN2 NS1  VSS  sg13_lv_nmos w=4u  l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMNS1 NS1  NS1  VSS  VSS  sg13_lv_nmos w=3u  l=2u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u

* Floating pair between the output gates
XMIP  GP   VBP  VDD  VDD  sg13_lv_pmos w=7.4u l=4u ng=1 as=2.516p ad=2.516p ps=15.48u pd=15.48u
XMFP  GN   VBP2 GP   GP   sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XMFN  GP   VBN2 GN   VSS  sg13_lv_nmos w=2u  l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMIN  GN   VBN  VSS  VSS  sg13_lv_nmos w=1u  l=8u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u m=3

* ----------------------------------------------------------------------------
* Output stage and compensation
* ----------------------------------------------------------------------------

* gm/ID 17 to 20 at L 0.5u and 2u, gm2 near 400 uS puts the output pole
* well above the 15 MHz crossover with the 1.2 pF load
XMPO  OUT  GP   VDD  VDD  sg13_lv_pmos w=20u l=0.5u ng=1 as=6.8p  ad=6.8p  ps=40.68u pd=40.68u
XMNO  OUT  GN   VSS  VSS  sg13_lv_nmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* 0.5 pF per side and 15.6 kohm from loop sweeps at five corners (loop bench)
XRZP  OUT  ZP   VSS  rppd w=0.5u l=30u b=0
XCCP  ZP   GP   cap_cmim w=18u l=18u
XRZN  OUT  ZN   VSS  rppd w=0.5u l=30u b=0
XCCN  ZN   GN   cap_cmim w=18u l=18u

.ends cdsadc_amp
