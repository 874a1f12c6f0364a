# ==============================================================================
# constraint.sdc      clocks, ports and crossings of threshold_search
# ==============================================================================

current_design threshold_search

set clock_period    30517.578
set wake_period     1000.0
set port_fraction   0.2
set crossing_bound  10.0

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name clk -period $clock_period [get_ports clk]

# wake clocks only the two edge-capture flip-flops. Their inputs are tied
# high, so no path runs from wake to wake and its period bounds nothing.
create_clock -name wake -period $wake_period [get_ports wake]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set clocked      [get_ports rst_n]
set synchronised [get_ports {en cal}]
set outputs      [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 $outputs

set_input_delay  -clock clk -max [expr {$clock_period * $port_fraction}] $clocked
set_input_delay  -clock clk -min 0.0                                     $clocked
set_input_delay  -clock clk 0.0                                          $synchronised
set_output_delay -clock clk -max [expr {$clock_period * $port_fraction}] $outputs
set_output_delay -clock clk -min 0.0                                     $outputs

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# wake and clk are unrelated, so both directions are bounded rather than
# cut. The capture flip-flops and the level of wake reach synchronisers,
# and the clear from the clk side meets wake's edges at any phase, so a
# hold or removal check between the two would be meaningless.
set_max_delay -ignore_clock_latency -from [get_clocks wake] -to [get_clocks clk]  $crossing_bound
set_max_delay -ignore_clock_latency -from [get_clocks clk]  -to [get_clocks wake] $crossing_bound
set_false_path -hold -from [get_clocks wake] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk]  -to [get_clocks wake]

# en and cal come from the MCU at any phase and meet two-stage
# synchronisers, so they get the same bound instead of a port budget.
set_max_delay -ignore_clock_latency -from $synchronised $crossing_bound
set_false_path -hold -from $synchronised
