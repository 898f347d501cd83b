# Phase meter constraints, read by every step of the flow
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# This file is read again once the tree is built (post_cts.tcl).
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# ports
set asynchronous [get_ports {rst_n start cmp_in cmp_out}]
set outputs [get_ports {busy sdo sdo_valid}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n start cmp_in cmp_out}]
set_load 0.01 $outputs

set_input_delay 0 -clock clk $asynchronous

# The comparators, start and the reset release are asynchronous to clk and
# each enters a two-flop synchroniser (the comparators also through u_xor).
# The clock period means nothing to them, so a 5 ns bound with no clock
# latency replaces it. It keeps the port-to-first-stage delays short and
# alike, so the three comparator synchronisers see an edge at the same
# clock. Their hold (removal for rst_n) checks have no meaning and are cut.
set_max_delay 5 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# Every output is straight from a register. A tester reading sdo at 10 MHz
# gets 80 percent of the period.
set_output_delay -max 20 -clock clk $outputs
set_output_delay -min 0 -clock clk $outputs
