* ============================================================================
* cdsadc_reset.spice   integrator reset switch and driver
* ============================================================================

.subckt cdsadc_reset A B RST VDD VSS

* ---------------------------------------------------------------------------
* Driver
* ---------------------------------------------------------------------------
* min inverters: 0.5u/1u drives the 7 fF of switch gates in about 40 ps at tt (delay_tt)
XMN1 RSTB RST   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1 RSTB RST   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 RSTN RSTB  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2 RSTN RSTB  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* Transmission gate
* ---------------------------------------------------------------------------
* A (summing node) takes the shared middle diffusion of both two-finger devices,
* to keep the junction leakage into the capacitor small.
* 3.5u/7u: 1.75 kohm at ss, 1.08 V, 0 C with both ends at 0.70 V (ron_ss_cold)
XMN3 A RSTN B VSS sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
XMP3 A RSTB B VDD sg13_lv_pmos w=7u   l=0.13u ng=2 as=2.38p ad=1.33p  ps=15.36u pd=7.76u

.ends cdsadc_reset
