# Readers for the controller flow's reports and logs

namespace eval flow_reports {}

proc flow_reports::read_report {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "empty report $path"
    }
    return $text
}

# Tcl takes Inf and NaN as doubles, and OpenSTA prints INF where nothing is constrained.
proc flow_reports::number {value what} {
    if {![string is double -strict $value] || ![regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $value]} {
        error "$what: '$value' is not a number"
    }
    return [expr {double($value)}]
}

proc flow_reports::count {value what} {
    if {![regexp {^[0-9]+$} $value]} {
        error "$what: '$value' is not a count"
    }
    return [scan $value %d]
}

# The one value a pattern with one group finds in the text
proc flow_reports::only {text pattern what} {
    set found [regexp -all -inline -line -- $pattern $text]
    set matches [expr {[llength $found] / 2}]
    if {$matches != 1} {
        error "$what: expected one line, found $matches"
    }
    return [lindex $found 1]
}

# The last value, for logs that repeat a line at every pass
proc flow_reports::last {text pattern what} {
    set found [regexp -all -inline -line -- $pattern $text]
    if {![llength $found]} {
        error "$what: no line found"
    }
    return [lindex $found end]
}

# STA reports

proc flow_reports::check_time_unit {text} {
    set unit [only $text {^[ \t]*time[ \t]+(\S+)[ \t]*$} "time unit"]
    if {$unit ne "1ns"} {
        error "time unit: '$unit', expected 1ns"
    }
}

# side is max (setup, recovery, max delay) or min (hold, removal)
proc flow_reports::worst_slack {text side} {
    if {$side ni {max min}} {
        error "worst slack: side '$side' is neither max nor min"
    }
    check_time_unit $text
    set value [only $text "^worst slack $side (.*)\$" "worst slack $side"]
    return [number [string trim $value] "worst slack $side"]
}

proc flow_reports::design_area {text} {
    set value [only $text {^Design area (\S+) um\^2 } "design area"]
    return [number $value "design area"]
}

# Cells of report_cell_usage, without fill and tap cells
proc flow_reports::cell_count {text} {
    set total [count [only $text {^[ \t]+Total[ \t]+(\S+)[ \t]+\S+[ \t]*$} "cell total"] "cell total"]
    foreach label {Fill Tap} {
        set pattern [string map [list LABEL $label] {^[ \t]+LABEL cell[ \t]+(\S+)[ \t]+\S+[ \t]*$}]
        set found [regexp -all -inline -line -- $pattern $text]
        if {[llength $found] > 2} {
            error "cell count: more than one $label cell line"
        }
        if {[llength $found]} {
            set total [expr {$total - [count [lindex $found 1] "$label cells"]}]
        }
    }
    if {$total <= 0} {
        error "cell count: $total cells"
    }
    return $total
}

# Total of report_power, in watts
proc flow_reports::total_power {text} {
    set value [only $text {^Total(?:[ \t]+\S+){3}[ \t]+(\S+)[ \t]+[0-9.]+%[ \t]*$} "total power"]
    return [number $value "total power"]
}

# Route log

proc flow_reports::route_drc {log} {
    set value [last $log {^\[INFO DRT-0199\][ \t]+Number of violations = (.*)$} "route DRC"]
    return [count [regsub {\.$} [string trim $value] ""] "route DRC"]
}

proc flow_reports::antenna_nets {log} {
    set value [last $log {^\[INFO ANT-0002\] Found (.*) net violations\.[ \t]*$} "antenna nets"]
    return [count $value "antenna nets"]
}

proc flow_reports::violations {log} {
    return [expr {[route_drc $log] + [antenna_nets $log]}]
}

proc flow_reports::worst {values} {
    if {![llength $values]} {
        error "worst: no values"
    }
    set result [number [lindex $values 0] "worst"]
    foreach value [lrange $values 1 end] {
        set result [expr {min($result, [number $value "worst"])}]
    }
    return $result
}
