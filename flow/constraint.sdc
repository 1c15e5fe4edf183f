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
# Delays count from the mean clock arrival at the registers once the tree is built, so the
# port paths see the same latency that the registers do.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set requests [get_ports {rst_n en we}]
set strobes [get_ports {dis read wlen wen}]

set_input_delay {*}$outside -max 0.5 $requests
set_input_delay {*}$outside -min 0.1 $requests

set_output_delay {*}$outside -max 0.5 $strobes
set_output_delay {*}$outside -min 0.0 $strobes
set_output_delay {*}$outside -clock_fall -add_delay -max 0.5 $strobes
set_output_delay {*}$outside -clock_fall -add_delay -min 0.0 $strobes

# Each strobe is due one tick after the edge that launches it, not at the opposite edge.
# WLEN's fall and DIS's rise leave falling-edge registers and would otherwise get half a tick.
set_false_path -setup -rise_from [get_clocks clk] -through $strobes -fall_to [get_clocks clk]
set_false_path -setup -fall_from [get_clocks clk] -through $strobes -rise_to [get_clocks clk]

# rst_n is released only while en is low, when every register's next state is its reset value,
# so the release may land on either side of an edge. Removal is waived, and recovery gives way
# to a bound of one tick on the reset net.
set_false_path -hold -from [get_ports rst_n]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
