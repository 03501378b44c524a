# Sequencer constraints

# 2 MHz clock, high for the 270 ns track
# hold_req registers on the falling edge and the test pin on the rising edge.
create_clock -name clk -period 500 -waveform {0 270} [get_ports clk]

# derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load the ports
# Each output load stands for one gate of the phase generator or the test mux and about
# 100 um of wire.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# time the test inputs from either edge
# The chip's test-control registers run on clk and may launch rst_n, test_en, bias_sel and
# count on either edge. Each input is taken to arrive 1 to 50 ns after its edge.
set_input_delay -clock clk -max 50 $inputs
set_input_delay -clock clk -min 1 $inputs
set_input_delay -clock clk -clock_fall -max 50 -add_delay $inputs
set_input_delay -clock clk -clock_fall -min 1 -add_delay $inputs

# settle hold_req before the rising edge it gates
# The budget gives the phase generator 30 ns of set-up before the rising edge. hold_req must
# not move before clk has fallen at the phase generator.
set_output_delay -clock clk -max 30 [get_ports hold_req]
set_output_delay -clock clk -clock_fall -min 0 -add_delay [get_ports hold_req]

# switch the test pin early in the track reset
# The budget gives the mux 50 ns after the rising edge, inside the reset that keeps S_in open
# for at least 80 ns. The pin must not move before clk has risen.
set_output_delay -clock clk -max 450 [get_ports {atest_en atest_sel}]
set_output_delay -clock clk -min 0 [get_ports {atest_en atest_sel}]
