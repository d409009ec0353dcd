# Sequencer constraints

# clk4 at 120 MHz, the 30 MS/s rate; flip-flops on both edges
create_clock -name clk4 -period 8.333 [get_ports clk4]
set_clock_uncertainty 0.1 [get_clocks clk4]

# Reset from the bench, released a fifth of a period after an edge
set_input_delay 1.667 -clock clk4 [get_ports rst_n]
set_input_transition 0.2 [all_inputs]

# Outputs drive the analog switch drivers and get no clock budget. Their timing
# is the spacing between phases, which the flow script reports from STA; a
# clock-to-output budget would time paths along the enable chain that no edge
# sequence takes.
set_load 0.05 [all_outputs]

# Derate of 5 % on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
