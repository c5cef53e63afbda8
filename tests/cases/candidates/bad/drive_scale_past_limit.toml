# A drive scale just past its limit of 0.5.
kit = "sky130hd"
description = "NMOS drive +50.1 %"

[[knob]]
kind = "drive_scale"
models = ["sky130_fd_pr__nfet_01v8"]
size = 0.501
