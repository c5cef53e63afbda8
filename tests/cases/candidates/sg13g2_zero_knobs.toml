# Every monitor device of sg13g2 wrapped with all three knobs at size zero.
kit = "sg13g2"
description = "gate shift, drive scale and coupling of size zero on every MOS model"

[[knob]]
kind = "gate_shift"
models = ["sg13_lv_nmos", "sg13_lv_pmos"]
size = 0.0

[[knob]]
kind = "drive_scale"
models = ["sg13_lv_nmos", "sg13_lv_pmos"]
size = 0.0

[[knob]]
kind = "coupling"
models = ["sg13_lv_nmos", "sg13_lv_pmos"]
size = 0.0
