current_design emmsd_ctrl

set clk_period 976.5625

# CLOCK
create_clock -name dclk -period $clk_period [get_ports clk]
set_input_transition 2.0 [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks dclk]

# DOUT
# The comparator's decision reaches DOUT 490 ns after DCLK rises and holds until
# 400 ns before the next rising edge.
set_input_delay -clock dclk -max [expr {$clk_period - 400.0}] [get_ports dout]
set_input_delay -clock dclk -min 490.0 [get_ports dout]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {dout tm rst_n win_lo* win_hi*}]

# ASYNCHRONOUS AND STATIC INPUTS
# tm goes through the two-stage synchroniser. A release of rst_n near an edge is
# harmless, because every register's next state equals its reset value while the
# synchroniser holds zeros. The window pins are set before tm rises and only reach
# pass, which the tester reads after done.
set_false_path -from [get_ports {tm rst_n}]
set_false_path -from [get_ports {win_lo* win_hi*}]

# OUTPUTS
# test_en drives a kit buffer ahead of the test mux, and the tester reads the
# others; all must settle within half a DCLK period.
set_output_delay -clock dclk -max [expr {$clk_period / 2.0}] [all_outputs]
set_output_delay -clock dclk -min 0.0 [all_outputs]
set_load 0.005 [all_outputs]
