# Characterisation flow for the committed full libraries and the CI samples. KIT=sg13g2 selects the
# second kit's runs, configurations, cells and library folders.
PYTHON ?= python3
# A check piped into tee must still fail the target.
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
KIT ?= sky130hd
ifeq ($(KIT),sg13g2)
RUN ?= sg13g2_typ
CONFIG ?= configs/sg13g2_typ.toml
SAMPLE_CONFIG ?= configs/sg13g2_typ_ci.toml
CELLS ?= sg13g2_dfrbp_1
LIBRARY ?= sg13g2_typ
GUARD ?= configs/sg13g2_typ_guard.json
RESET_GUARD ?= configs/sg13g2_typ_reset_guard.json
else
RUN ?= sky130hd_tt
CONFIG ?= configs/sky130hd_tt.toml
SAMPLE_CONFIG ?= configs/sky130hd_tt_ci.toml
CELLS ?= sky130_fd_sc_hd__dfxtp_1
LIBRARY ?= sky130hd_tt
endif
SAMPLE = $(RUN)_ci
# OFFGRID=no leaves the off-grid check out of a make run, and says so.
OFFGRID ?= yes
NO_OFFGRID = echo "off-grid check not run: OFFGRID=no"
WORKERS ?=
WORKER_FLAG = $(if $(WORKERS),--workers $(WORKERS),)

.PHONY: setup extract characterize monitors library library-checks sample sample-library sample-check report test signoff \
	clean proof proof-gear replay-proof blame-sf checks paths grid-study reset-grid-study rule-study

setup:
	$(PYTHON) -m pip install -e ".[test]"

# Netlists as signoff extract writes them from the kits' layouts, each made once
extract: $(CELLS:%=build/extracted/%.spice)

build/extracted/sky130_fd_sc_hd__%.spice:
	signoff extract signoff/sky130hd.toml sky130_fd_sc_hd__$*

build/extracted/sg13g2_%.spice:
	signoff extract signoff/sg13g2.toml sg13g2_$*

characterize: extract
	$(PYTHON) -m blameshift.cli characterize --config $(CONFIG) --run $(RUN) $(WORKER_FLAG)

# Monitor readings of both kits, each also at every size its extracted cells draw, the bench of
# "Which Parameter Bent the Curve" with its second and third examples as candidates, and
# build/doc/monitors.md from them.
CANDIDATES = tests/cases/candidates
SKY130_CELLS = sky130_fd_sc_hd__dfxtp_1
SG13G2_CELLS = sg13g2_dfrbp_1
monitors: $(SKY130_CELLS:%=build/extracted/%.spice) $(SG13G2_CELLS:%=build/extracted/%.spice)
	$(PYTHON) -m blameshift.cli monitor --kit sky130hd --corner tt --run sky130hd_tt $(WORKER_FLAG) \
	  $(foreach cell,$(SKY130_CELLS),--netlist build/extracted/$(cell).spice)
	$(PYTHON) -m blameshift.cli monitor --kit sg13g2 --corner typ --run sg13g2_typ $(WORKER_FLAG) \
	  $(foreach cell,$(SG13G2_CELLS),--netlist build/extracted/$(cell).spice)
	$(PYTHON) -m blameshift.cli monitor --kit sky130hd --corner tt --document --run document $(WORKER_FLAG) \
	  --candidate $(CANDIDATES)/nmos_vth_plus_20mv.toml --candidate $(CANDIDATES)/nmos_coupling_0p02.toml
	mkdir -p build/doc
	$(PYTHON) -m blameshift.report monitors build/runs/sky130hd_tt build/runs/sg13g2_typ build/runs/document > build/doc/monitors.md

# CI sample: the sample configuration's fixed slews built into build/lib/ (which [[rebuilt]] compares with
# the committed sample under lib/), its pairs and entries simulated, and its zeros compared with the full
# run's points.
sample: extract
	$(PYTHON) -m blameshift.cli characterize --config $(SAMPLE_CONFIG) --run $(SAMPLE) $(WORKER_FLAG)
	$(PYTHON) -m blameshift.cli liberty --config $(SAMPLE_CONFIG) --run $(SAMPLE) --out build/lib/$(LIBRARY)_ci $(WORKER_FLAG)
	$(MAKE) sample-check

sample-check:
	$(foreach cell,$(CELLS),$(PYTHON) -m blameshift.points compare --points lib/$(LIBRARY)/$(cell).points.csv \
	  --lib lib/$(LIBRARY)/$(cell).lib --run build/runs/$(SAMPLE) --cell $(cell) &&) true

# The committed sample: the sample run written into lib/, after make sample.
sample-library:
	$(PYTHON) -m blameshift.cli liberty --config $(SAMPLE_CONFIG) --run $(SAMPLE) --out lib/$(LIBRARY)_ci --no-check

# Committed full library: the full run written into lib/ with its points file, then our own accuracy
# checks on it in full, whose short report goes to doc/.
library: characterize
	$(PYTHON) -m blameshift.cli liberty --config $(CONFIG) --run $(RUN) --out lib/$(LIBRARY) $(WORKER_FLAG)
	$(foreach cell,$(CELLS),$(PYTHON) -m blameshift.points write --run build/runs/$(RUN) --cell $(cell) \
	  --lib lib/$(LIBRARY)/$(cell).lib --out lib/$(LIBRARY)/$(cell).points.csv &&) true
	$(MAKE) library-checks

# Our own checks in full on the committed library: the whole contour off its rays at the proof slew pair,
# every off-grid triple of the full configuration (with a reset, recovery and removal at its reset pairs too)
# and, on sky130hd, the timed paths.
library-checks:
	mkdir -p build/doc
	$(PYTHON) -m blameshift.cli characterize --config $(CONFIG) --proof-only --run $(RUN)_proof $(WORKER_FLAG)
	$(PYTHON) -m blameshift.cli check contour --config $(CONFIG) --run $(RUN)_proof --pending signoff/pending \
	  $(WORKER_FLAG) | tee build/doc/$(RUN)_contour_check.txt
	$(if $(filter yes,$(OFFGRID)),$(PYTHON) -m blameshift.cli check offgrid --config $(CONFIG) --run $(RUN) \
	  --lib lib/$(LIBRARY) $(WORKER_FLAG) | tee build/doc/$(RUN)_offgrid_check.txt,$(NO_OFFGRID))
	$(if $(filter sky130hd,$(KIT)),$(PYTHON) -m blameshift.cli check paths --config $(CONFIG) --run $(RUN) \
	  --lib lib/$(LIBRARY) $(WORKER_FLAG) | tee build/doc/$(RUN)_paths_check.txt,true)
	$(PYTHON) -m blameshift.report checks $(RUN) build/doc > doc/checks_$(RUN).md

# Short report of the run for doc/, generated from its run folder.
report: monitors
	$(PYTHON) -m blameshift.report build/runs/$(RUN) > doc/$(RUN).md
	cp build/doc/monitors.md doc/monitors.md

# Proof work at the proof slew pair. The baseline's whole contour comes first, then gear against
# it; the sensitivities, then the NMOS threshold, coupling and PMOS threshold candidates, each
# traced from the baseline's zeros and diffed against what it must show.
PROOF = $(RUN)_proof
PROOF_CASES = tests/cases/proof
proof: proof-gear
	$(PYTHON) -m blameshift.cli sensitivity --config $(CONFIG) --run $(PROOF) --pending signoff/pending $(WORKER_FLAG)
	$(PYTHON) -m blameshift.cli characterize --config $(CONFIG) --proof-only --no-branches --base $(PROOF) \
	  --candidate $(CANDIDATES)/nmos_vth_plus_20mv.toml --run proof_threshold $(WORKER_FLAG)
	$(PYTHON) -m blameshift.cli diff $(PROOF) proof_threshold --expect $(PROOF_CASES)/threshold.toml --pending signoff/pending
	$(PYTHON) -m blameshift.cli characterize --config $(CONFIG) --proof-only --no-branches --base $(PROOF) \
	  --candidate $(CANDIDATES)/nmos_coupling_0p02.toml --run proof_coupling $(WORKER_FLAG)
	$(PYTHON) -m blameshift.cli diff $(PROOF) proof_coupling --expect $(PROOF_CASES)/coupling.toml --pending signoff/pending
	$(PYTHON) -m blameshift.cli characterize --config $(CONFIG) --proof-only --no-branches --base $(PROOF) \
	  --candidate $(CANDIDATES)/pmos_vth_plus_20mv.toml --run proof_pmos_threshold $(WORKER_FLAG)
	$(PYTHON) -m blameshift.cli diff $(PROOF) proof_pmos_threshold --expect $(PROOF_CASES)/pmos_threshold.toml --pending signoff/pending
	$(MAKE) replay-proof

# Replays of the two threshold candidates, each the same change as its candidate at every cell
# geometry, which must reproduce the candidate's moves within the bound sums.
replay-proof:
	$(PYTHON) -m blameshift.cli replay $(PROOF) proof_threshold $(WORKER_FLAG)
	$(PYTHON) -m blameshift.cli diff $(PROOF) proof_threshold --replay proof_threshold_replay --out build/replay/threshold \
	  --expect $(PROOF_CASES)/threshold_replay.toml --pending signoff/pending
	$(PYTHON) -m blameshift.cli replay $(PROOF) proof_pmos_threshold $(WORKER_FLAG)
	$(PYTHON) -m blameshift.cli diff $(PROOF) proof_pmos_threshold --replay proof_pmos_threshold_replay \
	  --out build/replay/pmos_threshold --expect $(PROOF_CASES)/pmos_threshold_replay.toml --pending signoff/pending

proof-gear:
	$(PYTHON) -m blameshift.cli characterize --config $(CONFIG) --proof-only --run $(PROOF) $(WORKER_FLAG)
	$(PYTHON) -m blameshift.cli characterize --config $(CONFIG) --proof-only --base $(PROOF) \
	  --candidate $(CANDIDATES)/gear.toml --run proof_gear $(WORKER_FLAG)
	$(PYTHON) -m blameshift.cli diff $(PROOF) proof_gear --expect $(PROOF_CASES)/gear.toml --pending signoff/pending

# A real model drop for reading, not a pass mark: the sf section of the same library against tt,
# with the full replay and one replay for each moved quantity of one model.
blame-sf:
	$(PYTHON) -m blameshift.cli characterize --config $(CONFIG) --proof-only --base $(PROOF) \
	  --candidate $(CANDIDATES)/sky130hd_sf.toml --run $(RUN)_sf_proof $(WORKER_FLAG)
	$(PYTHON) -m blameshift.cli replay $(PROOF) $(RUN)_sf_proof --singles $(WORKER_FLAG)
	$(PYTHON) -m blameshift.cli diff $(PROOF) $(RUN)_sf_proof --replay $(RUN)_sf_proof_replay --out build/doc/blame_sf \
	  --replay-case sf --pending signoff/pending
	cp build/doc/blame_sf/report.md doc/blame_tt_sf.md

# Own accuracy checks against direct runs in CI, a fixed subset of library-checks: the whole contour at the
# proof slew pair off its rays (its baseline made here unless make proof made it), the committed full
# library at the sample configuration's two off-grid triples (the full grid's figures from its points file),
# and on sky130hd the timed paths on the committed full library and the energy method on the clock driver of
# "Find the Missing Femtojoules".
checks:
	test -f build/runs/$(RUN)_proof/manifest.json || \
	  $(PYTHON) -m blameshift.cli characterize --config $(CONFIG) --proof-only --run $(RUN)_proof $(WORKER_FLAG)
	$(PYTHON) -m blameshift.cli check contour --config $(CONFIG) --run $(RUN)_proof --pending signoff/pending $(WORKER_FLAG)
	$(if $(filter yes,$(OFFGRID)),$(PYTHON) -m blameshift.cli check offgrid --config $(SAMPLE_CONFIG) --run $(SAMPLE) \
	  --lib lib/$(LIBRARY) --points lib/$(LIBRARY)/{cell}.points.csv $(WORKER_FLAG),$(NO_OFFGRID))
	$(if $(filter sky130hd,$(KIT)),$(MAKE) paths && $(PYTHON) -m blameshift.cli check energy --run energy_method $(WORKER_FLAG),true)

# Timed paths: tests/cases/designs/paths.v mapped by Yosys onto the committed full Liberty, timed by OpenSTA
# with our SPEF and its own SDF, and simulated whole at transistor level.
paths:
	$(PYTHON) -m blameshift.cli check paths --config $(SAMPLE_CONFIG) --run $(SAMPLE) --lib lib/$(LIBRARY) $(WORKER_FLAG)

# The constraint grid's interval middles against direct runs. The index it prints is copied into
# $(CONFIG), and its first pass writes the interpolation guard of the grid in force.
GUARD ?= configs/sky130hd_tt_guard.json
# With an asynchronous reset the recovery and removal grid is studied the same way, on the same index points.
grid-study:
	$(PYTHON) -m blameshift.cli grid --config $(CONFIG) --run $(RUN) --guard $(GUARD) $(WORKER_FLAG) \
	  $(if $(RESET_GUARD),--reset-guard $(RESET_GUARD),)

# The recovery and removal grid alone, and its guard.
reset-grid-study:
	$(PYTHON) -m blameshift.cli grid --config $(CONFIG) --run $(RUN) --reset-only --reset-guard $(RESET_GUARD) $(WORKER_FLAG) \
	  $(if $(PASSES),--passes $(PASSES),)

# The written-point rules side by side at the kit's index points: a full run under each rule (the knees come
# from the cache), each rule's entries, every static-timing pair's setup and hold pessimism under each,
# doc/rule_study.md and its figure doc/rule_study.png. The rule it chooses is fixed in $(CONFIG); CI runs
# only that rule.
RULES = slow_edge mirror largest_knee
rule-study:
	$(foreach rule,$(RULES),$(PYTHON) -m blameshift.cli characterize --config $(CONFIG) --rule $(rule) \
	  --run $(RUN)_$(rule) $(WORKER_FLAG) &&) true
	$(PYTHON) -m blameshift.cli rule-study --config $(CONFIG) $(foreach rule,$(RULES),--run $(RUN)_$(rule)) \
	  --out $(RUN)_rule_study $(WORKER_FLAG)
	$(PYTHON) studies/rule_study_figure.py build/runs/$(RUN)_rule_study doc/rule_study.png
	$(PYTHON) -m blameshift.study build/runs/$(RUN)_rule_study > doc/rule_study.md

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/$(KIT).toml

clean:
	rm -rf build
