current_design sequencer

# clock
create_clock -name clk -period 40.0 [get_ports clk]
set_input_transition 0.5 [get_ports clk]
set_clock_transition 0.5 [get_clocks clk]

# 0.2 ns of setup uncertainty covers the cycle jitter of the chip clock. Hold needs none
# because skew inside the block is propagated.
set_clock_uncertainty -setup 0.2 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# power-down input
# pd comes from another chip through a pad, so its edges are taken as slow.
set_input_transition 1.0 [get_ports pd]

# pd has no phase relation to clk, so recovery and removal at its release cannot be met by
# timing. Every flop that pd clears stays at 0 through the first edge after release, except
# the first synchroniser stage, which may go metastable and is resolved by the second.
set_false_path -from [get_ports pd] -to [all_registers]

# outputs to the analog blocks
# The analog benches simulate the unrouted netlist, so the routed block is held to 2 ns after
# clk or pd, a small part of the 18.5 ns track phase that follows.
set_max_delay 2.0 -to [get_ports {run cm_init restart_n bias_pd}]

# The clock generator's track-enable latch closes on the rising edge of clk, and its own
# delay chain on run keeps a new run out of that latch. The block need only change run after
# the edge.
set_min_delay 0.0 -to [get_ports run]

# Each load is the gates driven plus an allowance of about 200 um of wire across the macro.
# bias_pd drives 11.5 um and cm_init 11.2 um of switch gates, run and restart_n one inverter.
set_load 0.05 [get_ports {cm_init bias_pd}]
set_load 0.02 [get_ports {run restart_n}]

# flag to the consumer
# The consumer sits outside the macro and latches sample_valid on the rising edge. The flag
# leaves on the falling edge, so the block and the chip share the half period before that
# edge, and 10 ns of it go to the chip's wiring and the consumer's setup time.
set_output_delay -max 10.0 -clock clk [get_ports sample_valid]

# The flag must not change until 0.5 ns after the rising edge, to cover the consumer's hold
# time and clock skew. The falling-edge launch leaves half a period for this.
set_output_delay -min -0.5 -clock clk [get_ports sample_valid]

# pd clears sample_valid through the flop, and this bound must allow for the flag's 10 ns
# output delay, which OpenSTA also subtracts here. The block keeps the same 2 ns as above.
set_max_delay 12.0 -from [get_ports pd] -to [get_ports sample_valid]

# the consumer's input and the route to it
set_load 0.1 [get_ports sample_valid]
