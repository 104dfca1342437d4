# Egtam: `make` builds the default tile, `make test` runs what CI runs.
PYTHON ?= python3
TILE   ?= designs/core.toml
# CI and a laptop both: one ngspice/DRC process per core
WORKERS ?= $(shell nproc)

.PHONY: all build test deps clean

all: build

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

OUT    ?= build/egtam_core
REPORT ?= reports/core

# netlists, layout, DRC, LVS, extraction, benches (full form), the planted
# faults (tests/plant.py: each a patch applied to a copy of the project), spec
# table, then the characterisation report (markdown and PNG) in $(REPORT),
# every figure of it read back against the build (tests/report_check.py).
# A build that did not finish (a refused description, a failed sign-off, a
# crash, no kit) stops make with its own status: $(OUT) may still hold an
# earlier build, which is neither planted nor reported in its name. A
# finished one exits 0 or 4 (egtam.cli: its spec check lists problems, the
# faults not yet run among them), and its verdict is then the last report's.
build: deps
	status=0; $(PYTHON) -m egtam build $(TILE) --out $(OUT) --workers $(WORKERS) --full || status=$$?; \
	if [ $$status -ne 0 ] && [ $$status -ne 4 ]; then \
	  echo "make: the build of $(TILE) did not finish (exit $$status): no fault planted, no report written" >&2; \
	  exit $$status; fi; \
	status=0; $(PYTHON) tests/plant.py $(OUT) --workers $(WORKERS) || status=1; \
	$(PYTHON) -m egtam report $(OUT) --write $(REPORT) || status=1; \
	$(PYTHON) tests/report_check.py $(OUT) $(REPORT)/characterisation.md || status=1; exit $$status

# unit tests, then the short form of the whole flow on the core, the
# planted faults (tests/test_faults.py), and the spec table with the unmet list (printed even on a failure);
# the session's checks report goes to $(REPORT)/checks.md; -s: the flow's progress lines show while it runs
test: deps
	status=0; $(PYTHON) -m pytest -v -s --durations=25 tests --checks-report $(REPORT)/checks.md || status=$$?; \
	$(PYTHON) -m egtam report build/ci/core || status=1; exit $$status

clean:
	rm -rf build runs
