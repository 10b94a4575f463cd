# Kunzite-SRAM
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/kunzite.toml
COLUMN := signoff/column.toml
BENCH ?= access
CORNER ?= tt
JOBS ?= $(shell nproc)
STAMP := build/.setup

.PHONY: all typical test unit netlists check-generated bench bist flow datasheet gmid gds signoff pending clean

all: typical

# Install the Python packages that the scripts and tests import
$(STAMP): requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p build && touch $@

# Regenerate the netlists and bench stimulus from their generators
netlists: $(STAMP)
	$(PYTHON) scripts/netlists.py
	$(PYTHON) benches/stimulus.py
	$(PYTHON) benches/pattern.py

# Fail where a committed generated file differs from what its generator writes now
check-generated: netlists
	@git diff --quiet -- cells/array.sp cells/kunzite_sram.sp cells/kunzite_sram_split.sp tests/cases || \
	  { git diff --stat -- cells tests/cases; echo "generated files are stale: commit what the generators wrote"; exit 1; }

# Whole macro at typical: the short access bench
typical: netlists gds
	signoff sim $(CONFIG) access --corner tt --samples 0 -j $(JOBS)

# One bench at one corner: make bench BENCH=column CORNER=ss_cold
bench: netlists gds
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS)

# Self-test controller around the model in Icarus, and through the stock OpenROAD flow
bist: $(STAMP)
	signoff sim $(CONFIG) bist --out build/bist_sim

flow: $(STAMP)
	signoff sim $(CONFIG) flow --out build/flow_sim

# Figures and plots of the datasheet that CI does not make: the model bench at every corner and
# crossing, the currents at every corner, the area estimate and the butterfly. About 25 minutes on
# eight cores.
datasheet: netlists gds
	$(PYTHON) scripts/plot_model.py --collect --jobs $(JOBS)
	$(PYTHON) scripts/currents.py
	$(PYTHON) scripts/area.py
	$(PYTHON) scripts/plot_butterfly.py

unit: $(STAMP)
	$(PYTHON) -m pytest -q tests

# Draw the bitline column into build/gds
gds: $(STAMP)
	$(PYTHON) scripts/draw_column.py

# Sign off the drawn column beside the macro. Its log is printed once the macro's run ends,
# so that the two tables do not interleave. The column's run takes one worker, so that with the
# macro's JOBS it oversubscribes the cores by one and the whole-array runs keep their cores.
signoff: netlists gds
	@signoff run $(COLUMN) -j 1 > build/column_signoff.log 2>&1 & column=$$!; \
	signoff run $(CONFIG) -j $(JOBS); macro=$$?; \
	wait $$column; drawn=$$?; \
	echo; echo "signoff run $(COLUMN)"; cat build/column_signoff.log; \
	exit $$(( macro || drawn ))

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | sed '/^\s*$$/d; s/^/  /'

# What CI runs
test: check-generated unit pending signoff

gmid: $(STAMP)
	$(PYTHON) scripts/gmid.py

clean:
	rm -rf build
