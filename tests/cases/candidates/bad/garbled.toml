# A knob whose kind has no value.
kit = "sky130hd"

[[knob]]
kind =
models = ["sky130_fd_pr__nfet_01v8"]
size = 0.02
