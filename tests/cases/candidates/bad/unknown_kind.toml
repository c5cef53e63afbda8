# A knob kind that the wrapper does not generate.
kit = "sky130hd"
description = "body bias on nfet_01v8"

[[knob]]
models = ["sky130_fd_pr__nfet_01v8"]
kind = "body_bias"
size = 0.05
