# The second knob has no size.
kit = "sky130hd"
description = "NMOS coupling and drive scale"

[[knob]]
kind = "coupling"
models = ["sky130_fd_pr__nfet_01v8"]
size = 0.02

[[knob]]
kind = "drive_scale"
models = ["sky130_fd_pr__nfet_01v8"]
