* ============================================================================
* cdsadc_comparator.spice   filtered preamplifier, StrongARM and SR latch
* ============================================================================

.subckt cdsadc_comparator INP VTF VTC REF_SEL CLK CMP_EN OUT VBN VDD VSS

* ----------------------------------------------------------------------------
* Input filters
* ----------------------------------------------------------------------------
* 10 kohm rppd into 1 pF cap_cmim, 10 ns: cuts the 160 MHz slot ripple by 10
* on its own and by about 100 with the preamplifier pole behind it
XRSEEN        INP          seen         VSS          rppd w=0.5u l=19u b=0
XCSEEN        seen         VSS          cap_cmim w=25.8u l=25.8u

* Each threshold is filtered before it is selected, so a REF_SEL change moves
* no charge between V_TF and V_TC.
XRFINE        VTF          seenref      VSS          rppd w=0.5u l=19u b=0
XCFINE        seenref      VSS          cap_cmim w=25.8u l=25.8u
XRCOARSE      VTC          seencoarse   VSS          rppd w=0.5u l=19u b=0
XCCOARSE      seencoarse   VSS          cap_cmim w=25.8u l=25.8u

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------
* one unit copy, 2.5 uA
XMPTAIL       ptail        VBN          VSS          VSS  sg13_lv_nmos w=1u  l=2u    ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* 32u/2u at 1.2 uA: gm/ID 29 (gm_id_nmos_tt, L=2), 0.7 mV pair sigma
* (3.9 mV um). The seen device is shared and both threshold devices conduct
* at all times, so no gate charge moves when REF_SEL changes.
XMPIN         indrain      seen         ptail        VSS  sg13_lv_nmos w=32u l=2u    ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMPFINE       finedrain    seenref      ptail        VSS  sg13_lv_nmos w=32u l=2u    ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMPCOARSE     coarsedrain  seencoarse   ptail        VSS  sg13_lv_nmos w=32u l=2u    ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u

* drain steering: the idle threshold device is dumped to VDD through a device
* that holds its drain where the selected one sits. 4u/0.5u at 0.3 uA/um
* runs in weak inversion, so the input pair keeps 0.13 V or more of VDS at
* every corner and stays saturated.
XMSELN        selb         REF_SEL      VSS          VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XMSELP        selb         REF_SEL      VDD          VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u
XMSIN         prep         VDD          indrain      VSS  sg13_lv_nmos w=4u   l=0.5u  ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
* dummy: prep carries the same two steering drains as pren, so the
* StrongARM kick moves both outputs alike
XMSDUMMY      prep         VSS          VDD          VSS  sg13_lv_nmos w=4u   l=0.5u  ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMSFINE       pren         REF_SEL      finedrain    VSS  sg13_lv_nmos w=4u   l=0.5u  ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMDFINE       VDD          selb         finedrain    VSS  sg13_lv_nmos w=4u   l=0.5u  ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMSCOARSE     pren         selb         coarsedrain  VSS  sg13_lv_nmos w=4u   l=0.5u  ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMDCOARSE     VDD          REF_SEL      coarsedrain  VSS  sg13_lv_nmos w=4u   l=0.5u  ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* 260 kohm rhigh loads: 0.31 V drop, gain 8.6 at 27 C and 5.8 at 110 C
XRLOADP       VDD          prep         VSS          rhigh w=0.5u l=88u b=0
XRLOADN       VDD          pren         VSS          rhigh w=0.5u l=88u b=0

* second stage: 1.6 uA, 240 kohm loads, gain about 4.6. With the latch input
* capacitors the StrongARM kick dies in about 12 ns, and it stays off the
* first stage and the filters. 4u/1u keeps its 2.8 mV pair sigma under
* 0.4 mV at the input.
XMSTAGETAIL   stagetail    VBN          VSS          VSS  sg13_lv_nmos w=1u  l=4u    ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMSTAGEP      latchn       prep         stagetail    VSS  sg13_lv_nmos w=4u  l=1u    ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMSTAGEN      latchp       pren         stagetail    VSS  sg13_lv_nmos w=4u  l=1u    ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XRSTAGEP      VDD          latchp       VSS          rhigh w=0.5u l=88u b=0
XRSTAGEN      VDD          latchn       VSS          rhigh w=0.5u l=88u b=0

* 40 fF on each latch input. With only gate capacitance on these 240 kohm
* nodes the StrongARM drains kick the inputs by more than the signal while
* the pair still steers, and at ff_hot reversed decisions up to 1.8 mV.
XCLATCHP      latchp       VSS          cap_cmim w=5.2u l=5.2u
XCLATCHN      latchn       VSS          cap_cmim w=5.2u l=5.2u

* ----------------------------------------------------------------------------
* Fire timing
* ----------------------------------------------------------------------------
* Replica of one unit's path at the falling edge of CLK: the two CLK buffer
* inverters, the PULSEB gate, and the steering driver whose weak 0.15u/1u
* pull-down turns the SUM switch off, loaded by 5 fF, about a switch gate.
* The loads are cmim. With NMOS gate loads (drain, source and bulk on VSS)
* two offset runs stopped with "timestep too small" at this edge and ran
* through with cmim, but other runs still stop here.
*
* The chain runs only around a decision. While CMP_EN is low and the slave
* holds 0, chainoff is high, the chain rests as in the high phase of CLK and
* the master latch stays open. CMP_EN rises on the rising edge of slot 4,
* half a slot ahead of the falling edge, so the chain starts on that edge and
* the delayed edge follows the unit's turn-off by the replica and margin. A
* CMP_EN that rose after the falling edge would start the chain itself and
* delay the fire by its lateness. The falling edge of slot 5 takes CMP_EN = 0
* in and the chain rests again. The chain toggled every slot before: 11 uA of
* the comparator's 15 uA (design notes 1.10).
XMRCKN1       rclockb      CLK          VSS          VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMRCKP1       rclockb      CLK          VDD          VDD  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMRCKN2       rclock       rclockb      VSS          VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMRCKP2       rclock       rclockb      VDD          VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
* chainoff = NOR(CMP_EN, slaveb): high only while no decision is asked for or held
XMOFFN1       chainoff     CMP_EN       VSS          VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOFFN2       chainoff     slaveb       VSS          VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOFFP1       offp         CMP_EN       VDD          VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMOFFP2       chainoff     slaveb       offp         VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* PULSEB gate, NOR(rclock, chainoff): two 1u PMOS in series pull up about as
* the unit NAND's 0.5u PMOS does at the falling edge
XMRNORN1      rpulseb      rclock       VSS          VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMRNORN2      rpulseb      chainoff     VSS          VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMRNORP1      rnor         chainoff     VDD          VDD  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMRNORP2      rpulseb      rclock       rnor         VDD  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMRDRVP       rgate        rpulseb      VDD          VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMRDRVN       rgate        rpulseb      VSS          VSS  sg13_lv_nmos w=0.15u l=1u    ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCRSWITCH     rgate        VSS          cap_cmim w=1.9u l=1.9u

* margin: two more weak pull-down stages of the same kind, so the margin
* follows the NMOS corner as the unit gate does
XMMARGN1      margin1      rgate        VSS          VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMMARGP1      margin1      rgate        VDD          VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMMARGN2      margin2      margin1      VSS          VSS  sg13_lv_nmos w=0.15u l=1u    ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMMARGP2      margin2      margin1      VDD          VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XCMARGL2      margin2      VSS          cap_cmim w=1.9u l=1.9u
XMMARGN3      margin3      margin2      VSS          VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMMARGP3      margin3      margin2      VDD          VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMMARGN4      margin4      margin3      VSS          VSS  sg13_lv_nmos w=0.15u l=1u    ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMMARGP4      margin4      margin3      VDD          VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XCMARGL4      margin4      VSS          cap_cmim w=1.9u l=1.9u

* delayed clock, rising after the falling edge of CLK
XMDLYN        delay        margin4      VSS          VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDLYP        delay        margin4      VDD          VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMDLYBN       delayb       delay        VSS          VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDLYBP       delayb       delay        VDD          VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* CMP_EN is taken on the delayed edge, so the latch evaluates from about
* 1.5 ns after the falling edge of slot 4 until the same point of slot 5, and
* the output latch holds the decision until the next fire.
XMMASTN       CMP_EN       delayb       master       VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMMASTP       CMP_EN       delay        master       VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMMASTIN      masterb      master       VSS          VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMMASTIP      masterb      master       VDD          VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* clocked feedback, on only while the pass gate is off, so nothing fights the
* pass gate. With always-on weak keepers here, 12 of 16 periodic-clock runs of
* the comparator at tt stopped with "timestep too small" at the delayed edge
* (doc/design_notes 1.9).
XMMASTKN      master       masterb      mastkn       VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMMASTKNC     mastkn       delay        VSS          VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMMASTKP      master       masterb      mastkp       VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMMASTKPC     mastkp       delayb       VDD          VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XMSLAVN       masterb      delay        slave        VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSLAVP       masterb      delayb       slave        VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSLAVIN      slaveb       slave        VSS          VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSLAVIP      slaveb       slave        VDD          VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSLAVKN      slave        slaveb       slavkn       VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSLAVKNC     slavkn       delayb       VSS          VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSLAVKP      slave        slaveb       slavkp       VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSLAVKPC     slavkp       delay        VDD          VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* 20 fF on each master and slave node, as on the StrongARM outputs. The slave
* pass gate is 0.6u, since its 20 fF sets the fire delay: with 0.3u the fire
* came 2.98 ns after the falling edge at ss_cold against 3.1, with 0.6u 2.83.
XCMASTER      master       VSS          cap_cmim w=3.7u l=3.7u
XCMASTERB     masterb      VSS          cap_cmim w=3.7u l=3.7u
XCSLAVE       slave        VSS          cap_cmim w=3.7u l=3.7u
XCSLAVEB      slaveb       VSS          cap_cmim w=3.7u l=3.7u

* tail and four precharge gates, about 20 fF
XMFIREN       fire         slave        VSS          VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMFIREP       fire         slave        VDD          VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
XMTAIL        tail         fire         VSS          VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* 4u/0.26u: 5.4 mV pair sigma, 0.15 to 0.3 mV at the input behind both stages
XMINP         nodep        latchn       tail         VSS  sg13_lv_nmos w=4u    l=0.26u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
XMINN         noden        latchp       tail         VSS  sg13_lv_nmos w=4u    l=0.26u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u

* 4u/0.26u: this pair's VTH and length spread, over the preamplifier gain,
* sets most of the trip spread, and the gain halves at 110 C
XMLN1         outn         outp         nodep        VSS  sg13_lv_nmos w=4u    l=0.26u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
XMLN2         outp         outn         noden        VSS  sg13_lv_nmos w=4u    l=0.26u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
XMLP1         outn         outp         VDD          VDD  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMLP2         outp         outn         VDD          VDD  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* 40 fF on each latch output. A latch's Newton solve turns singular when the
* step comes near 1.5C/gm of its loop; with a few fF on its nodes that step
* (5 to 20 ps) lies among the simulator's steps, the iterate ran away to NaN
* and the run stopped with "timestep too small" (design notes 1.10). With 40
* fF here, 50 fF on the NOR latch and 20 fF on the master and slave nodes the
* largest Newton iterate of a 0.9 us converter run fell from over 100 V to 10
* to 15 V at tt and ff_hot, but a fullscale run at ss_cold and an offset run
* at 110 C still ran away here, so the converter benches also limit the step
* to 0.1 ns. More capacitance here is too slow at ss_cold: with 80 fF every
* FINE phase at ss_cold ended at 0 counts, most likely because the decision
* came after the sampling edge and the sequencer read the previous one, and
* 150 fF left decisions unresolved in the comparator bench. 10 fF on the
* master and slave nodes still ran away at ff_hot. With no cap here a
* converter run at ff_hot once stepped 70 ps through a 100 ps regeneration
* and decided against 290 mV.
XCOUTP        outp         VSS          cap_cmim w=5.2u l=5.2u
XCOUTN        outn         VSS          cap_cmim w=5.2u l=5.2u

* 20 fF on each internal node. With junction capacitance alone, the Newton
* iterate ran away at the fire edge in some mismatch samples (design notes
* 1.18).
XCNODEP       nodep        VSS          cap_cmim w=3.7u l=3.7u
XCNODEN       noden        VSS          cap_cmim w=3.7u l=3.7u

* precharge
XMPRE1        outn         fire         VDD          VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMPRE2        outp         fire         VDD          VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMPRE3        nodep        fire         VDD          VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMPRE4        noden        fire         VDD          VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* SR latch and output
* ----------------------------------------------------------------------------
* Each latch output sees one inverter whatever state is held, so the load on
* outn and outp stays equal. NAND inputs here gave the first circuit 6 mV.
XMSETN        setq         outn         VSS          VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSETP        setq         outn         VDD          VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMRESETN      resetq       outp         VSS          VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRESETP      resetq       outp         VDD          VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* NOR latch, q = NOR(resetq, qb) and qb = NOR(setq, q): static, no device
* overdrives another. Ratioed keepers here (0.6u set devices against 0.15u
* inverters) were the second fight at the decision edge.
XMQRN         q            resetq       VSS          VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMQFN         q            qb           VSS          VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMQRP         qrp          resetq       VDD          VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMQFP         q            qb           qrp          VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMQBSN        qb           setq         VSS          VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMQBFN        qb           q            VSS          VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMQBSP        qbsp         setq         VDD          VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMQBFP        qb           q            qbsp         VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* 50 fF on each NOR latch node, for the same reason as on the StrongARM
* outputs
XCQ           q            VSS          cap_cmim w=5.8u l=5.8u
XCQB          qb           VSS          cap_cmim w=5.8u l=5.8u

XMOUTN        OUT          qb           VSS          VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMOUTP        OUT          qb           VDD          VDD  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

.ends cdsadc_comparator
