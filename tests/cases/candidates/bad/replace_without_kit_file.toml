# The kit file to replace is not in the kit.
kit = "sky130hd"
description = "special_nfet_01v8 tt model file with vth0 raised"

[[replace]]
file = "../files/sky130_fd_pr__special_nfet_01v8__tt_vth0.pm3.spice"
kit_file = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt_vth0.pm3.spice"
