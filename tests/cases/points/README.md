A made-up full run of sky130_fd_sc_hd__dfxtp_1 (`full/`, clock and data slews 0.01 and 0.5 ns, both D edges, the largest-knee rule) with its Liberty `full.lib`, its interpolation guard `guard.json` and its points file, and a sample run (`sample/`) at the 0.01 ns clock slew alone. No value here is a measurement, and every corner of every table differs.
`full.points.csv` is written from this folder, because the manifest names its guard file from here:

    python3 -m blameshift.points write --run full --cell sky130_fd_sc_hd__dfxtp_1 --lib full.lib --out full.points.csv

Each sample zero lies within the sum of its own bound and the full run's, each bounded arc within the sum of its two bounds, and each delay, transition and capacitance within 1% of `full.lib`, so the sample passes as it stands. The tests move one value at a time past those limits.
