The hold-asymptote ray of rising D at 0.25 ns clock and 10 ps data slews on sky130_fd_sc_hd__dfxtp_1, searched from no guess with the settings of configs/sky130hd_tt.toml in scratch run t7 (rows marked ray, in probe order), and a direct scan of h from -10 to 100 ps in 1 ps steps at the same slews and 5 ps step (rows marked scan). The distance u runs from the passing end and is 2000 ps less h.
