# Every NMOS model of sky130hd with its drive 50 % higher, the largest drive scale a knob may take.
kit = "sky130hd"
description = "drive scale 0.5 on nfet_01v8 and special_nfet_01v8"

[[knob]]
kind = "drive_scale"
models = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8"]
size = 0.5
