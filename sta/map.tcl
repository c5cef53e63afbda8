# Maps the timed-path design onto one Liberty's flop with dfflibmap. With MAP=generic it stops at
# Yosys's own rising-edge flops ($_DFF_P_), for a flop that dfflibmap cannot use.
# Environment: DESIGN, TOP, OUT, and LIBERTY unless MAP is generic.
set generic [expr {[info exists ::env(MAP)] && $::env(MAP) eq "generic"}]
if {!$generic} {
  yosys read_liberty -lib $::env(LIBERTY)
}
yosys read_verilog $::env(DESIGN)
yosys hierarchy -check -top $::env(TOP)
yosys proc

# opt would merge the capturing flops that share D and clock, and drop flops whose Q drives nothing
yosys setattr -set keep 1 t:\$dff
yosys opt
yosys techmap
yosys opt
yosys rename -wire -suffix _reg

# write_verilog turns generic flops back into always blocks unless told -noexpr
if {$generic} {
  yosys write_verilog -noattr -noexpr $::env(OUT)
} else {
  yosys dfflibmap -liberty $::env(LIBERTY)
  yosys opt_clean
  yosys stat
  yosys write_verilog -noattr $::env(OUT)
}
