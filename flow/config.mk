export DESIGN_NAME = fri5t_seq
export DESIGN_NICKNAME = fri5t_seq
export PLATFORM = sky130hd

# run from the project root, so every path here is relative to it
export WORK_HOME = build/flow
export NUM_CORES = 2

export VERILOG_FILES = rtl/fri5t_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = flow/constraint.sdc

# the stage scripts erase SDC_FILE before the hook after the tree runs
export SEQUENCER_SDC = flow/constraint.sdc

# corners
STANDARD_CELL_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STANDARD_CELL_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(STANDARD_CELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# address and data registers
# An enable flop's clock-to-output is 0.23 ns slower than a plain flop's at the slow corner,
# which the address ports cannot spare, so each enable becomes a mux in front of a plain flop.
export DONT_USE_CELLS += sky130_fd_sc_hd__edfx*

# hold buffers
# The request pins' hold is timed from the clk pin and needs 0.3 to 0.5 ns more delay at the
# slow corner. The repair would take a delay cell of 1.2 ns there, which breaks their setup,
# so delay cells are left out and it chains plain buffers instead.
export DONT_USE_CELLS += sky130_fd_sc_hd__dly* sky130_fd_sc_hd__clkdlybuf*

# port buffers
# buffer_ports otherwise picks the smallest buffer, a delay cell, and puts 0.4 ns on every port.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# timing repair
# The platform allows only same-footprint swaps, which leaves every register at size 1. Its
# setting comes after this file, hence the override.
override export MATCH_CELL_FOOTPRINT = 0
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Port budgets count from the finished clock, so repair after the clock is built in the hook, once the
# constraints have been read again against the propagated clock.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = flow/post_cts.tcl
