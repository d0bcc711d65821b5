# Judge tests: run each deck of waveform stand-ins through benches/common/judge.ctl and compare.
# Times are read on the 0.5 ns grid of the decks, so they carry half a step of tolerance. The swapped
# deck reads its decision time one step later than the known deck, from where floor() puts the window
# start, so it keeps 1 ns.
set root [file normalize [file join [file dirname [info script]] ..]]
set cases_dir [file join $root tests cases judge]
set work [file join $root build judge]
file mkdir $work
file copy -force [file join $cases_dir stub.spice] $work

# wrong and missing are the known deck with one edit each
proc derive {name edits} {
    global cases_dir work
    set handle [open [file join $cases_dir known.sp]]
    set text [read $handle]
    close $handle
    set edited [string map $edits $text]
    if {$edited eq $text} {
        puts stderr "judge: the edit for $name matched nothing in known.sp"
        exit 1
    }
    set handle [open [file join $work $name.sp] w]
    puts -nonewline $handle $edited
    close $handle
}
file copy -force [file join $cases_dir known.sp] [file join $cases_dir swapped.sp] $work
derive wrong {"let expect\[0\] = 5" "let expect\[0\] = 4"}
derive missing {"Xprobe probe_stub\n" ""}
cd $work

set cases {
    known   {errors 0 win_errors 0 ctrl_errors 0 winner 2 index 2 time_ns {300 0.5} dead_ns {8 0.5}
             margin_mv {20 1} vtrip_v {0.6 0.001} fg_min_v {0.25 0.001} x_min_v {0.45 0.001}}
    swapped {errors 0 win_errors 0 ctrl_errors 0 winner 5 index 5 time_ns {300 1} dead_ns {8 0.5}
             margin_mv {20 1} vtrip_v {0.6 0.001} fg_min_v {0.25 0.001} x_min_v {0.45 0.001}}
    wrong   {errors 1 win_errors 1 ctrl_errors 1 dead_ns 999}
    missing {}
}

set passed 0
set failed 0
foreach {name expected} $cases {
    set crashed [catch {exec ngspice -b $name.sp 2>@1} log]
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    set problems {}
    if {$name eq "missing"} {
        # a missing input net must show as an ngspice error, which voids the run
        if {![regexp {Error: RHS "v\(xprobe\.out\)} $log]} {
            lappend problems "no error for the missing probe"
        }
    } else {
        if {[regexp {Error} $log] || $crashed} {
            lappend problems "ngspice reported an error"
        }
        dict for {figure want} $expected {
            lassign $want value tolerance
            if {$tolerance eq ""} { set tolerance 0 }
            if {![dict exists $figures $figure] || ![string is double -strict [dict get $figures $figure]]} {
                lappend problems "$figure not printed"
            } elseif {abs([dict get $figures $figure] - $value) > $tolerance} {
                lappend problems "$figure = [dict get $figures $figure], expected $value"
            }
        }
    }
    if {[llength $problems]} {
        puts "FAIL $name: [join $problems {; }]"
        incr failed
    } else {
        puts "ok   $name"
        incr passed
    }
}
puts "judge: $passed passed, $failed failed"
exit [expr {$failed > 0}]
