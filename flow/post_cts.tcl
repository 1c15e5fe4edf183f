set ::clock_tree_built 1

# falling-edge registers
# They take the clock through one more buffer. The falling edge crosses the tree about 60 ps
# sooner than the rising one, which the half-tick paths cannot spare at the slow corner.
set falling_clock_pins [all_registers -fall_clock clk -clock_pins]
insert_buffer -buffer_cell sky130_fd_sc_hd__clkbuf_2 -buffer_name falling_clock_buffer \
  -net_name falling_clock -load_pins $falling_clock_pins -load_pins_on_diff_nets
estimate_parasitics -placement

# repair against the built tree
read_sdc $::env(SEQUENCER_SDC)
repair_timing_helper

set_placement_padding -global \
  -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
  -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement
check_placement -verbose
