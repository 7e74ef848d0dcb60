# clk_cal timed at 800 MHz (units: ps)
current_design brume_ctrl

set period 1250
set budget [expr {0.2 * $period}]
create_clock -name clk_cal -period $period [get_ports clk_cal]
set_clock_uncertainty 20 [get_clocks clk_cal]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Asynchronous inputs. Each lands on the first flop of a two-flop synchroniser
# (rst_n on the reset release synchroniser), so the budget only bounds the wire
# to that flop.
set asynchronous [get_ports {rst_n beat_a beat_b lock late order[*] vwin_hi vwin_lo refdiv cal_req}]
set_input_delay $budget -clock clk_cal $asynchronous

# Counter. It stands still for 4 clk_cal cycles before it is read, and the read
# goes straight into a register. We still give it one cycle less the budget.
set_input_delay $budget -clock clk_cal [get_ports {count[*] ovf}]

# Outputs are quasi-static codes and enables for the analog blocks. window
# goes to the counter gate, which retimes it to ph0 on its own latch.
set_output_delay $budget -clock clk_cal [all_outputs]
set_load 1.0 [all_outputs]
