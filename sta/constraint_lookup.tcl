# Setup and hold that OpenSTA looks up for one flop at the given clock and data slews.
# Environment: LIB, NETLIST, CELL, CLOCK_SLEW, RISE_SLEW, FALL_SLEW (ns).
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design top

# The one instance of CELL
set flops [get_cells -filter "ref_name == $::env(CELL)" *]
if {[llength $flops] != 1} {
  error "top holds [llength $flops] instances of $::env(CELL), not one"
}
set data_pin [get_pins [get_full_name [lindex $flops 0]]/D]

create_clock -name clk -period 10 [get_ports clk]
set_clock_transition $::env(CLOCK_SLEW) [get_clocks clk]
set_input_transition -rise $::env(RISE_SLEW) [get_ports d]
set_input_transition -fall $::env(FALL_SLEW) [get_ports d]
set_input_delay 1 -clock clk [get_ports d]

# Rising D is checked for setup, falling D for hold
report_checks -rise_from [get_ports d] -to $data_pin -path_delay max -digits 4
report_checks -fall_from [get_ports d] -to $data_pin -path_delay min -digits 4
