* ============================================================================
* model_blocks_comparator.spice   comparator input filters for the parsers
* ============================================================================

.subckt cdsadc_comparator INP VTF VTC REF_SEL CLK CMP_EN OUT VBN VDD VSS
XRSEEN        INP          seen         VSS          rppd w=0.5u l=19u b=0
XCSEEN        seen         VSS          cap_cmim w=25.8u l=25.8u
XRFINE        VTF          seenref      VSS          rppd w=0.5u l=7u b=0
XCFINE        seenref      VSS          cap_cmim w=9u l=9u
.ends cdsadc_comparator
