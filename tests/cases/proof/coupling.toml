# NMOS drain-gate coupling 0.02 (nmos_coupling_0p02): every moved point is blamed on DIBL,
# each residual is within the bound sum or 10% of the move, and DIBL reads 20 mV/V higher on both NMOS models.
blamed = "dibl"
least_moved = 1
all_met = true
explained = true

[[change]]
quantity = "sky130_fd_pr__nfet_01v8:dibl"
value = 20.0
within = 1.0

[[change]]
quantity = "sky130_fd_pr__special_nfet_01v8:dibl"
value = 20.0
within = 1.0
