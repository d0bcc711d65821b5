# Controller bench: wta8_ctrl around the timed model of the core in Icarus, with controller.failures as its figure

# Failure count from the testbench's output
# The summary must stand exactly once, agree with the FAIL lines and come before the closing line, so a
# truncated or garbled run is an error and never a count.
proc read_failures {text} {
    set lines [split [string trim $text] \n]
    set summaries [lsearch -all -regexp $lines {^\s*failures\M}]
    if {[llength $summaries] != 1} {
        error "expected one summary line, found [llength $summaries]"
    }
    set summary [string trim [lindex $lines [lindex $summaries 0]]]
    if {![regexp {^failures = (0|[1-9][0-9]*)$} $summary -> failures]} {
        error "unreadable summary line: $summary"
    }
    if {[string trim [lindex $lines end]] ne "controller bench done"} {
        error "the closing line is missing, so the run was cut short"
    }
    set reported [llength [lsearch -all -regexp $lines {^FAIL }]]
    if {$reported != $failures} {
        error "the summary gives $failures failures but $reported FAIL lines were printed"
    }
    return $failures
}

proc run_bench {} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build controller]
    }
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the PATH"
        }
    }
    file mkdir $work

    # Compile
    set sources [list \
        [file join $root rtl wta8_model.sv] \
        [file join $root rtl wta8_ctrl.sv] \
        [file join $root benches controller wta8_ctrl_tb.sv]]
    set image [file join $work wta8_ctrl_tb.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -Wall -s wta8_ctrl_tb -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed:\n$message"
    }
    if {$message ne ""} {
        puts stderr $message
    }

    # Simulate
    # The summary is left out of the echo and printed once, after it has been read.
    set failed [catch {exec vvp -n $image 2>@1} output]
    set handle [open [file join $work wta8_ctrl_tb.log] w]
    puts -nonewline $handle $output
    close $handle
    foreach line [split $output \n] {
        if {![regexp {^\s*failures\M} $line]} {
            puts $line
        }
    }
    if {$failed} {
        error "vvp failed: $::errorCode"
    }
    puts "failures = [read_failures $output]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch run_bench message]} {
        puts stderr "controller bench: $message"
        exit 1
    }
}
