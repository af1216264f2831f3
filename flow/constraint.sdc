# Decimator timing

current_design decimator

# Clock at the 512 kHz bit rate
set period 1953.125
create_clock -name bit_clock -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks bit_clock]

# Budget a fifth of the period outside each port
# The bit changes after the comparator strobe, which follows the rising edge of
# the clock by at least the 10 ns non-overlap gap, so that is its earliest time.
set outside [expr {0.2 * $period}]
set_input_delay -max $outside -clock bit_clock [get_ports bitstream]
set_input_delay -min 10 -clock bit_clock [get_ports bitstream]
set_input_delay $outside -clock bit_clock [get_ports reset_n]
set_output_delay $outside -clock bit_clock [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
