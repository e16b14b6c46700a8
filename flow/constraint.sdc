# tac_fsm timing constraints

set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]

# derate cells and nets for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# set the drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# budget the ports from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# en, reset_tac, dith_en and cal come from 1.2 V logic on the same clock
set synchronous [get_ports {en reset_tac dith_en cal}]
set_input_delay {*}$outside -max 2.0 $synchronous
set_input_delay {*}$outside -min 0.1 $synchronous

# arm, clr, pd, boost, shift_off and the DAC lines drive level shifters, and strobe, ready,
# overrange and dither drive pins
set_output_delay {*}$outside -max 1.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The latch flags enter two-stage synchronisers and rst_n is asynchronous, so these
# inputs have no clocked budget. Bound them to one period and drop their hold checks.
set asynchronous [get_ports {rst_n started stopped ovr}]
set_input_delay 0.0 -clock clk $asynchronous
set_max_delay $clk_period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
