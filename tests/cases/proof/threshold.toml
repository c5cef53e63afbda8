# NMOS threshold +20 mV (nmos_vth_plus_20mv): every moved point is blamed on a threshold,
# each residual is within the bound sum or 10% of the move, the NMOS thresholds read 20 mV higher and their
# current factors are unchanged.
blamed = "threshold"
least_moved = 1
all_met = true
explained = true

[[change]]
quantity = "sky130_fd_pr__nfet_01v8:threshold"
value = 20.0
within = 1.0

[[change]]
quantity = "sky130_fd_pr__special_nfet_01v8:threshold"
value = 20.0
within = 1.0

[[change]]
quantity = "sky130_fd_pr__nfet_01v8:current_factor"
value = 0.0
within = 0.5

[[change]]
quantity = "sky130_fd_pr__special_nfet_01v8:current_factor"
value = 0.0
within = 0.5
