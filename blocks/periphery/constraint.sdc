# Periphery block: combinational chains between ports, timed against a virtual clock.
set clk_period 2.0
create_clock -name vclk -period $clk_period
set_input_delay  0.2 -clock vclk [all_inputs]
set_output_delay 0.2 -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
set_input_transition 0.05 [all_inputs]
