current_design tutsa_config

# CLOCK
# 10 MHz, high is phi1 and low is phi2
create_clock -name clk -period 100 -waveform {0 50} [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# QUANTIZER CODE
# The quantizer samples 45 ns after phi2 rises, and phi2 rises 2.2 to 4.1 ns after clk falls (clkgen bench),
# so q changes just before the rising edge and is captured on the falling edge after it.
set_input_delay -clock clk -clock_fall -max 49.5 [get_ports {q[*]}]
set_input_delay -clock clk -clock_fall -min 47.0 [get_ports {q[*]}]

# CONTROL INPUTS
set_input_delay -clock clk 10 [get_ports {rst_n pd start}]
set_input_transition 0.5 [all_inputs]

# OUTPUTS
# addr and cal must settle within 10 ns of the rising edge, early in phi1.
set_output_delay -clock clk -max 90 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.05 [all_outputs]
