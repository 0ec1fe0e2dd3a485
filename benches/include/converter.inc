* ============================================================================
* converter.inc   whole-converter fixture, sources and sequencer
* ============================================================================

.include ../../cells/cdsadc_core.spice
.include ../seq_cosim.inc

* ---------------------------------------------------------------------------
* Supply through 1 ohm, from vdd_start
* ---------------------------------------------------------------------------
VSUP  vsup 0 pwl(0 {vdd_start} 100n {vdd})
RSUP  vsup vdd 1

* ---------------------------------------------------------------------------
* Clock, 160 MHz, 100 ps edges through 200 ohm
* ---------------------------------------------------------------------------
VCLK  clks 0 pulse(0 {vdd} 150n 100p 100p 3.025n 6.25n)
RCLK  clks clk 200

* ---------------------------------------------------------------------------
* Bias and input current sources
* ---------------------------------------------------------------------------
IBIAS 0 ibias 2.5u
RBIAS ibias 0 10Meg
VNOM  vnom 0 {0.65*vdd}
VIINS iins iin 0
RIIN  iin vnom 10Meg
CIIN  iin vnom 1p

* ---------------------------------------------------------------------------
* Control inputs, 100 ps edges through 1 kohm
* ---------------------------------------------------------------------------
VRSTN rst_ns 0 pwl(0 0 300n 0 300.1n {vdd})
RRSTN rst_ns rst_n 1k
VSTRT starts 0 pwl(0 0 {tstart} 0 {tstart+0.1n} {vdd})
RSTRT starts start 1k
CCTL1 rst_n 0 5f
CCTL2 start 0 5f

* ---------------------------------------------------------------------------
* Conversion counter, bench instrumentation
* ---------------------------------------------------------------------------
* Each VALID pulse adds 1 V, so decks can stop after the last conversion and
* step the input between conversions whatever their length.
BCOUNT 0 count i = {1u}*(0.5+0.5*tanh((v(valid)-{vdd/2})*40))
CCOUNT count 0 50f
* DC path, so that the operating point is not singular
RCOUNT count 0 1T

* ---------------------------------------------------------------------------
* Core and sequencer
* ---------------------------------------------------------------------------
XCORE iin ibias clk en0 en1 en2 en3 in_sel int_rst ref_sel cmp_en cmp_out vdd 0
+ cdsadc_core
CCMP  cmp_out 0 5f
XSEQ  clk rst_n start cmp_out en0 en1 en2 en3 in_sel int_rst ref_sel cmp_en
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid ovr zerr
+ vdd 0 seq_cosim
