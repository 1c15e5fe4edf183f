# Setup and hold of the request pins against clk, at the routed sequencer's pins. The constraints
# are the flow's clock, derates, driver and load with no uncertainty, and every request is launched
# at the clock edge itself, so a path's slack gives the pin's setup or hold time directly.
read_db $::env(SEQUENCER_RESULTS)/6_final.odb
read_liberty $::env(SEQUENCER_LIBERTY)
read_spef $::env(SEQUENCER_RESULTS)/6_final.spef

set period 2.5
create_clock -name clk -period $period [get_ports clk]
set_propagated_clock [get_clocks clk]
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set requests [get_ports {en we a[*] d[*]}]
set_input_delay 0 -clock clk $requests

# worst over each bus
foreach group {en we a d} {
  set pins [get_ports [expr {$group in {a d} ? "${group}\[*\]" : $group}]]
  set setup -1e9
  set hold -1e9
  foreach pin $pins {
    # a search frees the paths of the one before, so each slack is read at once
    set late [find_timing_paths -from $pin -path_delay max]
    if {![llength $late]} { error "[get_full_name $pin] reaches no register" }
    set setup [expr {max($setup, $period - [get_property [lindex $late 0] slack])}]
    set early [find_timing_paths -from $pin -path_delay min]
    if {![llength $early]} { error "[get_full_name $pin] reaches no register" }
    set hold [expr {max($hold, -[get_property [lindex $early 0] slack])}]
  }
  puts "${group}_setup_ns = [format %.3f $setup]"
  puts "${group}_hold_ns = [format %.3f $hold]"
}
