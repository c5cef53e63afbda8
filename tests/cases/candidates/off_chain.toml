# Replaces a kit file that the tt corner never reads, so every run with it must fail.
kit = "sky130hd"
description = "special_nfet_01v8 sf model file, which section tt does not include"

[[replace]]
kit_file = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__sf.pm3.spice"
file = "files/sky130_fd_pr__special_nfet_01v8__tt_vth0.pm3.spice"
