# Every monitor device of sg13g2 with its threshold magnitude 20 mV higher.
kit = "sg13g2"
description = "gate shift of 20 mV on every MOS model"

[[knob]]
kind = "gate_shift"
models = ["sg13_lv_nmos", "sg13_lv_pmos"]
size = 0.020
