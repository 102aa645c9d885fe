current_design sievra_sequencer

set period 50.0
set io_fraction 0.2

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set io_delay [expr {$io_fraction * $period}]

# en gates clk in an AND gate, so the inputs are timed from the falling edge
# and change while clk is low. From the rising edge, en would land in the
# high phase and fail the clock gating check.
set_input_delay $io_delay -clock clk -clock_fall [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# en or awake enables the and3, and awake is a flop on the gated clock
# itself, so the timing graph holds a loop through the and3. Cut at the
# and3's enable input, as OpenSTA would cut it, the and3 gets no inferred
# clock gating check, so data checks stand in: en and awake settle before
# clk rises and change only after it falls. A data check is timed against
# the reference edge at or before the launch, and the multicycles move
# setup to the next rise and hold to the fall that launches awake.
set_disable_timing -from B -to X [get_cells clock_enable]
set_data_check -rise_from [get_pins clock_enable/A] -to [get_pins clock_enable/B] -setup 0
set_data_check -fall_from [get_pins clock_enable/A] -to [get_pins clock_enable/B] -hold 0
set_multicycle_path 1 -setup -to [get_pins clock_enable/B]
set_multicycle_path -1 -hold -to [get_pins clock_enable/B]
