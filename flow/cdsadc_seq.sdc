# ============================================================================
# cdsadc_seq.sdc   clocks and hand-off budgets of the sequencer
# ============================================================================

source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
# CLK rises at 0 (50) ns on the rising edge of slot 7 and falls at 3.125 ns,
# where slot 7 ends, so the count clock rises there. Slots 4 and 5 have their
# rising edges at 31.25 and 37.5 ns, and slot 4 ends at 34.375 ns.
create_clock -name CLK -period 6.25 -waveform {0 3.125} [get_ports CLK]

proc clock_gate {net} {
  set pins [get_pins -of_objects [get_nets $net] -filter "direction == output"]
  if {[llength $pins] != 1} { error "no single driver of clock net $net" }
  return $pins
}

# On the gate outputs. Combinational, so that the latency runs through the
# gate's CLK input alone: traced through the enable latch as well, the count
# clock stopped timing-driven placement with an assertion in the resizer.
create_generated_clock -name count_clk -combinational -source [get_ports CLK] \
  -edges {2 3 18} [clock_gate channel.COUNT_CLK]
create_generated_clock -name capture_clk -combinational -source [get_ports CLK] \
  -edges {1 2 17} [clock_gate capture_clk]

# The slot clock passes the falling edges that end slots 7 and 0, and the fire
# clock the rising edges of slots 4 and 5. One waveform cannot hold two pulses
# a count, so each is timed at every edge of its kind, which is exact for its
# flops' outputs and for their inputs from the slot counter.
create_generated_clock -name slot_clk -combinational -source [get_ports CLK] \
  -divide_by 1 -invert [clock_gate channel.SLOT_CLK]
create_generated_clock -name fire_clk -combinational -source [get_ports CLK] \
  -divide_by 1 [clock_gate channel.FIRE_CLK]

# The CMP_EN flop reads the phase and count on the rising edge of slot 4,
# 28.125 ns after the count clock launched them, where the every-edge fire
# clock would allow 3.125 ns. Hold stays on the edge before the launch.
set_multicycle_path 5 -setup -end -from [get_clocks count_clk] -to [get_clocks fire_clk]
set_multicycle_path 4 -hold  -end -from [get_clocks count_clk] -to [get_clocks fire_clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
# CMP_OUT comes from the comparator's x1 output inverter, the other inputs
# from the bench
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK RST_N START}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports CMP_OUT]
set_load 0.01 [all_outputs]

# ----------------------------------------------------------------------------
# Hand-off budgets
# ----------------------------------------------------------------------------
# Every budget counts from the mean clock arrival at the flops that launch or
# take the signal, so the core's CLK pin is taken to see the clock when those
# flops do. The EN and CMP_EN figures are the handoff bench's, worst of tt,
# ss_cold and ff_hot, on the schematic gates and comparator with the
# extracted array.
set slot    [at_mean_arrival slot_clk]
set fire    [at_mean_arrival fire_clk]
set count   [at_mean_arrival count_clk]
set capture [at_mean_arrival capture_clk]

# CMP_OUT is counted from the capture edge of the count before, 34.375 ns
# ahead of the falling edge of slot 4 that the comparator fires after, so the
# capture on the rising edge of slot 7 needs no multicycle.
# The slowest decision, 1 uV beyond its trip point, settles at the capture
# flop's input 7.22 ns after that falling edge at ss_cold (comparator bench at
# the three corners) and 7.39 ns at ss, 1.08 V, 110 C (the same bench at the
# crossings of make crossings), so 9.7 ns keeps 2.3 ns in hand. No decision
# can change CMP_OUT before the earliest fire, 1.07 ns at ff, 1.32 V, 0 C.
set_input_delay {*}$capture -max [expr {34.375 + 9.7}] [get_ports CMP_OUT]
set_input_delay {*}$capture -min [expr {34.375 + 1.0}] [get_ports CMP_OUT]

# EN is taken by the unit latch, which closes on the next rising edge (the
# slot clock's fall). An enable that arrives more than 2.62 ns after the
# falling edge (ss_cold) shortens its pulse by over 1 ps, and one that
# changes less than 0.33 ns after it (ss_cold) cuts the pulse that ends there.
set_output_delay {*}$slot -clock_fall -max [expr {3.125 - 2.62}] [get_ports {EN[*]}]
set_output_delay {*}$slot -clock_fall -min [expr {-3.125 - 0.33}] [get_ports {EN[*]}]

# CMP_EN rises on the rising edge of slot 4 and must be in before the falling
# edge that follows, or the comparator's replica chain starts from CMP_EN and
# the fire comes late. The latest rise that left the fire instant within
# 10 ps came 0.011 ns before that edge (ss_cold). The fall, launched on the
# rising edge of slot 5, must be taken on the delayed edge after the falling
# edge of slot 5, so it arrives at most 0.97 ns after that edge (ff_hot). Both
# are timed against the fire clock's fall, which is the CLK falling edge.
set_output_delay {*}$fire -clock_fall -rise -max 0.02 [get_ports CMP_EN]
set_output_delay {*}$fire -clock_fall -fall -max -0.97 [get_ports CMP_EN]

# In the first handoff run a rise 0.05 ns after its rising edge still fired
# after the falling edge, and a fall 0.2 ns before its rising edge still held
# the fire to the next delayed edge. Those are the earliest times allowed.
set_output_delay {*}$fire -clock_fall -rise -min [expr {-3.125 - 0.05}] [get_ports CMP_EN]
set_output_delay {*}$fire -clock_fall -fall -min [expr {-3.125 + 0.2}] [get_ports CMP_EN]

# IN_SEL opens and closes the 28-count window from one flop, so the window
# keeps its length whatever the delay; half a slot lets the input switch
# settle before the first unit pulse of the count.
set_output_delay {*}$count -max [expr {50 - 3.125}] [get_ports IN_SEL]
set_output_delay {*}$count -min 0 [get_ports IN_SEL]

# INT_RST is released on the boundary of the last RESET count, which decides
# about 33 ns later; one slot leaves 26 ns for the reset charge and the
# comparator's 10 ns input filter to settle.
set_output_delay {*}$count -max [expr {50 - 6.25}] [get_ports INT_RST]
set_output_delay {*}$count -min 0 [get_ports INT_RST]

# No decision reads REF_SEL in the count where it changes (GAP decides in its
# second count, INTEGRATE in its last), so one slot is ample.
set_output_delay {*}$count -max [expr {50 - 6.25}] [get_ports REF_SEL]
set_output_delay {*}$count -min 0 [get_ports REF_SEL]

# The result is read during the count after DONE, while VALID is high
set_output_delay {*}$count -max 0 [get_ports {CODE[*] VALID OVR ZERR}]
set_output_delay {*}$count -min 0 [get_ports {CODE[*] VALID OVR ZERR}]

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# START and the release of RST_N pass two flops; the bound covers the wire to
# the first one
set_input_delay 0 -clock CLK [get_ports {RST_N START}]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {RST_N START}]
set_false_path -hold -from [get_ports {RST_N START}]
