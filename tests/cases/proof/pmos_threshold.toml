# PMOS threshold +20 mV (pmos_vth_plus_20mv): every moved point is blamed on a threshold, each
# residual is within the bound sum or 10% of the move, the PMOS threshold reads 20 mV higher and
# its current factor is unchanged.
blamed = "threshold"
least_moved = 1
all_met = true
explained = true

[[change]]
quantity = "sky130_fd_pr__pfet_01v8_hvt:threshold"
value = 20.0
within = 1.0

[[change]]
quantity = "sky130_fd_pr__pfet_01v8_hvt:current_factor"
value = 0.0
within = 0.5
