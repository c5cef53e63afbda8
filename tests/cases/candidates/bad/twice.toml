# The second knob puts a gate shift on nfet_01v8 again.
kit = "sky130hd"
description = "NMOS threshold +20 mV, then +10 mV more"

[[knob]]
kind = "gate_shift"
models = ["sky130_fd_pr__nfet_01v8"]
size = 0.02

[[knob]]
kind = "gate_shift"
models = ["sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__nfet_01v8"]
size = 0.01
