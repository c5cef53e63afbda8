# Timed paths of the mapped design: every launch and capture pair, both Q edges, max and min, with the
# clock network expanded so that the launching CLK pin's arrival can be read. The same paths are
# reported again with the delays of the SDF that OpenSTA writes and reads back.
# Environment: LIBS, NETLIST, TOP, SDC, SPEF, SDF, PAIRS (launch CLK, through Q and capture D pins).
foreach lib $::env(LIBS) {
  read_liberty $lib
}
read_verilog $::env(NETLIST)
link_design $::env(TOP)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
report_parasitic_annotation

proc report_pairs {} {
  foreach {launch through capture} $::env(PAIRS) {
    foreach edge {rise fall} {
      foreach delay {max min} {
        puts "== path $launch $through $capture $edge $delay"
        report_checks -from [get_pins $launch] -${edge}_through [get_pins $through] -to [get_pins $capture] \
          -path_delay $delay -format full_clock_expanded -fields {slew cap} -digits 4
      }
    }
  }
}

report_pairs
puts "== end of paths"

write_sdf -digits 4 $::env(SDF)
read_sdf $::env(SDF)
puts "== sdf read back"
report_pairs
puts "== end of sdf paths"
