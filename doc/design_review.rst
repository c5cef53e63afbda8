Design review table
===================

This table traces each failing case found against the blameshift architecture to its fix and to the test or run that covers it. Rows R1 to R15 are the findings of "Design review of the architecture", whose figures are that review's own measurements, quoted from it, and rows S1 to S5 are the cases of a second review that held for the plan. Rows C1 to C9 come from a review of the method as built (see "Method"), made by a reviewer who saw only the requirements, the architecture and that page. Rows M1 to M6 are cases met while the monitor readings, the wrappers and the candidate loader were built. Rows V1 to V6 come from a review of that part by a reviewer who saw only its requirements, the architecture's sections "Model sets and candidates" and "Monitor readings", and the method page's sections on monitors and candidates. Their figures are the reviewer's own ngspice runs, quoted here. Rows D1 to D5 are the findings of the second round of "Design review of the architecture", on the model subset, the written-point rule and the budgets, in our words and with that review's figures, and rows L1 to L5 are cases met while the line rules and the rule study were built, with figures from the runs that row C4 names. Row T2 is the third round's finding on the sg13g2 budget, in our words, and rows N1 to N5 are cases met while sg13g2_dfrbp_1 and its reset arcs were built, with figures from run sg13g2_typ and the packing study. Rows B1 to B4 are cases met while the model subset and the search along a ray were built. Rows E1 to E9 come from a review of that part by a reviewer who saw only its requirements, the architecture's sections on the contour, the Liberty point, the job pool and the budgets, and the method page's sections "Search along a ray", "Error bound" and "Model subset". Their figures are the reviewer's own runs, on synthetic excess curves and on short ngspice decks, quoted here. Rows G1 to G5 are cases met while the blame stage (whole contours, sensitivities, the diff and the proof cases) was built, with figures from run sky130hd_tt_proof and its check run. Rows G6 to G17 come from a review of that stage by a reviewer who saw only its requirements, the architecture's sections "Blame" and "Verification" and the method page's sections from "Candidates and wrappers" on. Their figures are the reviewer's own runs in a clone (``make proof`` and nine more candidates traced from the proof baseline), quoted here. Rows T1, T6 and T7 are three findings of the third round of "Design review of the architecture", on the constraint grid, the whole contour and the search, in our words and with that review's figures, each answered by a run of ours that the row names. Rows K1 to K4 are cases met while the own accuracy checks were built. Rows T3 and T4 are two more findings of that third round, on the timed paths, in our words, and rows P1 to P5 are cases met while the timed paths were built, with figures from run sky130hd_tt. Row T5 is the third round's finding on the replay, in our words, and rows Y1 to Y4 are cases met while the readings at the cells' sizes and the replay were built. Rows Z1 to Z7 come from a review of the timed paths and the replay by a reviewer who saw only their two work orders and the code, tests and documents as built, and ran only the fast unit tests. Rows W1 to W11 come from a review of that work by a reviewer who saw only its work order and a page describing the design as built (refinement, both checks, the grid study and its guard, the search and the pool changes, the budget), with the reviewer's own experiments on synthetic tables and contours, quoted here. Rows F3 to F7 are findings of the fourth round of "Design review of the architecture", on the step per ray, the CI samples and the budgets, in our words and with that review's figures, and rows X1 to X4 are cases met while the step per ray and the CI samples were built, with figures from runs sky130hd_tt and sg13g2_typ as ``make library`` made them for this work. Rows Q1 to Q4 are cases met while sg13g2_dfrbp_1's recovery and removal were checked off the grid and their grid refined, with figures from run sg13g2_typ as ``make library KIT=sg13g2`` and ``make reset-grid-study`` made it for that work. Rows U1 to U8 come from a review of that work by a reviewer who saw only its work order and a page describing the plan as built, with the reviewer's own computations on the committed tables, guard file and study output, quoted here. The design behind the fixes is the blameshift architecture, mainly its sections "Setup-hold contour", "Liberty constraint point", "Decks and the job pool" and "Budgets".

A test is named by its file and function under ``tests/``. ``make sample`` characterises the fixed CI sample of a kit's cells from a cold cache, writes ``build/lib/KIT_CORNER_ci``, simulates each written pair and compares every zero with the full run's points, and ``signoff run signoff/KIT.toml`` then judges the committed full library and ties the fresh sample to its committed copy. Rows written before the samples name ``make sample`` for the full grid that it built then, which ``make library`` builds now. Where the part that fixes a case is not built yet, the row names its key in ``signoff/pending``, which CI prints on each run.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 32 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A wrapper that forwarded only the geometry parameters dropped sg13g2's ``pre_layout=0``. dfrbp_1's clock-to-Q moved from 187.1 to 201.5 ps with no knob applied.
     - High
     - Wrappers are generated from the kit model's parameter list and forward every instance parameter. A zero-size knob must reproduce the baseline exactly.
     - ``tests/test_monitor.py::test_zero_size_wrapper_reproduces_the_reading`` (both kits, sg13g2 at ``pre_layout=0``), ``tests/test_monitor.py::test_wrapper_carries_pre_layout`` (gate charge, because ``pre_layout`` does not move the DC readings), ``tests/test_modelset.py``, and in a cell deck ``tests/test_renamed.py::test_zero_size_knobs_reproduce_the_plain_cell`` (0.01 ps). On sg13g2_dfrbp_1, run sg13g2_typ characterises the netlist that ``signoff extract signoff/sg13g2.toml`` writes, ``pre_layout=0`` on every device, as it writes it (``tests/fixtures/sg13g2_dfrbp_1.spice``), and ``doc/monitors.md`` reads the PSP monitors at the sizes it draws.
   * - R2
     - dfxtp_1 has four special_nfet_01v8 devices, whose bins (0.36 to 0.42 µm wide) hold neither planned monitor geometry. That model was neither read nor given knobs.
     - High
     - Each model is read at its widest bin up to 4 µm at the drawn length (0.42/0.15 µm here) and gets three knobs, nine for sky130. As built it is read at 0.415/0.15 µm (row M2).
     - ``tests/test_monitor.py::test_monitor_geometries_follow_the_bins``, ``make sample`` (monitor readings, ``doc/monitors.md``), and the nine knobs in ``make proof`` (``blameshift sensitivity``).
   * - R3
     - The plan paired the setup of one contour with the hold of the other. On dfrbp_1 such a pair gave 230.3 ps clock-to-Q against a 202.2 ps limit, and signoff cannot see it because it keeps the other edge far away.
     - High
     - The rising-D knee gives setup_rising ``rise_constraint`` and hold_rising ``fall_constraint``, and the falling-D knee the other two. Each written pair is simulated together, and a failing pair fails the command.
     - ``tests/test_liberty.py::test_rising_knee_fills_setup_rise_and_hold_fall``, ``tests/test_liberty.py::test_falling_knee_fills_setup_fall_and_hold_rise``, ``tests/test_pairs.py`` (a pair taken from swapped edges fails), ``make sample``.
   * - R4
     - At sg13g2's 2.5 ns data slew a "far" edge 2 ns away still overlapped the clock, and the knee landed on a runt pulse that peaked at 0.63 V.
     - Medium
     - The far distance is F = max(2 ns, data ramp + half clock ramp + 1 ns), and D is the sum of two ramps clipped to the rails. A knee whose pulse peaks below 90% of the swing is flagged in ``constraints.csv`` with its pessimism.
     - ``make sample`` (F is 4.75 ns at the 1.5 ns corner of the grid). On sg13g2_dfrbp_1 (run sg13g2_typ) F is 5.19 ns at the 2.5074 ns data slew, and the knees there are flagged as runts (their pulses peak at 51 to 54% of the swing).
   * - R5
     - About 61 transients a knee, with 18 knees for dfxtp_1 and 32 for dfrbp_1, came to 90 to 170 CPU-minutes against the 35 planned.
     - High
     - As for R11.
     - As for R11.
   * - R6
     - Both data edges in one PWL source wrote time points out of order for hold probes below h = +2.18 ns at 2.5 ns data slew. ngspice only warned, D never fell, and h∞ came out as the end of the ray.
     - High
     - D is two ramp sources, each in time order, summed by a behavioural source. The non-increasing PWL warning fails the job.
     - ``tests/test_measure.py::test_nonincreasing_pwl_warning_fails``, ``make sample``.
   * - R7
     - At the 20 ps step gear moved a dfrbp_1 point by 2.7 ps against trap. Rerunning the bracket ends only gives verdicts, which cannot measure a shift.
     - High
     - The maximum step is 10 ps. The time-step term is the shift of the interpolated zero when the nearest probes and the reference are rerun at 5 ps. The diff and the gear check will share one rule (moved beyond the sum of both bounds).
     - ``tests/test_contour.py::test_bound_just_past_limit_is_unmet``, ``make sample``, and the gear case of ``make proof`` with the rule of ``blameshift diff``, which the fault ``step_40ps`` breaks.
   * - R8
     - A probe deep in the failing region never switches Q, so its crossing is missing, and the pool failed the whole batch deck the same way on every retry.
     - Medium
     - Probes also print V(Q) at the deadline and at the window end, which always exist, and the crossings are declared as measurements that may be missing. A failing batch deck is split in halves until the bad instance is found.
     - ``tests/test_pool.py::test_declared_miss_keeps_the_batch_whole``, ``tests/test_pool.py::test_broken_instance_is_split_out``, ``tests/test_measure.py::test_undeclared_failed_measurement_fails``.
   * - R9
     - asap7's BSIM-CMG declares no W, so a monitor at ``W=4u`` stops with "unknown parameter (w)".
     - Medium (next release)
     - Monitors are given by fin count at the drawn length with a threshold current per fin, and wrappers pass only the parameters the model declares.
     - Not built yet: ``blameshift:kit:asap7``.
   * - R10
     - A corner-file candidate copied into ``build/`` lost its relative includes, and ``.lib tt`` in the kit's library still read the original corner file.
     - Medium
     - An overlay tree holds the library file and the patched file with every relative path made absolute. The cache hasher resolves references as ngspice does, recursively.
     - ``tests/test_cache.py::test_nested_include_enters_key``, ``tests/test_cache.py::test_sourcepath_reference``, ``tests/test_cache.py::test_including_folder_wins_over_sourcepath``, ``tests/test_modelset.py`` (overlay of a file two includes deep, and a replacement off the chain fails), ``tests/test_monitor.py::test_corner_file_two_includes_deep_moves_only_its_model``.
   * - R11
     - Knees, delays, pulse widths, recovery, removal, proof work and our checks came to about 140 CPU-minutes, 70 minutes on 2 cores before signoff.
     - High
     - Brackets are seeded from the neighbouring data slew, the time-step term is measured at five slew pairs an arc, and knob sensitivities are linearised. The budget is about 4,300 transients (67 CPU-minutes).
     - The stage tables that ``.ci/run`` prints after ``make sample`` and ``make proof``.
   * - R12
     - Halving the 20 ps step moved s∞ by 0.87 ps on dfxtp_1 and 1.07 ps on dfrbp_1, past the 1 ps bound of every point.
     - High
     - The maximum step is 10 ps, where halving moved the points 0.21 and 0.08 ps. A point whose bound is over 1 ps is left unmet.
     - ``tests/test_contour.py::test_bound_just_past_limit_is_unmet``, ``tests/test_contour.py::test_bounds_within_limit_are_met``, ``make sample``.
   * - R13
     - Six rounds on a 4 ns asymptote ray leave a 0.98 ps bracket, and the knee's bound ignored the error it takes from its asymptotes.
     - High
     - The zero is interpolated through the three switching probes nearest the bracket, and its bisection term is the gap between the quadratic and the linear zero (at least 0.05 ps). The knee's bound adds half its asymptotes' bounds.
     - ``tests/test_contour.py::test_zero_of_quadratic_excess``, ``tests/test_contour.py::test_third_point_is_the_nearest_to_the_bracket``, ``tests/test_contour.py::test_narrow_bracket_term_is_floored``, ``tests/test_contour.py::test_bounds_within_limit_are_met``. The direct runs are ``blameshift:check:contour_direct``.
   * - R14
     - On sky130 one deck of 64 instances took 102 s against 64 s for four decks of 16, because each instance's edges refine the shared time step.
     - Medium
     - A deck holds one instance on both kits (``instances_per_deck``). On sky130 the first build packed up to 16, while reading the whole corner section cost about 8 s a deck. With the model subset one probe a deck cost the least CPU time, measured against two and four (row D4 and "Method", section "Search along a ray").
     - The stage table that ``.ci/run`` prints after ``make sample``. On sg13g2, ``studies/packing.py`` at the 2.5 ps step and the 18.6 ps clock, 2.5074 ns data slew pair: four instances a deck cost 5.15 CPU-s a transient against 5.32 for one, with the same zeros, so a probe keeps a deck of its own (``configs/sg13g2_typ.toml``).
   * - R15
     - Deck contents depended on the worker count and on the other cells in the run, and packing moved a reference clock-to-Q by 1.9 ps at the 20 ps step.
     - Medium
     - Decks are grouped by cell, ray kind, D edge and round, and their contents depend only on those and on the slew pairs they hold.
     - ``signoff run signoff/sky130hd.toml``, whose ``[[rebuilt]]`` entry compares the build of ``make sample`` with the committed library.
   * - S1
     - STA looks up setup at the slew of the rising data edge and hold at the slew of the falling one. Written pairs can be unsafe where the two slews differ, and the plan checked equal slews only. With equal-slew knees, 18 of the 36 unequal-slew pairs of dfxtp_1 failed (run sky130hd_tt as first made, before the deadline rule of C8), every one with the hold edge slower than the setup edge.
     - High
     - A knee is found for every pair of data-edge slews, with the asymptotes taken from the equal-slew runs. Setup at a data slew is the largest knee s over every hold-edge slew, and hold the largest knee h over every setup-edge slew. Every pair that STA can form from the tables, at equal and unequal slews, is simulated together, and a failing pair fails ``blameshift liberty``.
     - ``tests/test_liberty.py::test_setup_is_largest_over_hold_edge_slews_in_either_order``, ``make sample`` (all 36 unequal-slew pairs pass in run sky130hd_tt).
   * - S2
     - The pass test sampled Q at two times only, so a glitch on Q between them could pass.
     - High
     - Q must cross half supply once (its first and last crossings agree) and enter the band within 10% of its new rail by the deadline, 1.1 times the reference's band-entry time. The worst V(Q) from the deadline to the window end must stay in the band. The excess is the band entry less the deadline, so its sign agrees with the verdict and the bisection still interpolates a zero where a glitch sets the boundary.
     - ``tests/test_verdict.py`` (a second half-supply crossing, a late band entry and a dip after the deadline each fail), ``make sample``.
   * - S3
     - The monitors read width bins that the flop's devices do not use, so their readings need not describe the cell.
     - Medium
     - Monitors are also read at every W/L that the extracted cells draw, and those readings, with an M measured at each of those sizes, feed the replay.
     - ``tests/test_cell_geometries.py``, the cell rows of ``doc/monitors.md`` (``make monitors``), and the replays of ``make proof``.
   * - S4
     - The knee sensitivities took the excess slope along a fixed ray, but a knob also moves the asymptotes and with them the diagonal that the knee lies on.
     - Medium
     - The knee response uses the excess slope in s and in h separately, split by the chord between the two inner branch points, together with the knob's own asymptote moves.
     - ``tests/test_sensitivity.py::test_knee_move_with_both_asymptotes_moving``, ``tests/test_sensitivity.py::test_knee_slides_along_the_contour_when_only_s_inf_moves``, and the full search of the check knob in ``make proof``.
   * - S5
     - The plan's figures swap the constraint axes between writer and signoff. The 428.5 ps setup was measured at 500 ps data slew and 10 ps clock slew, but called too long at 500 ps clock slew and 10 ps data slew.
     - High
     - The constraint template states its order (index_1 is the clock slew, related_pin_transition, and index_2 the data slew, constrained_pin_transition). OpenSTA looks up unequal clock and data slews at the entries the writer meant. signoff was run before any ``[models] differs`` was declared, and it read the entries at the same slews as the writer. In that first signoff run it found the knees too long against its one-sided test (setup 656.2 ps at 10 ps clock and 500 ps data works at 459.4 ps), which is the difference of definition, so ``differs`` was declared after that run.
     - ``tests/test_liberty.py::test_template_puts_clock_on_index_1``, ``tests/test_sta.py::test_opensta_reads_clock_on_index_1``, ``signoff run signoff/sky130hd.toml``.
   * - C1
     - A probe can fail while its excess is negative, when Q enters the band early and then sags out of it or crosses half supply twice. Interpolating through such a probe puts the zero on the failing side.
     - High
     - A probe whose verdict disagrees with the sign of its excess is left out of the interpolation, and where a bracket end disagrees the zero is the bracket's midpoint with half the bracket as its bisection term. An unmet knee leaves every table that takes a largest value over it out of the Liberty.
     - ``tests/test_verdict.py::test_failing_probe_with_negative_excess_gives_midpoint``, ``tests/test_liberty.py::test_unmet_knee_leaves_setup_and_hold_out``.
   * - C2
     - With the largest-knee rule most written pairs lie well outside their contour, so the pair check alone can pass a swapped or doubled entry.
     - High
     - Every table entry is compared with the knee that sets it, and that knee pulled 2 ps in along the diagonal must fail. ``blameshift liberty`` fails otherwise. The pair test case holds an unequal-slew knee, so the entries it writes are set by different slew pairs.
     - ``tests/test_pairs.py``, ``make sample`` (table entries against their own knees).
   * - C3
     - The tables are shown safe only at grid slews, and beyond the last index point OpenSTA extrapolates setup along one edge's slew only.
     - Medium
     - CLK and D carry ``max_transition`` of 1.5 ns, the last index point. The off-grid check is stated one-sided against the largest-knee rule.
     - Not built yet: ``blameshift:check:constraint_offgrid``.
   * - C4
     - The largest-knee rule is pessimistic at fast slews (429.7 ps of setup written at 10 ps clock and data slews against a 104.4 ps knee, run sky130hd_tt of commit 46fff59), and signoff's too-much test flags such entries.
     - Medium
     - Two more rules are built beside it (``blameshift/rule.py``): the slow-edge rule (setup the equal-slew knee's s, hold the largest h that any setup-edge slew's contour needs at that slew's setup, a bisection in h at fixed s for each unequal pair) and its mirror. ``make rule-study`` runs the grid under each rule (the knees come from the cache) and measures, at the 54 static-timing pairs of the kit's index points, each pair's setup and hold pessimism by bisection at the fixed other entry, each figure checked by the pair pulled in by it less and plus 2 ps. The slow-edge rule would halve the median setup pessimism (136.9 against 280.5 ps; the mirror 84.6 ps), but its lines miss the 1 ps bound at 397 of 588 points (row L1), so the study's objective (least median setup pessimism among the rules whose pairs all pass and whose points all meet the bound) keeps the largest-knee rule, which is fixed in ``configs/sky130hd_tt.toml`` and stated in the Liberty header, the README and ``[models] differs``. The miss stands in ``signoff/pending`` as ``blameshift:rule:slow_edge``.
     - ``make rule-study`` (``doc/rule_study.md``, ``doc/rule_study.png``; runs sky130hd_tt_slow_edge, sky130hd_tt_mirror and sky130hd_tt_largest_knee), ``tests/test_rule.py``, ``tests/test_lines.py``, ``tests/test_pessimism_point.py``, and ``signoff run signoff/sky130hd.toml`` (setup and hold checked as long enough).
   * - C5
     - The minimum pulse width might cover one polarity at one clock slew, and at 1.5 ns clock slew a short pulse is a runt that never opens the master.
     - Medium
     - Already built: high and low pulses, each for capturing a 1 and a 0, at every CLK slew of the index, with the pulse made of two clipped ramps. The written width now carries its time-step term as well as its bisection term.
     - ``make sample``, ``signoff run signoff/sky130hd.toml`` (pulse items).
   * - C6
     - The unequal-slew knees, the wider pair check and two pulse polarities push dfxtp_1 past the architecture's library line of about 1,000 transients.
     - Medium
     - The counts are printed per stage in CI and given in the closing note. The 14-round cap stays, because every loop bound is a count. The sg13g2 sample is not built, so its share is still to be costed.
     - The stage table that ``.ci/run`` prints.
   * - C7
     - The table axes could still be swapped without any check noticing.
     - Medium
     - As for S5.
     - As for S5.
   * - C8
     - With the deadline at 1.1 times the reference's band entry, the 50% clock-to-Q could grow by 11.8% rather than 10%.
     - Low
     - The deadline is the reference's band entry plus 10% of the reference's 50% clock-to-Q. A dip out of the band that stays above half supply before the deadline is still allowed, as signoff's half-swing rule allows it.
     - ``make sample``.
   * - C9
     - The time-step term of the unequal-slew knees, which set most written entries, was borrowed from equal-slew knees.
     - Low
     - It is measured at the extreme clock slews with the most unequal edges (10 ps with 1.5 ns, both ways), and per D edge the largest of these and of the equal-slew knees stands for the rest.
     - ``make sample`` (``timestep_measured`` in ``constraints.csv``).
   * - M1
     - Two blameshift processes in one checkout shared ``build/work/w0``. One wrote its deck over the other's before ngspice read it, so the sg13g2 gate-shift candidate read the baseline, and that output was cached under the candidate's key.
     - High
     - Each worker folder is held by an exclusive lock while a deck runs in it, and a second process that finds it held fails at once naming the folder. The lock is a POSIX record lock since row B4.
     - ``tests/test_pool.py::test_work_folder_held_elsewhere_stops_the_pool``.
   * - M2
     - ngspice takes a bin as lmin <= L < lmax and wmin <= W < wmax, so special_nfet_01v8 at 0.42/0.15 µm, the upper edge of its widest bin, stops with "could not find a valid modelname".
     - Medium
     - The widest drawable width of the widest bin is used, one 5 nm grid step below its upper edge (0.415 µm). A geometry that no bin takes fails before any deck is written, naming the model and the size.
     - ``tests/test_monitor.py::test_monitor_geometries_follow_the_bins``, ``tests/test_monitor.py::test_geometry_without_a_bin_fails_naming_model_and_geometry``.
   * - M3
     - ``pre_layout`` changes only sg13g2's overlap and charge parameters, so the DC readings of a wrapper that dropped it hardly move (row V1), and the zero-knob test alone cannot see the drop.
     - Medium
     - A separate test compares the gate charge of a plain and a wrapped device, both at ``pre_layout=0``, and checks that ``pre_layout=1`` differs.
     - ``tests/test_monitor.py::test_wrapper_carries_pre_layout``.
   * - M4
     - The sky130 library labels section sf "Slow N/Fast P", but its parameter file lowers nfet_01v8's threshold (sw_vth0 = -0.027 V) and raises pfet_01v8_hvt's. A model drop tested against the label would be judged wrong.
     - Low
     - The model-drop test expects the shift that the kit's own parameter file and delvto expression give at 4/0.3 µm (-34.9 mV for the NMOS, +56.4 mV for the PMOS magnitude), within 1 mV. The sf report of the diff will read it the same way.
     - ``tests/test_monitor.py::test_model_drop_to_sf_moves_thresholds_by_the_kits_delvto``.
   * - M5
     - A candidate's knob size could be a unit slip (20 for 20 mV) or NaN, which passes a plain limit test and reaches the wrapper as ``shift=nan``.
     - Medium
     - Each knob kind has a largest size (0.2 V, 0.5 and 0.2), a size must be a finite number, and every load error names the file and line.
     - ``tests/test_candidate.py``.
   * - M6
     - The document's examples 2 and 3 are paired with our candidates by their order on the command line, so two candidates given the other way round would be reported under the wrong example.
     - Low
     - ``blameshift monitor --document`` checks that the candidates carry the gate shift of 20 mV and then the coupling of 0.02 on nfet_01v8, and fails otherwise.
     - ``tests/test_monitor.py::test_document_candidates_in_the_wrong_order_fail``.
   * - V1
     - A wrapper that drops ``pre_layout`` reads the same DC figures to every printed digit, so the zero-size monitor test cannot catch R1. In transient a zero-size wrapper with all three sources moved a four-stage inverter chain at dfrbp_1's sizes from 77.19787 to 77.19854 ps, so "exactly" cannot hold in a cell deck.
     - High
     - The wrapper is held to the gate charge of the plain device at ``pre_layout=0`` (row M3). A wrapper holds only the sources of the knobs its candidate uses. The cell-deck test holds a zero-size wrapper to 0.01 ps of clock-to-Q (0.0012 ps seen on rising D at 0.5 ns slews).
     - ``tests/test_monitor.py::test_wrapper_carries_pre_layout``, ``tests/test_renamed.py::test_zero_size_knobs_reproduce_the_plain_cell``.
   * - V2
     - The readings at the drawn length use bins that the flops never draw. A vth0 raised by 30 mV in nshort_model.48, the bin of dfxtp_1's 0.42/0.15 µm nfet_01v8, moved the 0.42/0.15 threshold by 30.6 mV and none of the 4/0.3, 4/0.15 or 0.415/0.15 readings.
     - High
     - Monitors are also read at every W/L that the extracted cells draw, which covers every bin they use, and the replay solves its knob sizes at each of those sizes through that size's own M. The linear attribution still reads the monitor rows.
     - ``tests/test_cell_geometries.py``, ``tests/test_replay.py``, and the replay in ``make blame-sf``.
   * - V3
     - ngspice takes a misspelt option (``methd=gear``) without a word, so an option candidate that never reaches the simulator would report nothing moved.
     - Medium
     - A candidate may set only the simulator options that can change a result, by name, and ``method`` only to trap, trapezoidal or gear. Knob models must be monitor devices of the candidate's kit, so a short or foreign model name fails at load.
     - ``tests/test_candidate.py::test_bad_candidate_names_the_line`` (misspelt option, unknown method, unknown model).
   * - V4
     - The drive-scale source copies the whole drain terminal current, so in a transient it also scales the drain's charging current, and no test covered the knob. In DC a 10% scale reads as a threshold 3.5 to 5.7 mV lower, because the threshold is taken at a fixed current.
     - Medium
     - The DC signature is tested on both kits and polarities: the current factor rises by 10.0%, the threshold falls by 2 to 8 mV and DIBL moves by under 0.5 mV/V. Its use in cell transients (the F source against the model's own mobility factor) is settled with the cell decks.
     - ``tests/test_monitor.py::test_drive_scale_raises_the_current_factor``. The transient use stays open as ``blameshift:knob:drive_scale``.
   * - V5
     - Two corner-file candidates writing one overlay folder could rewrite each other's library copy while decks are queued, and a replacement's own relative includes would resolve from the candidate's folder.
     - Medium
     - Already built so: each overlay lives in a folder named by a hash of the model lines and of every replacement's content, and a replacement's references are resolved from the folder of the kit file it replaces. The cache key hashes every file a deck reaches.
     - ``tests/test_modelset.py::test_two_replacements_get_their_own_overlays``, ``tests/test_modelset.py::test_overlay_references_are_absolute``.
   * - V6
     - The document's current at V_GS = V_DS = 0.9 V needs a drain bias that the monitor deck does not have.
     - Low
     - Already built so: ``--document`` adds a third sweep at V_DS = 0.9 V on the 4/0.3 µm device and reads the current at 0.9 V.
     - ``make sample`` (``doc/monitors.md``, run document).
   * - D1
     - The special_nfet_01v8 model file is read through ``corners/tt.spice``, two includes below the library. A candidate that only overlaid the library file and the patched file left that include pointing at the kit's copy, so the candidate's decks equalled the baseline's, came from the cache, and the diff would report that nothing moved.
     - High
     - The model subset is written from the chain as ngspice reads it, and each kit file that a candidate names is read from the candidate's file wherever it stands on the chain. A named file that the chain never reads, or none of whose lines reaches the subset, fails the run. The content hash of the subset is part of every deck's key.
     - ``tests/test_subset.py::test_replacement_two_includes_deep``, ``tests/test_subset.py::test_sky130_candidate_two_includes_deep_changes_the_subset`` (``special_nfet_vth0.toml``), ``tests/test_subset.py::test_replacement_off_the_chain_fails``, ``tests/test_subset.py::test_sky130_candidate_off_the_chain_fails`` (``off_chain.toml``), ``tests/test_subset.py::test_replacement_that_never_reaches_the_subset_fails``.
   * - D4
     - The budget priced a constraint probe at 0.3 CPU-s, below the plan's own measurement of 0.53 s for a single-instance probe with the subset, and did not price clock-to-Q at its 2 ps step.
     - Medium
     - The pool counts each ngspice run's own CPU time by deck kind, ``.ci/run`` prints it per stage and per kind, and the budget table of "Method" holds the measured figures of run sky130hd_tt in the CI at commit 559ab5c: 0.90 CPU-s a constraint probe at the 5 ps step, 1.46 CPU-s a clock-to-Q transient at 2 ps and 0.97 CPU-s a pulse-width probe, 21.5 CPU-minutes for the dfxtp_1 sample with its checks.
     - ``make sample`` and the stage and deck-kind tables that ``.ci/run`` prints. ``tests/test_pool.py::test_ngspice_run_counts_its_own_cpu_time``, ``tests/test_pool.py::test_kinds_are_tallied_apart``, ``tests/test_stages.py``. On sg13g2 a constraint probe at the 2.5 ps step cost 4.9 CPU-s in run sg13g2_typ (1,548 transients, 7,587 CPU-s, with a CI run beside it on this 8-core machine) and 5.3 CPU-s in the packing study on the same machine otherwise idle, against 0.77 CPU-s a sky130 probe in the CI at commit a9ed7ae.
   * - D2
     - Choosing between the slow-edge rule and its mirror in every run could flip the tables: at a 10 ps setup edge and a 500 ps hold edge one needs about 100 ps of hold where the other writes under 7 ps, so a baseline and a candidate written under different rules would move entries by tens of picoseconds with no device cause, and building both costs about 1,300 more transients a run.
     - High
     - The rule study chooses once and the choice is fixed as ``[constraint] rule`` in ``configs/``. A run traces only that rule's points at unequal slews (knees, hold lines or setup lines) and records the rule in its manifest; the Liberty writer refuses a run that names no rule or holds points of another rule, and ``blameshift diff`` refuses two runs whose settings differ. Only ``make rule-study`` writes runs under the other rules (``characterize --rule``).
     - ``tests/test_config.py::test_unknown_or_missing_rule_fails``, ``tests/test_liberty.py::test_points_of_another_rule_are_not_written``, ``tests/test_liberty.py::test_run_without_a_rule_is_not_written``, ``tests/test_rule.py::test_run_without_a_rule_fails``, and ``make sample`` (the largest-knee run's decks are the same as before the rules were named: its rerun here came wholly from the cache).
   * - D3
     - The off-grid check compared interpolated entries with the largest knee over the other edge's slews, which a line rule does not write, so under such a rule it would fail by construction.
     - Medium
     - The check recomputes the rule in force at each triple. Under a line rule the setup entry must be at least the direct equal-slew knee at the setup edge's slew, and the hold entry at least the largest h that the setup-edge slews (the grid's and the triple's) need at their interpolated setup, each found on a line at that table value, which carries no propagated term and measures its own time-step term; both within 5% or 2 ps above. Under the largest-knee rule in force the check is as before.
     - ``tests/test_checks.py::test_offgrid_slow_edge_takes_the_knee_for_setup_and_the_largest_line_for_hold``, ``tests/test_checks.py::test_offgrid_slow_edge_at_equal_slews_takes_the_line_for_hold``, ``tests/test_checks.py::test_offgrid_line_rule_without_its_knee_fails``, and ``make checks`` for the rule in force. The line form has not run against a written library, since no line rule is in force.
   * - D5
     - A hold found at a fixed setup value inherits the setup's error through the contour's slope; on the 10/500 ps contour the slope is 1 or more, so the plain bisection bound understates the hold's error.
     - Medium
     - A line point's bound is its bisection term, its time-step term and ``|dh/ds|`` times the fixed entry's bound (``|ds/dh|`` for a setup line). The slope comes from one probe 2 ps inward along the fixed axis at the found value and the ray's own excess slope. A measured line reruns at half the step on the line that the knee gives at half the step, and the other lines take the largest measured term of their kind.
     - ``tests/test_lines.py::test_hold_line_carries_the_setup_bound_through_the_slope`` (slopes 1 and 3 with a 0.3 ps setup bound give 0.3 and 0.9 ps), ``tests/test_lines.py::test_setup_line_carries_the_hold_bound_through_the_slope``, ``tests/test_lines.py::test_line_bound_just_past_the_limit_is_unmet``, ``tests/test_lines.py::test_measured_line_runs_at_its_half_step_line``, and run sky130hd_tt_slow_edge (row L1).
   * - L1
     - On dfxtp_1 at tt the line rules miss the 1 ps bound at most points. The slow-edge rule's hold lines lie on the steep side of the contours of a fast setup edge and a slow hold edge (``|dh/ds|`` up to 14.9 at 1.5 ns clock, 10 ps setup edge and 1.5 ns hold edge), where the slope times the setup's bound alone is over 1 ps at 138 of 504 lines, and the measured time-step term of the steepest line (4.94 ps, the setup's half-step shift times the slope) stands in for the others: 397 of 588 points unmet. The mirror misses at 400 (151 by the propagated term).
     - High
     - None in the rule: a point over the bound is unmet, as the architecture says, and a table with an unmet point is not written. The largest-knee rule stays in force, the study reports each rule's unmet points beside its pessimism, and the miss is listed. Whether line points keep the 1 ps bound is a question for the architecture.
     - ``make rule-study`` (runs sky130hd_tt_slow_edge and sky130hd_tt_mirror, ``doc/rule_study.md``); ``blameshift:rule:slow_edge`` in ``signoff/pending``.
   * - L2
     - The study's least median setup pessimism is the mirror's (84.6 ps), not the slow-edge rule's (136.9 ps): a raised hold at a slow hold edge lets the contour cross the written hold far inside the written setup, so the slow-edge rule pays in setup pessimism what it saves in setup.
     - Low
     - Reported as measured; the objective is the architecture's (least setup pessimism at the grid's pairs), and neither line rule is eligible (row L1).
     - ``doc/rule_study.md``.
   * - L3
     - The CI step that compared written entries with run sky130hd_tt of commit 46fff59 would fail under any other rule than that run's, by construction.
     - Medium
     - ``blameshift.compare`` compares the figures every rule reads, the asymptotes and the equal-slew knees, each against the sum of its two bounds, beside the arcs.
     - ``tests/test_compare.py``, and the CI step against ``tests/fixtures/sky130hd_tt_46fff59``.
   * - L4
     - Several line or pessimism rays on one bench (the three rules' pessimism rays at a pair) shared probe keys within one round, so one ray could read another's verdict.
     - Medium
     - A written-line or pessimism ray's probe and half-step keys carry its line; the branch rays keep the keys they had, so the cache still serves them.
     - ``tests/test_lines.py::test_rays_on_one_bench_keep_their_own_probe_keys``.
   * - L5
     - A line within 2 ps of its contour's setup asymptote has no slope to carry the bound through: the probe 2 ps inward never switches (22 slow-edge lines).
     - Medium
     - Such a line has an infinite propagated term and is unmet, never a zero slope.
     - ``tests/test_lines.py::test_slope_probe_that_never_switches_leaves_the_line_unmet``.
   * - T2
     - The budget priced sg13g2 on the fast machine: a dfrbp_1 transient costs 0.70 CPU-s against 0.28 for a dfxtp_1 probe at the 5 ps step on one machine, so the full library is over 120 CPU-minutes on the slower machine, and CI would take 70 to 98 minutes on 2 cores.
     - High
     - CI builds a fixed sample of every written cell from a cold cache (``configs/KIT_CORNER_ci.toml``: the grid's smallest and largest slews and the proof slew pair with their unequal-slew knees, a 3 by 3 clock-to-Q grid, every other arc kind at those slews), which ``[[rebuilt]]`` ties to its committed sample library in both kits' signoff configurations, and compares its zeros with the full run's points. The full tables are built by ``make library`` outside CI and signed off in every CI. The stage figures of the CI sample stand in ``doc/method.md`` ("Budget").
     - Run sg13g2_typ (148 CPU-minutes of ngspice on 5 workers of this 8-core machine beside run sky130hd_tt), ``make sample KIT=sg13g2`` in ``.ci/run`` and ``signoff run signoff/sg13g2.toml`` with its ``[[rebuilt]]``.
   * - N1
     - On sg13g2_dfrbp_1 the hold asymptote at the 2.5074 ns data slew moved by 6.43 ps (rising D) and 5.36 ps (falling D) between the 10 and 5 ps steps, and by 1.60 and 2.35 ps between 5 and 2.5 ps, so at either step the kit's slowest slew is past the 1 ps bound.
     - High
     - The sg13g2 configurations take a 2.5 ps maximum step, where the same terms are 0.02 and 0.04 ps. In run sg13g2_typ the largest measured time-step term of any asymptote or knee is 0.17 ps and the worst knee bound 0.28 ps.
     - ``studies/packing.py`` at 10, 5 and 2.5 ps on the 18.6 ps clock, 2.5074 ns data slew pair (``build/studies/packing_sg13g2_dfrbp_1_*``), and run sg13g2_typ (``make library KIT=sg13g2``).
   * - N2
     - The removal rule has no time-like excess: Q's and Q_N's intrusion into their bands is a voltage, and interpolating a zero through it gave a time-step term of 1.2e7 ps.
     - Medium
     - A removal verdict carries no excess, so its ray bisects to the bracket and its time-step term is the bracket where both ends keep their verdicts at half the step. Where an end changes its verdict the term has no bound, and the ray is traced again at half its step (row X4): at RESET_B slew 18.6 ps and clock slews 516.36 and 2,507.4 ps, where the 2.5 ps step left the term unbounded, the rays at 1.25 ps have bounds of 0.47 ps and removal_rising is written.
     - ``tests/test_reset.py::test_removal_intrusion_is_the_larger_in_either_order``, ``tests/test_reset.py::test_removal_holds_both_outputs``, ``tests/test_arcs.py::test_arc_whose_bracket_end_flips_is_halved``, and run sg13g2_typ as ``make library KIT=sg13g2`` made it for the reset grid's work (every removal ray met on the 9 by 8 grid, the 144 recovery and removal entries tight, and removal read off the grid at 2.35 ns clock and 0.3 ns RESET_B slew within 0.84 ps of a direct bisection).
   * - N3
     - A second output's tables written under the other transition's name (Q_N's fall where its rise belongs) would agree with nothing the project checks, since Q_N falls after the edge where Q rises.
     - Medium
     - The clock-to-Q deck reads an inverted output's fall after the first edge (capturing a 1) and its rise after the second, and after writing, ``blameshift liberty`` reads every output's tables back against ``arcs.csv`` by transition.
     - ``tests/test_arcs.py::test_inverted_output_falls_after_the_edge_where_q_rises``, ``tests/test_liberty.py::test_outputs_read_back_by_transition``, ``tests/test_liberty.py::test_q_n_written_with_its_transitions_swapped_fails``.
   * - N4
     - signoff found the clear delay 6.2% slower than the table between grid points (RESET_B slew 1885 ps, 86.4 fF), because the table came from one side state (CLK and D high) and the slowest is CLK high and D low.
     - High
     - Clear and preset are simulated in each of the four side states of CLK and D, and each entry takes the state with the longest delay and that state's own transition.
     - ``tests/test_reset.py::test_clear_takes_the_slowest_side_state_in_either_order`` and ``signoff run signoff/sg13g2.toml`` on the library of run sg13g2_typ.
   * - N5
     - A recovery, removal or reset-pulse point over its bound aborted the whole run at its end, after every other stage had been simulated.
     - Medium
     - Such a point has no row in ``arcs.csv`` and is listed as unmet; the Liberty writer leaves that arc's table out and names it, and the entry check skips a table left out that way but fails one missing otherwise.
     - ``tests/test_liberty.py::test_reset_table_with_an_unmet_point_is_left_out`` and run sg13g2_typ (``left out: sg13g2_dfrbp_1 removal_rising``).
   * - B1
     - With the model subset and one probe a deck, the 10 ps maximum step moved zeros by up to 1.64 ps against the sixteen-probe decks of commit 46fff59, and the time-step term reached 1.09 ps, so 30 of the 54 knees of dfxtp_1 were over their 1 ps bound (a study run of the constraint stage alone).
     - High
     - The constraint and pulse decks run at a 5 ps maximum step. In the study the largest time-step term fell to 0.33 ps and every written knee of dfxtp_1 stayed within the sum of its bound and the bound of commit 46fff59.
     - ``make sample`` (every bound at most 1 ps, or the knee is unmet and left out), ``python3 -m blameshift.compare`` in ``.ci/run`` against ``tests/fixtures/sky130hd_tt_46fff59``.
   * - B2
     - ngspice 45 stopped some single-instance clock-to-Q decks at a 2 ps maximum step with "Timestep too small" at their very stop time, after several nanoseconds at the maximum step. Moving the stop to a whole number of steps, or half a step past one, did not avoid it on every deck of the 13 by 13 grid.
     - Medium
     - A run that stops so at the stop time of its ``.tran`` line is made again with the stop 0.37, then 0.71, of a maximum step later, and fails if it stops there again. Every measurement lies before the first stop time. A failure at any other time is not retried.
     - ``tests/test_pool.py::test_stand_in_that_fails_at_the_stop_is_run_again``, ``tests/test_pool.py::test_run_that_keeps_failing_at_its_stop_fails``, ``tests/test_pool.py::test_only_a_step_too_small_at_the_stop_is_retried``.
   * - B3
     - A mixed-slew knee ray had no guess and took 21 probes at the median in run sky130hd_tt of commit 46fff59, and probes placed by the excess alone (regula falsi) could leave one end of the bracket in place for many rounds.
     - Medium
     - Each ray's first probe is guessed from the slew pairs already done, and a probe placed from the excess stays 1/16 of the bracket from either end while the estimate is rough, so the bracket shrinks by at least that much a round.
     - ``tests/test_contour.py`` (kink, flat stretch, zeros in the first and last interval, with and without a guess), the probe counts that ``.ci/run`` prints.
   * - B4
     - With one instance a deck the pool locks and unlocks each work folder about a thousand times a run. A ``flock`` lock is shared with every child forked while it is held, so when one thread forked ngspice while another thread held a folder, the child kept that folder locked for a moment after the thread let it go, and the next thread to take the folder stopped with "in use by another process". It stopped ``make library`` once and a clean-clone CI run at commit 41e7eeb once, and in a study 6 of 600 short runs failed so.
     - High
     - The folder lock is a POSIX record lock (``lockf``), which a forked child does not hold. Another process is still refused.
     - ``tests/test_pool.py::test_one_process_reuses_its_folders`` (200 short runs on 8 workers), ``tests/test_pool.py::test_work_folder_held_elsewhere_stops_the_pool`` (the lock held by a second process).
   * - E1
     - With a step in the excess the quadratic zero fell outside the bracket and the bisection term stayed at the gap to the linear zero, so a ray whose bracket had closed to 0.0001 ps ran its 24 rounds and ended unmet (terms of 1 to 240 ps on 24 synthetic steps). Where the quadratic lands inside the bracket, the error can also exceed the term (0.342 ps against 0.05 ps).
     - Medium
     - The term is capped by the distance from the zero given to the far end of the bracket, which holds the zero. In our rerun of the reviewer's 135 step cases no ray reached the round limit. In 13 of them the error still exceeded the term, by up to 0.29 ps, and that case stays in as a listed miss. Smooth excess curves kept their error within the term in the reviewer's 1,008 cases.
     - ``tests/test_contour.py::test_step_in_the_excess_ends_within_the_rounds``, ``tests/test_contour.py::test_term_is_never_more_than_the_far_end_of_the_bracket``. Listed miss: ``tests/test_contour.py::test_step_with_slope_gives_an_honest_term`` (strict xfail).
   * - E2
     - The constraint deck that the equivalence check compared was always a reference run (s = h = 2 ns). A vth0 raised by 20 µV moved its crossing by 12.8 fs and a probe next to the contour by 61 fs.
     - Medium
     - References are their own kind of deck, and the pool keeps the last deck of each kind. For the constraint and pulse kinds that is a time-step rerun of a probe next to a zero.
     - ``tests/test_pool.py::test_sample_is_the_last_deck_of_its_kind``, ``.ci/run`` (equivalence step).
   * - E3
     - ngspice printed ``.meas`` times to six digits, 10 fs at 5 ns, so the 0.01 fs tolerance could not be resolved and a difference of a few femtoseconds would pass as equal.
     - Medium
     - Every ngspice run is made with ``NGSPICE_MEAS_PRECISION=12``, which is part of the cache key. This also sharpens every excess the search interpolates.
     - ``tests/test_pool.py::test_times_print_to_twelve_digits``, ``tests/test_cache.py::test_environment_settings_enter_key``.
   * - E4
     - A candidate file that only includes other files gives no statement of its own, so it failed as a patch that never reaches the subset, although what it includes does.
     - Medium
     - A replaced file counts as reaching the subset when it, or any file it reads, gives a kept statement.
     - ``tests/test_subset.py::test_replacement_that_only_includes_counts_through_what_it_reads``, ``tests/test_subset.py::test_replacement_that_never_reaches_the_subset_fails``.
   * - E5
     - The median-ray and CPU bars were printed but nothing failed when they were missed, and the method page still held placeholders.
     - Medium
     - ``.ci/run`` fails when the median ray takes more than 12 probes. The ngspice CPU time of the CI sample is printed against its 25 CPU-minute budget as met or over without failing CI, because it depends on the machine. The page's figures come from a clean-clone CI run.
     - ``tests/test_stages.py::test_median_ray_against_its_limit``, ``tests/test_stages.py::test_cpu_bar_is_printed_met_or_over``.
   * - E6
     - Pulse widths are written with their bound, but ``arcs.csv`` kept no bound, so the comparison with an earlier run could only print their differences (0.77 ps for the low pulse against commit 46fff59).
     - Low
     - ``arcs.csv`` now holds each pulse width's bound, and ``blameshift.compare`` judges a pulse width against the sum of its two bounds where both runs have one. The run of commit 46fff59 has none, so its pulse widths are still only printed.
     - ``tests/test_compare.py::test_pulse_width_against_the_sum_of_its_bounds``.
   * - E7
     - The first step of the walk from a guess was 40 ps whatever the guess. The other clock slews' guesses were 1 to 23 ps off in run sky130hd_tt, the first clock's 39 to 331 ps, and on synthetic curves a guess within 5 ps took a median of 7 probes with the 40 ps step against 5 with 8 ps.
     - Low
     - The first step is 40 ps at the first clock slew and 10 ps at the others (``near_step_ps``).
     - The probe counts that ``.ci/run`` prints.
   * - E8
     - The time-step term measured at five slew pairs stands for the others, with thin margins: 0.251 ps measured against a 0.261 ps stand-in, and the measured terms vary about 30 times across pairs.
     - Low
     - No change. In the reviewer's 12 reruns at stand-in pairs every term came out within its stand-in. Measuring every point is the cost the architecture's rule avoids, and the margin is named here so that a later change of step or packing measures again.
     - The reviewer's reruns only, and no test of ours.
   * - E9
     - The subset reader checked only X and M lines for missing devices, did not know ``.incl``, and dropped the sections of a library file that another file includes whole, where ngspice stops with an error.
     - Low
     - D lines are checked too, ``.incl`` is read as a reference (and enters the cache key), and a file with ``.lib`` sections that is read whole fails.
     - ``tests/test_subset.py::test_missing_diode_model_is_named``, ``tests/test_cache.py::test_incl_enters_key``, ``tests/test_subset.py::test_library_with_sections_read_whole_fails``.
   * - G1
     - The pass rule puts each zero in the steep part of the excess. Along the falling-D knee ray of run sky130hd_tt_proof the excess goes from -9.98 ps at 0.25 ps on the passing side to +44.99 ps at 0.5 ps on the failing side, and Q never switches 1 ps in. With the architecture's 10 mV knobs, the PMOS threshold knob left Q unswitched at the falling-D hold-branch zero, so its move could not be read.
     - High
     - Knobs of ±2 mV, ±1% and ±2 mV/V, applied up and down at the asymptote and knee zeros, with a second probe where the first puts the knob's zero (rows G6 and G7). J serves larger changes to first order, and the 10 mV nfet_01v8 threshold knob is searched in full against J Δq.
     - The sensitivity check in ``make proof`` (8 of 8 figures agree). ``studies/excess_curve.py`` made the excess figures.
   * - G2
     - The diff solved the transpose of M for J. The unit test's hand calculation used the same formula, so it passed, and none of the 16 predictions of the check knob came within its bound (rising-D h_inf: J Δq gave +1.578 ps, the full search +4.281 ps).
     - High
     - Each row of J solves M j = r, because a knob's move is the sum of J times its own quantity changes. The hand calculation is worked from that statement.
     - ``tests/test_blame.py::test_sensitivity_by_hand_on_two_by_two``, the sensitivity check in ``make proof``.
   * - G3
     - With the threshold and DIBL columns of M swapped, every moved point of the threshold case is still blamed on a threshold, because only thresholds moved. The blamed kind alone cannot see a wrong J.
     - High
     - A proof case also holds each moved point's residual to its bound sum or 10% of its move, whichever is larger (row G9). With the swap the residuals are about twice the blamed shares.
     - Faults ``m_columns_swapped_threshold`` and ``m_columns_swapped_coupling`` in ``signoff run``.
   * - G4
     - Branch lines at two and four knee distances from the asymptotes put the outer points of the 0.5 ns contour on the asymptotes themselves (224.237 ps against s_inf = 224.238 ps on falling D), because the contour there is nearly straight from one branch to the other.
     - Low
     - The lines lie at 1.5 and 2 knee distances, inside the bend.
     - ``tests/test_branches.py::test_branch_lines_by_hand``, ``make proof`` (``contours.png``).
   * - G5
     - A proof-only or candidate run whose rays started on their own guesses would trace other branch lines than the baseline, and its points could not be paired.
     - Medium
     - A candidate names its baseline with ``--base``, traces the baseline's branch lines and starts from its zeros. The diff refuses branch rays on lines more than 0.005 ps apart, and ``blameshift liberty`` refuses a proof-only run.
     - ``tests/test_blame.py::test_branch_ray_on_another_line_fails``, ``tests/test_branches.py::test_seeds_read_back_in_seconds``, ``tests/test_liberty.py::test_proof_only_run_is_refused``.
   * - G6
     - J had a first-order bias. Fully searched NMOS threshold moves scale linearly from 5 to 40 mV (falling-D s_inf scaled to 20 mV: -7.60, -7.34 and -7.28 ps), yet J Δq from one-way 1 mV knobs missed them by about the same share at every size (falling-D s_inf +12, +9 and +8%, falling-D h_knee +18, +17 and +16%, rising-D s_inf -9, -12 and -13%). The residual passed the bound sum at 5 of 8 points of the threshold case.
     - High
     - Each knob is applied up and down and half the difference is taken, which cancels the even terms and the wrapper's own offset, and each knob's zero is the secant through two probes of its own. At ±2 mV the residuals of the threshold and coupling cases are at most 0.6 ps and 8% of the move, and the 10 mV check knob agrees at 8 of 8 figures. A second probe alone, on one-way 1 mV knobs, moved J by about 2% and was not enough.
     - The sensitivity check and the threshold and coupling cases of ``make proof``, ``tests/test_sensitivity.py::test_secant_follows_the_bending_excess``.
   * - G7
     - At 1 mV, 8 of the 144 responses changed the excess by more than 10 ps, past the range where the excess is linear (the PMOS threshold knob +19.6 ps at the falling-D knee). Under a PMOS threshold candidate of +20 mV the falling-D h_knee moved +0.623 ps against a share of +2.572 ps.
     - High
     - As G6. Knobs of ±5 mV left Q unswitched at the falling-D knee under the PMOS current factor knob turned down, so ±2 mV is used, and the two probes follow the bend. The knob sizes are recorded in the method page as a departure from the architecture. No PMOS candidate is a proof case yet (row G10).
     - The sensitivity check in ``make proof``; ``blameshift:sensitivity:check_columns``.
   * - G8
     - M and Δq are read at 4 µm wide monitors, while the cell's devices are 0.36 to 1 µm wide. Between tt and sf the nfet_01v8 threshold moves -42 mV at 4/0.15 µm but -81 mV at 0.65 µm and -114 mV at 0.42 µm, and its current factor +0.40% at 4 µm but +5.45% at 0.42 µm. In the sf report the residual is 50 to 65% of every move.
     - High for real model drops
     - Δq and M are read at each size the cell draws, and the replay applies each size's own change through per-instance knob sizes (row T5 and the method page, "Replay"). The linear shares are left as they are, for small moves.
     - ``make blame-sf`` (``doc/blame_tt_sf.md``), whose points the replay leaves unexplained stand in ``signoff/pending`` as ``blameshift:replay:sf:CELL/EDGE/FIGURE``.
   * - G9
     - The rule that a blamed share must outweigh the residual could not catch a J that is too large. With the threshold column of J doubled the threshold case passed, and so did the coupling case with the DIBL column doubled. Halving J was caught at one or two points.
     - High
     - With ``explained = true`` a moved point's residual may be its bound sum or 10% of its move, whichever is larger. The threshold and coupling cases meet it (largest residual 0.594 ps on a 10.84 ps move, and 7.7% of the move on rising-D s_inf of the coupling case), and a doubled threshold column of J fails it at every moved point.
     - Fault ``j_column_doubled``, ``tests/test_blame.py::test_judge_explained_holds_the_residual_to_the_bound_or_a_tenth``.
   * - G10
     - Only the nfet_01v8 threshold column of J is checked against a full search. With the current-factor column's sign flipped, both proof cases still pass, and no proof case exercises the PMOS or current-factor columns (drive-scale 0.1 run: residuals up to 68% of the move).
     - Medium
     - One knob of each kind and the PMOS threshold are to be searched in full, with a drive-scale proof case.
     - Open as ``blameshift:sensitivity:check_columns``.
   * - G11
     - Where two shares oppose, the larger is blamed although both dwarf the move (drive-scale 0.1 run, rising-D h_inf: move -0.946 ps, nfet current factor -8.480 ps against pfet current factor +8.041 ps).
     - Medium
     - Where the two largest shares have opposite signs and each is larger than the move, the point is blamed ``opposing: A, B`` and a proof case fails on it.
     - ``tests/test_blame.py::test_opposing_shares_larger_than_the_move_blame_neither``.
   * - G12
     - A tie between two quantities of the expected kind (nfet_01v8 and special_nfet_01v8 thresholds) failed a proof case, because the judge matched one name only.
     - Low
     - A tie passes when every tied quantity is of the expected kind, and the residual rule takes the larger tied share.
     - ``tests/test_blame.py::test_tie_of_one_kind_is_of_that_kind``.
   * - G13
     - The gear check has little power. Gear moves points by at most 0.165 ps, 0.52 of the bound sum, yet systematically (every s figure +0.06 to +0.09 ps, every h figure -0.08 to -0.17 ps). ``trtol=50`` reproduces within 0.010 ps, so the bound sums are 10 to 40 times the rerun noise. The only positive control is the 40 ps fault.
     - Medium
     - None here. The bound is the one the architecture sets for every contour point, and the diff's rule is the gear check's rule. A positive control at 10 ps is to be added.
     - Open as ``blameshift:proof:gear_control``. Fault ``step_40ps``.
   * - G14
     - The two check misses of the first scheme stood in ``signoff/pending``, and the architecture says an accuracy check never stands there.
     - Medium
     - With the scheme of row G6 no check miss stands there. The accuracy gates that may never be pending are the kit median, the unseen points and the timed paths. The sensitivity check tests our own method, so a failing case of it would stay in as a listed miss, which the command fails on as soon as it is not listed or no longer fails.
     - ``blameshift sensitivity --pending signoff/pending`` in ``make proof``.
   * - G15
     - Quantities that did not move get no share, so their part of a move lands in the residual (the sf nfet current factor, +0.40% at 4 µm). A gate-shift-free candidate can also read as a threshold move, because the threshold is taken at a fixed current (drive 0.1: -4.3 mV, coupling 0.02: -2 mV).
     - Low
     - No change. A change under its resolution is not blamed, and the residual shows what is left. The cross-readings are in M, so J takes them out of the shares.
     - ``tests/test_blame.py``, the coupling case (threshold -2 mV moved, blame on DIBL).
   * - G16
     - The knee formula with the chord as the contour's direction holds. The chord weight is 0.474 (falling D) and 0.476 (rising D), a local fit through three points gives 0.469, at most 0.03 ps at the 20 mV moves. The chord is the baseline's, so it will not hold for asymptote moves of about 100 ps (sf).
     - Low
     - No change here. The knee's error is inherited from the asymptotes (G6).
     - ``tests/test_sensitivity.py::test_knee_takes_the_asymptote_moves_and_the_branch_tangent``.
   * - G17
     - The threshold and coupling candidates use the same wrappers as the knobs, so the proof cases test the superposition of wrapper responses. A real vth0 or bin change is never proved.
     - Medium
     - A ``[[replace]]`` vth0 candidate is to be a fourth proof case once the monitors read the cells' bins.
     - Open as ``blameshift:proof:replace_case``.
   * - H1
     - With two probes a zero, J's PMOS threshold column put the falling-D knee 2.93 ps from its corner for +20 mV, against 1.04 ps searched. The residuals grew with the knob and changed sign (-0.57, -1.00, -2.02 and +2.21 ps at +5, +10, +20 and -20 mV), so the slope was wrong, not the curvature. Under the PMOS knob the knee's excess runs from +60 to -19 ps between two probes 1.2 ps apart.
     - High
     - Further probes go where the knob's probes put its zero, by the inverse quadratic through the three of least excess, until the zero is settled within 0.01 ps, up to four a ray. At +20 mV the falling-D knee's residuals fell to -0.029 and +0.056 ps. A PMOS threshold proof case was added.
     - The PMOS threshold case of ``make proof`` (one listed miss, ``blameshift:proof:pmos_threshold:*``), ``tests/test_sensitivity.py::test_three_probes_take_the_inverse_quadratic``, ``tests/test_sensitivity.py::test_next_probe_goes_only_where_the_zero_is_not_settled``.
   * - H2
     - A share that pushes against the move can be blamed. Under a PMOS drive of -10% the falling-D h_knee moved -1.973 ps with the PMOS current factor's share at +1.748 ps and a residual of -4.549 ps.
     - High
     - Every moved point with shares is marked explained or not (residual within its bound sum or 10% of its move), in ``diff.csv``, in the printed line and in the report, which counts the points that are not. The blame of such a point is a lead, not a finding.
     - ``tests/test_blame.py::test_explained_by_the_bound_sum_or_a_tenth_of_the_move``.
   * - H3
     - The residual rule ran only under ``--expect``, so an ordinary diff named a blamed quantity for a point whose residual was 74 ps of a 128 ps move (``doc/blame_tt_sf.md``).
     - Medium
     - As H2.
     - ``doc/blame_tt_sf.md`` (regenerated), ``tests/test_blame.py::test_explained_by_the_bound_sum_or_a_tenth_of_the_move``.
   * - H4
     - The 10% limit scales with the move, not with the shares. Where shares oppose, a J right to 10% can fail it (opposed candidate, falling-D h_knee: shares +4.099, -2.533 and -1.190 ps on a +2.434 ps move), and below twice the bound sum a J off by a factor of two passes.
     - Medium
     - No change. The proof cases are one-kind candidates, whose shares do not oppose, and the smallest move they judge is 4.8 times its bound sum. The sensitivity check sees a factor of two at 6 of its 8 figures.
     - The proof cases in ``make proof``.
   * - H5
     - The opposing rule turns on whether the smaller share exceeds the move. In the opposed candidate rising-D s_inf is opposing and rising-D s_knee blames the PMOS on similar shares.
     - Medium
     - No change. The rule marks the clearest case only, and the explained mark (H2) covers the rest.
     - ``tests/test_blame.py::test_opposing_shares_larger_than_the_move_blame_neither``.
   * - H6
     - The tie tolerance is the point's bound sum (0.11 to 0.40 ps), while the errors of J's shares reached about 2 ps (H1), so a largest-share verdict between two close shares could be taken as decisive.
     - Medium
     - No change yet. With H1 fixed the residuals of the proof cases are under 0.6 ps. A tolerance from a per-column uncertainty of J waits for more check knobs.
     - ``blameshift:sensitivity:check_columns``.
   * - H7
     - A pure drive change reads as a threshold move too, because the threshold is taken at a fixed current. NMOS drive -5% reads both NMOS thresholds +2.32 mV, and the threshold takes 27% of the rising-D h_knee's shares.
     - Medium
     - No change. M holds the cross term, so the shares add up to the move, and the report shows which quantities moved. A drive-scale proof case waits for ``blameshift:knob:drive_scale``.
     - ``blameshift:knob:drive_scale``.
   * - H8
     - The check knob covers one column of J (the nfet_01v8 threshold, the model of the threshold case) and 6 independent numbers. A PMOS check at 10 mV would have failed with the two-probe scheme.
     - Medium
     - The PMOS threshold column is now proved by its own case (H1). More check knobs stay open.
     - ``blameshift:sensitivity:check_columns``.
   * - H9
     - The three knobs of one model move the contour in nearly the same pattern (\|cos\| 0.93 to 0.99, R of rank 6 for 9 knobs), so which quantity of a model is blamed follows the monitor readings, and the residual can only catch a magnitude error.
     - Medium
     - Stated in the method page.
     - The method page, section "Sensitivities".
   * - H10
     - The branch rays get no shares, so half of the whole contour is never attributed, and no proof case attributes a branch point.
     - Medium
     - Open. The branch points are diffed without shares.
     - ``blameshift:diff:branch_shares``.
   * - H11
     - The texts disagreed with the runs. The architecture and the work order give knobs of 10 mV, 5% and 10 mV/V, one way with one probe, and "all 8 figures agree" implied 8 independent checks.
     - Low
     - The method page records the knob sizes and the probes as a departure from the architecture, and says the check has 6 independent numbers.
     - The method page, section "Sensitivities".
   * - H12
     - Nothing guards the PMOS knob's sign. The monitor reads through the same wrapper as the cell, so a flipped PMOS gate source would flip M and R together and leave J and the blame as they are.
     - Low
     - No change. The PMOS threshold case requires the PMOS threshold magnitude to read +20 mV, which a flipped source fails, and the monitor tests read the gate shift on both polarities.
     - The PMOS threshold case of ``make proof``, ``tests/test_monitor.py``.
   * - T1
     - The constraint grid was never refined. At 0.25 ns clock and 10 ps data slew the falling-D knee is 109.8 ps where the 3 by 3 grid interpolates 125.8 ps, and at 0.25 ns data and 10 ps clock slew the rising-D knee lies 2.5 ps above its interpolation, so the entry there is short.
     - High
     - ``blameshift grid`` recomputes the written rule, the asymptotes and the equal-slew knee at the middle of every interval of each axis from direct knees, and a middle that misses by more than half the bound joins the index in ``configs/``. Its first pass added 0.255 and 1 ns on both axes, its second 0.1325 ns on both; the intervals it still finds missing stand in ``signoff/pending``. Because interpolation runs below a concave rule even on a fine grid, each entry also carries the interpolation guard that the study measures (method page, "Constraint grid"). On sg13g2_dfrbp_1 the first pass on the kit's 4 by 4 grid (run sg13g2_typ) found every interval of both axes missing, by up to 40.85 ps; the 7 by 7 grid it proposes has not been run, so that cell's setup and hold stay out of its library and its six intervals are listed. Its recovery and removal are refined on a grid of their own to 9 by 8, where no middle misses (rows Q2 and Q3).
     - ``blameshift check offgrid`` in CI (``make checks``, a gate) at four slew triples a D edge, ``tests/test_grid.py``, ``tests/test_guard.py``, ``tests/test_checks.py``, and the fault ``constraint_index_swapped``; on sg13g2_dfrbp_1 ``make grid-study KIT=sg13g2`` and ``make reset-grid-study KIT=sg13g2`` on run sg13g2_typ, and ``tests/test_reset_grid.py``.
   * - T6
     - Straight segments between the traced points of the whole contour missed direct runs at their middles by up to 4.8 ps on the falling-D hold side at the proof slew pair (3 of 8 middles past 5% or 2 ps).
     - High
     - The whole contour runs from the setup asymptote's point to the hold asymptote's, with branch lines at 1.5, 2 and 4 knee distances, and is refined by rays through each segment's middle until each chord holds half the bound, for five passes. The check then bisects rays at one third and two thirds of each final segment, never at a middle, and simulates one check point 2 ps to each side of its zero.
     - ``blameshift check contour`` in CI (``make checks``, a gate), ``tests/test_refine.py``, ``tests/test_checks.py``, and the gear case of ``make proof`` on the refined lines.
   * - T7
     - A hold-asymptote search on a smooth excess used all 24 rounds at 0.25 ns clock and 10 ps rising-D data slew and ended with a bracket from 17.8 to 61.0 ps and a 4.63 ps bound, though a direct scan puts the zero near 26.9 ps.
     - Medium
     - Reproduced with no guess: the excess is flat near -38 ps over most of the bracket and steep near 26.9 ps, so every interpolated probe fell beside the passing end and the failing end was never moved. Once two interpolated probes in a row keep one end, the next aims at the straight-line zero of the ends with the kept end's excess halved (the Illinois rule). The same ray closes in 12 probes at 26.85 ps (scratch run t7 of this work).
     - ``tests/test_contour.py::test_flat_hold_excess_closes_within_the_rounds`` on the ray's recorded probes and scan (``tests/cases/search/hold_t7.csv``).
   * - K1
     - Two blameshift commands run at once in one checkout shared the worker folders under ``build/work/``, and the second failed its rays with "in use by another process".
     - Medium
     - ``BLAMESHIFT_WORK`` names another root for the worker folders.
     - The runs of this work, each with its own root.
   * - K2
     - ngspice 45 stopped a half-step reference of the grid study (falling D at 0.5/1/0.1325 ns) with "Timestep too small" at the start of the trailing data ramp, where the PWL corner meets the clipping of the behavioural D source, well before the stop time.
     - Medium
     - Such a run is made again with the maximum step 0.4%, then 0.8%, smaller, which moves the step's phase; the same deck at 2.49 ps runs through.
     - ``tests/test_pool.py::test_stand_in_that_gives_up_inside_the_run_is_run_again_with_a_smaller_step`` and the two tests after it.
   * - K3
     - A direct knee of the grid study (falling D at 1.25/0.01/0.255 ns) had no time-step term: at the half step its nearest pass failed and its nearest fail no longer switched, so neither interpolation nor kept verdicts could bound the shift, and the knee was unmet.
     - Medium
     - The third nearest switching probe is run at the half step too, and the shift comes from the reruns that still switch on both sides of the zero. The knee's term is 0.43 ps in the same study.
     - ``tests/test_contour.py::test_third_probe_on_the_other_side_gives_the_shift`` and the three tests around it.
   * - K4
     - Bilinear interpolation runs below a concave rule between grid points, so the off-grid check's "never below" failed at 10 of the 16 entries of the four triples on the 5 by 5 grid (short by 0.4 to 9.9 ps), and refinement alone can only shrink such a shortfall.
     - High
     - Each entry carries the interpolation guard that the grid study measures at the interval middles around it. The entry-tightness check requires the knee plus its guard and pulls the knee 2 ps in.
     - ``blameshift check offgrid`` in CI, ``tests/test_guard.py``, ``tests/test_liberty.py::test_guard_raises_each_entry_by_its_own_node``.
   * - W1
     - The guard is exact at a cell's centre, and two of the first four triples lie near centres. On synthetic tables on the 6 by 6 grid with the guard, all four triples passed while 3 to 6% of the slew plane failed: a kink inside a cell left an entry 1.5 ps short, and a saturating clock axis put corners 4.6 to 8.4 ps above the rule against limits of 2 to 7.3 ps.
     - High
     - Not fixed. The triples stay as they were chosen, before any guard was measured, and a fifth was added in the middle intervals (W6) before its result was known. A denser check of the plane costs about 500 transients a triple.
     - ``blameshift:offgrid:coverage`` in ``signoff/pending``.
   * - W2
     - The stage costs break the architecture's budget lines about four times: the 6 by 6 constraint stage is about 4,300 transients against 1,100 for the refined grid, and refinement with both checks and the gear candidate about 3,000 against 900.
     - High
     - CI no longer builds the full grid. It builds a fixed sample of each written cell and runs a fixed subset of the own checks, and ``make library`` builds the full tables and runs the checks in full (rows T2 and F6). The architecture's one hard line, the whole CI within 45 minutes on the developers' 8-core machine, is met.
     - The clean-clone ``.ci/run`` and its stage table (``doc/method.md``, "Budget").
   * - W3
     - The grid study flagged nearly every interval of the 5 by 5 grid at half the bound, but only 0.1325 ns was added on both axes. The miss at the first middle fell from 16 ps to 11 to 12 ps on halving, which suggests a kink or a square-root shape near the smallest slews rather than a parabola.
     - High
     - The choice of points is stated, and every interval that the last pass still finds missing stands in ``signoff/pending`` by name with its miss. The gate is the off-grid check, which fails CI when missed.
     - ``blameshift:grid:*`` rows in ``signoff/pending``, ``make checks``.
   * - W4
     - The entry-tightness check only confirms that the writer added the committed guard, the guard has no cap, and it goes stale when the rule, the search or the models change.
     - Medium
     - The guard file records its grid, generator and run, and the writer refuses a grid that differs. A doubled or stale guard shows as entries above the limit at the off-grid triples. No cap, because a cap at half the bound would leave the first cells short.
     - ``tests/test_guard.py``, ``blameshift check offgrid``.
   * - W5
     - Where a half-step probe next to a steep zero flips its verdict, the half-step zero lies beyond it, and a shift measured through a farther probe can come out smaller than that distance.
     - Medium
     - The shift is at least the distance from the full-step zero to any probe whose verdict changed at the half step.
     - ``tests/test_contour.py::test_flipped_verdict_sets_a_floor_under_the_shift``.
   * - W6
     - The first four triples leave both axes' interval from 0.255 to 0.5 ns untested, where the review's own example of T1 lies.
     - Medium
     - A fifth triple (0.35, 0.4, 0.3) ns, added before its result was known.
     - ``blameshift check offgrid`` in CI.
   * - W7
     - The segments from the 4-knee-distance lines to the asymptote points are about 2 ns long, and their middles and thirds leave the stretch next to the bend unsampled. A synthetic 2.5 ps dip there showed chord errors of 0.03 to 0.06 ps at those points.
     - Medium
     - No change. The refinement and the check sample those segments as every other, and the contour there lies on its asymptote within 1 ps at the 4-knee-distance line in run sky130hd_tt_proof.
     - ``blameshift check contour``.
   * - W8
     - The limit's sense was not stated exactly.
     - Low
     - The off-grid entry check is 0 <= entry - (k + b) <= max(2 ps, 5% of (k + b)), where k is the rule's direct knee and b its bound, and both edges are tested.
     - ``tests/test_checks.py``.
   * - W9
     - With both axes at the same index points, exchanging only the index lines would change nothing, so the fault must transpose the values too, and a fault run could pass on a failure that was already there.
     - Low
     - The fault writes the tables transposed under the same template, and signoff's fault run requires the same command to pass on a clean copy.
     - The fault ``constraint_index_swapped``.
   * - W10
     - The Illinois rule and the ngspice retry are safe only under conditions that were not stated: the repaired ray's whole bound, and what a third failure does.
     - Low
     - The T7 test failed on the search before the change. A third "Timestep too small" fails the deck like any ngspice error.
     - ``tests/test_contour.py::test_flat_hold_excess_closes_within_the_rounds``, ``tests/test_pool.py::test_run_that_keeps_giving_up_inside_fails``.
   * - W11
     - Next to the knee the fixed-h rays cross the chord at about 35 degrees, so the distance along the ray is about 1.7 times the geometric error, and refinement and the check are strict there.
     - Low
     - No change. The kind of ray is the specification's, and the error along it is conservative.
     - None.
   * - T3
     - Yosys ``dfflibmap`` cannot map onto a scan flop. With sdfxtp_4 or sdfbbp_1 alone in a library it stops with "D flip-flops are not supported", so a mapping check on every written library could never pass for two release cells.
     - High
     - A library whose flop ``dfflibmap`` refuses takes the structural path. Yosys's generic flops of the same design are written as instances of the library's flop, with the pins that the Liberty's ``next_state``, ``clear`` and ``preset`` need tied (the scan enable and scan data at 0), read by Yosys with ``read_liberty -lib`` and ``hierarchy -check``, and timed by OpenSTA.
     - ``tests/test_paths.py::test_dfflibmap_cannot_map_onto_a_scan_flop`` and ``tests/test_paths.py::test_scan_flop_design_is_read_structurally_and_timed`` on the made-up ``tests/cases/library/scan_flop.lib``. No scan flop's library is written yet (``blameshift:cell:sky130_fd_sc_hd__sdfxtp_4``).
   * - T4
     - The planned timed-path design lost its loads and timed only one table. ``synth`` merged the four capturing flops that share D and clock into one, and with an ideal clock and lumped nets every arrival is one clock-to-Q lookup, which signoff already checks, so a transition table 50% wrong would pass.
     - Medium
     - The flops carry ``keep`` from ``proc`` on and the check counts all 13. Every net is an RC star from our SPEF, and g's Q clocks h through one, so g's written rise transition sets h's clock slew and enters h's clock-to-Q lookup. A transition table 50% wrong still passes (row P2), so this case stays open.
     - ``blameshift check paths`` in CI (``make checks``, a gate), ``tests/test_paths.py::test_dfflibmap_maps_the_design_and_keeps_every_flop``, and the fault ``spef_wire_cap_left_out``, which took the worst path to 28.1% when run in a copy of this checkout at b70d3be.
   * - P1
     - ``write_verilog`` writes Yosys's generic flops back as ``always`` blocks, so the structural path had no instances to rewrite.
     - Medium
     - ``sta/map.tcl`` writes them with ``-noexpr`` when ``MAP`` is ``generic``.
     - ``tests/test_paths.py::test_scan_flop_design_is_read_structurally_and_timed``.
   * - P2
     - A transition table 50% too high moves the h to ch path from -2.0% to +2.4% and passes. At a clock slew near 120 ps the clock-to-Q delay depends on the slew only weakly, so the generated clock passes a transition error on at about a tenth of its size.
     - Medium
     - Open. The check bounds arrivals as the specification states, and signoff re-simulates the written transition tables at the cell, but the timed paths do not catch this case.
     - The listed miss ``tests/test_paths.py::test_transition_table_half_again_too_high_fails`` (both transition tables scaled by 1.5, against the transient arrivals of the CI at b70d3be), ``blameshift:paths:transition_table``.
   * - P3
     - ``rename -wire`` after ``dfflibmap`` left the flops as ``_0_`` to ``_12_``, because a Liberty cell read as a black box has no port directions to tell which wire it drives.
     - Low
     - The generic flops are renamed before mapping (``l4_reg``), and ``dfflibmap`` keeps the names.
     - ``tests/test_paths.py::test_one_arrival_against_a_hand_interpolation``, which reads the path of ``l4_reg``.
   * - P4
     - OpenSTA ignores the total on a SPEF ``*D_NET`` line and sums the ``*CAP`` lines, so a wrong header total would pass the read-back.
     - Low
     - The header is checked against the net's own sum by a test of the writer.
     - ``tests/test_spef.py``.
   * - P5
     - SPEF names are written without escapes. An instance named as Yosys names an unnamed cell (``$auto$ff.1``) stops OpenSTA with a syntax error.
     - Low
     - No change. The design's flops and nets carry plain names, and such an error from OpenSTA fails the check.
     - ``blameshift check paths``, which fails on any OpenSTA error.
   * - T5
     - A replay of a whole kind or a whole model could not name the blamed quantity. At the sf section's falling-D knee h the linear shares of the three thresholds are -8.7, +7.6 and +2.1 ps, so an all-thresholds replay nets to about +1 ps, and a replay of one model lumps its three quantities.
     - Medium
     - One replay for each moved quantity of one model, solved at each of that model's cell sizes with its other two quantities held, and the full replay's move less the sum of these printed as the interaction. The blamed quantity is the one with the largest replay share.
     - ``tests/test_replay.py::test_shares_and_interaction_on_made_up_moves`` (both orders), ``make blame-sf`` (``doc/blame_tt_sf.md``).
   * - Y1
     - A wrong sign on the PMOS gate shift in the replay's candidate writer was absorbed. M is read through the same writer, so the solve turned the flipped knob round, and in a copy with that change the PMOS replay still reproduced every move to 0.036 ps (scratch run probe_writer_sign of this work).
     - Medium
     - No change to the design, which is robust to it. The fault flips only the solved sizes, which M never sees, and the PMOS replay then reads -60 mV for +20 mV at every PMOS size and moves the falling-D setup asymptote 37 ps away from the candidate.
     - The fault ``replay_pmos_shift_sign`` against ``tests/cases/proof/pmos_threshold_replay.toml``.
   * - Y2
     - The threshold candidates are traced without branch rays, so their runs hold no branch lines for a replay to start from.
     - Low
     - A replay takes its lines from the baseline and its zeros from the candidate (``characterize(..., zeros_from=CAND)``).
     - The replays in ``make proof``.
   * - Y3
     - Reading the cell sizes in the monitor deck itself would change that deck's text and so every monitor figure's cache entry.
     - Low
     - The cell sizes are read in a deck of their own, and the monitor rows come from the unchanged deck.
     - ``tests/test_cell_geometries.py::test_geometry_column_marks_monitor_cell_and_both``.
   * - Y4
     - A W or L written in a netlist without a unit is taken in µm, as sky130 scales it. A netlist that writes metres without a suffix would be misread.
     - Low
     - A size that rounds to 0 µm fails, and a suffixed size is converted. sg13g2's extracted netlists are to be checked when they come (``blameshift:kit:ihp-sg13g2``).
     - ``tests/test_instance_sizes.py``.
   * - Z1
     - After ``read_sdf`` only the max arrivals were compared with those before it, though the method page said every arrival was.
     - Medium
     - The min arrivals read back are written (``sdf_min_ps``) and held to the same 0.2 ps.
     - ``tests/test_paths.py::test_sdf_read_back_that_moves_an_arrival_fails``.
   * - Z2
     - A net missing from the SPEF passed: ``report_parasitic_annotation`` prints its counts without the word warning, and nothing read them.
     - Medium
     - Both counts (unannotated and partially unannotated drivers) must be printed and zero.
     - ``tests/test_paths.py::test_driver_missing_from_the_spef_fails``, ``tests/test_paths.py::test_annotation_count_not_printed_fails``.
   * - Z3
     - ``blameshift:check:energy_method`` still stood on the pending list, where the timed paths' work order allows no check row.
     - Medium
     - The energy method is built and gated (method page, "Energy method").
     - ``blameshift check energy`` in CI (``make checks``), ``tests/test_energy.py``.
   * - Z4
     - A replay candidate holds the sizes of every cell of its run, and a cell whose netlist does not draw one of them would have failed to load it.
     - Medium
     - Each cell takes the sizes it draws, and the run fails when a size is drawn by none of its cells.
     - ``tests/test_instance_sizes.py::test_each_cell_takes_the_sizes_it_draws``, ``tests/test_instance_sizes.py::test_candidate_size_that_no_cell_draws_fails``.
   * - Z5
     - The second simulation of a replayed zero read committed figures only, so a regression of the replay could not make it fail.
     - Medium
     - CI runs the same test on the fresh PMOS replay after ``make proof`` (``BLAMESHIFT_REPLAY_RUNS``).
     - ``tests/test_replay_point.py`` in ``.ci/run``.
   * - Z6
     - The points that the sf replay leaves unexplained stood on the pending list with nothing to hold the list to the report.
     - Low
     - ``make blame-sf`` runs the diff with ``--replay-case sf --pending``, which fails on an unlisted unexplained point and on a listed explained one.
     - ``tests/test_replay.py::test_points_the_replay_leaves_unexplained_must_be_listed``.
   * - Z7
     - The test of the largest replay share changed only the order of insertion, which the code sorts away, and the replay's settings and lines were not checked against the baseline.
     - Low
     - The test swaps the values between the labels, and a replay run traced on other lines or settings fails.
     - ``tests/test_replay.py::test_shares_and_interaction_on_made_up_moves``, ``tests/test_replay.py::test_replay_traced_on_other_lines_or_settings_fails``.
   * - F3
     - A time-step term measured after halving would stand in for rays left at the coarse step: on dfrbp_1 the rising-D hold asymptote at 18.6 ps clock and 2,507.4 ps data moved 1.60 ps at 5 ps and 0.02 ps at 2.5 ps, and the 0.02 ps would have stood for eleven points still traced at 5 ps.
     - High
     - Every ray and every measured term carries its step. A ray that measures nothing of its own takes, from the measured rays of its kind and D edge whose zero is at least as steep (|du/d excess| at least its own), the largest term and the finest step, and is traced again at that step first where it is finer. A ray that no measured ray is as steep as measures its own.
     - ``tests/test_steps.py::test_corner_that_needs_half_the_step_takes_its_neighbour_along``, ``tests/test_steps.py::test_stand_in_comes_from_a_ray_at_least_as_steep`` (steeper corner first and last), ``tests/test_steps.py::test_ray_steeper_than_every_measured_one_measures_its_own``, ``tests/test_steps.py::test_stand_in_takes_the_largest_term_and_finest_step_of_the_eligible``.
   * - F4
     - Pair and entry checks at one step would judge entries made at another: a line whose zero is 750.75 ps at 5 ps lies 4.03 ps away at 2.5 ps, so at 5 ps a correct entry from the finer step either fails its pair or still passes pulled 2 ps in.
     - High
     - Each ray's final step goes to ``contours.csv``, each point's finest to ``constraints.csv`` and each bisected arc's to ``arcs.csv``. Each written pair runs at the finest step of the two points that set its entries, and each entry pulled 2 ps in at its point's.
     - ``tests/test_steps.py::test_pairs_run_at_the_finest_step_of_their_two_entries`` (pairs, mixed pairs and pulled-in entries of a point at 2.5 ps among points at 5 ps).
   * - F5
     - Comparing a fresh sample's entries with the full library's would fail a correct build, because the full entries carry interpolation guards up to 12.5 ps and the rule's maxima over slews that the sample lacks, and rays that end at different steps differ past their bound sums.
     - High
     - ``make library`` writes ``lib/KIT_CORNER/CELL.points.csv`` beside each full library: each ray's zero, bound, time-step term and final step, each bisected arc's value, bound and step, and each written entry with its guard. The sample traces each ray at the recorded step, and ``python3 -m blameshift.points compare`` judges zeros before the guard and the maxima, each within the sum of the two bounds, bounded arcs likewise and delays, transitions and capacitances within 1% of the full library; a point missing on either side fails, and a points file that does not match the library's entries is refused.
     - ``tests/test_points.py`` (a zero just inside and just past the bound sum in both signs, a ray missing on either side, a bounded arc and a delay just past their limits, garbled and missing points files, the round trip), and ``make sample`` of both kits in ``.ci/run``.
   * - F6
     - Two budget lines failed on the plan's own figures: a dfrbp_1 sample of about 19 CPU-minutes before its pulse widths, recovery, removal and checks, and about 35 CPU-minutes at 10 ps (165 at 2.5 ps) for the own checks of both sg13g2 cells, against lines of 15 and 40.
     - Medium
     - The one hard line is the whole CI at 45 minutes on the developers' 8-core machine. CI runs the own checks as a fixed subset (the contour check at the proof slew pair and two off-grid triples of each cell, one in the last interval, the full grid's figures read from the points file), and ``make library`` runs them in full and commits ``doc/checks_RUN.md``. The stage figures of the clean-clone CI stand in ``doc/method.md`` ("Budget").
     - The clean-clone ``.ci/run`` (its stage table), ``doc/checks_sky130hd_tt.md`` and ``doc/checks_sg13g2_typ.md``.
   * - F7
     - Halving keyed to the time-step term alone would miss points unmet by the whole bound: a line with 0.05 ps of bisection and 0.96 ps of time step, or a knee with a 0.13 ps propagated term and 0.82 ps of its own.
     - Medium
     - A point is traced again at half its step whenever its whole bound is over 1 ps, and measures its own term at a quarter, at most twice; a knee takes its asymptotes along where half their bounds outweigh its own time-step term. Pulse widths, recovery and removal halve the same way.
     - ``tests/test_steps.py::test_point_just_over_is_halved_and_met`` (0.05 ps and 0.97 ps), ``tests/test_steps.py::test_point_still_over_after_two_halvings_is_unmet``, ``tests/test_steps.py::test_knee_over_by_its_asymptotes_halves_them_too``, ``tests/test_arcs.py::test_arc_whose_bracket_end_flips_is_halved``.
   * - X1
     - The stand-in taken from the least steep of the eligible rays lowered the written entries of run sky130hd_tt by about 0.3 ps, and the off-grid check then found two hold entries 0.17 and 0.07 ps short of the rule (rising D at 0.07/0.2/0.2 and 0.35/0.4/0.3 ns). With the largest term of the eligible rays one entry was still 0.007 ps short, because the interpolation guard had been measured with the earlier bounds.
     - Medium
     - The stand-in is the largest term and the finest step of the eligible rays, and the guard was measured again by the grid study's first pass on run sky130hd_tt (``make grid-study``), which also rewrote the ``blameshift:grid:`` rows.
     - ``make library`` (``doc/checks_sky130hd_tt.md``: off-grid 70 of 70) and the two off-grid triples in ``.ci/run``.
   * - X2
     - dfrbp_1's setup and hold tables on the kit's unrefined 4 by 4 grid had never met the off-grid check. Run in full it passed 34 of 56 points: 10 of the 16 entries were short of the rule recomputed there, the worst the rising-D setup at 2/1.8/1.8 ns by 36.3 ps, although every written pair at the four triples passed together.
     - High
     - The tables are left out of the written library (``[constraint] left_out`` in the sg13g2 configurations) and listed until the grid study refines that grid (row T1).
     - ``make library-checks KIT=sg13g2`` on run sg13g2_typ, ``blameshift:table:sg13g2_dfrbp_1/setup_hold`` in ``signoff/pending``, and ``tests/test_sta.py``'s sg13g2 cases as listed misses.
   * - X3
     - The fault that writes the constraint tables with their indices exchanged was caught by the off-grid check of the full run, which CI no longer builds.
     - Medium
     - The fault's command writes the CI sample's Liberty with the patch applied, and the table-entry check of ``blameshift liberty`` reads every entry by the template's axes against the point that sets it, so each entry whose clock and data slews differ comes out wrong.
     - ``[[fault]] constraint_index_swapped`` in ``signoff/sky130hd.toml``.
   * - X4
     - At RESET_B slew 18.6 ps and clock slews 516.36 and 2,507.4 ps a bracket end of the bisected removal changed its verdict at half the 2.5 ps step, so the term had no bound and removal_rising was left out (row N2).
     - Medium
     - Bisected arcs halve their step like contour points. Traced again at 1.25 ps, both rays close with bounds of 0.47 ps, and removal_rising is written.
     - ``tests/test_arcs.py::test_arc_whose_bracket_end_flips_is_halved``, and run sg13g2_typ as ``make library KIT=sg13g2`` made it for the reset grid's work (every removal ray met on the 9 by 8 grid, the 144 recovery and removal entries tight, and removal read off the grid at 2.35 ns clock and 0.3 ns RESET_B slew within 0.84 ps of a direct bisection).
   * - Q1
     - Recovery and removal had never been checked off the grid. A probe of this work (``blameshift check offgrid`` on the CI sample run sg13g2_typ_ci against the committed library of 2aa0ce8, at 1.8 ns clock and 0.3 ns RESET_B slew) found the recovery entry 6.40 ps short of a direct bisection (103.28 against 109.68 ps, over its 5.48 ps limit), and the release at the table's value failed, Q settling 10.37 ps past the deadline; removal was 7.46 ps long.
     - High
     - The check reads recovery and removal at the pairs of ``[check] reset_offgrid`` as static timing reads the tables, bisects them directly there and simulates the release at the table's value. Their grid was refined by the study of row Q2, and each entry carries the guard of row Q3. At three pairs the check passes 12 of 12 points (row U2).
     - ``tests/test_reset_offgrid.py``, ``make checks KIT=sg13g2`` in CI (a gate) and ``make library-checks KIT=sg13g2`` (``doc/checks_sg13g2_typ.md``).
   * - Q2
     - Recovery and removal shared the constraint grid's index points, so refining them would have added setup and hold knees at every new data slew. In the grid study's first pass on the kit's 4 by 4 points the recovery at 0.26748 ns clock and 18.6 ps RESET_B slew lay 22.03 ps under its interpolation, and the removal 11.32 ps above it.
     - High
     - Recovery and removal have a grid of their own (``[reset]`` in the configuration, the constraint grid where it is absent), which ``make reset-grid-study`` refines by passes until no middle misses half the bound. On run sg13g2_typ it took 9 clock by 8 RESET_B slews after three passes, and the fourth added none (method page, "Constraint grid").
     - ``tests/test_reset_grid.py``, ``tests/test_config.py``, ``tests/test_liberty.py::test_reset_tables_take_their_own_grid``, and run sg13g2_typ.
   * - Q3
     - Recovery and removal are concave in the RESET_B slew, so interpolation between two entries runs below them. In the study's fourth pass the recovery still lay up to 6.77 ps above its interpolation (at the RESET_B middle 1.8852 ns and 80.82 ps clock, against 13.95 ps), within half the bound but enough for a release at the table's value to fail.
     - Medium
     - Each recovery and removal entry carries an interpolation guard made as for setup and hold, from the first pass of the study on the grid in force (``[reset] guard``), and the entry-tightness check requires each entry to equal its value plus its guard.
     - ``tests/test_guard.py::test_reset_guards_come_from_the_reset_rows_alone``, ``tests/test_liberty.py::test_reset_entries_carry_their_guard``, ``tests/test_reset.py::test_entry_without_its_guard_fails``, and the release simulated at the table's value in the off-grid check.
   * - Q4
     - No recovery or removal entry had been simulated at its written value: the tightness check pulled each run value 2 ps in past its bound and required a failure, but never required a release at the entry itself to pass.
     - Medium
     - The tightness check also simulates the release at each written entry, which must pass.
     - ``tests/test_reset.py::test_entry_must_pass_at_its_written_value`` (a zero 1.2 ps and 1.4 ps later against a 1.3 ps margin), and run sg13g2_typ (144 of 144 entries pass at their written values).
   * - U1
     - Between builds CI compared the committed recovery and removal entries with nothing but the off-grid pair: the points file held no entry rows for them, so a recovery entry lowered by 10 ps in a copy of the library passed the sample check.
     - Medium
     - The points file holds every recovery and removal entry with its guard, and the sample check requires the Liberty entries to equal them and each to be its arc's value plus its guard.
     - ``tests/test_points.py::test_reset_entry_changed_in_the_library_fails``, ``tests/test_points.py::test_reset_entry_that_is_not_its_value_and_guard_fails``, and ``make sample-check`` in CI.
   * - U2
     - The one off-grid pair (2.35 ns clock, 0.3 ns RESET_B) has limits of 4.6 and 3.6 ps and guards under 0.9 ps. The corner of small values (clock at least 1.263 ns, RESET_B at most 0.143 ns), where the limit is the 2 ps floor, and the last RESET_B interval at fast clocks, where the recovery guard reaches 6.77 ps, went unchecked.
     - Medium
     - Two pairs were added there, (2.2, 0.08) and (0.05, 1.9) ns. All 12 points pass, the worst the removal at 2.2/0.08 ns with an error of 0.297 ps and a bound of 0.543 ps against 2.000 ps.
     - ``make library-checks KIT=sg13g2`` on run sg13g2_typ (``doc/checks_sg13g2_typ.md``) and ``make checks KIT=sg13g2`` in CI.
   * - U3
     - A guard could be written from a first pass that still misses, so an interval still missing would be guarded and written instead of leaving its table out.
     - Medium
     - The reset guard is made only from a first pass without a miss, and the study refuses otherwise.
     - ``tests/test_reset_grid.py::test_guard_comes_from_a_first_pass_without_misses``.
   * - U4
     - The committed CI sample holds unguarded 3 by 3 recovery and removal tables that run up to 8.3 ps below the full run's values between its nodes (removal at 1.263 ns clock and 18.6 ps RESET_B), and its header did not say that it is not for timing.
     - Medium
     - A sample's header now says that it serves to compare fresh builds with and not for timing. The sample is judged against the full run's points at its own nodes only.
     - ``tests/test_liberty.py::test_a_ci_sample_says_it_is_not_for_timing``.
   * - U5
     - A guarded entry is no longer its zero plus its bound: the recovery at 18.6 ps clock and 2.5074 ns RESET_B is written as 681.06 ps where zero plus bound is 674.29 ps.
     - Low
     - No change. As for setup and hold, the guard is pessimism added for the points between grid nodes. The 1 ps bound applies to the measured zero, which the points file keeps, and the off-grid check holds the table within 5% or 2 ps of the direct value.
     - ``tests/test_reset.py::test_entry_equal_to_its_value_and_guard_is_tight``.
   * - U6
     - The guard reads interval middles only, so it holds where each cell is convex along one axis. Recovery is convex in the clock slew at 56 of 56 interior nodes and concave in the RESET_B slew at 54 of 54, and removal the other way round, but a cell concave in both axes (f = r x(1-x) y(1-y)) would get no guard while its centre falls r/16 short.
     - Low
     - No change for this cell, whose shape the reviewer's second differences confirm. The weakness is listed as ``blameshift:guard:cell_centres`` for both guards.
     - ``signoff/pending``.
   * - U7
     - Near the 1 ps floor the removal bracket (about 0.94 ps) makes a measured miss uncertain by up to 0.93 ps, so a true miss of -1.5 ps went unjoined in 11% of the reviewer's draws.
     - Low
     - No change. At a measured middle the guard makes the table equal to the direct value, which lies at or above the true one, so the noise can pass only a pessimistic miss of up to about 1.8 ps, and the off-grid pairs judge the points between.
     - The off-grid pairs of row U2.
   * - U8
     - The tests mocked the bisection and the simulation throughout, so the sign of a release was never exercised. No test had a removal-only miss move the shared index, a guard made from a pass with misses, or the points file against the Liberty reset entries.
     - Low
     - Tests were added for each. A test on a curved shape checked on a dense interior grid was not written.
     - ``tests/test_reset.py::test_release_lies_before_the_clock_for_recovery_and_after_it_for_removal``, ``tests/test_reset_grid.py::test_removal_alone_moves_the_shared_index``, and the tests of rows U1 and U3.
