* ============================================================================
* cdsadc_inswitch.spice   input current steering, make before break
* ============================================================================

.subckt cdsadc_inswitch IIN SUM DUMP SEL VDD VSS

* ---------------------------------------------------------------------------
* Overlap delay
* ---------------------------------------------------------------------------
* long-channel pair gives about 0.3 ns, longer than a switch edge (delay_tt)
XMN1 SELB SEL  VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1 SELB SEL  VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN2 SELD SELB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2 SELD SELB VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---------------------------------------------------------------------------
* Summing-node gate drive
* ---------------------------------------------------------------------------
* NOR of SEL and its delayed copy: low while either is high
XMN3 SUMB SEL  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4 SUMB SELD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP3 NOR1 SEL  VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP4 SUMB SELD NOR1 VDD sg13_lv_pmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN5 SUMN SUMB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP5 SUMN SUMB VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* Dump gate drive
* ---------------------------------------------------------------------------
* NAND of SEL and its delayed copy: high while either is low
XMN6 DUMPN SEL  NAND1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN7 NAND1 SELD VSS   VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP6 DUMPN SEL  VDD   VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP7 DUMPN SELD VDD   VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN8 DUMPB DUMPN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP8 DUMPB DUMPN VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* Switches
* ---------------------------------------------------------------------------
* equal n and p gate area so that their edge charges cancel at the summing node;
* 2u each: about 4 kohm at ss_cold, 20 mV at 5 uA, 2 nA into the 10 Mohm source
XMN9  IIN SUMN  SUM  VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP9  IIN SUMB  SUM  VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN10 IIN DUMPN DUMP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP10 IIN DUMPB DUMP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends cdsadc_inswitch
