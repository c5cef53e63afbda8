# Every monitor device of sky130hd with its threshold magnitude 20 mV higher.
kit = "sky130hd"
description = "gate shift of 20 mV on every MOS model"

[[knob]]
kind = "gate_shift"
models = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
size = 0.020
