The knees of sky130_fd_sc_hd__dfxtp_1 at 10 ps clock and data slews, both D edges, as run sky130hd_tt wrote them into constraints.csv. The arcs are the made-up ones of run_small, because the pair tests read only setup and hold.
