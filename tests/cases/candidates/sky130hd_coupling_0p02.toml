# Every monitor device of sky130hd with a drain-gate coupling of 0.02.
kit = "sky130hd"
description = "drain-gate coupling 0.02 on every MOS model"

[[knob]]
kind = "coupling"
models = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
size = 0.02
