# Offset budget table from the offset_budget runs at tt and fast:
#   tclsh scripts/offset_table.tcl ?-csv FILE? tt=LOG fast=LOG

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts offset_figures.tcl]

set corners {tt fast}

proc fail {message} {
    puts stderr "offset table: $message"
    exit 1
}

proc figure_names {} {
    set names {channels steer_w_um steer_l_um nominal_ns high_ns sensitivity_ns none_pct none_shift_pct all_pct
        pair_pct groups_rss_pct}
    foreach key [group_keys] { lappend names ${key}_pct }
    return $names
}

# The figures of one run's command log. The header that signoff wrote beside it must name the corner.
proc read_log {corner path} {
    set header [file join [file dirname $path] header.spice]
    if {[catch {open $header} handle]} { fail "no header beside $path" }
    set first [gets $handle]
    close $handle
    if {![regexp {^\*\s*(\S+)\s*$} $first -> named] || $named ne $corner} {
        fail "$path is not a nominal run at $corner: its header begins \"$first\""
    }
    if {[catch {open $path} handle]} { fail "no run log $path" }
    set known [figure_names]
    set figures [dict create]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    while {[gets $handle line] >= 0} {
        if {[regexp -nocase {^\s*(error|fatal|offset budget:)} $line]} {
            close $handle
            fail "the run failed: $path: [string trim $line]"
        }
        if {![regexp {^\s*(\w+)\s*=(.*)$} $line -> name value]} continue
        set value [string trim $value]
        if {$name ni $known} {
            close $handle
            fail "$path prints $name, which the table does not list"
        }
        if {![regexp $number $value]} {
            close $handle
            fail "cannot parse $path: $line"
        }
        if {[dict exists $figures $name]} {
            close $handle
            fail "$path prints $name twice"
        }
        dict set figures $name $value
    }
    close $handle
    foreach name $known {
        if {![dict exists $figures $name]} { fail "$path has no $name" }
    }
    # the pair and the sensitivity follow from the other figures
    set pair [expr {[dict get $figures all_pct] * sqrt(2)}]
    if {abs([dict get $figures pair_pct] - $pair) > 1e-4 + 1e-4 * $pair} {
        fail "$path: pair_pct [dict get $figures pair_pct] is not all_pct x sqrt 2 ([format %.5f $pair])"
    }
    set sensitivity [expr {[dict get $figures nominal_ns] - [dict get $figures high_ns]}]
    if {abs([dict get $figures sensitivity_ns] - $sensitivity) > 1e-3} {
        fail "$path: sensitivity_ns [dict get $figures sensitivity_ns] is not nominal_ns - high_ns"
    }
    return $figures
}

# arguments
set csv ""
if {[lindex $argv 0] eq "-csv"} {
    set csv [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] != [llength $corners]} { fail "usage: tclsh scripts/offset_table.tcl ?-csv FILE? tt=LOG fast=LOG" }
foreach argument $argv corner $corners {
    if {![regexp {^(\w+)=(.+)$} $argument -> named path] || $named ne $corner} {
        fail "usage: tclsh scripts/offset_table.tcl ?-csv FILE? tt=LOG fast=LOG"
    }
    set logs($corner) [read_log $corner $path]
}
foreach name {steer_w_um steer_l_um} {
    if {[dict get $logs(tt) $name] != [dict get $logs(fast) $name]} {
        fail "the runs differ in $name: [dict get $logs(tt) $name] at tt, [dict get $logs(fast) $name] at fast"
    }
}

# rows: key, unit, label, devices, format
set rows {}
foreach key [group_keys] {
    set devices {}
    set last ""
    foreach device [group_devices $key] {
        lassign [split $device /] cell name
        lappend devices {*}[expr {$cell eq $last ? [list $name] : [list $cell $name]}]
        set last $cell
    }
    lappend rows [list ${key}_pct % [group_label $key] [join $devices] %.3f]
}
lappend rows {all_pct % "one channel, all groups on" "" %.3f} \
    {pair_pct % "a pair, all on x sqrt 2" "" %.3f} \
    {groups_rss_pct % "root sum of squares of the groups" "" %.3f} \
    {none_pct % "every group off (switching check)" "" %.3f} \
    {none_shift_pct % "every group off, shift from nominal" "" %.3f} \
    {channels count "channels" "" %d} \
    {nominal_ns ns "time to fb at 1.00 uA" "" %.2f} \
    {sensitivity_ns ns "1% more current, time shorter by" "" %.3f}

set steer "W [dict get $logs(tt) steer_w_um] L [dict get $logs(tt) steer_l_um]"
set title "Offset sigma of one channel against 1 uA on the schematic leaf cells, one group's mismatch on at a\
time, steering switches $steer. The bias branch's mismatch is common to a core's channels and stays off."
puts $title
set line_format "%-36s %-6s %9s %9s  %s"
puts [format $line_format group unit tt fast devices]
set table {}
foreach row $rows {
    lassign $row name unit label devices format
    set values [lmap corner $corners { format $format [dict get $logs($corner) $name] }]
    puts [string trimright [format $line_format $label $unit {*}$values $devices]]
    lappend table [join [list [regsub {_(pct|ns)$} $name ""] $unit {*}$values $devices] ,]
}

if {$csv ne ""} {
    set command "make offset-budget OFFSET_CSV=$csv"
    if {[catch {open $csv w} handle]} { fail "cannot write $csv" }
    puts $handle "# Generated by tclsh scripts/offset_table.tcl ($command). $title"
    puts $handle "row,unit,tt,fast,devices"
    puts $handle [join $table \n]
    close $handle
}
