* ============================================================================
* cdsadc_core.spice   analog core of the cascaded dual-slope ADC
* ============================================================================

.subckt cdsadc_core IIN IBIAS CLK EN0 EN1 EN2 EN3 IN_SEL INT_RST REF_SEL CMP_EN
+ CMP_OUT VDD VSS

* ---------------------------------------------------------------------------
* Integrator
* ---------------------------------------------------------------------------
XAMP  VCMR SUM OUT VBN VDD VSS cdsadc_amp
* 16 pF in four 51.64 um squares at 1.5 fF/um2; top plate on the summing
* node, bottom plate and its substrate capacitance on the driven output
XCI1  SUM OUT cap_cmim w=51.64u l=51.64u
XCI2  SUM OUT cap_cmim w=51.64u l=51.64u
XCI3  SUM OUT cap_cmim w=51.64u l=51.64u
XCI4  SUM OUT cap_cmim w=51.64u l=51.64u
XRST  SUM OUT INT_RST VDD VSS cdsadc_reset

* ---------------------------------------------------------------------------
* Unit array, idle units steered to VDD
* ---------------------------------------------------------------------------
XGATE CLK EN0 EN1 EN2 EN3 PULSE0 PULSE1 PULSE2 PULSE3 PULSEB0 PULSEB1 PULSEB2
+ PULSEB3 VDD VSS cdsadc_unitgate
XREF  IBIAS PULSE0 PULSE1 PULSE2 PULSE3 PULSEB0 PULSEB1 PULSEB2 PULSEB3 SUM VDD
+ VBN VDD VSS cdsadc_refarray

* ---------------------------------------------------------------------------
* Input steering and dump
* ---------------------------------------------------------------------------
XIN   IIN SUM DUMP IN_SEL VDD VSS cdsadc_inswitch
XDUMP VCMR DUMP VBN VDD VSS cdsadc_dumpbuf

* ---------------------------------------------------------------------------
* References and comparator
* ---------------------------------------------------------------------------
XVREF VBN VCMR VTF VTC VDD VSS cdsadc_vref
XCMP  OUT VTF VTC REF_SEL CLK CMP_EN CMP_OUT VBN VDD VSS cdsadc_comparator

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* CLK spans the gates, vref and comparator. SUM and OUT join drawn blocks
* and the capacitor bank, and their wiring comes with the extracted layouts.
CW1   CLK VSS  60f
CW4   VBN  VSS  30f
CW5   VCMR VSS  20f
CW6   VTF  VSS  10f
CW7   VTC  VSS  10f
CW8   DUMP VSS  20f
CW9   IIN  VSS  15f
* gate outputs run 20 um to their drivers in the array
CW10  PULSE0  VSS 3f
CW11  PULSE1  VSS 3f
CW12  PULSE2  VSS 3f
CW13  PULSE3  VSS 3f
CW14  PULSEB0 VSS 3f
CW15  PULSEB1 VSS 3f
CW16  PULSEB2 VSS 3f
CW17  PULSEB3 VSS 3f

.ends cdsadc_core
