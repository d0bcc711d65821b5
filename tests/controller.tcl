# Controller bench: its reading of the testbench's output, and its exit when a tool is missing
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts controller_bench.tcl]
set cases_dir [file join $root tests cases controller]
set failed 0

proc report {name outcome wanted} {
    global failed
    if {$outcome eq $wanted} {
        puts "controller $name: pass ($outcome)"
    } else {
        puts "controller $name: FAIL (got $outcome, expected $wanted)"
        incr failed
    }
}

# Stand-in outputs
# Each case gives its count, or error where the reading must refuse it.
foreach {file wanted} {
    pass.log         0
    two_failures.log 2
    garbled.log      error
    missing.log      error
    empty.log        error
    cut_short.log    error
    disagree.log     error
    twice.log        error
} {
    set handle [open [file join $cases_dir $file]]
    set text [read $handle]
    close $handle
    if {[catch {read_failures $text} outcome]} {
        puts "controller $file: refused, $outcome"
        set outcome error
    }
    report $file $outcome $wanted
}

# No Icarus on the PATH
set saved [array get env]
set env(PATH) [file join $root build controller no_tools]
set env(SIGNOFF_DIR) [file join $root build controller no_tools_run]
set status [catch {exec [info nameofexecutable] [file join $root scripts controller_bench.tcl] 2>@1} message]
array unset env
array set env $saved
report "without iverilog" [expr {$status && [string match "*iverilog is not on the PATH*" $message] ? "error" : "ran"}] error

puts "controller tests: [expr {$failed ? "$failed failed" : "pass"}]"
exit [expr {$failed > 0}]
