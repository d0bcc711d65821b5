# The flow's report readers against stand-in reports of known answer

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow_reports.tcl]
set cases [file join $root tests cases flow]
set failures 0

proc case {name} {
    return [flow_reports::read_report [file join $::cases $name]]
}

proc expect {name script expected} {
    if {[catch {uplevel 1 $script} got]} {
        puts "$name: FAIL, error: $got"
        incr ::failures
    } elseif {abs($got - $expected) > 1e-9 * max(1.0, abs($expected))} {
        puts "$name: FAIL, got $got, expected $expected"
        incr ::failures
    } else {
        puts "$name: pass"
    }
}

proc expect_error {name script} {
    if {[catch {uplevel 1 $script} message]} {
        puts "$name: pass ($message)"
    } else {
        puts "$name: FAIL, got '$message' instead of an error"
        incr ::failures
    }
}

# Known answers
set setup_fails [case timing_setup_fails.rpt]
set hold_fails [case timing_hold_fails.rpt]
expect "setup slack" {flow_reports::worst_slack $setup_fails max} -0.12
expect "hold slack" {flow_reports::worst_slack $setup_fails min} 0.5
expect "setup slack, other report" {flow_reports::worst_slack $hold_fails max} 0.5
expect "hold slack, other report" {flow_reports::worst_slack $hold_fails min} -0.12
expect "area" {flow_reports::design_area $setup_fails} 1562.5
expect "cells without fill and taps" {flow_reports::cell_count $setup_fails} 118
expect "power" {flow_reports::total_power $setup_fails} 3.75e-06

# Worst of both, in both orders
foreach text [list $setup_fails $hold_fails] order {"setup first" "hold first"} {
    set slacks [list [flow_reports::worst_slack $text max] [flow_reports::worst_slack $text min]]
    expect "worst, $order" {flow_reports::worst $slacks} -0.12
}
expect "worst, reversed" {flow_reports::worst {0.50 -0.12}} -0.12
expect "worst, positive" {flow_reports::worst {0.25 0.50}} 0.25

# Route logs: the last pass counts, and antenna nets rather than pins
set clean [case route_clean.log]
set dirty [case route_violations.log]
expect "clean route" {flow_reports::violations $clean} 0
expect "route DRC" {flow_reports::route_drc $dirty} 1
expect "antenna nets" {flow_reports::antenna_nets $dirty} 2
expect "violations" {flow_reports::violations $dirty} 3

# Missing or garbled input
expect_error "missing report" {case no_such_report.rpt}
expect_error "empty report" {flow_reports::worst_slack "" max}
expect_error "garbled slack" {flow_reports::worst_slack [string map {"max -0.1200" "max -0.1x00"} $setup_fails] max}
expect_error "no paths" {flow_reports::worst_slack [string map {"max -0.1200" "max INF"} $setup_fails] max}
expect_error "slack missing" {flow_reports::worst_slack [string map {"worst slack max" "worst slack"} $setup_fails] max}
expect_error "slack twice" {flow_reports::worst_slack "$setup_fails\nworst slack max 0.3000\n" max}
expect_error "picoseconds" {flow_reports::worst_slack [string map {" time 1ns" " time 1ps"} $setup_fails] max}
expect_error "unknown side" {flow_reports::worst_slack $setup_fails setup}
expect_error "garbled area" {flow_reports::design_area [string map {1562.5 15x2.5} $setup_fails]}
expect_error "garbled cells" {flow_reports::cell_count [string map {"461    3415" "4b1    3415"} $setup_fails]}
expect_error "garbled power" {flow_reports::total_power [string map {3.75e-06 3.75e-0x} $setup_fails]}
expect_error "garbled DRC count" {flow_reports::route_drc [string map {"= 1." "= 1x."} $dirty]}
expect_error "no DRC count" {flow_reports::route_drc [regsub -all -line {^.*DRT-0199.*$} $dirty ""]}
expect_error "garbled antenna count" {flow_reports::antenna_nets [string map {"Found 2 net" "Found two net"} $dirty]}
expect_error "no antenna count" {flow_reports::violations [regsub -all -line {^.*ANT-0002.*$} $clean ""]}
expect_error "no values" {flow_reports::worst {}}

if {$failures} {
    puts "flow reports: $failures failed"
    exit 1
}
puts "flow reports: pass"
