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
