current_design pavleak_logic

# CLOCK
# The modulator clock is 1 MHz. A 20 ns period leaves a wide margin and still makes
# the half-period paths between the falling-edge and rising-edge registers a real check.
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set io_delay [expr {0.2 * $clk_period}]
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.005 [all_outputs]
