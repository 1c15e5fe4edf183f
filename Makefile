PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps flow netlists check test signoff clean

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

signoff: all
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

check: all test signoff

clean:
	rm -rf build
