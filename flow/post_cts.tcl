set ::clock_tree_built 1

# sense enable
# The tree builder counts the clock gate as a sink, which puts two tree buffers ahead of it
# and leaves the port buffer behind it. Both are taken out, so SAE follows clk through the
# gate alone, and a gate of size 4 drives the port and its wire.
proc net_driver {net} {
  return [get_pins -quiet -of_objects $net -filter "direction == output"]
}

proc net_loads {net} {
  return [concat [get_pins -quiet -of_objects $net -filter "direction == input"] \
    [get_ports -quiet -of_objects $net]]
}

set branch_net [get_nets -of_objects [get_pins sense_clock_gate/CLK]]
disconnect_pin $branch_net sense_clock_gate/CLK
connect_pin [get_nets clk] sense_clock_gate/CLK

while {[get_full_name $branch_net] ne "clk"} {
  if {[llength [net_loads $branch_net]]} {
    error "clock net [get_full_name $branch_net] still has loads once the clock gate is taken off it"
  }
  set tree_buffer [get_cells -of_objects [net_driver $branch_net]]
  set next_net [get_nets -of_objects [get_pins [get_full_name $tree_buffer]/A]]
  delete_instance $tree_buffer
  delete_net $branch_net
  set branch_net $next_net
}

set gate_output_net [get_nets -of_objects [get_pins sense_clock_gate/GCLK]]
if {[get_full_name $gate_output_net] ne "sae"} {
  set port_buffer [get_cells -of_objects [net_driver [get_nets sae]]]
  set loads [net_loads $gate_output_net]
  if {[llength $loads] != 1 || [get_full_name $loads] ne "[get_full_name $port_buffer]/A"} {
    error "sae is driven through [get_full_name $port_buffer], not through one port buffer after the clock gate"
  }
  delete_instance $port_buffer
  delete_net $gate_output_net
  connect_pin [get_nets sae] sense_clock_gate/GCLK
}

replace_cell sense_clock_gate sky130_fd_sc_hd__dlclkp_4
set_dont_touch [get_cells sense_clock_gate]

# insert_buffer stops with EST-0104 on nets edited by hand until they are estimated again
estimate_parasitics -placement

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
