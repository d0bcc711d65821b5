# Extracted capacitance on each channel's fg and x: tclsh scripts/layout_caps.tcl NETLIST

# a SPICE value in fF
proc femtofarads {text} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[afpnumk])?} $text -> number suffix]} {
        error "not a value: $text"
    }
    set scale [dict create "" 1e15 a 1e-3 f 1 p 1e3 n 1e6 u 1e9 m 1e12 k 1e18 meg 1e21]
    expr {$number * [dict get $scale [string tolower $suffix]]}
}

set handle [open [lindex $argv 0]]
array set total {}
while {[gets $handle line] >= 0} {
    if {![regexp -nocase {^c} $line]} continue
    lassign $line name first second value
    foreach net [list $first $second] {
        if {![info exists total($net)]} { set total($net) 0 }
        set total($net) [expr {$total($net) + [femtofarads $value]}]
    }
}
close $handle

set channels {}
foreach net [array names total] {
    if {[regexp {^xch([0-9]+)_fg$} $net -> k]} { lappend channels $k }
}
if {$channels eq {}} {
    puts stderr "no xchK_fg net in [lindex $argv 0]"
    exit 1
}

puts [format "%-8s %10s %10s" channel "fg (fF)" "x (fF)"]
set fg {}
set x {}
foreach k [lsort -integer $channels] {
    lappend fg $total(xch${k}_fg)
    lappend x [expr {[info exists total(xch${k}_x)] ? $total(xch${k}_x) : 0}]
    puts [format "%-8s %10.2f %10.2f" $k [lindex $fg end] [lindex $x end]]
}
set spread_fg [expr {[tcl::mathfunc::max {*}$fg] - [tcl::mathfunc::min {*}$fg]}]
set spread_x [expr {[tcl::mathfunc::max {*}$x] - [tcl::mathfunc::min {*}$x]}]
puts [format "%-8s %10.2f %10.2f" spread $spread_fg $spread_x]
