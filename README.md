# blameshift

blameshift characterises flip-flops at transistor level with ngspice and writes Liberty
that OpenSTA and Yosys read. For each flop it traces the interdependent setup-hold contour
at a fixed clock-to-Q push-out by a search along rays, and writes setup and hold from one stated
point on that contour, the diagonal knee. Every number in a written library comes from
the project's own ngspice runs on the netlist that `signoff extract` writes from the kit's
layout. The kit's own Liberty is only read by sign-off, as an independent reference.

The cells through the flow are sky130_fd_sc_hd__dfxtp_1 at sky130hd tt (tt_025C_1v80, 1.8 V,
25 °C, `libs.tech/combined/sky130.lib.spice` section tt) and sg13g2_dfrbp_1 at sg13g2 typ
(typ_1p20V_25C, 1.2 V, 25 °C, `cornerMOSlv.lib` section mos_tt with PSP through OSDI). The
monitor transistors of both kits are read as well. A diff of two runs puts every contour move of
dfxtp_1 beside the device quantities that moved. The cells not built yet are listed in
`signoff/pending`.

## Set-up and use

Two commands set up a fresh machine (ngspice 45, the sky130A PDK under `$PDK_ROOT`,
OpenSTA as `sta`, Yosys and `signoff` are expected to be installed already):

    apt-get update && apt-get install -y patch make rsync
    python3 -m pip install -e ".[test]"

One command runs the main job, the CI sample: a fixed sample of dfxtp_1 at tt characterised into
`build/runs/sky130hd_tt_ci/` at the time steps that the committed full run recorded, written to
`build/lib/sky130hd_tt_ci/`, every pair and entry of its tables simulated, and every point compared
with the full run's:

    make sample

One command passes the tests:

    make test

`make library` builds the full library (`lib/sky130hd_tt/`, committed with its points file) and runs
our own accuracy checks on it in full, `make sample-library` writes the sample into
`lib/sky130hd_tt_ci/`, `make report` writes the run's short report and `doc/monitors.md` to `doc/`,
`make proof` runs the proof cases of the diff (below), `make rule-study` compares the
written-point rules (`doc/rule_study.md`), and `make signoff` runs the sign-off. `KIT=sg13g2`
selects the second kit in each. The package needs numpy and matplotlib from PyPI, and the tests
need pytest.

## Full libraries and CI samples

A full library with its checks in full takes one to several CPU-hours of ngspice (run sg13g2_typ
alone 148 CPU-minutes on this 8-core machine, `doc/method.md` "Budget"), so CI builds a fixed sample
of every written cell instead and signs off the committed full libraries. A sample (`configs/KIT_CORNER_ci.toml`) holds the constraint grid's smallest and largest
clock and data slews and the proof slew pair with every unequal-slew knee among them, a 3 by 3
clock-to-Q grid, and every other arc kind at the same slews.

| File | Written by | Judged by |
|---|---|---|
| `lib/KIT_CORNER/CELL.lib` | `make library` | `signoff run` in every CI, and our own checks (in full by `make library`, two off-grid triples and the contour at the proof slew pair in CI) |
| `lib/KIT_CORNER/CELL.points.csv` | `make library` (`python3 -m blameshift.points write`) | read by the sample and by the off-grid check in CI |
| `lib/KIT_CORNER_ci/CELL.lib` | `make sample-library` | `[[rebuilt]]` against the sample that CI builds from a cold cache |
| `doc/checks_RUN.md` | `make library` | the short report of our own checks in full |

The points file holds each ray's zero, bound and final step, each bounded arc's value, bound and
step, and each written entry's interpolation guard. The sample traces each ray at the step recorded
there, and `python3 -m blameshift.points compare` then requires every sample zero within the sum of
the two bounds of the full run's zero, before the guard and the rule's maxima, every bounded arc
within the sum of its bounds, and every delay, transition and capacitance within 1% of the full
library. A point missing on either side fails. A committed library that the code no longer
reproduces therefore fails CI.

## Sign-off

The project needs the `signoff` command. `signoff run signoff/sky130hd.toml` (and
`signoff/sg13g2.toml` for the second kit's committed library) re-simulates
the written Liberty against ngspice (logic, delays and slews on and off the grid, the
median against the kit's tables, the constraints, pin capacitance) and compares the
committed sample library with the one CI builds. Only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, each
row with its reason, and is not a sign-off. CI prints that list on every run.

## How a run works

A run is named, and its results go to `build/runs/NAME/`: `manifest.json` (kit, corner,
every model file with its content hash, the model subset and the files it came from,
options, settings, stages and the CPU time of each kind of deck), `constraints.csv`
(asymptotes, knees, bounds and written values), `contours.csv` (each ray's bracket,
zero and bound), `arcs.csv` (clock-to-Q, pin capacitance, pulse width) and `samples/`
(the last deck of each kind). The settings per kit and corner are in `configs/`, and the
SPICE templates are in `decks/`. A long run prints a progress line per round on stderr.

The sky130 corner section defines every device of the kit and takes most of a deck's time to read, so
each run writes a model subset for its netlist into `build/subset/`: the corner's
parameters and options and only the subcircuits the cell reaches.
`blameshift equivalence --run NAME` runs the run's last deck of each kind (constraint
probe, clock-to-Q, pulse, capacitance) again with the whole corner section, and every
measurement must agree within 0.01 fs. sg13g2's PSP models load quickly through OSDI, so
that kit reads its corner section as it is.

Decks go through a job pool with a fixed number of workers, one run folder a worker and
one thread an ngspice run, and the pool counts each run's own CPU time. The worker folders
are `build/work/` unless `BLAMESHIFT_WORK` names another, so two blameshift commands that
run at once in one checkout need their own.
`python3 -m blameshift.stages MANIFEST` prints the decks, transients, CPU-seconds and wall
time of each stage. Results are cached under `build/cache/` (or `$BLAMESHIFT_CACHE`) by
the SHA-256 of the deck text with every included file replaced by the hash of its
content, so a changed model file misses the cache even when the deck text is the same.

## Setup and hold

To capture a 1, D rises s before the clock edge and falls h after it (50% points). D is
the sum of two ramps less the supply, clipped to the rails, so a narrow pulse is the runt
the cell would see. A probe passes when Q crosses half supply exactly once, enters the
band within 10% of its new rail no later than the reference's own band entry plus 10% of
the reference's clock-to-Q, and stays in that band to the end of the window. The
reference has both data edges far away. The boundary between passing and failing probes is the contour, and each contour
point carries an error bound of at most 1 ps (bisection, time step and, for a knee, half
its asymptotes' bounds).

Each ray has a time step of its own. Rays start at the kit's step (5 ps on sky130hd, 2.5 ps on
sg13g2), and the time-step term is the shift of the zero when the nearest probes run at half the
ray's step. The rays of the proof slew pair and of the grid's four corners measure their own terms.
Every other ray takes the term of a measured ray of its kind and D edge whose zero is at least as
sensitive to an error of the excess (|du/d excess| at least its own), the least sensitive of those,
and is traced again at that ray's step where it is finer; a ray with no such stand-in measures its
own. A point whose whole bound is over 1 ps is traced again at half its step and measures its own
term at a quarter, at most twice, and a point still over the bound then is unmet and left out.
Each ray's final step stands in `contours.csv` and each point's finest in `constraints.csv`, and
the pairs and pulled-in entries of the written tables run at the finest step of the points that set
them.

The setup asymptote s_inf is the contour's s with the hold edge far away, and the hold
asymptote h_inf is its h with the setup edge far away. The point (s_inf, h_inf) fails,
because the two constraints depend on each other. The knee is the contour point on the
diagonal through (s_inf, h_inf), where the flop pays the same extra setup as extra hold,
moved out along that diagonal by its bound. A knee is found for every clock slew and every
pair of slews of the two data edges, because static timing looks up setup at the slew of
the leading data edge and hold at the slew of the trailing one.

The written rule in force is `largest_knee` (`[constraint] rule` in `configs/sky130hd_tt.toml`):

- setup at a clock slew and data slew is the largest knee s over every slew of the hold edge,
- hold at a clock slew and data slew is the largest knee h over every slew of the setup edge.

A data pulse that is stable from the setup value before the clock edge to the hold value
after it is then captured whatever the slews of its two edges. The rule is pessimistic
where the two edges' slews differ most. At 10 ps clock and data slews the rising-D knee
alone is 104.1 ps setup, but a 1.5 ns hold edge needs 428.5 ps, so 428.9 ps is written
(run sky130hd_tt). The asymptotes and every knee stand in `constraints.csv`. Because the
values are not the one-sided limits, `signoff/sky130hd.toml` declares them in
`[models] differs`, and sign-off still checks that each is long enough.

Two other rules are built (`blameshift/rule.py`). The slow-edge rule writes each setup
entry from the equal-slew knee and raises each hold entry to the largest h that any
setup-edge slew's contour needs at that slew's setup, a bisection in h at fixed s whose
bound adds |dh/ds| times the setup's bound; its mirror does the same with s and h
exchanged. `make rule-study` runs the grid under each rule (`characterize --rule`; the
knees come from the cache) and measures, at the 54 pairs that static timing can form at
the kit's index points, each pair's setup pessimism (the written setup less the s where
that pair's contour crosses the written hold) and hold pessimism, each by bisection and
each checked by simulating the pair pulled in by the figure less and plus 2 ps
(`doc/rule_study.md`, `doc/rule_study.png`). Its objective is the least median setup
pessimism among the rules whose pairs all pass and whose points all meet the 1 ps bound.
The slow-edge rule and the mirror cost less setup pessimism (median 136.9 and 84.6 ps
against 280.5 ps in the study of runs sky130hd_tt_slow_edge, sky130hd_tt_mirror and
sky130hd_tt_largest_knee), but their lines sit on steep parts of the contours and miss the
bound at 397 and 400 of their runs' 588 points, so the largest-knee rule was chosen and is fixed in
the configuration; the miss is listed in `signoff/pending`. A run traces only the
configured rule's points and records the rule, the Liberty writer refuses points of
another rule, and `blameshift diff` refuses runs whose settings differ, so a baseline and
a candidate are never written under different rules.

The rising-D knees give setup_rising `rise_constraint` and hold_rising `fall_constraint`,
and the falling-D knees give setup_rising `fall_constraint` and hold_rising
`rise_constraint`. In the constraint tables index_1 is the clock slew
(`related_pin_transition`) and index_2 the data slew (`constrained_pin_transition`). Both
axes hold the kit's index points (0.01, 0.5 and 1.5 ns) and the points that the grid's
refinement added (0.1325, 0.255 and 1 ns). The rule is one function (`blameshift/rule.py`),
which the writer and the off-grid check both call. Static timing interpolates the tables
bilinearly, which runs below the rule where it is concave in a slew, so each entry is raised
by an interpolation guard that the grid study measured around it
(`configs/sky130hd_tt_guard.json`).
After the file is written, each pair that static timing can form from it, at equal and at
unequal data slews, is simulated together, and the command fails if one does not pass.

The minimum pulse width of CLK (high and low, at each clock slew) is the narrowest pulse
that still captures by the same rule, searched for capturing a 1 and a 0, and the wider of
the two is written with its bound added. Each setup and hold entry is also compared with
the knee that sets it: it must equal that knee, and the knee pulled 2 ps in along the
diagonal must fail (a line point of a line rule is pulled in along its free axis), so an
entry is shown to be no longer than its own contour needs.

## Second kit: sg13g2_dfrbp_1

`make library KIT=sg13g2` extracts sg13g2_dfrbp_1 with `signoff extract signoff/sg13g2.toml`
(the kit's layout with C parasitics, `pre_layout=0` on every device, taken as signoff writes
it), characterises it at typ (`configs/sg13g2_typ.toml`: 1.2 V, 25 °C, the PSP models through
OSDI) and writes `lib/sg13g2_typ/`; `make signoff KIT=sg13g2` runs `signoff/sg13g2.toml`. The
method is dfxtp_1's with the written-point rule in force, RESET_B held high for the clocked
arcs and Q_N on a node of its own, plus the arcs of the active-low reset: clear and preset,
recovery and removal against the clock, the low pulse width of RESET_B and its capacitance
(`doc/method.md`, "Asynchronous reset"). The PSP decks need a 2.5 ps maximum step, because at
5 ps the hold asymptote's time-step term at the slowest data slew was 1.60 ps (rising D) and
2.35 ps (falling D), past 1 ps (`studies/packing.py` at the 18.6 ps clock and 2.5074 ns data
slew pair).
CI runs `signoff run signoff/sg13g2.toml` on the committed full library and builds the fixed sample
of `configs/sg13g2_typ_ci.toml` beside the sky130hd one.

The setup and hold tables are left out of this library (`[constraint] left_out`). On the kit's
unrefined 4 by 4 grid our off-grid check found 10 of the 16 entries at its four slew triples short
of the rule recomputed from direct knees, the worst by 36.3 ps (`make library-checks KIT=sg13g2` on
run sg13g2_typ), and the grid study's first pass found every interval of both axes missing; they
stay out until a full run on the refined grid passes that check. Recovery and removal are written
on a grid of their own (`[reset]`: 9 clock by 8 RESET_B slews, refined by `make
reset-grid-study`), each entry raised by its interpolation guard, and our off-grid check reads them
against a direct bisection and simulates the release at the table's value, in CI too. What else is
not built for this cell and kit stands in `signoff/pending`.

## Monitor readings and candidates

`blameshift monitor --kit KIT --corner CORNER` reads every MOS model that the kit's
first-release cells use, the way "Which Parameter Bent the Curve" reads its monitor
transistor, into `build/runs/KIT_CORNER/monitors.csv`:

| Quantity | Reading |
|---|---|
| threshold | V_GS at 0.25 µA per µm of width, V_DS = 0.1 V |
| current factor | the largest dI_D/dV_GS from 0 V to the nominal supply, V_DS = 0.1 V |
| DIBL | threshold shift from V_DS = 0.1 V to the nominal supply, per volt |

Each model is read at 4/0.3 µm, at its widest width up to 4 µm at the drawn length, and, with
`--netlist FILE` (`make monitors` passes the extracted dfxtp_1), at every W/L that the cells
draw. The `geometry` column of `monitors.csv` says which (`monitor`, `cell` or both). The
linear attribution of the diff reads the monitor rows, and the replay the cell rows.

A candidate is a TOML file (examples in `tests/cases/candidates/`) that changes the model
set: another library or section, kit files replaced wherever they stand on the include
chain, extra ngspice options, or knobs on named models (a gate shift in volts, a drive
scale as a fraction of the channel current, a drain-gate coupling k). `--candidate FILE`
reads the candidate's model set instead of the corner's. The knobs live in wrappers
generated from each kit model's own parameter list. A knob of size zero reproduces the
kit's device exactly in the monitor decks and within 0.01 ps of clock-to-Q in a cell deck,
whose device lines call the wrappers through a renamed copy of the extracted netlist. A
`[[knob]]` that adds `w_um` and `l_um` applies only to the devices of that size, whose lines
then pass their own sizes to the wrapper. `doc/monitors.md` holds the readings of both kits and the document's
three examples recomputed.


## Blame

`blameshift characterize --proof-only --run BASE` traces the whole contour of each cell at
the proof slew pair (the middle of the constraint grid): asymptotes, knee and three branch
rays a side of each D edge, refined where the straight segments between them miss the
contour (below). `blameshift sensitivity --run BASE` then measures the sensitivities there:
nine knobs on sky130hd (threshold, current factor and DIBL of nfet_01v8,
special_nfet_01v8 and pfet_01v8_hvt), their monitor readings M and the contour response R,
with one knob searched again in full as a check. A candidate is traced from the
baseline's zeros with

    blameshift characterize --proof-only --candidate FILE --base BASE --run CAND
    blameshift diff BASE CAND

and the diff writes `report.md`, `diff.csv`, `quantities.csv` and `contours.png` into the
candidate's folder. A point moved when its change is past the sum of its two bounds, and a
quantity when its change is past 1 mV, 0.5% or 1 mV/V. Each moved quantity gets the share
J Δq of a point's move with J = R M⁻¹, the largest share is blamed, and the residual is
printed beside it. A point is explained when its residual is within its bound sum or 10% of
its move. `make proof` runs the proof cases (NMOS threshold +20 mV blamed on the threshold,
NMOS drain-gate coupling 0.02 blamed on DIBL, PMOS threshold +20 mV blamed on the threshold,
gear moving no point), each judged by `blameshift diff --expect` against a file in
`tests/cases/proof/`. `doc/method.md` gives the method and its figures.

The linear shares serve small moves. For a real model drop we replay the candidate's
measured changes on the baseline's devices:

    blameshift replay BASE CAND --singles
    blameshift diff BASE CAND --replay CAND_replay

At every W/L that the cells draw, the knob sizes are solved so that the wrapped baseline
device reads the candidate's threshold, current factor and DIBL there (a step through that
size's own M, then one correction from a fresh reading), and the contour is traced again
from the candidate's zeros. `solve.csv` in the replay's folder holds each size's wanted and
reached changes. With `--singles`, one replay for each moved quantity of one model gives
that quantity's share. The diff then adds, for every point, the replay's move, the residual
(candidate move less replay move), each single replay's share and the interaction (the full
replay less their sum). A point is explained by the replay when the residual is within the
bound sum of the candidate and the replay or 10% of the move, and the blamed quantity is the
one with the largest replay share. `make proof` replays the NMOS and PMOS threshold
candidates (`make replay-proof`), which must reproduce their candidates' moves within the
bound sums at every point. `doc/blame_tt_sf.md` is the report of the sf section against tt
with its replay (`make blame-sf`), for reading.

## Accuracy against direct runs

Two checks of our own bisect rays afresh through points that no search of the run placed,
and compare the direct zero with what the run gives there. A point fails when its error plus
the direct run's own bound is over the larger of 2 ps and 5% of the direct value. `make library`
runs both in full on the committed library, and CI runs a fixed subset (`make checks`: the contour
check at the proof slew pair and the committed full library at the sample configuration's two
off-grid triples, the full grid's figures read from its points file), which fails CI when a point
misses.

| Command | Points | Compared with |
|---|---|---|
| `blameshift check contour --run BASE` | one third and two thirds of each segment of the refined whole contour at the proof slew pair, on rays of the segment's own kind | the straight segment; one point is also simulated 2 ps to each side of its zero, which must fail and pass |
| `blameshift check offgrid --run RUN --lib DIR` | the slew triples of `[check] offgrid` in `configs/`, off the grid in both axes | asymptotes and knee: the grid's interpolation; written entries, looked up as static timing reads the Liberty: the written rule recomputed there from direct knees, never below it; the written pair there, simulated together, must pass |

The whole contour is refined before it is checked. A ray through the middle of each
segment is bisected, and where the segment misses the new point by more than half the
bound (2.5% or 1 ps) the point joins the contour and both halves are tested again, for
`contour_passes` passes. A segment still missing then stands in `signoff/pending` as
`blameshift:contour:refinement:CELL/EDGE/SEGMENT`. The constraint grid was refined in the
same way, by `make grid-study` (`blameshift grid`), which recomputes the written rule at the
middle of every interval of each axis from direct knees. The index it gave is fixed in
`configs/`, its first pass on that index gives the interpolation guard, and `doc/method.md`
gives the points added and the misses that needed them. Intervals that still miss stand in
`signoff/pending` as `blameshift:grid:CELL/AXIS/LOW-HIGH`. A cell with a reset has its recovery and
removal grid refined the same way, alone by `make reset-grid-study KIT=sg13g2`, which also
writes their guard (`[reset] guard`).

## Timed paths

`make paths` (`blameshift check paths --run RUN --lib DIR`) times a small design of flops alone,
`tests/cases/designs/paths.v`, with every written Liberty. Yosys maps it with `dfflibmap`
(`sta/map.tcl`), and the check fails unless the mapped netlist holds all 13 flops and Yosys printed
no warning. We write the design's SPEF and SDC from `tests/cases/designs/paths.toml`, and OpenSTA
(`sta/paths.tcl`) reports every launch and capture pair for both Q edges, writes the SDF and reads
it back. Any warning or error from OpenSTA fails the check. The same netlist, with the extracted
cells and the same RC on every net, is simulated in one transient, and each path's arrival from
the launching CLK pin to the capturing D pin must agree with OpenSTA's within 10%. It runs in CI
as part of `make checks`, and `doc/method.md` gives the design and every path's figures.

A scan flop's library cannot be mapped by `dfflibmap`, so its design is written structurally from
Yosys's generic flops, with the scan enable and scan data tied low, and read with
`read_liberty -lib` and `hierarchy -check` (`sta/map.tcl` with `MAP=generic`, `sta/read_structural.tcl`). That path
is tested on a made-up scan-flop Liberty in `tests/cases/library/`.

## Energy method

`blameshift check energy --run energy_method` (also in `make checks`) simulates the clock driver
of "Find the Missing Femtojoules" and requires its energy a cycle within 1% of the document's
421.3 fJ and the load's part within 1% of C·VDD², the method that internal power will use.
