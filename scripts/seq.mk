PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
SEQ_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: seq
seq: build/seq/fri5t_seq.spice

# the Yosys script names the Liberty by a path under build, since a .ys file cannot read PDK_ROOT
build/seq/fri5t_seq.v: rtl/fri5t_seq.sv scripts/synth_seq.ys
	mkdir -p build/seq
	ln -sf $(SEQ_LIBERTY) build/seq/sky130_fd_sc_hd__tt_025C_1v80.lib
	yosys -q -l build/seq/synth.log scripts/synth_seq.ys

build/seq/fri5t_seq.spice: build/seq/fri5t_seq.v fri5t/netlist.py
	$(PYTHON) -m fri5t.netlist $< $@
