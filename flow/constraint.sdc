current_design fri5t_seq

# clock
set clk_period 2.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# SAE is the clock gate's output, forwarded to the sense amplifiers, so it is a clock here and
# gets no output delay. The gate's enable is timed by the cell's own setup and hold arcs.
create_generated_clock -name sense_enable -source [get_ports clk] -combinational [get_ports sae]

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets
# Delays count from the mean clock arrival at the registers once the clock is built, so the
# port paths see the same latency that the registers do.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set requests [get_ports {rst_n en we a[*] d[*]}]
set strobes [get_ports {dis read wlen wen}]
set words [get_ports {addr[*] data[*]}]

# en, we, A and D leave a synchronous requester's registers 0.1 to 0.5 ns after an edge
set_input_delay {*}$outside -max 0.5 $requests
set_input_delay {*}$outside -min 0.1 $requests

# The requester's registers take their clock at the clk pin, ahead of the clock buffer, and may launch
# the next request 0.3 ns after the edge that starts a cycle. Hold is therefore also timed from
# the pin's edge, through a virtual clock, at 0.2 ns to keep a margin under those 0.3 ns.
create_clock -name requester -period $clk_period
set_input_delay -clock requester -min 0.2 -add_delay [get_ports {en we a[*] d[*]}]

set_output_delay {*}$outside -max 0.5 $strobes
set_output_delay {*}$outside -min 0.0 $strobes
set_output_delay {*}$outside -clock_fall -add_delay -max 0.5 $strobes
set_output_delay {*}$outside -clock_fall -add_delay -min 0.0 $strobes

# Address and data must settle at the decoder and write drivers before the array-ready interlock
# opens a word line. READ and WEN leave the same edge from registers too and then cross the
# control buffers and the array first, so the budget here is the register and port buffer alone,
# 1.2 ns at the slow corner, where a dfxtp_1 takes about 0.65 ns by itself. The word lines are
# shut across the edge, so nothing holds addr and data past it.
set_output_delay {*}$outside -max 1.3 $words
set_output_delay {*}$outside -min 0.0 $words

# Each strobe is due one tick after the edge that launches it, not at the opposite edge.
# WLEN's fall and DIS's rise leave falling-edge registers and would otherwise get half a tick.
set_false_path -setup -rise_from [get_clocks clk] -through $strobes -fall_to [get_clocks clk]
set_false_path -setup -fall_from [get_clocks clk] -through $strobes -rise_to [get_clocks clk]

# rst_n is released only while en is low, when every register's next state is its reset value,
# so the release may land on either side of an edge. Removal is waived, and recovery gives way
# to a bound of one tick on the reset net.
set_false_path -hold -from [get_ports rst_n]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
