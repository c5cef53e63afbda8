# Characterisation flow for the CI sample and the committed library.
PYTHON ?= python3
RUN ?= sky130hd_tt
CONFIG ?= configs/sky130hd_tt.toml
CELLS ?= sky130_fd_sc_hd__dfxtp_1
WORKERS ?=
WORKER_FLAG = $(if $(WORKERS),--workers $(WORKERS),)

.PHONY: setup extract characterize monitors library sample report test signoff clean

setup:
	$(PYTHON) -m pip install -e ".[test]"

extract:
	signoff extract signoff/sky130hd.toml $(CELLS)

characterize: extract
	$(PYTHON) -m blameshift.cli characterize --config $(CONFIG) --run $(RUN) $(WORKER_FLAG)

# Monitor readings of both kits, the bench of "Which Parameter Bent the Curve" with its
# second and third examples as candidates, and build/doc/monitors.md from them.
CANDIDATES = tests/cases/candidates
monitors:
	$(PYTHON) -m blameshift.cli monitor --kit sky130hd --corner tt --run $(RUN) $(WORKER_FLAG)
	$(PYTHON) -m blameshift.cli monitor --kit sg13g2 --corner typ --run sg13g2_typ $(WORKER_FLAG)
	$(PYTHON) -m blameshift.cli monitor --kit sky130hd --corner tt --document --run document $(WORKER_FLAG) \
	  --candidate $(CANDIDATES)/nmos_vth_plus_20mv.toml --candidate $(CANDIDATES)/nmos_coupling_0p02.toml
	mkdir -p build/doc
	$(PYTHON) -m blameshift.report monitors build/runs/$(RUN) build/runs/sg13g2_typ build/runs/document > build/doc/monitors.md

# CI sample: a fresh build compared by [[rebuilt]] with the committed file.
sample: characterize monitors
	$(PYTHON) -m blameshift.cli liberty --config $(CONFIG) --run $(RUN) --out build/lib/sky130hd_tt $(WORKER_FLAG)

# Committed library: the same run written into lib/.
library: characterize
	$(PYTHON) -m blameshift.cli liberty --config $(CONFIG) --run $(RUN) --out lib/sky130hd_tt $(WORKER_FLAG)

# Short report of the run for doc/, generated from its run folder.
report: monitors
	$(PYTHON) -m blameshift.report build/runs/$(RUN) > doc/$(RUN).md
	cp build/doc/monitors.md doc/monitors.md

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/sky130hd.toml

clean:
	rm -rf build
