current_design wake_seq

# CLOCK
# ORFS takes the synthesis target from the line that sets clk_period, so keep that name.
set clk_period 31.25
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks clk]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 16 [current_design]

set_input_delay -max $io_delay -clock clk [get_ports {EN RSTN}]
set_input_delay -min 0 -clock clk [get_ports {EN RSTN}]
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# EN and RSTN arrive with no relation to CLK, so hold and removal checks from them are false.
# The two-flop synchroniser takes the release, and recovery keeps its bound.
set_false_path -hold -from [get_ports {EN RSTN}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
