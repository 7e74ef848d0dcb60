# worst setup and hold slack of the routed brume_ctrl, one corner at a time
set results $env(BRUME_RESULTS)
define_corners slow fast
foreach lib $env(BRUME_SLOW_LIBS) { read_liberty -corner slow $lib }
foreach lib $env(BRUME_FAST_LIBS) { read_liberty -corner fast $lib }
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# 5 % on-chip variation, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The slow corner is timed at the SDC's 800 MHz. At the fast corner the helper
# reaches 7.49 GHz (helper bench, ff at 125 C), so clk_cal can run at 937 MHz
# during steering, and that corner is timed at 1,060 ps.
set setup {}
set hold {}
foreach {corner period} {slow 1250 fast 1060} {
    create_clock -name clk_cal -period $period [get_ports clk_cal]
    set_clock_uncertainty 20 [get_clocks clk_cal]
    set_propagated_clock [get_clocks clk_cal]
    lappend setup [sta::worst_slack -max -corner $corner]
    lappend hold [sta::worst_slack -min -corner $corner]
    puts "$corner: setup [lindex $setup end] hold [lindex $hold end]"
}
puts "setup_slack_ps = [tcl::mathfunc::min {*}$setup]"
puts "hold_slack_ps = [tcl::mathfunc::min {*}$hold]"
