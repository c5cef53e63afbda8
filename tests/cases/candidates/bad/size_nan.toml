# A size that TOML reads as a float but is no number.
kit = "sky130hd"
description = "NMOS threshold shifted by nan"

[[knob]]
kind = "gate_shift"
models = ["sky130_fd_pr__nfet_01v8"]
size = nan
