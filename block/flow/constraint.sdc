# f_ref = 400 MHz
create_clock -name clk -period 2.5 [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# The bench drives clk and rst_n through kit inverters, and each output drives one
# sg13g2_inv_4 of the oscillator's driver stage.
set_input_transition 0.08 [get_ports {clk rst_n}]
set_load 0.011 [get_ports {s0 s1 s2 s3 s0n s1n s2n s3n}]

# rst_n is asynchronous: it clears the release synchroniser at once and leaves it on a
# clock edge, so no path from the port is timed.
set_false_path -from [get_ports rst_n]
