# Every monitor device of sky130hd wrapped with all three knobs at size zero.
kit = "sky130hd"
description = "gate shift, drive scale and coupling of size zero on every MOS model"

[[knob]]
kind = "gate_shift"
models = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
size = 0.0

[[knob]]
kind = "drive_scale"
models = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
size = 0.0

[[knob]]
kind = "coupling"
models = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
size = 0.0
