# Characterisation flow for the CI sample and the committed library.
PYTHON ?= python3
RUN ?= sky130hd_tt
CONFIG ?= configs/sky130hd_tt.toml
CELLS ?= sky130_fd_sc_hd__dfxtp_1
WORKERS ?=
WORKER_FLAG = $(if $(WORKERS),--workers $(WORKERS),)

.PHONY: setup extract characterize library sample report test signoff clean

setup:
	$(PYTHON) -m pip install -e ".[test]"

extract:
	signoff extract signoff/sky130hd.toml $(CELLS)

characterize: extract
	$(PYTHON) -m blameshift.cli characterize --config $(CONFIG) --run $(RUN) $(WORKER_FLAG)

# CI sample: a fresh build compared by [[rebuilt]] with the committed file.
sample: characterize
	$(PYTHON) -m blameshift.cli liberty --config $(CONFIG) --run $(RUN) --out build/lib/sky130hd_tt $(WORKER_FLAG)

# Committed library: the same run written into lib/.
library: characterize
	$(PYTHON) -m blameshift.cli liberty --config $(CONFIG) --run $(RUN) --out lib/sky130hd_tt $(WORKER_FLAG)

# Short report of the run for doc/, generated from its run folder.
report:
	$(PYTHON) -m blameshift.report build/runs/$(RUN) > doc/$(RUN).md

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/sky130hd.toml

clean:
	rm -rf build
