# Reads the structural timed-path netlist against one Liberty; every instance must resolve.
# Environment: LIBERTY, NETLIST, TOP.
yosys read_liberty -lib $::env(LIBERTY)
yosys read_verilog $::env(NETLIST)
yosys hierarchy -check -top $::env(TOP)
yosys stat
