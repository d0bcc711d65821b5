#!/usr/bin/env tclsh
# Controller through the stock OpenROAD flow, timed at the slow and fast corners

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow_reports.tcl]

set work [file join $root build flow]
set config [file join $root flow config.mk]
set corners {slow fast}

proc need_tool {name} {
    if {[auto_execok $name] eq ""} {
        error "$name is not on the PATH"
    }
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# One variable of the flow as make sees it
proc flow_variable {name} {
    set output [exec make -s -f $::flow_home/Makefile DESIGN_CONFIG=$::config print-$name 2>@1]
    if {![regexp -line "^$name: (.*)\$" $output -> value]} {
        error "no value for $name in: $output"
    }
    return [string trim $value]
}

proc run_flow {} {
    global work config flow_home
    file delete -force $work
    file mkdir $work
    cd $work

    # abc hangs without a terminal type or with a long TMPDIR
    set ::env(TMPDIR) /tmp
    if {![info exists ::env(TERM)] || $::env(TERM) eq ""} {
        set ::env(TERM) dumb
    }
    set cores [expr {min(2, [exec nproc])}]

    set log [file join $work flow.log]
    if {[catch {exec make -f $flow_home/Makefile DESIGN_CONFIG=$config NUM_CORES=$cores >& $log}]} {
        error "the flow failed, see $log"
    }
}

proc time_corner {corner results} {
    global work root
    set libs [flow_variable [string toupper $corner]_LIB_FILES]
    if {[llength $libs] != 1 || ![file isfile [lindex $libs 0]]} {
        error "$corner corner: expected one Liberty file, got '$libs'"
    }
    set ::env(WTA8_LIB) [lindex $libs 0]
    set ::env(WTA8_RESULTS) $results
    set ::env(WTA8_SDC) [file join $root flow constraint.sdc]

    set report [file join $work timing_$corner.rpt]
    if {[catch {exec openroad -no_init -exit [file join $root scripts flow_sta.tcl] >& $report}]} {
        error "timing at $corner failed, see $report"
    }
    return [flow_reports::read_report $report]
}

proc main {} {
    global work corners flow_home
    set flow_home [need_env FLOW_HOME]
    need_env PDK_ROOT
    foreach tool {make openroad yosys nproc} {
        need_tool $tool
    }

    run_flow
    set results [file join $work [flow_variable RESULTS_DIR]]
    set logs [file join $work [flow_variable LOG_DIR]]

    # Timing
    set slacks {}
    foreach corner $corners {
        set text [time_corner $corner $results]
        set setup($corner) [flow_reports::worst_slack $text max]
        set hold($corner) [flow_reports::worst_slack $text min]
        set power($corner) [flow_reports::total_power $text]
        lappend slacks $setup($corner) $hold($corner)
        if {$corner eq [lindex $corners 0]} {
            set area [flow_reports::design_area $text]
            set cells [flow_reports::cell_count $text]
        }
    }

    # Routing
    set route [flow_reports::read_report [file join $logs 5_2_route.log]]
    set drc [flow_reports::route_drc $route]
    set antennas [flow_reports::antenna_nets $route]

    foreach corner $corners {
        puts [format "setup_slack_%s_ns = %.4f" $corner $setup($corner)]
        puts [format "hold_slack_%s_ns = %.4f" $corner $hold($corner)]
        puts [format "power_%s_uw = %.3f" $corner [expr {$power($corner) * 1e6}]]
    }
    puts "route_drc = $drc"
    puts "antenna_nets = $antennas"
    puts "cells = $cells"
    puts [format "area_um2 = %.1f" $area]
    puts [format "worst_slack_ns = %.4f" [flow_reports::worst $slacks]]
    puts "violations = [flow_reports::violations $route]"
}

if {[catch main message]} {
    puts stderr "flow: $message"
    exit 1
}
