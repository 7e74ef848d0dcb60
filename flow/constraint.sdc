# clk_cal timed at 800 MHz (units: ps)
current_design brume_ctrl

set period 1250
create_clock -name clk_cal -period $period [get_ports clk_cal]
set_clock_uncertainty 20 [get_clocks clk_cal]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# quasi-static analog levels and the counter are read cycles after they settle
set inputs [all_inputs -no_clocks]
set_input_delay [expr {0.2 * $period}] -clock clk_cal $inputs
set_output_delay [expr {0.2 * $period}] -clock clk_cal [all_outputs]
set_load 1.0 [all_outputs]
