# The knob table spelt as knobs.
kit = "sky130hd"
description = "NMOS threshold +20 mV"

[[knobs]]
kind = "gate_shift"
models = ["sky130_fd_pr__nfet_01v8"]
size = 0.02
