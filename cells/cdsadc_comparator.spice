* ============================================================================
* cdsadc_comparator.spice   reference mux, StrongARM latch, SR latch
* ============================================================================

.subckt cdsadc_comparator INP VTF VTC REF_SEL CLK CMP_EN OUT VDD VSS

* ----------------------------------------------------------------------------
* Reference mux and input filters
* ----------------------------------------------------------------------------
XMSELN    selb    REF_SEL VSS     VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XMSELP    selb    REF_SEL VDD     VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* 0.3u/0.15u pmos, about 18 kohm at tt and 55 kohm at ss_cold
* (pmos_switch rows of delay_tt and delay_ss_cold), so each gate filter is
* set by this resistor and not by the source behind it
XMFINE    VTF     selb    ref     VDD sg13_lv_pmos w=0.3u  l=0.15u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XMCOARSE  VTC     REF_SEL ref     VDD sg13_lv_pmos w=0.3u  l=0.15u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XMPASS    INP     VSS     input   VDD sg13_lv_pmos w=0.3u  l=0.15u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* No capacitor after the mux. A 0.3 pF one cut the kickback offset to 1.4 mV,
* but switched between V_TC and V_TF it pulled V_TF 10 mV at the start of
* FINE, and a zero-input conversion read 1 for 3.9 LSB of charge. The 5 mV
* systematic offset left now is common to ZERO and FINE and cancels.

* ----------------------------------------------------------------------------
* Fire timing
* ----------------------------------------------------------------------------
XMCKN     clockb  CLK     VSS     VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMCKP     clockb  CLK     VDD     VDD sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* CMP_EN is held on the NAND gate while CLK is high. CMP_EN only moves just
* after a falling edge, so the dynamic node needs no keeper.
XMENN     CMP_EN  clockb  enable  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XMENP     CMP_EN  CLK     enable  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* 60 kohm rhigh into 30 fF, fire 1.5 ns after the falling edge at tt
XRDELAY   clockb  slow    VSS     rhigh w=0.5u l=22u b=0
XCDELAY   slow    VSS     cap_cmim w=4.5u l=4.5u

XMGN1     fireb   enable  gaten   VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u
XMGN2     gaten   slow    VSS     VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u
XMGP1     fireb   enable  VDD     VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMGP2     fireb   slow    VDD     VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
* drives the tail and four precharge gates, about 25 fF
XMFIREN   fire    fireb   VSS     VSS sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMFIREP   fire    fireb   VDD     VDD sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
XMTAIL    tail    fire    VSS     VSS sg13_lv_nmos w=0.5u  l=0.26u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* 4u/1u: 36 fF of gate keeps the charge moved by a REF_SEL change at 1.4 fC;
* 2.8 mV sigma (3.9 mV um), which shifts V_TC and V_TF alike and cancels
XMINP     nodep   input   tail    VSS sg13_lv_nmos w=4u    l=1u    ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMINN     noden   ref     tail    VSS sg13_lv_nmos w=4u    l=1u    ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

XMLN1     outn    outp    nodep   VSS sg13_lv_nmos w=2u    l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMLN2     outp    outn    noden   VSS sg13_lv_nmos w=2u    l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMLP1     outn    outp    VDD     VDD sg13_lv_pmos w=2u    l=0.3u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMLP2     outp    outn    VDD     VDD sg13_lv_pmos w=2u    l=0.3u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* precharge
XMPRE1    outn    fire    VDD     VDD sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMPRE2    outp    fire    VDD     VDD sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMPRE3    nodep   fire    VDD     VDD sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMPRE4    noden   fire    VDD     VDD sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ----------------------------------------------------------------------------
* SR latch and output
* ----------------------------------------------------------------------------
* The latch is set through pmos, which stay off until outn or outp has fallen
* by a threshold. NAND inputs load outn and outp by the held state and gave
* about 6 mV of offset.
XMSETP    q       outn    VDD     VDD sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMSETN    qb      outp    VDD     VDD sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* minimum keepers, overdriven by the 1u set devices
XMQN      q       qb      VSS     VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMQP      q       qb      VDD     VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMQBN     qb      q       VSS     VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMQBP     qb      q       VDD     VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u

XMOUTN    OUT     qb      VSS     VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMOUTP    OUT     qb      VDD     VDD sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

.ends cdsadc_comparator
