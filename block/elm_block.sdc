# CLOCK
# The flip-flop chain is clocked from the port clk. A netlist without the chain has no clk, and its paths are
# timed against a virtual clock of the same period.
set clock_port [get_ports -quiet clk]
if {[llength $clock_port] > 0} {
  create_clock -name core_clock -period 10.0 $clock_port
} else {
  create_clock -name core_clock -period 10.0
}

# PORT DELAYS
set_input_delay 2.0 -clock core_clock [all_inputs -no_clocks]
set_output_delay 2.0 -clock core_clock [all_outputs]

# DRIVE AND LOAD
set_driving_cell -lib_cell INV_X1 -pin Y [all_inputs -no_clocks]
set_load [expr {4 * [get_property [get_lib_pins */INV_X1/A] capacitance]}] [all_outputs]
