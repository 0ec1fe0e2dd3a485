* ============================================================================
* cdsadc_amp.spice   integrator OTA, Miller, class-AB output
* ============================================================================

.subckt cdsadc_amp INP INN OUT VBN VDD VSS

* Devices are written with their fingers as drawn (ng, per-finger junctions).
* The models misjudge a single finger wider than about 10u, so a one-finger
* schematic of the same W is not the circuit that is built.

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* PMOS bias at gm/ID 11, L 4u. The long NMOS (3 x 1u/8u, about one unit)
* keeps the floating-pair current mismatch, which enters the offset, near 20 nA.
XMB1  VBP  VBN  VSS  VSS  sg13_lv_nmos w=1u   l=8u   ng=1 as=0.24p  ad=0.24p  ps=1.813u pd=1.813u m=3
XMPB  VBP  VBP  VDD  VDD  sg13_lv_pmos w=8u   l=4u   ng=2 as=2.12p  ad=1.52p  ps=13.06u pd=8.76u

* Wide NMOS diode at gm/ID 20, so that the PMOS stack sink saturates at 0.1 V
XMPW  VBW  VBP  VDD  VDD  sg13_lv_pmos w=8u   l=4u   ng=2 as=1.52p  ad=1.52p  ps=8.76u  pd=8.76u
XMNW  VBW  VBW  VSS  VSS  sg13_lv_nmos w=10u  l=1u   ng=2 as=2.65p  ad=1.9p   ps=16.06u pd=10.76u

* ----------------------------------------------------------------------------
* Input pair and mirror
* ----------------------------------------------------------------------------

* Tail of four units, 10 uA
XMT   TAIL VBN  VSS  VSS  sg13_lv_nmos w=1u   l=2u   ng=1 as=0.265p ad=0.19p  ps=2.03u  pd=1.38u  m=4

* gm/ID 21 at 5 uA, 72 um2 for the offset. The pair's gds sets the first-stage
* gain, so L is 3u; at 4u the pair's fT nears the crossover and costs margin.
XM1   GP   INP  TAIL VSS  sg13_lv_nmos w=24u  l=3u   ng=4 as=4.56p  ad=6.36p  ps=25.52u pd=38.12u
XM2   D2   INN  TAIL VSS  sg13_lv_nmos w=24u  l=3u   ng=4 as=4.56p  ad=4.56p  ps=25.52u pd=25.52u

* gm/ID 16 keeps VSG near 0.43 V so that M2 stays saturated at V_CMR
XM3   D2   D2   VDD  VDD  sg13_lv_pmos w=24u  l=2u   ng=4 as=4.56p  ad=6.36p  ps=25.52u pd=38.12u
XM4   GP   D2   VDD  VDD  sg13_lv_pmos w=24u  l=2u   ng=4 as=4.56p  ad=4.56p  ps=25.52u pd=25.52u

* ----------------------------------------------------------------------------
* Class-AB control
* ----------------------------------------------------------------------------

* PMOS loop, 12 uA quiescent at tt, set by MPS1 and MPS2 against MPO and MFP.
* MPS2 and MFP sit in their own wells to drop the body effect, because the
* stack must leave 0.15 V for its sink at 1.08 V.
XMPS1 PS1  PS1  VDD  VDD  sg13_lv_pmos w=12u  l=0.5u ng=2 as=4.08p  ad=2.28p  ps=25.36u pd=12.76u
XMPS2 VBP2 VBP2 PS1  PS1  sg13_lv_pmos w=20u  l=0.5u ng=4 as=5.3p   ad=3.8p   ps=32.12u pd=21.52u
XMSK  VBP2 VBW  VSS  VSS  sg13_lv_nmos w=10u  l=1u   ng=2 as=2.65p  ad=1.9p   ps=16.06u pd=10.76u

* NMOS loop: MNS1 is MNO over 4, MNS2 is MFN times 2
XMSC  VBN2 VBP  VDD  VDD  sg13_lv_pmos w=8u   l=4u   ng=2 as=2.12p  ad=1.52p  ps=13.06u pd=8.76u
XMNS2 VBN2 VBN2 NS1  VSS  sg13_lv_nmos w=4u   l=0.5u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMNS1 NS1  NS1  VSS  VSS  sg13_lv_nmos w=4.5u l=4u   ng=1 as=1.53p  ad=1.53p  ps=9.68u  pd=9.68u

* Floating pair between the output gates
XMIP  GP   VBP  VDD  VDD  sg13_lv_pmos w=7.4u l=4u   ng=2 as=2.516p ad=1.406p ps=16.16u pd=8.16u
XMFP  GN   VBP2 GP   GP   sg13_lv_pmos w=10u  l=0.5u ng=2 as=3.4p   ad=1.9p   ps=21.36u pd=10.76u
XMFN  GP   VBN2 GN   VSS  sg13_lv_nmos w=2u   l=0.5u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMIN  GN   VBN  VSS  VSS  sg13_lv_nmos w=1u   l=8u   ng=1 as=0.24p  ad=0.24p  ps=1.813u pd=1.813u m=3

* ----------------------------------------------------------------------------
* Output stage and compensation
* ----------------------------------------------------------------------------

* gm2 near 370 uS puts the output pole well above the crossover with the
* 1.2 pF load. MNO at L 4u for its gds, at W/L 4.5 so that GN stays near
* 0.25 V at ff_hot, where MIN would otherwise leave saturation.
XMPO  OUT  GP   VDD  VDD  sg13_lv_pmos w=20u  l=0.5u ng=4 as=5.3p   ad=3.8p   ps=32.12u pd=21.52u
XMNO  OUT  GN   VSS  VSS  sg13_lv_nmos w=18u  l=4u   ng=2 as=6.12p  ad=3.42p  ps=37.36u pd=18.76u

* 0.5 pF per side and 20.8 kohm from loop sweeps (loop bench). The zero sits
* lower than with 15.6 kohm to pay for the slower first stage.
XRZP  OUT  ZP   VSS  rppd w=0.5u l=40u b=0
XCCP  ZP   GP   cap_cmim w=18u l=18u
XRZN  OUT  ZN   VSS  rppd w=0.5u l=40u b=0
XCCN  ZN   GN   cap_cmim w=18u l=18u

.ends cdsadc_amp
