# jerstat_seq, strobed by a production tester

set period 100.0

create_clock -name strobe -period $period [get_ports strobe]
set_clock_uncertainty -setup 0.5 [get_clocks strobe]
set_clock_uncertainty -hold 0.1 [get_clocks strobe]

# 5% on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# tester inputs, launched on the strobe
set tester_inputs [get_ports {test_en code_in[*]}]
set_input_delay -max [expr {0.2 * $period}] -clock strobe $tester_inputs
set_input_delay -min 0.0 -clock strobe $tester_inputs

# code pins into the DAC's code buffer
# The DAC captures nothing on the strobe, so the outputs get no hold check.
set_output_delay -max [expr {0.2 * $period}] -clock strobe [all_outputs]

# rst_n is released with no strobe near it, so only its spread to the count is bounded
set_max_delay 20.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
