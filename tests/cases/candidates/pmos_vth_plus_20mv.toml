# The PMOS model of sky130hd with its threshold magnitude 20 mV higher.
kit = "sky130hd"
description = "PMOS threshold +20 mV: series gate source on pfet_01v8_hvt"

[[knob]]
kind = "gate_shift"
models = ["sky130_fd_pr__pfet_01v8_hvt"]
size = 0.020
