# The replacement is named from this folder, where it is not.
kit = "sky130hd"
description = "special_nfet_01v8 tt model file with vth0 raised"

[[replace]]
kit_file = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"
file = "sky130_fd_pr__special_nfet_01v8__tt_vth0.pm3.spice"
