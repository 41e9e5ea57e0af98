# kw_selftest: constraints for the OpenROAD flow and for the timing of the routed design
# (flow/run.sh). Units are the Liberty's, ns and pF.

# CLK is the receiver's 8 MHz clock, the comparator's own
set clk_period 125.0
create_clock -name CLK -period $clk_period [get_ports CLK]
# jitter of the receiver's clock and what the flow's parasitics miss
set_clock_uncertainty -setup 0.5 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# once the tree is built (post_cts.tcl, and the timing of the routed design), the clock is propagated
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# the wire to kw_att's switches and the host's pins
set_load 0.05 [all_outputs]

# DOUT comes from kw_cmp's SR latch, clocked by the same CLK, and is clocked in here on the
# next edge. Its decision takes 3.9 ns at tt and 6.2 ns at ss_cold for 1 mV of overdrive
# (doc/notes/kw_cmp-offset.md); half the period leaves it ten times that for a smaller one.
# DOUT may change at once after the edge: the comparator's own delay is kept as hold margin.
set_input_delay -clock CLK -max [expr {$clk_period / 2}] [get_ports DOUT]
set_input_delay -clock CLK -min 0 [get_ports DOUT]

# RST_N, ST_EN and ZERO change at any time: each goes to a two-flop synchroniser (the
# reset's release too), so no edge of CLK bounds them
set async_inputs [get_ports {RST_N ST_EN ZERO}]
set_input_delay -clock CLK 0 $async_inputs
# a bound of 10 ns keeps each synchroniser's first stage near its pin
set_max_delay 10 -ignore_clock_latency -from $async_inputs
# an asynchronous input has no hold time to keep
set_false_path -hold -from $async_inputs

# ATT_ON and TEST drive kw_att's switches, and ST_DONE, ST_PASS and ST_ERR a host that reads
# them at 4 clocks a bit: each must settle within half a period of the edge. Nothing outside
# clocks them in on CLK, so there is no hold time to keep (-min 0).
set_output_delay -clock CLK -max [expr {$clk_period / 2}] [all_outputs]
set_output_delay -clock CLK -min 0 [all_outputs]

# 5% on every delay, so that the flow repairs with the same derate as the timing step
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
