# Reads the committed Liberty in OpenSTA and reports the cell, so a read warning shows in CI.
read_liberty lib/sky130hd_tt/sky130_fd_sc_hd__dfxtp_1.lib
report_lib_cell sky130_fd_sc_hd__dfxtp_1
