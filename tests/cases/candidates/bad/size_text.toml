# A size written with a SPICE suffix.
kit = "sky130hd"
description = "NMOS threshold +20 mV"

[[knob]]
kind = "gate_shift"
models = ["sky130_fd_pr__nfet_01v8"]
size = "20m"
