# Every NMOS model of sky130hd with its inner gate raised by 0.02 |V_DS|.
kit = "sky130hd"
description = "drain-gate coupling 0.02 on nfet_01v8 and special_nfet_01v8"

[[knob]]
kind = "coupling"
models = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8"]
size = 0.02
