# SECDED decoder constraints

# The decoder is combinational, so a virtual clock times the input-to-output
# paths. The period is the smallest swept at which the routed block keeps 5% of it
# as setup slack at ss_100C_1v60. With 20 % of the period taken outside on
# each side, 5.76 ns are left for the decoder.
set clk_name vclk
set clk_period 9.6
set clk_io_pct 0.2

# Create the virtual clock
create_clock -name $clk_name -period $clk_period

# Budget the inputs and outputs
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_inputs]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_outputs]

# Set the input slew in ns and the output load in pF
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
