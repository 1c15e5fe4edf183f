PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps flow netlists check test signoff clean crossings

all: deps seq seq-routed

# python packages of the benches and tests
deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

include scripts/seq.mk

# the regular netlists and the stimulus are committed, and this target writes them again
netlists:
	$(PYTHON) scripts/write_netlists.py
	$(PYTHON) -m fri5t.program benches/stimulus

# the sequencer through the stock OpenROAD flow, reused while its inputs are unchanged
flow:
	$(PYTHON) -m fri5t.flow

test:
	$(PYTHON) -m pytest -q tests

# A whole-macro deck holds about 3.5 GB while it runs, so the runs at once are held to the memory
# as well as to the cores.
RUN_MB := 4000
JOBS ?= $(shell cores=$$(nproc); memory=$$(awk '/MemTotal/ {print int($$2 / 1024)}' /proc/meminfo); \
	jobs=$$((memory / $(RUN_MB))); [ $$jobs -lt $$cores ] || jobs=$$cores; [ $$jobs -ge 1 ] || jobs=1; echo $$jobs)

signoff: all
	@status=0; for config in $(CONFIGS); do \
		signoff run -j $(JOBS) $$config || status=1; \
	done; exit $$status

check: all test signoff

clean:
	rm -rf build

# runs where the specification's ranges cross outside the corners, recorded in doc/crossings.rst
crossings: all
	$(PYTHON) scripts/crossings.py
