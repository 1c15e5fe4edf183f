PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps flow netlists layout layout-plot listed check test signoff clean crossings

all: deps seq seq-routed layout listed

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

# the far column, drawn by Magic from the kit's device generators
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/fri5t_column.gds

build/layout/fri5t_column.gds: layout/fri5t_column.tcl
	mkdir -p build/layout
	$(MAGIC) layout/fri5t_column.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	test -s $@

# the committed picture of the column, drawn by KLayout's Python module
PYTHON_EXE ?= python3
layout-plot: build/layout/fri5t_column.gds
	$(PYTHON_EXE) scripts/plot_layout.py $< doc/fri5t_column.png

# every kit cell in the netlists and benches is listed, so that it is simulated as extracted
listed: seq seq-routed
	$(PYTHON) scripts/listed_cells.py signoff/fri5t.toml build/seq/*.spice benches/*.sp cells/*.spice

test:
	$(PYTHON) -m pytest -q tests

# A whole-macro deck holds about 3.5 GB while it runs, so the runs at once are held to the memory
# as well as to the cores. With the extracted column an access run took 227 to 244 s of CPU with six
# runs at once on eight cores and 196 s with two, so at most four run together.
RUN_MB := 4000
MAX_JOBS := 4
JOBS ?= $(shell cores=$$(nproc); memory=$$(awk '/MemTotal/ {print int($$2 / 1024)}' /proc/meminfo); \
	jobs=$$((memory / $(RUN_MB))); [ $$jobs -lt $$cores ] || jobs=$$cores; [ $$jobs -lt $(MAX_JOBS) ] || jobs=$(MAX_JOBS); \
	[ $$jobs -ge 1 ] || jobs=1; echo $$jobs)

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
