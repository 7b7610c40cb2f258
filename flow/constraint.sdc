current_design hoatileclock_ctrl

# CLOCKS
# q and qb come from tspc_div2 at fout/62 at most, half a period apart.
create_clock -name ref_clk -period 8.0 [get_ports ref_clk]
create_clock -name q -period 16.0 [get_ports q]
create_clock -name qb -period 16.0 -waveform {8.0 16.0} [get_ports qb]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The counters cross into ref_clk only through Gray codes and two-flop synchronisers.
set_clock_groups -asynchronous -group {ref_clk} -group {q} -group {qb}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set data_inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -clock ref_clk -max 2.0 $data_inputs
set_input_delay -clock ref_clk -min 0.0 $data_inputs
set_output_delay -clock ref_clk -max 2.0 [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]
