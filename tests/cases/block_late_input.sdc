# Timing constraints of the block tree

# clock
# The high phase holds the clock tree, both domino levels, the output buffer, the output delay
# and the uncertainty, about 0.98 ns at ss before routing. A 3.0 ns period leaves 0.5 ns of the
# 1.5 ns phase for the routed wiring, which 5 fF on every net would take 0.18 ns of.
create_clock -name clk -period 3.0 [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]
set_propagated_clock [get_clocks clk]

# drive and load
set_driving_cell -lib_cell buf_x2 -pin X [all_inputs]
set_load 0.0125 [all_outputs]

# Inputs change only while clk is low. They are launched from the falling edge, so setup is
# checked against the next rising edge and hold against the falling edge that launched them.
# The least delay must cover the clock tree, which keeps CLK high at the gates after clk falls.
set_input_delay -clock clk -clock_fall -max 0.8 [all_inputs -no_clocks]
set_input_delay -clock clk -clock_fall -min 0.4 [all_inputs -no_clocks]

# Outputs are valid while clk is high, and the receiving stage takes them before clk falls.
set_output_delay -clock clk -clock_fall -max 0.2 [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 [all_outputs]

# late input
# a10 falls 0.4 ns after the next rising edge at the port, after CLK has risen at its gate.
set_input_delay -clock clk -clock_fall -max 1.9 [get_ports a10]
