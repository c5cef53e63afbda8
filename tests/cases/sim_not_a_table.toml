# [sim] written as a plain number, so its keys have no table to sit in.
kit = "sky130hd"
corner = "tt"
cells = ["sky130_fd_sc_hd__dfxtp_1"]

sim = 10

[constraint]
pushout = 0.10
load_ff = 4.0
probes_per_round = 3
max_rounds = 14
bracket_ps = 1.0
bisection_term_ps = 0.25
bound_limit_ps = 1.0
search_step_ps = 40.0
near_step_ps = 10.0
# index_1 is the clock (related pin) slew, index_2 the data (constrained pin) slew;
# these are the kit's own index points.
clock_slews_ns = [0.01, 0.5, 1.5]
data_slews_ns = [0.01, 0.5, 1.5]
proof_slews_ns = [0.5, 0.5]
rule = "largest_knee"

[delay]
# The kit's index points; refinement adds midpoints.
clock_slews_ns = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
loads_pf = [0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058]
refine_passes = 2
refine_pct = 2.5
refine_ps = 1.0
max_step_ps = 2.0

[pulse]
clock_slews_ns = [0.01, 0.5, 1.5]
load_ff = 4.0

[capacitance]
slew_ns = 0.05

[check]
limit_pct = 5.0
limit_ps = 2.0
contour_passes = 3
grid_passes = 2
offgrid = [[0.07, 0.2, 0.2]]
