# Every monitor device of sky130hd with 10% more drain current.
kit = "sky130hd"
description = "drive scale 0.1 on every MOS model"

[[knob]]
kind = "drive_scale"
models = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
size = 0.1
