# ==============================================================================
# logic_power.tcl     power of the routed logic while it waits
# ==============================================================================

# The database holds the fill cells too, which the routed netlist leaves out.
read_liberty $::env(LOGIC_LIBERTY)
read_db      $::env(LOGIC_DATABASE)
read_spef    $::env(LOGIC_SPEF)

# Only clk runs while the block waits. wake stays low with RF off and the
# capture flip-flops are held clear, so it is no clock here.
create_clock -name clk -period 30517.578 [get_ports clk]
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0

# The block waits with the enable of its clock gate low, so the gated
# clock and every register behind it stand still.
set gates [get_cells -filter "ref_name == sg13g2_lgcp_1"]
if {[llength $gates] != 1} {
    error "expected one sg13g2_lgcp_1 clock gate, found [llength $gates]"
}
set_power_activity -pins [get_pins -of_objects $gates -filter "lib_pin_name == GATE"] \
    -activity 0 -duty 0

report_power -digits 4

# report_power -instances does not name the cell type, so each instance is
# read through the command behind it.
set scene [sta::cmd_scene]
foreach instance [get_cells *] {
    puts "cell [get_property $instance ref_name] [sta::instance_power $instance $scene]"
}
