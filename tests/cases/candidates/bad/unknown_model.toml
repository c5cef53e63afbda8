# A sky130 device that is not one of the kit's monitor devices.
kit = "sky130hd"
description = "gate shift on the 3.3 V native NMOS"

[[knob]]
kind = "gate_shift"
size = 0.02
models = ["sky130_fd_pr__nfet_03v3_nvt"]
