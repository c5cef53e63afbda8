# Method

This page describes the characterisation method as it is built, where it differs from
the blameshift architecture. Everything not named here follows the architecture, in
particular its sections "Setup-hold contour", "Liberty constraint point" and "Decks and
the job pool". The figures come from run sky130hd_tt (sky130_fd_sc_hd__dfxtp_1 at tt,
ngspice 45), unless another run is named.

## Pass rule

A probe passes when all of these hold:

- Q crosses half supply exactly once after the clock ramp starts (its first and last
  50% crossings are the same crossing),
- Q enters the band within 10% of its new rail no later than the deadline,
- the worst V(Q) from the deadline to the end of the window, and V(Q) at the end of
  the window, lie in that band.

The deadline is the clock's 50% point plus the reference's own band entry plus 10% of
the reference's clock-to-Q (50% to 50%). The reference is the same stimulus with both
data edges far away. The excess is the band entry (the last crossing of the band's edge)
less the deadline, so the allowed push-out is 10% of the clock-to-Q that Liberty states.

The architecture measured the push-out on the 50% crossing and asked for the band only
from the deadline on. On dfxtp_1 at 4 fF the rising Q of the reference enters the band
54 ps after its 50% crossing, later than 1.1 times the 300.6 ps clock-to-Q, so the
reference itself failed that rule. Near the contour the 50% crossing also stayed early
while the tail of Q slowed, so the verdict and the sign of the excess disagreed and no
zero could be interpolated. With the band entry as the timed event both problems go away.
A glitch that leaves the band after the deadline moves the last band crossing late, so it
fails through the excess as well as through the worst V(Q).

With this rule the rising-D figures at 10 ps clock slew agree with the architecture's
quick measurement to a fraction of a picosecond:

| Data slew | s_inf | h_inf | knee s | knee h |
|---|---|---|---|---|
| 10 ps | 70.5 ps | -35.9 ps | 104.1 ps | -2.4 ps |
| 500 ps | 180.8 ps | -241.2 ps | 428.2 ps | 6.3 ps |

A probe whose verdict disagrees with the sign of its excess (Q enters the band early and
then leaves it for good, or crosses half supply twice) is left out of the interpolation.
Where a bracket end disagrees, or the first fail never switches, the ray is abrupt: its
point is the bracket's midpoint and its bisection term half the bracket.

## Knees at unequal data slews

Static timing looks up setup at the slew of the leading data edge and hold at the slew of
the trailing one, independently. With knees at equal slews only, 18 of the 36 pairs that
the written dfxtp_1 tables allowed at unequal slews failed when simulated (run
sky130hd_tt as first made, with the earlier deadline), every one with a hold edge slower
than its setup edge.

A knee is therefore found for every clock slew and every ordered pair of data-edge slews.
The setup asymptote depends on the leading edge only and the hold asymptote on the
trailing edge only, so both come from the equal-slew runs. Only the knee ray runs again,
from (s_inf at the leading slew, h_inf at the trailing slew) along (1, 1).

The written values are:

| Table | Value at (clock slew, data slew) |
|---|---|
| setup_rising rise_constraint | largest rising-D knee s + bound over every hold-edge slew, setup edge at the data slew |
| hold_rising fall_constraint | largest rising-D knee h + bound over every setup-edge slew, hold edge at the data slew |
| setup_rising fall_constraint | as setup rise_constraint, for the falling-D knees |
| hold_rising rise_constraint | as hold fall_constraint, for the falling-D knees |

Any pair that static timing forms from these tables is then at or outside the knee of its
own slews in both s and h, so it lies in the passing region. The cost is pessimism where
the slews differ most: at 10 ps clock and data slews the rising-D knee alone is 104.1 ps
of setup, and 428.9 ps is written because a 1.5 ns hold edge needs it.

The rule is one function (`blameshift/rule.py`), which the Liberty writer calls at the
grid's slews and the off-grid check at slews between them. Each entry is then raised by its
interpolation guard (see "Constraint grid" below).

After writing, `blameshift liberty` makes two checks and fails if either finds a fault:

- every pair that static timing can form from the tables (72 at equal and 360 at unequal
  data slews for dfxtp_1 on its 6 by 6 grid) is simulated together and must pass,
- every table entry must equal the knee that sets it plus its guard, and that knee pulled
  2 ps in along the diagonal must fail, so no knee is longer than its own contour needs.

## Rules at unequal data slews and the rule study

Three written-point rules are built (`blameshift/rule.py`), each reading the same equal-slew
knees and one point a pair of unequal slews:

| Rule | Setup at slew l | Hold at slew t | Point at unequal (l, t) |
|---|---|---|---|
| largest_knee (in force) | largest knee s over the hold-edge slews | largest knee h over the setup-edge slews | that pair's diagonal knee |
| slow_edge | the knee s at (l, l) | largest h over l of the points at (l, t) | the h the contour needs at s = S(l), a bisection in h |
| mirror | largest s over t of the points at (l, t) | the knee h at (t, t) | the s the contour needs at h = H(t), a bisection in s |

A line point's bound is its bisection term, its time-step term and its slope times the fixed
entry's bound (architecture, "Liberty constraint point"). The slope |dh/ds| comes from one probe
2 ps inward along the fixed axis at the found value, against the ray's own excess slope; a line
whose inward probe never switches has no finite slope and is unmet. The lines at the extreme
clock slews with the most unequal edges measure their time-step term on the line that the knee
gives at half the step, and the others take the largest of those.

`make rule-study` characterises the grid under each rule (`characterize --rule`; the knees come
from the cache, so only each rule's own points are simulated) and runs `blameshift rule-study`
on the three runs. At the kit's index points (0.01, 0.5 and 1.5 ns on the clock and both
data-edge axes: 54 pairs that static timing can form), with each rule's entries taken over all
seven data slews of the grid and no interpolation guard, it simulates each written pair and
bisects the setup pessimism (the written setup less the s where that pair's contour crosses the
written hold) and the hold pessimism. A pair that fails would be reported as failing; none did.
Every figure is then checked by simulating the pair pulled in by the figure less 2 ps, which
must pass, and plus 2 ps, which must fail: none of the 282 figures disagreed. A pair has no
entry where its rule's run holds a point that it reads without a finite bound (6 pairs of the
slow-edge rule and 15 of the mirror).

| Rule (run) | median setup pessimism | median hold pessimism | points over the 1 ps bound |
|---|---|---|---|
| slow_edge (sky130hd_tt_slow_edge) | 136.9 ps | 64.9 ps | 397 of 588 |
| mirror (sky130hd_tt_mirror) | 84.6 ps | 29.4 ps | 400 of 588 |
| largest_knee (sky130hd_tt_largest_knee) | 280.5 ps | 120.9 ps | 0 of 588 (worst 0.74 ps) |

The slow-edge rule's hold lines lie on the steep side of the contours of a fast setup edge and a
slow hold edge: at 10 ps clock slew, 10 ps setup edge and 1.5 ns hold edge the rising-D hold at the
knee's setup of 104.4 ps is 614.3 ps with |dh/ds| = 9.2, and at 1.5 ns clock slew the slope reaches
13.5 there (14.9 at most). The slope times the setup's bound alone is over 1 ps at 138 of the 504
lines (22 without a finite slope), and the steepest measured line's time-step term, 4.94 ps
(mostly the setup's half-step shift times the slope), stands in for the rest. The mirror misses
at 151 lines by the propagated term (72 without a finite slope). The study's objective, the
least median setup pessimism among the rules whose pairs all pass and whose points all meet the
bound, therefore keeps the largest-knee rule, which `configs/sky130hd_tt.toml` fixes. Of the
line rules the mirror has the lesser setup pessimism: a raised hold at a slow hold edge lets
that pair's contour cross the written hold far inside the written setup.

The study's own rays took 5,138 transients and 3,851 CPU-s of ngspice on this 8-core machine;
the slow-edge and mirror runs added 4,144 and 3,579 transients (2,840 and 2,424 CPU-s) to the
cached knees. `doc/rule_study.md` lists every pair, and `doc/rule_study.png`
(`studies/rule_study_figure.py`) draws the contours at 10 ps clock slew with each rule's written
pair.

## Search along a ray

A ray is searched one probe a round. Its first probe goes where the zero is guessed to be,
and the search walks out from there in steps that double each time, until a pass and a
fail bracket the zero. The first step is 40 ps at the first clock slew and 10 ps at the
others, whose guesses are closer (see below). A ray with no guess halves its unknown
stretch instead. Inside the bracket the next probe goes to the zero of the excess through
the switching probes
(inverse interpolation through the three nearest, or the two bracket ends), kept 1/16 of
the bracket away from either end while the estimate is rough. Where the failing end never
switched, the rising excess of the last two passes is extrapolated to zero if it has left
its flat level, and otherwise the bracket is halved. Every probe lies inside the bracket,
so the bracket is kept whatever the estimate.

An excess that is flat over most of the bracket and steep near one end puts every
interpolated zero beside the flat end, so the bracket loses only a slice a round and its
other end is never probed. That is how the hold asymptote of rising D at 0.25 ns clock and
10 ps data slews, searched with no guess, used all 24 rounds and ended with a bracket from
17.8 to 61.0 ps (review row T7, case `tests/cases/search/hold_t7.csv`). So once two
interpolated probes in a row have fallen on the same side, the next one aims at the
straight-line zero of the two bracket ends with the kept end's excess halved once for each
such probe after the first (the Illinois rule). The same ray then closes in 12 probes at
26.85 ps, where a direct scan of the excess puts its zero (scratch run t7 of this work, on a
grid with the 0.25 ns clock slew added, and the test's replay of the case).

The guesses come from the slew pairs already done. The contour moves with the data slews
by almost the same amount at every clock slew, so at each data slew the first clock slew
runs first, from the figure at the data slew before, and the other clock slews then take
their own figure at the data slew before plus the first clock's move. Unequal-slew knees
start from the equal-slew knee of their hold edge, moved in the same way. In run
sky130hd_tt of commit 46fff59 a ray took 18 to 21 probes in rounds of three. In run
sky130hd_tt of the clean-clone CI at commit 559ab5c the median ray took 7 probes and the
longest 14:

| Ray | Rays | Median probes | Largest |
|---|---|---|---|
| setup asymptote | 18 | 7.5 | 14 |
| hold asymptote | 18 | 7 | 13 |
| knee, equal slews | 18 | 7 | 14 |
| knee, unequal slews | 36 | 6.5 | 13 |

On the 6 by 7 grid, with the Illinois rule, run sky130hd_tt of the clean-clone CI at commit
c5c9c42 searched 756 rays with a median of 6 probes (5 for the asymptotes) and at most 13.

A deck holds one probe, so each instance refines only its own time step. At the 10 ps
maximum step of the first build, decks of one probe moved zeros by up to 1.64 ps against
the sixteen-probe decks of commit 46fff59 (the hold asymptote of rising D at 1.5 ns clock
and 10 ps data slews), and the time-step term reached 1.09 ps, so 30 knees were over their
1 ps bound. The constraint and pulse decks therefore run at 5 ps. There the largest zero
moved by 0.86 ps against commit 46fff59 and the largest time-step term was 0.33 ps. Packing
two or four probes a deck at 5 ps cost 16% and 26% more CPU time than one probe a deck.
These figures come from `studies/constraint_stage.py`, which runs the constraint stage
alone (studies e1, e5, e52 and e54: one probe a deck at 10 and 5 ps, two and four at 5 ps,
two studies at a time on 8 cores). They were made while this method was built, when each
time-step rerun still repeated three probes, times were printed to six digits and every
walk began with 40 ps, and the script was committed after them.

## Error bound

A ray stops when its bracket is under 1 ps and its bisection term is at most 0.25 ps, or
after 24 rounds. The bisection term is the gap between the linear and the quadratic zero,
at least 0.05 ps. The zero lies inside the bracket, so the term is never more than the
distance from the zero given to the far end of the bracket. Without that cap a step in the
excess, as a glitch that touches the band's edge makes, kept the term large in a bracket of
0.0001 ps until the round limit. The term was added to the stopping rule because a steep
excess near the knee had left a bisection term of 0.8 ps in a bracket under 1 ps.

The time-step term is the shift of the zero when the two switching probes nearest it and
the reference run again at half the maximum step (2.5 ps). An abrupt ray reruns its two
bracket ends instead, and if both keep their verdicts the shift is bounded by the bracket.
Where a probe next to a steep zero no longer switches at the half step, so that the two give
no shift, the third nearest switching probe is run at the half step too, and the shift comes
from those that still switch on both sides of the zero. A probe whose verdict changed at the
half step puts a floor under the shift, its distance from the full-step zero (review row W5). Without it, the falling-D
knee at 1.25/0.01/0.255 ns in the grid study of run sky130hd_tt on the 6 by 6 grid had no
time-step term at all: its nearest pass failed at the half step and its nearest fail no longer
switched. With the third probe the term is 0.43 ps.
The rerun repeated three probes at first. With two, the four largest measured terms moved
by at most 0.026 ps (the constraint stage run again from its cache with each count, while
this method was built), and the rerun costs a third less. The term is measured at the proof
slew pair and the four corner pairs, and for unequal-slew knees at the extreme clock
slews with a 10 ps edge against a 1.5 ns one, both ways round.

Every ray carries its own maximum step, and a measured term the step it was measured from.
A ray that measures no term of its own takes a stand-in from the measured rays of its kind
and D edge whose zero is at least as steep, that is, whose |du/d excess| at the zero is at least
its own, because a time-step error enters through the excess and moves a flat crossing further.
Among those it takes the largest term and the finest step, and it is traced again at that
step first where it is finer than its own, so a neighbour of a corner that needed half the
step never stays at the coarse one. A ray that no measured ray is as steep as measures its own
term. In run sky130hd_tt that was 1 setup and 6 knee rays of the 718 rays away from the
measured slews, and in run sg13g2_typ none of 154. A point whose whole bound is over 1 ps is traced again at half its step from
its last zero and measures its own term at a quarter, at most twice. A knee takes its
asymptotes along where half their bounds outweigh its own time-step term. The same halving
serves the bisected arcs (pulse widths, recovery and removal). Each ray's final step goes to
`contours.csv`, each point's finest to `constraints.csv` and each arc's to `arcs.csv`, and the
pairs and pulled-in entries of the written tables run at the finest step of the points that
set them.

The stand-in was at first the measured ray of least steepness among those at least as steep.
That lowered the written entries of run sky130hd_tt by about 0.3 ps against the largest
measured term of each arc, which had stood in before, and the off-grid check then found two
hold entries 0.17 and 0.07 ps short of the rule recomputed there (rising D at 0.07/0.2/0.2 and
0.35/0.4/0.3 ns): the interpolation guard had been measured with the larger bounds. The largest
term among the eligible rays still left one entry 0.007 ps short, so the guard was measured
again on the run in force (see "Constraint grid").

## Model subset

The sky130 corner section reads every device of the kit (`models_fet.spice` alone is 2 MB),
and reading it took most of every deck's time (see the equivalence figures below). A run therefore writes a model subset for its
kit, corner and netlist into `build/subset/`, named by its content hash and never
committed. The chain is read as ngspice reads it, every `.include` and `.lib` is expanded
where it stands, and the file keeps every top-level statement (the corner's `.param` lines,
its parameter files and the options of `models_global.spice`) but only the `.subckt` and
`.model` blocks that the netlist names, directly or through other kept blocks. For
dfxtp_1 at tt it holds nfet_01v8, special_nfet_01v8 and pfet_01v8_hvt with all their bins.
A device that the netlist calls and the chain does not define fails the run with its name.

A candidate names each kit file it replaces, and its file is read in that file's place
wherever it stands on the chain, however deep. A named file that the chain never reads, or
none of whose lines reaches the subset, fails the run, so a patch that never reaches the
simulator cannot pass for one that moved nothing. The subset's hash is part of every deck
key, and `manifest.json` records it with each file it came from.

`blameshift equivalence --run NAME` runs the last deck of each kind that the run
simulated (constraint probe, clock-to-Q, pulse, capacitance) again with the whole corner
section in place of the subset. A search ends with its probes nearest the contour, so the
last constraint and pulse decks are the time-step reruns of probes next to a zero, where a
model difference shows most. Every measurement must agree within 0.01 fs, or the same
number in volts. Every ngspice run prints its `.meas` times to twelve digits
(`NGSPICE_MEAS_PRECISION`, which is part of the cache key), so a time near 10 ns resolves
to 0.01 fs; by default it would print six, 0.1 ps there. In run sky130hd_tt of the CI at
commit 559ab5c all four decks printed the same twelve digits both ways. With the whole
section they cost 9.7 to 11.4 CPU-s each, against 0.90 CPU-s for a constraint probe read
with the subset.

sg13g2 needs no subset. Its PSP models load through OSDI in a fraction of a second (its
monitor deck of eight sweeps ran in 0.7 s in run sg13g2_typ), so that kit reads its corner
section as it is.

## Clock-to-Q tables

The clock-to-Q decks run at a maximum step of 2 ps. Q's fastest edges last about 20 ps,
and at 10 ps their 20 to 80% time read 2 ps long against runs at 2 ps and 0.5 ps, while
the delays moved by under 0.3 ps.

## Minimum pulse width

The high and low clock pulses are searched at every clock slew of the index, each for
capturing a 1 and a 0, and the wider of the two is written with its bound (bisection and
time-step terms) added. With only the 1 captured, sign-off found that dfxtp_1 still lost a
0 with a 197.8 ps low pulse against 188.3 ps written, in the first signoff run.

## Asynchronous reset (sg13g2_dfrbp_1)

A cell with an active-low asynchronous reset (RESET_B of sg13g2_dfrbp_1) holds it high while
every clocked arc is measured, and leaves its second output (Q_N) on a node of its own. Each of
the reset's arcs comes from its own runs (`blameshift/reset.py`):

- **Clock to Q_N.** The clock-to-Q deck is run again with the load on Q_N alone. Q_N falls after
  the clock edge that captures a 1 and rises after the one that captures a 0, so its fall is read
  after the same edge as Q's rise. Q and Q_N share one grid, refined where either output's
  interpolation misses half the arc bound.
- **Clear and preset.** With Q at 1, RESET_B falls at each slew of the delay grid; Q's fall
  (`clear`, positive unate) and Q_N's rise (`preset`, negative unate) are read from the 50%
  point of the RESET_B ramp, each with the load on that output alone, over the delay grid and
  refined the same way. Each point is simulated in the four side states of CLK and D, and the
  state with the longest delay gives the entry and its own transition (review row N4).
- **Recovery** (`recovery_rising`). D is high, the reset is asserted from the start and released
  a time r before the clock edge. A release passes when the clock edge still captures the 1 by
  the rule of the setup-hold contour: Q crosses half supply once and enters the band within 10%
  of its high rail no later than the reference's band entry plus 10% of its clock-to-Q, the
  reference being the same edge with the release far before it. r is bisected on a ray from a
  release far before the clock (passing) to one far after it, and the zero plus its bound
  (bisection and time-step terms) is written.
- **Removal** (`removal_rising`). The same stimulus with the release a time m after the clock
  edge. A release passes when the edge leaves the flop reset: Q stays within 10% of its low rail
  and Q_N within 10% of its high rail from the clock edge to the end of the window, so a glitch on
  either output fails. m may be negative (a release shortly before the edge that the edge still
  ignores).
- **Reset pulse** (`min_pulse_width` of RESET_B, `fall_constraint`). With Q at 1, the narrowest low
  pulse of RESET_B (between its 50% points) after which Q has fallen by the contour's rule and
  stays low.
- **Capacitance of RESET_B**: charge over swing, the clock and D held low, as for the other pins.

Recovery and removal are tabled over the clock slew (index_1) and the RESET_B slew (index_2), on
the grid of the configuration's `[reset]` section, or on the constraint grid where there is none. After the file is written, `blameshift liberty` checks that each recovery and removal
entry equals its run's value plus its guard, that the release at the written value passes and that
the value pulled 2 ps in past its bound fails, and reads
every output's delay tables back against `arcs.csv` by transition, so a table written under the
other transition's name fails.

### sg13g2_dfrbp_1 at typ (run sg13g2_typ)

The PSP decks need a 2.5 ps maximum step. At the 18.6 ps clock and 2.5074 ns data slew pair the
hold asymptote moved by 6.43 ps (rising D) and 5.36 ps (falling D) between the 10 and 5 ps steps,
by 1.60 and 2.35 ps between 5 and 2.5 ps, and by 0.02 and 0.04 ps between 2.5 and 1.25 ps
(`studies/packing.py`). Four instances a deck cost 5.15 CPU-s a transient there against 5.32 for
one, with the same zeros, so each probe keeps a deck of its own. In run sg13g2_typ
(`make library KIT=sg13g2`, the kit's 4 by 4 constraint grid and 7 by 7 delay grid) every
asymptote and knee met its bound: the largest measured time-step term is 0.17 ps and the worst
knee bound 0.28 ps. At the smallest and largest slews (ps):

| D edge | clock | data | s_inf | h_inf | knee s | knee h | pulse peak |
|---|---|---|---|---|---|---|---|
| rise | 18.6 | 18.6 | 165.0 | -31.9 | 191.8 | -5.1 | 100% |
| rise | 18.6 | 2507.4 | 650.4 | -358.1 | 1601.9 | 593.4 | 52% (runt) |
| rise | 2507.4 | 18.6 | -15.1 | 204.1 | 28.8 | 248.0 | 100% |
| rise | 2507.4 | 2507.4 | 417.5 | -287.4 | 1430.3 | 725.5 | 51% (runt) |
| fall | 18.6 | 18.6 | 149.2 | -17.6 | 185.0 | 18.1 | 100% |
| fall | 18.6 | 2507.4 | 708.3 | -285.8 | 1628.8 | 634.7 | 54% (runt) |
| fall | 2507.4 | 18.6 | -149.0 | 83.7 | -32.7 | 200.0 | 100% |
| fall | 2507.4 | 2507.4 | 410.2 | -266.8 | 1450.2 | 773.2 | 53% (runt) |

With every knee and asymptote met on the kit's 4 by 4 grid, all 32 written pairs at equal and 96
at unequal data slews passed together and the 64 setup and hold entries were tight, but the
off-grid check then found 10 of 16 entries short of the rule (review row X2), so setup and hold
are left out of the written library until a refined grid passes it ("Constraint grid"). Two
removal points (RESET_B slew 18.6 ps at clock slews 516.36 and 2507.4 ps) have a bracket end that
changes its verdict at half the step; traced again at 1.25 ps they close (row X4), and removal is
written. In run sg13g2_typ as `make library KIT=sg13g2` made it for the reset grid's work, the
144 recovery and removal entries on their 9 by 8 grid equal their values plus their guards, pass
at their written values and fail 2 ps in past their bounds, every output table read back by transition, and `signoff run
signoff/sg13g2.toml` passed on the written library (arcs 32 of 32). Before the clear and preset
arcs took the slowest side state, signoff found the clear delay 6.2% slower than the table
between grid points (review row N4). Run sg13g2_typ as commit bf1eb53 made it took 1,548
transients and 7,587 CPU-s for the constraints (4.9 CPU-s a probe, with a CI run beside it).
This run took 454 transients and 1,347 CPU-s for clock-to-Q and clock-to-Q_N, 1,256 and 2,030
for clear and preset, 219 and 610 for the clock pulse widths, 41 and 69 for the reset pulse,
and 1,963 and 3,262 for recovery and removal on their 9 by 8 grid (8 workers, with a 4-worker
grid study beside them), on this 8-core machine.

## Constraint grid

The constraint grid starts from the kit's index points (0.01, 0.5 and 1.5 ns on both axes).
`blameshift grid --run RUN` (`make grid-study`) recomputes, at the middle of every interval of
each axis and per D edge, the written setup and hold from knees found by direct runs, and
s_inf, h_inf and the equal-slew knee as well. Each is compared with the straight line between
the grid's own values, and a middle that misses by more than half the accuracy bound (the
larger of 1 ps and 2.5%) joins the index in `configs/`. The grid's own knees come from the run,
and every other knee that the rule reads is traced afresh, each ray with its own time-step term.
On sg13g2_dfrbp_1 the first pass on the kit's 4 by 4 grid (run sg13g2_typ; 3,450 transients and
11,717 CPU-s of ngspice on 4 workers of this 8-core machine, beside the reset study) found 112 of
its 288 comparisons past half the bound, in every interval of both axes. The largest were the
rising-D knee h at the data middle 0.26748 ns and 2.5074 ns clock, 40.85 ps above the direct
190.13 ps, and the rising-D setup at the data middle 1.8852 ns and the same clock, 39.21 ps short
of 1,275.87 ps. The pass proposes the 7 by 7 grid of the kit's points and all their middles,
which has not been run, so this cell's setup and hold stay out of the written library and its six
intervals stand in `signoff/pending`.

With an asynchronous reset the study also bisects recovery and removal at the middle of every
interval of their grid and compares each with the straight line between the run's own entries;
a middle that misses by more than half the bound joins that grid's index (`[reset]` in the
configuration, which without that section is the constraint grid). `make reset-grid-study` runs
this part alone. On sg13g2_dfrbp_1 (run sg13g2_typ, from the kit's 4 by 4 points):

| Pass | Grid tested | Largest miss at a middle | Added |
|---|---|---|---|
| 1 | 4 by 4 | recovery at clock 0.26748 ns, RESET_B 18.6 ps: interpolated 22.03 ps above the direct 102.91 ps; removal there 11.32 ps below -73.24 ps; recovery at RESET_B 0.26748 ns, clock 2.5074 ns: 8.58 ps below 75.20 ps | clock 0.26748, 0.88968, 1.8852 ns; RESET_B 0.26748, 0.88968 ns |
| 2 | 7 by 6 | recovery at clock 0.14304 ns, RESET_B 18.6 ps: 12.72 ps above 123.78 ps | clock 0.14304 ns; RESET_B 0.14304, 0.39192 ns |
| 3 | 8 by 8 | recovery at clock 0.08082 ns, RESET_B 18.6 ps: 5.16 ps above 141.77 ps against 3.54 ps | clock 0.08082 ns |
| 4 | 9 by 8 | none; nearest its limit the removal at clock 0.70302 ns, RESET_B 18.6 ps, 0.79 ps below -42.97 ps against 1.07 ps, and largest the recovery at RESET_B 1.8852 ns, clock 80.82 ps, 6.77 ps below 558.17 ps against 13.95 ps | none |

Recovery and removal bend most at small clock slews, and both are concave in the RESET_B slew
where interpolation runs below them, so each entry also carries an interpolation guard made as
for setup and hold, from the first pass of the study on the grid in force
(`configs/sg13g2_typ_reset_guard.json`). The four passes took 5,461 transients and 7,569 CPU-s
of ngspice (8 workers, beside the setup and hold study on 4 and a proof run on 3, on this 8-core
machine).

| Pass | Grid tested | Largest miss at a middle | Added |
|---|---|---|---|
| 1 | 3 by 3 (run sky130hd_tt on the kit's points) | clock 0.255 ns: rising-D hold at 10 ps data slew interpolated 16.07 ps short of 72.50 ps; data 1 ns: rising-D setup at 1.5 ns clock 38.44 ps short of 720.96 ps | 0.255 and 1 ns, both axes |
| 2 | 5 by 5 (run sky130hd_tt on the grid of pass 1) | clock 0.1325 ns: rising-D s_inf at 10 ps data slew 11.00 ps long; data 0.1325 ns: rising-D knee h at 0.255 ns clock 12.31 ps long | 0.1325 ns, both axes |
| 3 | 6 by 6 (run sky130hd_tt on the grid of pass 2) | the off-grid check's rising-D knee h at 0.35/0.4/0.3 ns, 3.84 ps from its interpolation against a limit of 3.37 ps, in the data interval from 0.255 to 0.5 ns, which this pass found 2.54 ps off (knee h at 10 ps clock) | 0.3775 ns, data axis |

The studies and their runs were made in the working tree of this work, not in CI, each run
named sky130hd_tt on the grid of the pass before. Pass 2 found all but one interval missing
somewhere at half the bound, most by 1 to 4 ps.
Every added data slew multiplies the unequal-slew knees (the 6 by 7 grid has 294 knees a D
edge against 27 on the kit's grid), so only the first intervals, whose misses were largest,
were split, and in pass 3 only the interval where the off-grid check had failed. Passes 1
and 2 ran before the Illinois rule of the search and the third time-step probe went in. The intervals that the study still finds missing on the grid in
force stand in `signoff/pending` as `blameshift:grid:CELL/AXIS/LOW-HIGH` with their largest
miss.

Bilinear interpolation runs below a rule that is concave in a slew, even on a fine grid. On
the 5 by 5 grid, 10 of the 16 written entries at the off-grid triples were short of the rule
recomputed there, by 0.4 to 9.9 ps. Each entry therefore carries an interpolation guard. The
grid study's first pass on the grid in force measures the shortfall (the direct rule value
less the interpolated one, where positive) at every interval middle. Inside a cell the two
axes' errors add, so a cell's guard is the largest clock-axis shortfall on its two data lines
plus the largest data-axis shortfall on its two clock lines, and each entry is raised by the
largest guard of the cells around it. `blameshift grid --guard FILE` writes the guards into
`configs/sky130hd_tt_guard.json`, which names the run it came from and the grid it was made
for, and the writer refuses a guard made for another grid. The entry-tightness check then
requires each entry to equal its setting knee plus its guard, and pulls the knee 2 ps in.
In the guard file from the study of run sky130hd_tt on the 6 by 7 grid, the guards reach
12.6 ps on rising-D setup (the data interval from 1 to
1.5 ns), 5.8 ps on falling-D setup, and 5.0 and 5.2 ps on the two hold tables, where no entry
goes without one (at least 1.2 ps). The guard is measured on the baseline, so it goes stale when
the rule, the search or the models change; only the off-grid check would then show it. It did so
when the step per ray changed the stand-in terms (row X1 of the review table), and the guard in
force comes from the first pass of the grid study of run sky130hd_tt as `make library` made it for
that work (16,025 transients and 7,252 CPU-s on 4 workers of this 8-core machine).

## Accuracy against direct runs

Two checks of our own bisect rays afresh through points that no search of the run placed, each
ray to the usual bound, and compare the direct zero with what the run gives there. Both write a CSV into the run folder, and the verdict is taken from that file
as read back, so a missing, repeated or garbled row fails. `make library` runs both in full on
the committed library (`make library-checks`, whose summary goes to `doc/checks_RUN.md`), and CI
runs the contour check and the off-grid check at the sample configuration's two triples
(`make checks`). Without the full run in CI, the off-grid check reads the grid's asymptotes, knees
and stand-in terms from the committed points file (`--points`), and the entries from the committed
full library. Either fails CI when a point misses. `blameshift.pending` counts their keys as
accuracy gates, so neither can stand on the pending list.

`blameshift check contour --run BASE` takes the refined whole contour of a proof-only run and
bisects rays at one third and two thirds of each final segment, on lines of the segment's own
kind. The error is the distance along the ray between the straight segment and the direct zero,
and a point fails when the error plus the direct bound is over the larger of 2 ps and 5% of the
direct value. The check point nearest its limit is simulated once more in decks of its own,
2 ps toward failing (which must fail) and 2 ps toward passing (which must pass).

`blameshift check offgrid --run RUN --lib DIR` works at the slew triples of `[check] offgrid`,
each off the grid in both axes, for both D edges. At each it compares

- s_inf, h_inf and the knee from direct runs with the grid's interpolation (s_inf bilinear in
  the clock and setup-edge slews, h_inf in the clock and hold-edge slews, the knee bilinear over
  the equal-slew knees at equal slews and trilinear over every knee otherwise), to the same
  limit,
- the written setup and hold, looked up in the Liberty file bilinearly with the axes that the
  table template's variables name, with the rule recomputed there from direct knees over the
  grid's data slews and the triple's own two: 0 <= entry - (k + b) <= max(2 ps, 5% of (k + b)),
  where k is the knee that sets the rule's value and b its bound,
- and the written setup and hold there, simulated together, which must pass.

For a cell with an asynchronous reset the check also reads recovery and removal at the pairs of
`[check] reset_offgrid` (clock and RESET_B slews, off the grid in both axes): the written table,
looked up bilinearly by its template's axes, against a direct bisection there, to the same limit
with the direct bound counted, and the release at the table's value simulated, which must pass.
Where the configuration leaves setup and hold out of the library only these points are checked,
and the check prints that it did not check the others, with the reason.

Every ray of the contour check and every ray of a triple's own asymptotes and knee measures its
own time-step term. The knees that only the rule reads take the run's largest measured term of
their kind and D edge, as the run's own unmeasured points do.

In the clean-clone CI at commit c5c9c42 both checks passed:

| Check | Run | Points | Worst point | Error plus bound against limit |
|---|---|---|---|---|
| contour | sky130hd_tt_proof | 72 (36 a D edge) | falling D, hold side, one third into the segment from s = 720.8 to 776.0 ps | 0.802 + 0.061 against 2.013 ps |
| offgrid | sky130hd_tt | 70 (5 triples, 2 edges, 6 figures and a pair) | rising-D knee h at 0.07/0.2/0.2 ns | 1.699 + 0.136 against 2.000 ps |

The contour's second simulation, at that worst point (h = -40.26 ps on the line s = 739.23 ps),
failed 2 ps toward failing and passed 2 ps toward passing. Of the written entries, the rising-D
hold at 0.07 ns clock and 0.2 ns hold edge came nearest the floor, 0.06 ps above the rule, and
none rose above a quarter of its limit (the largest, 8.74 ps against 34.53 ps, is the rising-D
setup at 1.2 ns clock and 0.9 ns setup edge).

In the first refinement pass the chords missed their middle points by up to 28 ps on the setup
side, between the 4-knee-distance line and the bend, and by up to 20.5 ps on the hold side (the
third review had found 4.8 ps between the old branch points, row T6). After five passes each D edge
holds 10 refinement points on the contour and 18 midpoint rays that the chord already held.

## Timed paths

The third own check times a whole design. `tests/cases/designs/paths.v` holds 13 rising-edge
flops and nothing else, so no combinational cell and none of the kit's tables enter the figure.

| Flop | D from | Clock | Q drives |
|---|---|---|---|
| l1, l2, l4 | din | clk | one, two and four D pins |
| c1 | l1 | clk | the D pin of g |
| c2a, c2b, c4a to c4d | l2, l4 | clk | nothing |
| g | c1 | clk | the CLK pin of h (the generated clock gclk1) |
| h | din | g's Q | the D pin of ch |
| ch | h | clk | nothing |

Yosys maps the design with `dfflibmap` onto the written flop (`sta/map.tcl`). Without the
`keep` attribute set after `proc`, `opt` merges l1, l2 and l4, which share D and clock, and
drops every flop whose Q drives nothing, so the check requires the mapped netlist to hold
exactly 13 flops of the library's cell and no other cell. The flops are named after the
registers they hold (`l4_reg`).

Each net is a star whose hub is the driver's pin. Every pin's node carries 4 fF of wire
capacitance, and every sink hangs from the hub through 1 kΩ. The net of l4's Q, for example,
carries 20 fF of wire and 7.3 fF of D pins. We write these values as the SPEF, and the deck
carries the same resistors and capacitors. The SDC has a 2 ns clock on `clk` and the generated
clock on g's Q, both propagated, a 100 ps transition on `clk` and `din`, and `din` changing
1 ns after each clock edge.

OpenSTA (`sta/paths.tcl`) reports the max and min path of every launch and capture pair for
each Q edge with the clock network expanded. A path's arrival is the time at the capturing D
pin less the time at the launching CLK pin, both read from the report. The clock path from g to
h is read from the report of h's own paths, where the expanded clock runs through g's CLK and Q
pins to h's CLK pin. OpenSTA then writes the SDF, reads it back and reports every path again,
and each arrival must come back within 0.2 ps (half a unit of the SDF's last digit on each of
its two arcs, and as much again for the report's rounding). A warning or error from OpenSTA or
Yosys fails the check.

The transient runs the mapped netlist with the extracted cells at the 2 ps step of the
clock-to-Q tables. The clock is a ramp of 100/0.6 ps from rail to rail, and `din` follows the
pattern 0 1 0 0 1 0 1 0 0, one bit a clock edge. That is the shortest pattern that moves every
launching Q both ways from a known state, h's included, which only moves when g's Q rises. A
logic model of the netlist picks, for each path and Q edge, the first clock edge where the
launching Q changes from a known value. The deck measures the 50% crossings of the launching
CLK pin and of the capturing pin, each the first one after a quarter period before that edge.

In the clean-clone CI at commit b70d3be (run sky130hd_tt, the transient took 46 CPU-s of ngspice
on this 8-core machine) every path passed:

| Path | Q edge | Clock edge | OpenSTA (ps) | Transient (ps) | Difference |
|---|---|---|---|---|---|
| l1_reg to c1_reg | rise | 1 | 384.1 | 379.0 | +1.35% |
| l1_reg to c1_reg | fall | 2 | 367.7 | 363.9 | +1.04% |
| l2_reg to c2a_reg | rise | 1 | 426.8 | 419.9 | +1.65% |
| l2_reg to c2a_reg | fall | 2 | 386.4 | 382.9 | +0.92% |
| l2_reg to c2b_reg | rise | 1 | 426.8 | 419.9 | +1.65% |
| l2_reg to c2b_reg | fall | 2 | 386.4 | 382.9 | +0.92% |
| l4_reg to c4a_reg | rise | 1 | 513.0 | 502.3 | +2.14% |
| l4_reg to c4a_reg | fall | 2 | 424.7 | 419.9 | +1.13% |
| l4_reg to c4b_reg | rise | 1 | 513.0 | 502.3 | +2.14% |
| l4_reg to c4b_reg | fall | 2 | 424.7 | 419.9 | +1.13% |
| l4_reg to c4c_reg | rise | 1 | 513.0 | 502.3 | +2.14% |
| l4_reg to c4c_reg | fall | 2 | 424.7 | 419.9 | +1.13% |
| l4_reg to c4d_reg | rise | 1 | 513.0 | 502.3 | +2.14% |
| l4_reg to c4d_reg | fall | 2 | 424.7 | 419.9 | +1.13% |
| c1_reg to g_reg | rise | 2 | 384.1 | 379.0 | +1.35% |
| c1_reg to g_reg | fall | 3 | 367.7 | 363.9 | +1.04% |
| g_reg to h_reg (clock) | rise | 3 | 385.7 | 380.3 | +1.42% |
| h_reg to ch_reg | rise | 6 | 388.2 | 396.0 | -1.98% |
| h_reg to ch_reg | fall | 8 | 371.6 | 379.5 | -2.07% |

The worst error is 2.14% (l4 to c4a, rising Q), against the 10% limit. OpenSTA is
pessimistic by 0.9 to 2.1% on the paths from clk, and 2.0 to 2.1% optimistic on h to ch,
whose clock slew comes from g's written rise transition through the RC net. A transition table
50% too high moves that path from -2.0% to +2.4% and passes, because a clock slew of about 120 ps enters the
clock-to-Q delay only weakly (a scratch copy of the Liberty with both transition tables scaled
by 1.5, timed against the same transient). The check bounds arrivals, so a transition table is
caught only where its error moves an arrival by 10%. That case stays on the pending list as
`blameshift:paths:transition_table`, with its test as a listed miss.

A scan flop's next state depends on the scan enable, and `dfflibmap` refuses it ("D flip-flops
are not supported"). For such a library the check takes Yosys's generic flops of the same design
(`sta/map.tcl` with `MAP=generic`), writes them as instances of the scan flop with the pins tied so that the next
state is D and any clear or preset is off (the scan enable and scan data at 0), and has Yosys
read that netlist with `read_liberty -lib` and `hierarchy -check` (`sta/read_structural.tcl`)
before OpenSTA times it. The ties are found from the Liberty's own `next_state`, `clear` and
`preset`. `tests/test_paths.py` runs this path on `tests/cases/library/scan_flop.lib`, a
library of one scan flop whose values are made up.

## Energy method

Internal power is not characterised yet (`blameshift:power`), but the way we will take energy
from a transient is checked now against "Find the Missing Femtojoules", whose shipped clock
driver (W_N = 8 µm, W_P = 16 µm at 0.15 µm) drives 60 fF at 100 MHz with 2 ns input edges at
tt and 27 °C. `blameshift check energy` (`decks/energy.sp`) simulates that bench through the
pool. The energy a cycle is the supply's charge from 11 to 21 ns times 1.8 V, and the load's
part is the charge into the load over the half cycle in which it rises, times 1.8 V. Both must
be within 1%, the first of the document's 421.3 fJ and the second of C·VDD² = 194.4 fJ. The
output edges are printed beside the document's figures and are not gated.

| Figure | Ours | Against | Difference |
|---|---|---|---|
| energy a cycle | 421.29 fJ | 421.3 fJ | -0.004% |
| load's part | 194.40 fJ | 194.4 fJ | -0.002% |
| rise, 20% to 80% | 196.35 ps | 196.3 ps | +0.025% |
| fall, 80% to 20% | 166.22 ps | 166.1 ps | +0.075% |

These are from `make checks` in the clean-clone CI at commit 74745f4 (one transient, 9.5 CPU-s on
this 8-core machine).

## Budget

The pool counts the CPU time of each ngspice run from the process's own resource usage, and
`.ci/run` prints it per stage and per kind of deck. A full library is built by `make library`
outside CI, and CI builds the fixed sample of each written cell from a cold cache. The one hard
line is the whole CI within 45 minutes on the developers' 8-core machine. The figures below are
from the clean-clone CI at commit f82bc37 on this 8-core machine, which passed in 1,505 s of wall
time. The sky130hd chain (sample, monitors, proof work, checks) ran on 3 workers beside the
sg13g2 sample on 5, and the sg13g2 checks then had all 8.

| Stage | Transients | CPU-s | Wall s |
|---|---|---|---|
| dfxtp_1 sample: constraints on the 3 by 3 grid with 36 unequal-slew knees, clock-to-Q 3 by 3, capacitance, pulse widths | 1,067 | 494 | 205 |
| dfxtp_1 sample: written and mixed pairs, table entries | 105 | 50 | 18 |
| dfrbp_1 sample: constraints | 854 | 2,132 | 611 |
| dfrbp_1 sample: clock-to-Q and Q_N, capacitance, pulse widths, clear and preset, recovery and removal, RESET_B pulse | 566 | 1,196 | 353 |
| dfrbp_1 sample: recovery and removal entries | 18 | 27 | 7 |
| proof work (dfxtp_1): whole contour, sensitivities, gear, three candidates, two replays | 2,027 | 655 | 291 |
| own checks, dfxtp_1: contour, off grid at two triples, timed paths | 1,209 | 455 | 172 |
| own checks, dfrbp_1: its whole contour, contour check | 862 | 1,799 | 303 |

That is about 6,810 CPU-s (114 CPU-minutes) of ngspice. The unit tests took 46 s and the two
`signoff run` calls with the 11 fault copies about 170 s. A dfrbp_1 constraint probe at 2.5 ps
costs 2.35 CPU-s here against 0.45 for a dfxtp_1 probe at 5 ps. The full runs of this work, on
the same machine, took 5,207 constraint transients and 2,118 CPU-s for dfxtp_1 (run sky130hd_tt,
3 workers) and 4,017 transients and 8,897 CPU-s in all for dfrbp_1 (run sg13g2_typ, 5 workers
beside it, and 18 transients more for the two removal rays traced again at 1.25 ps), and their checks in full 2,416 transients for dfxtp_1 and, for dfrbp_1, 862 for the
contour run and check and 1,061 transients and 2,801 CPU-s for the off-grid check whose misses left its setup
and hold out.

## Monitor readings

`blameshift monitor` writes one deck per model set. Its gate source sweeps from 0 V to the
kit's nominal supply in 1 mV steps, every model and size sits on it twice (V_DS = 0.1 V
and the nominal supply), and a `.control` block prints the drain currents to 12 digits.
Python reads the threshold, the current factor and DIBL from them, so the reading can be
tested on a hand-made sweep. A crossing outside the sweep, or at its last point, fails
rather than returning an end of the sweep. sky130hd needs one deck of 10 sweeps and sg13g2
one of 8, and the decks go through the same pool and cache as the cell decks.

Where this differs from the architecture:

- special_nfet_01v8 is read at 0.415/0.15 µm. Its widest bin is 0.39 to 0.42 µm, and
  ngspice excludes the upper edge of a bin, so 0.42 µm stops the run. The cells draw the
  device at 0.36 µm, which lies in the other bin and is read with the cell sizes.
- The sg13g2 devices are read with `pre_layout=0`, as the extracted cells carry them.
  The flag moves the overlap and charge parameters only, so the DC readings hardly see
  it, and a gate-charge test holds the wrappers to it instead.
- DIBL is computed from the two thresholds as printed (to 1 µV), so it can be redone by
  hand from the table to its last digit.

The bench of "Which Parameter Bent the Curve" is run by `blameshift monitor --document`
at 27 °C on the 4/0.3 µm nfet_01v8, with the gate-shift and coupling candidates standing
for its second and third examples. Every figure agrees with the document within one unit
of its last printed digit (`doc/monitors.md`, run document).

## Candidates and wrappers

A candidate is a TOML file with the kit it is for and any of these changes:

| Key | Change |
|---|---|
| `[library]` path, section | another library file or section in place of the corner's |
| `[[replace]]` kit_file, file | a kit file read from the candidate's file, wherever it stands on the include chain |
| `options` | ngspice simulator options that can change a result, such as `method=gear`, each checked by name because ngspice takes a misspelt one silently |
| `[[knob]]` kind, models, size | `gate_shift` (V), `drive_scale` (fraction of the channel current) or `coupling` (k) on the named models |

For `[[replace]]` the model set walks the corner's include chain as ngspice reads it and
writes every file above the replaced one into `build/overlay/`, with each reference made
absolute. A kit file that the chain never reads fails the run, so a patch that cannot
reach the simulator is never reported as "nothing moved". Knob sizes are threshold
magnitudes, so on a PMOS the gate source and the coupling take the other sign. A wrapper
declares every parameter of the kit's subcircuit (its `.subckt` line and the `.param`
lines of its body) with the kit's own default and passes each one on, and it holds only
the sources of the knobs that the candidate uses. Two processes must not share a worker
folder, so each worker folder is locked while a deck runs in it.

A knob candidate reaches the cell decks through a renamed copy of the extracted netlist,
written under its content hash in `build/netlists/`, in which every device line of a
knobbed model calls its wrapper. The model subset is still cut for the kit's own names,
because the wrappers call the kit's subcircuits. A zero-size wrapper in a cell deck is held
to a stated transient tolerance rather than to every digit (row V1).

## Whole contour at the proof slew pair

`blameshift characterize --proof-only` traces the proof slew pair alone (the middle of the
constraint grid, 0.5 ns clock and data slews on sky130hd) and adds three branch rays a side
of each D edge to its asymptotes and knee. A setup-branch ray searches s at a fixed h, and a
hold-branch ray h at a fixed s. Their lines lie 1.5, 2 and 4 knee distances from the
asymptote (the knee lies one knee distance from both), rounded to 0.01 ps, so a candidate
can trace the very same lines. At 0.5 ns slews the contour of dfxtp_1 is far from an L.
It runs almost straight from the setup branch to the hold branch, and reaches its
asymptotes between two and four knee distances out. The lines at 1.5 and 2 knee distances
stay inside the bend, and the line at 4 marks the corner where the contour has joined its
asymptote. Without it, the refinement below had to halve the 2 ns segment from the far
edge down to the bend, and the rising-D hold side was still unrefined after four passes.

The whole contour runs from the setup asymptote's point (s_inf at h = F) through the setup
branches, the knee and the hold branches to the hold asymptote's point (h_inf at s = F).
Segments up to the knee lie on the setup side and are crossed by rays at a fixed h, the
others by rays at a fixed s. Each segment is refined by a ray through its middle, on a line
rounded to 0.01 ps. Where the straight segment misses the new point by more than half the
accuracy bound (the larger of 1 ps and 2.5% of the point's free coordinate), the point
joins the contour as a branch ray and both halves are tested in the next pass, for
`contour_passes` passes (`configs/`). A ray whose point the segment already held is kept
in `contours.csv` as a midpoint ray, outside the contour. A segment that still misses after
the last pass stands in `signoff/pending` as `blameshift:contour:refinement:CELL/EDGE/SEGMENT`,
which `blameshift check contour --pending` enforces.

A candidate run names its baseline with `--base`. Its rays then start from the baseline's
zeros with the 10 ps first step, its knee starts from the baseline's knee distance, and it
traces the baseline's branch lines, those that the refinement added included, so the two
runs stay paired point by point. A candidate is not refined again. `--no-branches` leaves the branch rays out, for the
candidates whose knees and asymptotes are all that is judged. The run folder also holds
`monitors.csv` of its own model set, so a diff can read the device quantities of both.

## Sensitivities

`blameshift sensitivity --run BASE` measures the sensitivities of a proof-only baseline.
Each monitor model gets three knobs, each applied up and down, written as candidate files
into the run folder:

| Quantity | Knob | Size |
|---|---|---|
| threshold | gate shift | ±2 mV |
| current factor | drive scale | ±1% |
| DIBL | drain-gate coupling | ±0.002 (±2 mV/V) |

M holds half the difference of each knob's up and down monitor readings, taken at each
model's drawn length and the widest width read there (4 µm for nfet_01v8 and
pfet_01v8_hvt, 0.415 µm for special_nfet_01v8), not at the cell's own widths (row G8).

R needs no new search. For each knob, sign and D edge the reference clock-to-Q is run once,
and each asymptote and knee zero of the baseline gets one probe. While the latest probe's
excess puts the knob's zero more than 0.01 ps away, a further probe goes where the probes so
far put it, up to four a ray: by the ray's slope after one (the secant of the bracket ends,
in `contours.csv`), by the secant after two, and by the inverse quadratic through the three
of least excess after that. Half the difference of the up and down moves is the
response, so the terms of even order and the wrapper's own offset cancel. A knob also moves
both asymptotes, and with them the diagonal that the knee lies on, so the knee's move is
solved from its move along the fixed knee ray, the slope there split into its s and h parts
by the contour's direction (the chord between the two inner branch points), and the knob's
own asymptote moves. With E_s ds + E_h dh = -ΔE and ds - dh = Δs_inf - Δh_inf this gives
ds = (ΔE - E_h (Δs_inf - Δh_inf)) / g, where g is the excess slope along the knee ray. The
branch rays get no response, so the diff gives their moves without shares
(`blameshift:diff:branch_shares`). The sensitivity of a figure to each quantity is
J = R M⁻¹, and the diff refuses an M whose condition number is over 100 with each quantity
scaled by its resolution. The three knobs of one model move the contour in nearly the same
pattern, so the monitor readings, more than the contour, decide which quantity of a model
is blamed (review row H9).

The knob sizes and the two probes come from the shape of the excess. The pass rule puts the
zero in its steep part, close to the point where the flop no longer captures. Along the
falling-D knee ray of run sky130hd_tt_proof the excess runs as below
(`studies/excess_curve.py`), far from linear beyond a few tenths of a picosecond.

| Offset toward passing (ps) | +10 | +2 | +0.5 | +0.25 | 0 | -0.25 | -0.5 | -1 |
|---|---|---|---|---|---|---|---|---|
| Excess (ps) | -42.96 | -34.39 | -17.58 | -9.98 | +0.50 | +16.44 | +44.99 | Q never switched |

While this stage was built, four other schemes were run on run sky130hd_tt_proof and dropped:

| Knobs | Probes a ray | Outcome |
|---|---|---|
| 10 mV, 5%, 10 mV/V, one way | one | Q never switched at the falling-D hold-branch zero under the PMOS threshold knob |
| 1 mV, 0.5%, 1 mV/V, one way | one | J Δq missed the searched moves of the proof candidates by up to 17% (threshold) and 27% (coupling), rows G6 and G7 |
| 5 mV, 2.5%, 5 mV/V, up and down | two | Q never switched at the falling-D knee under the PMOS current factor knob turned down |
| 2 mV, 1%, 2 mV/V, up and down | two | the PMOS threshold column of J put the falling-D knee 2.9 ps from its corner against 1.0 ps searched at +20 mV, because two probes do not follow the excess there (row H1) |

With the scheme in use, the stage that probes the knobs at the zeros took 298 transients in
the clean-clone CI at commit b4e3f6d, and J Δq of the proof candidates is within 0.6 ps of
every searched move (runs proof_threshold, proof_coupling and proof_pmos_threshold against
run sky130hd_tt_proof). One point misses the
residual rule below and is a listed miss: rising-D s_inf of the PMOS case, -0.221 ps on a
1.219 ps move against a bound sum of 0.155 ps.

One knob is searched again in full at 10 mV (the nfet_01v8 threshold, asymptotes and knees
from the baseline's zeros), and J Δq of its measured quantity changes must match each
searched move within the two runs' bound sum. All 8 figures agree, the largest difference
being 0.135 ps against 0.228 ps (rising-D h_inf). The knee's s and h differ by the
asymptotes' moves, so these are 6 independent numbers. The moves are 0.06 to 4.3 ps, so the
check would see a factor of two or a swapped sign at the 6 figures whose move is past twice
the bound sum. The check first caught a transposed M in the diff's solve of J, which had passed
a unit test built from the same wrong formula (row G2).

## Blame and the diff

`blameshift diff BASE CAND` pairs the two runs' figures (s_inf, h_inf, the knee's s and h,
and the branch rays) point by point and refuses runs of different kits, corners or
settings, a model file whose hash no longer matches its manifest, and branch rays traced on
different lines. A point moved when its change is past the sum of its two bounds. An
unmet point is never taken as not moved. A quantity moved past 1 mV, 0.5% or 1 mV/V. Each
moved quantity gets the share J Δq of a point's move, the largest share is blamed, two
shares closer than the point's bound sum are a tie, two shares of opposite sign that are
each larger than the move are opposing and blame neither, and the residual is the move less
the shares. A moved point with shares is explained when its residual is within its bound sum
or 10% of its move, whichever is larger. The report counts the points that are not, and their
blame is a lead rather than a finding. The report (`report.md`), `diff.csv`, `quantities.csv` and `contours.png` go into
the candidate's folder. `doc/blame_tt_sf.md` is the report of the sf section against tt,
for reading.

## Replay

The linear shares are taken at 4 µm wide monitors with knobs of 2 mV, 1% and 2 mV/V. A model
drop moves the cells' narrow devices much further, so in the sf report they explained none
of the moved points. The replay removes both limits. Each extracted cell is read at every
W/L it draws (the `cell` rows of `monitors.csv`), and at each of those sizes we solve the
knob sizes that make the wrapped baseline device read the candidate's threshold, current
factor and DIBL there:

1. M at each size is read with every knob kind applied up and down at 2 mV, 1% and 2 mV/V
   on all models at once (six monitor model sets, each with the cell sizes).
2. The first step is M⁻¹ Δq at each size. M is refused when its condition number, with each
   quantity scaled by its resolution, is over 10⁴, and a size past a knob's range
   (0.2 V, 0.5, 0.2 V/V) fails with the size named.
3. The baseline is read again with the first sizes, and one correction M⁻¹ (Δq − reached)
   is added. The final sizes are read once more, and `solve.csv` holds, for each size and
   quantity, the change wanted, reached after the first step and reached at the end. A size
   that misses by more than 1 mV, 0.5% or 1 mV/V is printed and marked, never dropped.

The sizes go into a candidate file whose `[[knob]]` entries carry `w_um` and `l_um`, and the
renamed netlist passes each device line its own sizes. The replay is traced at the proof slew
pair on the baseline's lines, starting from the candidate's zeros. With `--singles`, one more
replay is solved and traced for each quantity of one model that moved at the monitor size or
at any cell size, with the other two quantities of that model held and the other models left
alone. Their moves are the replay shares, and the full replay's move less their sum is the
interaction. `replay.json` records the digests of both runs' manifests, and the diff refuses a
replay of another baseline or candidate.

A knob candidate's replay is the same change as the candidate, so it must reproduce every
move within the bound sum of the two runs. In `make proof` of the clean-clone CI at commit
74745f4 (8-core machine, cold cache; the first replay reads M, the second finds it in the cache):

| Candidate | Points | Largest residual | Transients | CPU-s of ngspice |
|---|---|---|---|---|
| NMOS threshold +20 mV | 8 | 0.003 ps | 249 (41 constraint, 208 monitor sweeps) | 69 |
| PMOS threshold +20 mV | 8 | 0.036 ps (falling-D knee s) | 71 (39 constraint, 32 monitor sweeps) | 58 |

Every size of both solves reached its change at the first step (a pure gate shift of 20 mV
moves only the threshold). The rising-D setup asymptote of the PMOS case, which the linear
shares miss by 0.221 ps (`blameshift:proof:pmos_threshold:...`), is reproduced to 0.001 ps.
`tests/test_replay_point.py` bisects the falling-D setup asymptote of that replay again in
decks that the test writes itself, apart from the deck templates and the renamed netlist, with
the solved gate shift on each PMOS line, and finds the baseline's and the replay's zeros within
their bounds and a quarter picosecond. CI runs it on the fresh PMOS replay after `make proof`.

The sf section of the same library is the nearest real model drop we have (`make blame-sf`,
runs sky130hd_tt_sf_proof and sky130hd_tt_sf_proof_replay on sky130hd_tt_proof, made in this
checkout outside CI and made again from the cache with the code of commit 74745f4, which wrote
the same report). Its threshold changes at the cells' sizes run from -168.9 mV (special_nfet_01v8
at 0.36/0.15 µm) and -113.8 mV (nfet_01v8 at 0.42/0.15) to +143.9 mV (pfet_01v8_hvt at
0.42/0.15), where the 4 µm monitors read -127.1, -42.4 and +74.9 mV. Every size reached its
three changes within 0.001 mV, 0.001% and 0.001 mV/V after the correction. The first step
alone missed by up to 2.16 mV, at special_nfet_01v8, whose current factor also moves by
+33.3%.

| Attribution | Points explained | Largest residual left |
|---|---|---|
| linear shares (asymptotes and knees only) | 0 of 8 | -78.7 ps of -130.5 ps (rising-D hold asymptote) |
| replay | 31 of 40 | -7.26 ps of +69.14 ps, past 6.91 ps (falling-D first hold branch) |

The largest replay residual of all is -8.12 ps of +82.03 ps, on the falling-D hold branch at
line 9, which is within a tenth of its move. The nine points that the replay leaves unexplained
stand in `signoff/pending` as `blameshift:replay:sf:CELL/EDGE/FIGURE`, and `make blame-sf`
fails when one is not listed or a listed one is explained. Four of them are the rising-D setup
asymptote and the setup branches that lie on it, where the replay moves 34.5 ps of the
candidate's 40.2 ps. The
largest single-replay shares there belong to special_nfet_01v8's threshold (-27.8 ps of the
branch at line 3). The three quantities leave out what sf also changes, such as junction and
overlap capacitance, and the residuals are that part. The seven single replays and the full
one took 3,957 transients and 3,322 CPU-s of ngspice on this 8-core machine in the first,
uncached run, monitor sweeps included.


## Proof cases

`make proof` runs the proof cases on dfxtp_1 at the proof slew pair, and `.ci/run` runs it
from a cold cache. A point that misses its expectation and stands in `signoff/pending` as
`blameshift:proof:CASE:CELL/EDGE/FIGURE` is a listed miss, and such a row under which nothing
misses fails the case. Each case is a candidate, a diff against the baseline and an
expectation file in `tests/cases/proof/`:

| Case | Candidate | Traced | Must show |
|---|---|---|---|
| threshold | gate shift +20 mV on nfet_01v8 and special_nfet_01v8 | asymptotes and knees | every moved point blamed on a threshold and explained (below), both NMOS thresholds +20 ± 1 mV, their current factors within 0.5% |
| coupling | drain-gate coupling 0.02 on both NMOS models | asymptotes and knees | every moved point blamed on DIBL and explained, both NMOS DIBL +20 ± 1 mV/V |
| PMOS threshold | gate shift +20 mV on pfet_01v8_hvt | asymptotes and knees | every moved point blamed on a threshold and explained, the PMOS threshold +20 ± 1 mV, its current factor within 0.5% |
| gear | `.options method=gear` | whole contours | no point moved, none unmet, no quantity moved |

With `explained = true` every moved point must be explained. That is what makes a wrong J
visible. With the threshold and DIBL
columns of M swapped, every moved point is still blamed on a quantity of the right kind,
because only that kind moved, but the residuals grow to twice the blamed shares, and with
the threshold column of J doubled the residuals are as large as the moves (faults
`m_columns_swapped_*` and `j_column_doubled`).
