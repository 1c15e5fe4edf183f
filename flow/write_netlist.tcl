# Every cell goes out, physical ones too, because the stage netlist 6_final.v leaves out
# antenna diodes along with taps and fill. The converter drops the cells with no signal pin.
read_db $::env(SEQUENCER_ODB)
write_verilog $::env(SEQUENCER_NETLIST)
