# lc_seq: timing constraints for the place-and-route flow (flow/config.mk) and for the
# sign-off timing of the routed block (flow/sta.tcl). Units: ns and pF (the kit's Liberty).
#
# One clock, 10 MHz, on clk. Every other input is asynchronous or static:
#   rd, cout  asynchronous levels; each enters a two-flop synchroniser in the RTL. Their
#             wire to the first flop is bounded (set_max_delay), and they have no hold check.
#   mode, win static configuration, changed only while rst_n holds the block in reset, so
#             they are settled for many cycles before the first edge that uses them: they
#             keep a setup bound and have no hold check.
#   rst_n     asynchronous assertion. Its release is a requirement on the driver: within
#             40 to 60 ns after a rising clock edge (about mid-cycle, as the benches release
#             it), so that recovery and removal are timed at the flops.
# Outputs: each drives one kit buffer (sg13g2_buf_1, 2.3 fF) and its wire to the level
# shifter. The cycle table allows an output 10 ns after its clock edge to cross half
# the supply, so the output budget is 10 ns: an output delay of 90 ns.

# The flow's synthesis reads its target period from this line ('set clk_period N').
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
# Clock jitter and margin: 0.2 ns for setup, 0.05 ns for hold.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Every input, the clock too, comes through one kit buffer outside the block.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
# One kit buffer's input plus about 5 fF of wire to it.
set_load 0.008 [all_outputs]

set async_in [get_ports {rd cout}]
set static_in [get_ports {mode[*] win[*]}]
set reset_in [get_ports rst_n]

# The synchronisers' inputs: at most 5 ns of wire and buffering from the port to the
# first flop, timed without the clock's latency. Their input delay of 0 only ties them to
# clk (the timer needs one); the bound is the maximum delay.
set_input_delay -clock clk 0.0 $async_in
set_max_delay 5.0 -ignore_clock_latency -from $async_in
# Asynchronous: a hold check on the first synchroniser flop has no meaning.
set_false_path -hold -from $async_in

# Static configuration: settled half a period after an edge at the latest.
set_input_delay -clock clk -max 50.0 $static_in
set_input_delay -clock clk -min 0.0 $static_in
# Static during operation: no hold check.
set_false_path -hold -from $static_in

# Reset release: 40 to 60 ns after a rising edge.
set_input_delay -clock clk -max 60.0 $reset_in
set_input_delay -clock clk -min 40.0 $reset_in

# Outputs: 10 ns from the clock edge to the output port (setup); no minimum.
set_output_delay -clock clk -max [expr {$clk_period - 10.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# On-chip variation: 5 % on cells and nets, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
