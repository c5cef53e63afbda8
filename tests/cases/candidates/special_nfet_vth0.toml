# A corner file two includes below the library (sky130.lib.spice, corners/tt.spice, then this file).
kit = "sky130hd"
description = "special_nfet_01v8 tt model file with vth0 raised by 0.02 V in both bins"

[[replace]]
kit_file = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"
file = "files/sky130_fd_pr__special_nfet_01v8__tt_vth0.pm3.spice"
