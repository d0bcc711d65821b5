# Model agreement at one corner: parameters from the extracted core, the model in Icarus, the transistors
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_figures.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists ::env($name)]} {
        puts stderr "model: $name is not set; run this through signoff"
        exit 1
    }
}
set dir $::env(SIGNOFF_DIR)
file mkdir $dir

# One deck through the corner's header and the configured netlists; returns its log
proc simulate {name} {
    global root dir
    set handle [open [localise [file join $root benches model $name.sp] $root $dir]]
    set lines [split [read $handle] \n]
    close $handle
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts $handle [lindex $lines 0]
    puts $handle ".include $::env(SIGNOFF_HEADER)"
    puts $handle ".include $::env(SIGNOFF_NETLIST)"
    # the [spice] options of signoff/wta8.toml, which the header does not carry
    puts $handle ".option method=gear reltol=1e-4"
    puts -nonewline $handle [join [lrange $lines 1 end] \n]
    close $handle
    set failed [catch {exec ngspice -b $deck 2>@1} log]
    set handle [open [file join $dir $name.log] w]
    puts $handle $log
    close $handle
    if {$failed || [regexp -line {^.*(Error|error:|mismatched).*$} $log line]} {
        puts stderr "model: $name deck failed at $::env(SIGNOFF_CORNER): [expr {$failed ? {ngspice exited with an error} : $line}]"
        exit 1
    }
    return $log
}

proc figures {name text names} {
    if {[catch {read_figures $text $names} figures]} {
        puts stderr "model: $name: $figures"
        exit 1
    }
    return $figures
}

# Parameters
# The first deck (0.5 uA) gives the timing and the second (0.25 uA) the second slope of the same channel.
set names {current_ua release_ns cross_ns decided_ns stop_ns fg_early_v fg_late_v fg_trip_v runner_won}
set raw [figures params [simulate params] $names]
set second [figures params_low [simulate params_low] $names]
if {[catch {derive_parameters $raw $second} parameters]} {
    puts stderr "model: $parameters"
    exit 1
}

# Transistors
set transistors [figures transistors [simulate transistors] {decision_ns decision_index pattern_ns pattern_index}]

# Model
if {[catch {run_model $parameters $root $dir} log]} {
    puts stderr "model: $log"
    exit 1
}
set model [figures model $log {decision_ns decision_index pattern_ns pattern_index}]

# Both must name the expected winner, or the times compare nothing
foreach {source values} [list transistors $transistors model $model] {
    foreach {case want} {decision 4 pattern 5} {
        if {[dict get $values ${case}_index] != $want} {
            puts stderr "model: $source gave index [dict get $values ${case}_index] in the $case case, not $want"
            exit 1
        }
    }
}

puts "c_eff_ff = [format %.2f [expr {[dict get $parameters c_eff] * 1e15}]]"
puts "trickle_na = [format %.2f [expr {[dict get $parameters i_t] * 1e9}]]"
puts "v_dif_v = [format %.4f [dict get $parameters v_dif]]"
puts "v_dif_low_v = [format %.4f [dict get $parameters v_dif_second]]"
puts "v_trip_v = [format %.4f [dict get $parameters v_trip]]"
puts "t_rel_ns = [format %.2f [dict get $parameters t_rel]]"
puts "t_inh_ns = [format %.2f [dict get $parameters t_inh]]"
puts "t_dead_ns = [format %.2f [dict get $parameters t_dead]]"
puts "runner_won = [dict get $raw runner_won]"
puts "model_ns = [format %.2f [dict get $model decision_ns]]"
puts "transistor_ns = [format %.2f [dict get $transistors decision_ns]]"
puts "pattern_model_ns = [format %.2f [dict get $model pattern_ns]]"
puts "pattern_transistor_ns = [format %.2f [dict get $transistors pattern_ns]]"
puts "pattern_error_pct = [format %.2f [error_pct [dict get $model pattern_ns] [dict get $transistors pattern_ns]]]"
puts "error_pct = [format %.2f [error_pct [dict get $model decision_ns] [dict get $transistors decision_ns]]]"
