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

# one-stage clock
# READ, WLEN, DIS and the address leave registers, and behind the three tree stages the word line
# opened 0.26 ns later at ss_cold. The tree is taken out, and one clkbuf_16 drives every register,
# which leaves no skew between them.
foreach clock_pin [all_registers -clock_pins] {
  set clock_pin [get_full_name $clock_pin]
  disconnect_pin [get_nets -of_objects [get_pins $clock_pin]] $clock_pin
  connect_pin [get_nets clk] $clock_pin
}

proc tree_cells {net} {
  set buffers {}
  foreach load [get_pins -quiet -of_objects $net -filter "direction == input"] {
    set cell [get_cells -of_objects $load]
    if {[regexp {^sky130_fd_sc_hd__clk(buf|inv|invlp)_} [get_property $cell ref_name]]} {
      lappend buffers $cell
    } elseif {[get_full_name $net] ne "clk"} {
      error "tree net [get_full_name $net] still reaches [get_full_name $load]"
    }
  }
  return $buffers
}

proc remove_tree {buffer} {
  set output_net [get_nets -quiet -of_objects [get_pins -of_objects $buffer -filter "direction == output"]]
  if {[llength $output_net]} {
    foreach load [tree_cells $output_net] {
      remove_tree $load
    }
  }
  delete_instance $buffer
  if {[llength $output_net]} {
    delete_net $output_net
  }
}

foreach tree_cell [tree_cells [get_nets clk]] {
  remove_tree $tree_cell
}

# insert_buffer stops with EST-0104 on nets edited by hand until they are estimated again
estimate_parasitics -placement
insert_buffer -buffer_cell sky130_fd_sc_hd__clkbuf_16 -buffer_name register_clock_buffer \
  -net_name register_clock -load_pins [all_registers -clock_pins] -load_pins_on_diff_nets
set_dont_touch [get_cells register_clock_buffer*]
estimate_parasitics -placement

# falling-edge registers
# They take the clock through one more buffer, whose 0.3 ns at the slow corner the half-tick paths
# from the rising-edge registers need.
set falling_clock_pins [all_registers -fall_clock clk -clock_pins]
insert_buffer -buffer_cell sky130_fd_sc_hd__clkbuf_2 -buffer_name falling_clock_buffer \
  -net_name falling_clock -load_pins $falling_clock_pins -load_pins_on_diff_nets
estimate_parasitics -placement

# repair against the finished clock
read_sdc $::env(SEQUENCER_SDC)
repair_timing_helper

set_placement_padding -global \
  -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
  -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement
check_placement -verbose
