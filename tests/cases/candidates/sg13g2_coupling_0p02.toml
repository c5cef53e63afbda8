# Every monitor device of sg13g2 with a drain-gate coupling of 0.02.
kit = "sg13g2"
description = "drain-gate coupling 0.02 on every MOS model"

[[knob]]
kind = "coupling"
models = ["sg13_lv_nmos", "sg13_lv_pmos"]
size = 0.02
