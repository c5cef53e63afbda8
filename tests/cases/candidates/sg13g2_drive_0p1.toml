# Every monitor device of sg13g2 with 10% more drain current.
kit = "sg13g2"
description = "drive scale 0.1 on every MOS model"

[[knob]]
kind = "drive_scale"
models = ["sg13_lv_nmos", "sg13_lv_pmos"]
size = 0.1
