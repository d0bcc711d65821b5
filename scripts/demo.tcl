# Pattern through the whole circuit at one corner: winner, index and decision time.
set corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]
exec signoff sim signoff/wta8.toml pattern --corner $corner >@ stdout 2>@ stderr

set wanted {winner index time_ns errors dead_ns margin_mv}
set found {}
set handle [open build/signoff/wta8.sim.pattern/spec/pattern/$corner/run.log]
foreach line [split [read $handle] \n] {
    if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $wanted} {
        dict set found $name $value
    }
}
close $handle

foreach name $wanted {
    if {![dict exists $found $name]} {
        puts stderr "demo: the pattern run printed no $name"
        exit 1
    }
}
puts "pattern at $corner (extracted core): winner channel [dict get $found winner], index [dict get $found index],\
decision [format %.1f [dict get $found time_ns]] ns, errors [dict get $found errors]"
puts "dead time [format %.1f [dict get $found dead_ns]] ns, runner-up margin [format %.1f [dict get $found margin_mv]] mV"
