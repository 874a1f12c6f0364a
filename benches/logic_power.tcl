# ==============================================================================
# logic_power.tcl     power of the routed logic while listening
# ==============================================================================

# The database holds the fill cells too, which the routed netlist leaves out.
read_liberty $::env(LOGIC_LIBERTY)
read_db      $::env(LOGIC_DATABASE)
read_spef    $::env(LOGIC_SPEF)

# Only clk runs while the receiver listens. wake stays low with RF off and
# the capture flip-flops are held clear, so it is no clock here.
create_clock -name clk -period 30517.578 [get_ports clk]
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0

report_power -digits 4

# report_power -instances does not name the cell type, so each instance is
# read through the command behind it.
set scene [sta::cmd_scene]
foreach instance [get_cells *] {
    puts "cell [get_property $instance ref_name] [sta::instance_power $instance $scene]"
}
