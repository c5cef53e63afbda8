# The replay of the NMOS threshold candidate (nmos_vth_plus_20mv) is the same change at every cell
# geometry, so it must reproduce the candidate's move within the bound sum of the two runs at every point.
blamed = "threshold"
least_moved = 1
all_met = true
replayed = true
