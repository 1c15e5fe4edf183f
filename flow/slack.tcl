read_db $::env(SEQUENCER_RESULTS)/6_final.odb
read_liberty $::env(SEQUENCER_LIBERTY)
read_sdc $::env(SEQUENCER_RESULTS)/6_final.sdc
read_spef $::env(SEQUENCER_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# constraints in force, for the period and derates
write_sdc -no_timestamp $::env(SEQUENCER_SESSION_SDC)

# slack
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"

# sense enable
# Rise of clk to sae, late and early, with the derates. OpenSTA keeps the forwarded clock's
# arrival at the port under the tag of sense_enable.
set sense_vertex [lindex [[sta::get_port_pin_error port sae] vertices] 0]
foreach side {max min} {
  set paths [$sense_vertex path_iterator rise $side]
  while {[$paths has_next]} {
    set path [$paths next]
    if {[lindex [$path tag] 3] eq "sense_enable"} {
      puts "sae_rise_${side}_ns = [format %.4f [expr {[$path arrival] * 1e9}]]"
    }
  }
  $paths finish
}

# nets left without wires
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted_nets = $unrouted"

# half-cycle paths
set half_cycle_paths [find_timing_paths -path_delay max \
  -from [all_registers -rise_clock clk] -to [all_registers -fall_clock clk] \
  -group_path_count 100 -endpoint_path_count 1]
foreach path $half_cycle_paths {
  set start [get_full_name [get_property $path startpoint]]
  set end [get_full_name [get_property $path endpoint]]
  puts "half_cycle_path = $start $end [format %.4f [get_property $path slack]]"
}

puts "complete = yes"
