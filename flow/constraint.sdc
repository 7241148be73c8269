# hemdsm_cal timing at 64 MHz
current_design hemdsm_cal

set clk_period 15.625
set clk_port [get_ports clk]
create_clock -name clk -period $clk_period $clk_port
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# The modulator moves q after the falling edge. Its tst latch closes up to
# 1 ns after the rising edge and opens on the falling edge, so tst must change
# between 1.5 ns after the rising edge and 0.5 ns before the falling one. sel
# drives the multiplexer directly and is held to the same window.
set io_fraction 0.2
set code_inputs [get_ports {q[*]}]
set dac_outputs [get_ports {tst sel[*]}]
set inputs [all_inputs -no_clocks]
set_input_delay [expr {$io_fraction * $clk_period}] -clock clk $inputs
set_input_delay -max [expr {0.6 * $clk_period}] -clock clk $code_inputs
set_input_delay -min [expr {0.5 * $clk_period}] -clock clk $code_inputs
set_output_delay [expr {$io_fraction * $clk_period}] -clock clk [all_outputs]
set_output_delay -max [expr {$clk_period / 2 + 0.5}] -clock clk $dac_outputs
set_output_delay -min -1.5 -clock clk $dac_outputs

# drive the inputs, load the outputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# derate early and late paths by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
