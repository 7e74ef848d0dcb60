#!/usr/bin/env tclsh
# brume_ctrl through the stock ORFS flow, then slack at both corners and layout violations

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
file mkdir $work
if {![info exists env(FLOW_HOME)]} {
    puts stderr "flow error: FLOW_HOME is not set"
    exit 1
}
# BRUME_CORES caps the threads when the machine is shared
if {[info exists env(BRUME_CORES)]} {
    set cores $env(BRUME_CORES)
} else {
    set cores [exec nproc]
}
set make [list make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
    BRUME_ROOT=$root WORK_HOME=$work NUM_CORES=$cores]

proc run_logged {command log} {
    if {[catch {exec {*}$command >& $log} message]} {
        puts stderr "flow error: [lindex $command 0] failed, see $log"
        exit 1
    }
}

# Under an outer make (make test) the flow's make also prints its directory
# changes, so the value is searched for among all lines.
proc make_value {make name} {
    set text [exec {*}$make --no-print-directory print-$name 2>@1]
    if {![regexp -line "^$name: (.*)$" $text -> value]} {
        puts stderr "flow error: could not read $name from the flow"
        exit 1
    }
    return $value
}

set results [file join $work results asap7 brume_ctrl base]
set reports [file join $work reports asap7 brume_ctrl base]
set logs [file join $work logs asap7 brume_ctrl base]

# place and route, stopping short of the GDS that the stock target merges
run_logged [concat $make [list [file join $logs 6_report.log] [file join $results 6_final.sdc]]] \
    [file join $work flow.log]

foreach needed {6_final.odb 6_final.sdc 6_final.spef} {
    if {![file exists [file join $results $needed]]} {
        puts stderr "flow error: $needed was not written"
        exit 1
    }
}

# slack at the slow and fast corners
set env(BRUME_RESULTS) $results
set env(BRUME_SLOW_LIBS) [make_value $make SLOW_LIB_FILES]
set env(BRUME_FAST_LIBS) [make_value $make FAST_LIB_FILES]
set sta_log [file join $work slack.log]
run_logged [list openroad -exit -no_init -no_splash [file join $root flow slack.tcl]] $sta_log
set text [read [set handle [open $sta_log]]]
close $handle
foreach name {setup_slack_ps hold_slack_ps} {
    if {![regexp -line "^$name = (\[-0-9.eE+\]+)$" $text -> value]} {
        puts stderr "flow error: no $name in $sta_log"
        exit 1
    }
    puts "$name = $value"
}

# routing and antenna violations
set drc_report [file join $reports 5_route_drc.rpt]
if {![file exists $drc_report]} {
    puts stderr "flow error: no routing DRC report"
    exit 1
}
set handle [open $drc_report]
set violations [llength [regexp -all -inline -line {^violation type} [read $handle]]]
close $handle
# The antenna report lists only violating nets, so the count comes from the
# last check in the routing log.
set route_log [file join $logs 5_2_route.log]
if {![file exists $route_log]} {
    puts stderr "flow error: no routing log"
    exit 1
}
set handle [open $route_log]
set found [regexp -all -inline {ANT-0002\] Found (\d+) net violations} [read $handle]]
close $handle
if {[llength $found] == 0} {
    puts stderr "flow error: routing log has no antenna check"
    exit 1
}
set antennas [lindex $found end]

puts "drc_violations = [expr {$violations + $antennas}]"

set handle [open [file join $reports synth_stat.txt]]
set text [read $handle]
close $handle
if {![regexp {(\d+)\s+[0-9.]+\s+cells} $text -> cells]} {
    puts stderr "flow error: no cell count in synth_stat.txt"
    exit 1
}
puts "cells = $cells"


# CPU of the tools this script waited for
set handle [open /proc/[pid]/stat]
set fields [split [string trim [lindex [split [read $handle] ")"] end]]]
close $handle
set ticks [exec getconf CLK_TCK]
puts [format "cpu_s = %.1f" [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]]
