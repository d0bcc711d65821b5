# Tests of scripts/xschem_check.tcl: the real cells, planted mismatches on copies, and runs that cannot finish.
set root [file normalize [file join [file dirname [info script]] ..]]
set check [file join $root scripts xschem_check.tcl]
set cells $argv
if {![llength $cells]} {
    puts stderr "usage: tclsh tests/xschem.tcl cell ..."
    exit 2
}
set work [file join $root build xschem-tests]
file delete -force $work
file mkdir $work

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# runs the check in a child tclsh, with its own PATH when one is given, and returns {status output}
proc run_check {path args} {
    global check env
    set saved $env(PATH)
    if {$path ne ""} {
        set env(PATH) $path
    }
    set code [catch {exec [info nameofexecutable] $check {*}$args 2>@1} output options]
    set env(PATH) $saved
    set status 0
    if {$code} {
        set status -1
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            set status [lindex $error 2]
        }
    }
    return [list $status $output]
}

# schematic edits
proc instance_block {text instance} {
    set blocks [regexp -all -inline -indices [format {\{name=%s\s[^\}]*\}} $instance] $text]
    if {[llength $blocks] != 1} {
        error "[llength $blocks] instances named $instance"
    }
    return [lindex $blocks 0]
}

proc set_attribute {text instance key value} {
    lassign [instance_block $text $instance] start end
    set block [string range $text $start $end]
    if {![regsub [format {([\s\{])%s=[^\s\}]+} $key] $block "\\1$key=$value" block]} {
        error "$instance has no $key"
    }
    return [string replace $text $start $end $block]
}

proc get_attribute {text instance key} {
    lassign [instance_block $text $instance] start end
    if {![regexp [format {[\s\{]%s=([^\s\}]+)} $key] [string range $text $start $end] -> value]} {
        error "$instance has no $key"
    }
    return $value
}

proc rename_key {text instance old new} {
    lassign [instance_block $text $instance] start end
    set block [string range $text $start $end]
    if {![regsub [format {([\s\{])%s=} $old] $block "\\1$new=" block]} {
        error "$instance has no $old"
    }
    return [string replace $text $start $end $block]
}

proc swap_labels {text first second} {
    set first_net [get_attribute $text $first lab]
    set second_net [get_attribute $text $second lab]
    set text [set_attribute $text $first lab $second_net]
    return [set_attribute $text $second lab $first_net]
}

# swaps the two pin lines of a symbol, which swaps the two ports in the .subckt line
proc swap_pins {text first second} {
    set lines [split $text \n]
    set first_index [lsearch -regexp $lines [format {^B .*\{name=%s } $first]]
    set second_index [lsearch -regexp $lines [format {^B .*\{name=%s } $second]]
    if {$first_index < 0 || $second_index < 0} {
        error "no pin $first or $second"
    }
    set first_line [lindex $lines $first_index]
    lset lines $first_index [lindex $lines $second_index]
    lset lines $second_index $first_line
    return [join $lines \n]
}

# one value on a device line of a SPICE cell
proc spice_value {path device key value} {
    set lines [split [read_file $path] \n]
    set index [lsearch -glob $lines "$device *"]
    if {$index < 0 || ![regsub -all [format {\m%s=\S+} $key] [lindex $lines $index] "$key=$value" line]} {
        error "no $key on $device in $path"
    }
    lset lines $index $line
    write_file $path [join $lines \n]
}

proc apply_edit {directory cell edit} {
    set operation [lindex $edit 0]
    set path [file join $directory $cell.[expr {$operation eq "swap_pins" ? "sym" : "sch"}]]
    set text [read_file $path]
    write_file $path [$operation $text {*}[lrange $edit 1 end]]
}

# a stand-in tool that exits cleanly and writes nothing, or writes a line into its last argument
proc stub {name body} {
    global work
    set directory [file join $work stubs $name]
    file mkdir $directory
    set path [file join $directory [lindex [split $name -] 0]]
    write_file $path "#!/bin/sh\n$body\nexit 0\n"
    file attributes $path -permissions 0755
    return $directory
}

set passed 0
set failed 0
# a case that must make the check fail, with a message matching expected
proc expect_failure {name status output expected} {
    set problem ""
    if {$status != 1} {
        set problem "the check exited with $status, not 1"
    } elseif {![regexp -- $expected $output]} {
        set problem "the check did not print /$expected/"
    }
    verdict $name $problem $output
}

proc verdict {name problem output} {
    global passed failed
    if {$problem eq ""} {
        puts "ok   $name"
        incr passed
    } else {
        puts "FAIL $name: $problem"
        foreach line [lrange [split $output \n] end-15 end] {
            puts "     $line"
        }
        incr failed
    }
}

# the real cells
lassign [run_check "" -work [file join $work known] {*}$cells] status output
set problem ""
if {$status != 0 || ![regexp "xschem: [llength $cells] passed, 0 failed" $output]} {
    set problem "the drawn cells do not all pass (exit $status)"
}
verdict known $problem $output

# planted mismatches
set handle [open [file join $root tests cases xschem planted.txt]]
foreach line [split [read $handle] \n] {
    if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
        continue
    }
    lassign $line name cell edit expected
    set copy [file join $work $name schematics]
    file mkdir [file dirname $copy]
    file copy [file join $root xschem] $copy
    if {[catch {apply_edit $copy $cell $edit} message]} {
        verdict $name "the edit did not apply: $message" ""
        continue
    }
    lassign [run_check "" -schematics $copy -work [file join $work $name netlists] $cell] status output
    expect_failure $name $status $output $expected
}
close $handle

# QFG values moved in both files, as plain edits, must still pass
set moved [file join $work qfg_moved]
file mkdir $moved
file copy [file join $root xschem] [file join $moved schematics]
file copy [file join $root cells] [file join $moved cells]
set schematic [file join $moved schematics wta8_qfg.sch]
set spice [file join $moved cells wta8_qfg.spice]
set problem ""
if {[catch {
    foreach line [split [read_file [file join $root tests cases xschem qfg_moved.txt]] \n] {
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        lassign $line file instance key value
        if {$file eq "schematic"} {
            write_file $schematic [set_attribute [read_file $schematic] $instance $key $value]
        } else {
            spice_value $spice $instance $key $value
        }
    }
} message]} {
    set problem "the edit did not apply: $message"
    set output ""
} else {
    lassign [run_check "" -schematics [file join $moved schematics] -cells [file join $moved cells] \
        -work [file join $moved netlists] wta8_qfg] status output
    if {$status != 0} {
        set problem "the check exited with $status, not 0"
    }
}
verdict qfg_moved $problem $output

# runs that cannot finish
set empty [file join $work stubs empty]
file mkdir $empty
set silent_xschem [stub xschem-silent {}]
set silent_netgen [stub netgen-silent {}]
set garbled_netgen [stub netgen-garbled {for last; do :; done; echo lvs > "$last"}]
foreach {name path expected} [list \
    no_tools      $empty                     {xschem is not installed} \
    no_netlist    $silent_xschem:$env(PATH)  {xschem wrote no netlist} \
    no_report     $silent_netgen:$env(PATH)  {netgen wrote no report} \
    unread_report $garbled_netgen:$env(PATH) {report has no final result}] {
    lassign [run_check $path -work [file join $work $name] wta8_mirror] status output
    expect_failure $name $status $output $expected
}

puts "xschem tests: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
