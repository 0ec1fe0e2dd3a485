* ============================================================================
* cdsadc_vref.spice   common-mode divider and resistor thresholds
* ============================================================================

.subckt cdsadc_vref VBN VCMR VTF VTC VDD VSS

* ---------------------------------------------------------------------------
* V_CMR divider, 0.65 VDD
* ---------------------------------------------------------------------------
* 300 kohm for 4 uA; the split of the decoupling follows the resistor ratio,
* so V_CMR tracks a supply step
XR1  VDD  VCMR VSS rppd w=0.5u l=204.3u b=0
XR2  VCMR VSS  VSS rppd w=0.5u l=379.5u b=0
XC1  VDD  VCMR cap_cmim w=46.55u l=46.55u
XC2  VCMR VSS  cap_cmim w=34.16u l=34.16u

* ---------------------------------------------------------------------------
* Quarter-unit currents
* ---------------------------------------------------------------------------
* four reference-sized devices in series give I_U/4 = 0.625 uA with the
* reference's own W and L, so the copy tracks the unit over corners
XMN1 P0   VBN S1  VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 S1   VBN S2  VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3 S2   VBN S3  VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN4 S3   VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN5 VTC  VBN T1  VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN6 T1   VBN T2  VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN7 T2   VBN T3  VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN8 T3   VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 4u/4u pmos: gm/ID near 18 at 0.6 uA keeps VSD of the copy above its 0.1 V
* VDSsat with V_TF 0.37 V below VDD at 1.08 V (gm_id_pmos_ss_cold, L=4);
* the area holds the mirror error near 1 %
XMP1 P0   P0  VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 VTF  P0  VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---------------------------------------------------------------------------
* Threshold resistors
* ---------------------------------------------------------------------------
* Z = 0.625 uA x 20.3 kohm = 12.7 mV, 26 LSB of 0.488 mV. V_CMR less V_TC is
* S less Z = 68 LSB (33.2 mV, 53 kohm) for S = 94: the filtered comparator
* reads the output about 20 LSB low, and three coarse slots follow the
* decision (design notes, range plan). Spacings in LSB follow rppd times
* cap_cmim, 0.80 to 1.24 of nominal over corners.
XRF  VTF  VCMR VSS rppd w=0.5u l=37.6u b=0
XRC  VCMR VTC  VSS rppd w=0.5u l=98.4u b=0

* ---------------------------------------------------------------------------
* Threshold filters
* ---------------------------------------------------------------------------
* 2 pF to V_CMR, 40 ns with the resistor: holds the comparator's kick and
* mux charge to a fraction of an LSB and settles in GAP after a REF_SEL change
XC7  VTF  VCMR cap_cmim w=36.5u l=36.5u
XC8  VTC  VCMR cap_cmim w=36.5u l=36.5u

.ends cdsadc_vref
