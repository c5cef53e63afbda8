# Every NMOS model of sky130hd with its threshold 20 mV higher.
kit = "sky130hd"
description = "NMOS threshold +20 mV: series gate source on nfet_01v8 and special_nfet_01v8"

[[knob]]
kind = "gate_shift"
models = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8"]
size = 0.020
