The knees of sky130_fd_sc_hd__dfxtp_1 at 10 ps clock slew with each data edge at 10 ps or 1.5 ns, both D edges, as run sky130hd_tt wrote them into constraints.csv. The arcs are the made-up ones of run_small, because the pair tests read only setup and hold.
It was written under the largest-knee rule, which its manifest names.
