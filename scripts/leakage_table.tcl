# Off-state leakage table from the offleak runs at fast and hot:
#   tclsh scripts/leakage_table.tcl ?-config FILE? FAST_LOG HOT_LOG

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts strict_log.tcl]

# rows: figure stem, device, cell, node, state, its other terminals
set rows {
    {xrx         XRX    wta8_qfg    x    "ramp, latched"    "g s b vdd"}
    {xrp         XRP    wta8_qfg    fg   "ramp, latched"    "g vdd, s b vpre"}
    {xrn         XRN    wta8_qfg    fg   "ramp, latched"    "g b vss, s vpre"}
    {xpr         XPR    wta8_qfg    fg   "ramp, latched"    "g s vpre, b vdd"}
    {steer_xm1   XM1    wta8_steer  x    latched            "g b vss, s iout at vdd"}
    {steer_xm2   XM2    wta8_steer  iout ramp               "d vdd, g b vss"}
    {mirror_xm4  XM4    wta8_mirror iout "ramp, zero input" "g b vss, s out_mid"}
    {qfg_x       others wta8_qfg    x    "ramp, latched"    "port less XRX"}
    {qfg_fg      others wta8_qfg    fg   "ramp, latched"    "port less XRP, XRN, XPR"}
    {steer_x     others wta8_steer  x    latched            "port less XM1"}
    {steer_iout  others wta8_steer  iout ramp               "port less XM2, XM1 on"}
    {mirror_iout others wta8_mirror iout "ramp, zero input" "port less XM4"}
}
set corners {fast hot}

proc fail {message} {
    puts stderr "leakage table: $message"
    exit 1
}

# figure names the table reads from a log
proc figure_names {} {
    set names {vdd_v vpre_v worst_na worst_pct}
    foreach row $::rows {
        lassign $row stem device
        if {$device eq "others"} {
            lappend names other_${stem}_na
        } else {
            lappend names leak_${stem}_na leak_${stem}_at_v
        }
    }
    return $names
}

# the off_leakage row's max in a signoff configuration
proc leakage_limit {config} {
    if {[catch {open $config} handle]} { fail "cannot read $config" }
    set text [read $handle]
    close $handle
    foreach block [split [regsub -all -line {^\s*\[\[} $text "\x01"] "\x01"] {
        if {![regexp -line {^\s*name\s*=\s*"off_leakage"\s*$} $block]} continue
        if {![regexp -line {^\s*max\s*=\s*([0-9.eE+-]+)\s*$} $block -> limit] || ![string is double -strict $limit]} {
            fail "the off_leakage row of $config has no readable max"
        }
        return $limit
    }
    fail "$config has no off_leakage row"
}

# the figures of one run log, as a dict; any ngspice error, unknown, repeated or unreadable figure fails
proc read_log {path} {
    set figures [strict_figures $path [figure_names] {^\s*(error|fatal)} \
        {^\s*((?:leak|other|worst|vdd|vpre)_[A-Za-z0-9_]*)\s*=(.*)$}]
    set handle [open $path]
    set circuit ""
    while {[gets $handle line] >= 0} { regexp {^Circuit:\s*\*\s*(.*)$} $line -> circuit }
    close $handle
    dict set figures circuit $circuit
    return $figures
}

# arguments
set config [file join $root signoff wta8.toml]
if {[lindex $argv 0] eq "-config"} {
    set config [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/leakage_table.tcl ?-config FILE? FAST_LOG HOT_LOG"
}
set limit [leakage_limit $config]
foreach corner $corners path $argv {
    set logs($corner) [read_log $path]
}

# each log's own worst must be the worst of the rows, or the table misses a figure of the deck
foreach corner $corners {
    set figure_worst 0.0
    foreach row $rows {
        lassign $row stem device
        set name [expr {$device eq "others" ? "other_${stem}_na" : "leak_${stem}_na"}]
        set figure_worst [expr {max($figure_worst, abs([dict get $logs($corner) $name]))}]
    }
    set printed [dict get $logs($corner) worst_na]
    if {abs($printed - $figure_worst) > 1e-6 * max(1e-9, abs($figure_worst))} {
        fail "worst_na at $corner is $printed, but the worst of the rows is $figure_worst"
    }
}

# table
puts "Off-state leakage into x, fg and iout against 1 uA, limit $limit%"
foreach corner $corners {
    set log $logs($corner)
    puts [format "%-5s %s; vdd %.2f V, vpre %.2f V" $corner: [dict get $log circuit] \
        [dict get $log vdd_v] [dict get $log vpre_v]]
}
set line_format "%-7s %-12s %-5s %-17s %-24s %9s %9s %10s %10s %10s  %s"
puts "V is the node's level where its leakage peaks."
puts [format $line_format device cell node state "other terminals" "V fast" "V hot" \
    "nA fast" "nA hot" "% of 1 uA" "under $limit%"]
set worst {}
foreach row $rows {
    lassign $row stem device cell node state terminals
    set name [expr {$device eq "others" ? "other_${stem}_na" : "leak_${stem}_na"}]
    set levels {}
    set currents {}
    foreach corner $corners {
        set log $logs($corner)
        if {$device eq "others"} {
            lappend levels -
        } else {
            lappend levels [format %.3f [dict get $log leak_${stem}_at_v]]
        }
        set current [expr {abs([dict get $log $name])}]
        lappend currents $current
        if {$worst eq {} || $current > [lindex $worst 0]} {
            set worst [list $current $device $cell $node $corner]
        }
    }
    set percent [expr {[tcl::mathfunc::max {*}$currents] / 1000.0 * 100.0}]
    set under [expr {$percent <= $limit ? "yes" : "no"}]
    puts [format $line_format $device $cell $node $state $terminals {*}$levels \
        [format %.4f [lindex $currents 0]] [format %.4f [lindex $currents 1]] [format %.4f $percent] $under]
}
lassign $worst current device cell node corner
puts [format "worst: %s of %s on %s at %s, %.4f nA, %.4f%% of 1 uA" $device $cell $node $corner \
    $current [expr {$current / 10.0}]]
