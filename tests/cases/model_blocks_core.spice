* ============================================================================
* model_blocks_core.spice   core netlist cut down for the blocks parsers
* ============================================================================

.subckt cdsadc_core IIN IBIAS CLK EN0 EN1 EN2 EN3 IN_SEL INT_RST REF_SEL CMP_EN
+ CMP_OUT VDD VSS
XAMP  VCMR SUM OUT VBN VDD VSS cdsadc_amp
XCI1  SUM OUT cap_cmim w=40u l=40u
XCI2  OUT SUM cap_cmim w=20u l=30u
XCBIG VDD VCMR cap_cmim w=46.55u l=46.55u
XCSUB SUM VSS cap_cmim w=5u l=5u
XRST  SUM OUT INT_RST VDD VSS cdsadc_reset
CW5   VCMR VSS  20f
.ends cdsadc_core
