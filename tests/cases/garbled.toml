# Cut short mid-file, with [constraint] left unclosed.
kit = "sky130hd"
corner = "tt"
cells = ["sky130_fd_sc_hd__dfxtp_1"]

[sim]
max_step_ps = 10
instances_per_deck = 16

[constraint
pushout = 0.1
load_ff = 4.
