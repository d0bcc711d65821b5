# Model bench tests: the figure reading, the parameter arithmetic, the parameter deck's measurements on
# stand-in waveforms, and the model in Icarus, each against known answers
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_figures.tcl]
set cases_dir [file join $root tests cases model]
set work [file join $root build model_tests]
file delete -force $work
file mkdir $work

source [file join $root tests check.tcl]
proc near {value want tolerance} { expr {abs($value - $want) <= $tolerance} }

# figure reading
set text "t_clk = 1e-6\nrelease_ns = 5.0\ncross_ns = 605.25\n"
set figures [read_figures $text {release_ns cross_ns}]
check read_known [expr {[dict get $figures release_ns] == 5.0 && [dict get $figures cross_ns] == 605.25}]
check read_missing [fails {read_figures $text {release_ns decided_ns}}]
check read_garbled [fails {read_figures "release_ns = 5.0ns\n" {release_ns}}]
check read_twice [fails {read_figures "release_ns = 5\nrelease_ns = 6\n" {release_ns}}]
check read_empty [fails {read_figures "" {release_ns}}]

# parameter arithmetic
set raw {current_ua 0.5 release_ns 5.0 cross_ns 605.0 decided_ns 620.0 stop_ns 612.0
    fg_early_v 1.18 fg_late_v 1.10 fg_trip_v 0.6}
set parameters [derive_parameters $raw]
check derive_known [expr {[near [dict get $parameters c_eff] 500e-15 1e-18] && [near [dict get $parameters v_dif] 0.6 1e-9]
    && [near [dict get $parameters t_rel] 5 1e-9] && [near [dict get $parameters t_inh] 15 1e-9]
    && [near [dict get $parameters t_dead] 7 1e-9]}] $parameters
set doubled [derive_parameters [dict replace $raw current_ua 1.0]]
check derive_current_doubled [near [dict get $doubled c_eff] 1000e-15 1e-18] [dict get $doubled c_eff]
check derive_swapped_edges [fails {derive_parameters [dict replace $raw decided_ns 600.0]}]
check derive_no_ramp [fails {derive_parameters [dict replace $raw fg_trip_v 1.3]}]
check derive_missing [fails {derive_parameters [dict remove $raw stop_ns]}]

# agreement, both orders
check error_above [near [error_pct 220 200] 10 1e-9]
check error_below [near [error_pct 180 200] 10 1e-9]
check error_unequal [near [error_pct 200 220] 9.0909 1e-3]
check error_no_transistor_time [fails {error_pct 200 0}]

# parameter deck on stand-in waveforms
# The second case falls twice as fast, with the same 15 ns and 7 ns after its crossing.
set handle [open [file join $cases_dir stand_in.sp]]
set known [read $handle]
close $handle
set variants [dict create \
    known $known \
    fast [string map {"1.6055u 0.6 1.6155u 0.2" "1.3055u 0.6 1.3155u 0.2"
        "1.6200u 0 1.6210u" "1.3200u 0 1.3210u" "1.6120u 1.8 1.6130u" "1.3120u 1.8 1.3130u"} $known] \
    missing_fg [string map {"Vfg xch0_fg" "Vfg other_fg"} $known]]
set answers {known {500e-15 605 620 612} fast {250e-15 305 320 312}}
set names {current_ua release_ns cross_ns decided_ns stop_ns fg_early_v fg_late_v fg_trip_v runner_won}
dict for {name text} $variants {
    set folder [file join $work $name]
    file mkdir $folder
    set handle [open [file join $folder stand_in.sp] w]
    puts -nonewline $handle $text
    close $handle
    set deck [localise [file join $folder stand_in.sp] $root $folder]
    catch {exec ngspice -b $deck 2>@1} log
    if {$name eq "missing_fg"} {
        check deck_$name [regexp {Error} $log]
        continue
    }
    if {[regexp -line {^.*Error.*$} $log line]} {
        check deck_$name 0 $line
        continue
    }
    if {[catch {derive_parameters [read_figures $log $names]} parameters]} {
        check deck_$name 0 $parameters
        continue
    }
    set raw [read_figures $log $names]
    lassign [dict get $answers $name] c_eff cross decided stop
    check deck_$name [expr {[near [dict get $parameters c_eff] $c_eff 2e-15] && [near [dict get $raw release_ns] 5 0.1]
        && [near [dict get $raw cross_ns] $cross 0.5] && [near [dict get $raw decided_ns] $decided 0.5]
        && [near [dict get $raw stop_ns] $stop 0.5] && [near [dict get $parameters v_dif] 0.6 0.002]
        && [near [dict get $parameters t_inh] 15 0.5] && [near [dict get $parameters t_dead] 7 0.5]
        && [dict get $raw runner_won] == 0}] "$raw"
}

# the model in Icarus: 5 + 400 fF x 0.5 V / 1 uA + 10 ns, and the pattern's 1.45 uA
set typical {c_eff 400e-15 v_dif 0.5 t_rel 5 t_inh 10 t_dead 8}
set names {decision_ns decision_index pattern_ns pattern_index}
set model [read_figures [run_model $typical $root $work] $names]
check model_known [expr {[near [dict get $model decision_ns] 215 0.01] && [near [dict get $model pattern_ns] 152.931 0.01]
    && [dict get $model decision_index] == 4 && [dict get $model pattern_index] == 5}] $model
set model [read_figures [run_model [dict replace $typical c_eff 800e-15] $root $work] $names]
check model_c_eff_doubled [near [dict get $model decision_ns] 415 0.01] $model
check model_no_crossing [fails {read_figures [run_model [dict replace $typical v_dif 5.0] $root $work] $names}]
check model_missing_parameter [fails {run_model [dict remove $typical t_inh] $root $work}]

puts "model tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
