* ============================================================================
* cdsadc_vref.spice   common-mode divider and charge-based thresholds
* ============================================================================

.subckt cdsadc_vref CLK VBN VCMR VTF VTC VDD VSS

* ---------------------------------------------------------------------------
* V_CMR divider, 0.65 VDD
* ---------------------------------------------------------------------------
* 300 kohm for 4 uA; the split of the decoupling follows the resistor ratio,
* so V_CMR tracks a supply step. The amplifier and dump-buffer input gates
* still load it at power-up, and it settles within 1 mV in about 2 us.
XR1  VDD  VCMR VSS rppd w=0.5u l=204.3u b=0
XR2  VCMR VSS  VSS rppd w=0.5u l=379.5u b=0
XC1  VDD  VCMR cap_cmim w=46.55u l=46.55u
XC2  VCMR VSS  cap_cmim w=34.16u l=34.16u

* ---------------------------------------------------------------------------
* Quarter-unit currents
* ---------------------------------------------------------------------------
* four reference-sized devices in series give I_U/4 = 0.625 uA with the
* reference's own W and L, so the copy tracks the unit over corners
XMN1 P0   VBN S1 VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 S1   VBN S2 VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3 S2   VBN S3 VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN4 S3   VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN5 XTC  VBN T1 VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN6 T1   VBN T2 VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN7 T2   VBN T3 VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN8 T3   VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 2u long pmos pair: gm/ID near 15 at 0.6 uA, VDSsat under 0.1 V (gm_id_pmos_tt)
XMP1 P0   P0  VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 XTF  P0  VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* Non-overlapping phases from CLK
* ---------------------------------------------------------------------------
XMN10 CLKB  CLK   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP10 CLKB  CLK   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN11 CLKP  CLKB  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP11 CLKP  CLKB  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* phase 1 = NOR(CLKB, phase 2 delayed)
XMN12 PH1   CLKB  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN13 PH1   PH2D  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP12 Q1    CLKB  VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP13 PH1   PH2D  Q1  VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN14 PH1B  PH1   VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP14 PH1B  PH1   VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN15 PH1D  PH1B  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP15 PH1D  PH1B  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* phase 2 = NOR(CLK, phase 1 delayed)
XMN16 PH2   CLKP  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN17 PH2   PH1D  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP16 Q2    CLKP  VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP17 PH2   PH1D  Q2  VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN18 PH2B  PH2   VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP18 PH2B  PH2   VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN19 PH2D  PH2B  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP19 PH2D  PH2B  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* Switched-capacitor resistors
* ---------------------------------------------------------------------------
* V_TF - V_CMR = (I_U/4) T / C = 22 LSB for C = 2 C_int / 88 = 0.364 pF,
* V_CMR - V_TC = 54 LSB for C = 2 C_int / 216 = 0.148 pF; both C are cmim like
* C_int, so the spacing in LSB holds over the capacitor corners.
* The V_TF capacitor is 1.3 times the formula because the first cut read
* 28.6 LSB with 0.364 pF at tt (charge of the switches); 54 LSB held as drawn.
XC3  CTF  VSS cap_cmim w=17.75u l=17.75u
XC4  CTC  VSS cap_cmim w=9.93u  l=9.93u
* 2u pmos switches: about 3 kohm at ss_cold, 2.5 ns phases hold 2.3 time constants
* of the 0.47 pF, traded against switch charge, which 4u doubled
XMP20 XTF  PH1B CTF  VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP21 CTF  PH2B VCMR VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP22 XTC  PH1B CTC  VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP23 CTC  PH2B VCMR VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------------------
* Hold and ripple filter
* ---------------------------------------------------------------------------
* Returned to V_CMR, so that power-up charges only the 10 to 30 mV offsets
* and draws no charge from the divider.
XC5  XTF  VCMR cap_cmim w=18.26u l=18.26u
XC6  XTC  VCMR cap_cmim w=18.26u l=18.26u
* 4 pF at the outputs, against the charge of the comparator's input gate
* (36 fF) moved from one threshold to the other on each REF_SEL change
XR3  XTF  VTF  VSS  rppd w=0.5u l=48.65u b=0
XR4  XTC  VTC  VSS  rppd w=0.5u l=48.65u b=0
XC7  VTF  VCMR cap_cmim w=51.64u l=51.64u
XC8  VTC  VCMR cap_cmim w=51.64u l=51.64u

.ends cdsadc_vref
