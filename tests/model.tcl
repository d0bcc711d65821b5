# Model bench tests: the figure reading, the parameter arithmetic with its two-slope fit of C_eff and the
# trickle, the two parameter decks' measurements on stand-in waveforms, and the model in Icarus, in the
# bench's testbench and alone with the trickle, each against known answers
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
# The first deck at 0.5 uA falls 0.6 V in 600 ns and the second at 0.25 uA 0.6 V in 1100 ns, so
# (0.5 + 0.05) uA x 600 ns = (0.25 + 0.05) uA x 1100 ns = 550 fF x 0.6 V: C_eff 550 fF and I_t 50 nA.
proc early_points {v_start ramp_ns v_dif} {
    list fg_early_v [expr {$v_start - $v_dif * 20.0 / $ramp_ns}] fg_late_v [expr {$v_start - $v_dif * 100.0 / $ramp_ns}]
}
set raw [dict merge {current_ua 0.5 release_ns 5.0 cross_ns 605.0 decided_ns 620.0 stop_ns 612.0 fg_trip_v 0.6
    runner_won 0} [early_points 1.2 600.0 0.6]]
set low [dict merge {current_ua 0.25 release_ns 5.0 cross_ns 1105.0 decided_ns 1120.0 stop_ns 1112.0 fg_trip_v 0.6
    runner_won 0} [early_points 1.2 1100.0 0.6]]
proc parameters_are {parameters c_eff i_t} {
    expr {[near [dict get $parameters c_eff] $c_eff 1e-18] && [near [dict get $parameters i_t] $i_t 1e-12]}
}
set parameters [derive_parameters $raw $low]
check derive_known [expr {[parameters_are $parameters 550e-15 50e-9] && [near [dict get $parameters v_dif] 0.6 1e-9]
    && [near [dict get $parameters v_dif_second] 0.6 1e-9] && [near [dict get $parameters v_trip] 0.6 1e-9]
    && [near [dict get $parameters t_rel] 5 1e-9] && [near [dict get $parameters t_inh] 15 1e-9]
    && [near [dict get $parameters t_dead] 7 1e-9]}] $parameters
# the same line through 0.25 and 0.5 uA from the slopes themselves, in both orders
set fit [fit_trickle 0.25e-6 [expr {0.6 / 1100e-9}] 0.5e-6 [expr {0.6 / 600e-9}]]
check fit_known [parameters_are $fit 550e-15 50e-9] $fit
set fit [fit_trickle 0.5e-6 [expr {0.6 / 600e-9}] 0.25e-6 [expr {0.6 / 1100e-9}]]
check fit_order_swapped [parameters_are $fit 550e-15 50e-9] $fit
# no trickle: the slopes in proportion to the currents
set fit [fit_trickle 0.25e-6 0.5e6 0.5e-6 1.0e6]
check fit_no_trickle [parameters_are $fit 500e-15 0] $fit
# a negative trickle, as a leak out of the input would give
set fit [fit_trickle 0.25e-6 [expr {0.24e-6 / 400e-15}] 0.5e-6 [expr {0.49e-6 / 400e-15}]]
check fit_negative_trickle [parameters_are $fit 400e-15 -10e-9] $fit
set parameters [derive_parameters $low $raw]
check derive_decks_swapped [parameters_are $parameters 550e-15 50e-9] $parameters
# factor-2 changes: both currents doubled double C_eff and I_t; both ramps halved halve C_eff alone
set parameters [derive_parameters [dict replace $raw current_ua 1.0] [dict replace $low current_ua 0.5]]
check derive_currents_doubled [parameters_are $parameters 1100e-15 100e-9] $parameters
set parameters [derive_parameters [dict replace $raw cross_ns 305.0 decided_ns 320.0 stop_ns 312.0 {*}[early_points 1.2 300.0 0.6]] \
    [dict replace $low cross_ns 555.0 {*}[early_points 1.2 550.0 0.6]]]
check derive_ramps_halved [parameters_are $parameters 275e-15 50e-9] $parameters
# the second slope doubled: 0.6 V in 550 ns at 0.25 uA is steeper than 0.6 V in 600 ns at 0.5 uA
check derive_second_slope_doubled [fails {derive_parameters $raw [dict replace $low cross_ns 555.0 {*}[early_points 1.2 550.0 0.6]]}]
# the two currents swapped against their slopes, with the decks in either order
check derive_currents_swapped [fails {derive_parameters [dict replace $raw current_ua 0.25] [dict replace $low current_ua 0.5]}]
check derive_currents_swapped_decks_swapped [fails {derive_parameters [dict replace $low current_ua 0.5] [dict replace $raw current_ua 0.25]}]
check derive_same_current [fails {derive_parameters $raw [dict replace $low current_ua 0.5]}]
check derive_swapped_edges [fails {derive_parameters [dict replace $raw decided_ns 600.0] $low}]
check derive_no_ramp [fails {derive_parameters [dict replace $raw fg_trip_v 1.3] $low}]
check derive_second_no_ramp [fails {derive_parameters $raw [dict replace $low fg_trip_v 1.3]}]
check derive_missing [fails {derive_parameters [dict remove $raw stop_ns] $low}]
check derive_missing_second_current [fails {derive_parameters $raw [dict remove $low current_ua]}]
check derive_missing_second_cross [fails {derive_parameters $raw [dict remove $low cross_ns]}]
check derive_garbled_second_current [fails {derive_parameters $raw [dict replace $low current_ua 0.25u]}]
check derive_garbled_cross [fails {derive_parameters [dict replace $raw cross_ns 605ns] $low}]
check derive_one_deck [fails {derive_parameters $raw}]

# agreement, both orders
check error_above [near [error_pct 220 200] 10 1e-9]
check error_below [near [error_pct 180 200] 10 1e-9]
check error_unequal [near [error_pct 200 220] 9.0909 1e-3]
check error_no_transistor_time [fails {error_pct 200 0}]

# parameter decks on stand-in waveforms
# The first deck's stand-in falls 0.6 V in 600 ns at 0.5 uA and the second's in 1100 ns at 0.25 uA, so
# C_eff 550 fF and I_t 50 nA. The fast case falls twice as fast in both, with the same 15 ns and 7 ns
# after its crossings: C_eff halves and I_t stays.
proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}
set known [read_text [file join $cases_dir stand_in.sp]]
set known_low [read_text [file join $cases_dir stand_in_low.sp]]
set fast [string map {"1.6055u 0.6 1.6155u 0.2" "1.3055u 0.6 1.3155u 0.2"
    "1.6200u 0 1.6210u" "1.3200u 0 1.3210u" "1.6120u 1.8 1.6130u" "1.3120u 1.8 1.3130u"} $known]
set fast_low [string map {"2.1055u 0.6 2.1155u 0.2" "1.5555u 0.6 1.5655u 0.2"
    "2.1200u 0 2.1210u" "1.5700u 0 1.5710u" "2.1120u 1.8 2.1130u" "1.5620u 1.8 1.5630u"} $known_low]
set variants [dict create \
    known [list $known $known_low] \
    fast [list $fast $fast_low] \
    missing_fg [list [string map {"Vfg xch0_fg" "Vfg other_fg"} $known] $known_low] \
    missing_fg_low [list $known [string map {"Vfg xch0_fg" "Vfg other_fg"} $known_low]]]
set answers {known {550e-15 50e-9 605 620 612 1105} fast {275e-15 50e-9 305 320 312 555}}
set names {current_ua release_ns cross_ns decided_ns stop_ns fg_early_v fg_late_v fg_trip_v runner_won}
dict for {name texts} $variants {
    set folder [file join $work $name]
    file mkdir $folder
    set logs {}
    foreach text $texts file {stand_in.sp stand_in_low.sp} {
        set handle [open [file join $folder $file] w]
        puts -nonewline $handle $text
        close $handle
        catch {exec ngspice -b [localise [file join $folder $file] $root $folder] 2>@1} log
        lappend logs $log
    }
    if {[string match missing_fg* $name]} {
        check deck_$name [regexp {Error} [join $logs \n]]
        continue
    }
    if {[regexp -line {^.*Error.*$} [join $logs \n] line]} {
        check deck_$name 0 $line
        continue
    }
    if {[catch {
        set raw [read_figures [lindex $logs 0] $names]
        set low [read_figures [lindex $logs 1] $names]
        derive_parameters $raw $low
    } parameters]} {
        check deck_$name 0 $parameters
        continue
    }
    lassign [dict get $answers $name] c_eff i_t cross decided stop cross_low
    check deck_$name [expr {[near [dict get $parameters c_eff] $c_eff 2e-15] && [near [dict get $parameters i_t] $i_t 0.5e-9]
        && [near [dict get $raw release_ns] 5 0.1] && [near [dict get $low release_ns] 5 0.1]
        && [near [dict get $raw cross_ns] $cross 0.5] && [near [dict get $low cross_ns] $cross_low 0.5]
        && [near [dict get $raw decided_ns] $decided 0.5] && [near [dict get $raw stop_ns] $stop 0.5]
        && [near [dict get $parameters v_dif] 0.6 0.002] && [near [dict get $parameters v_dif_second] 0.6 0.002]
        && [near [dict get $parameters t_inh] 15 0.5] && [near [dict get $parameters t_dead] 7 0.5]
        && [dict get $raw runner_won] == 0 && [dict get $low current_ua] == 0.25}] "$parameters / $raw / $low"
}

# the model in Icarus: 5 + 400 fF x 0.5 V / 1 uA + 10 ns, and the pattern's 1.45 uA
set typical {c_eff 400e-15 i_t 0 v_dif 0.5 t_rel 5 t_inh 10 t_dead 8}
set names {decision_ns decision_index pattern_ns pattern_index}
set model [read_figures [run_model $typical $root $work] $names]
check model_known [expr {[near [dict get $model decision_ns] 215 0.01] && [near [dict get $model pattern_ns] 152.931 0.01]
    && [dict get $model decision_index] == 4 && [dict get $model pattern_index] == 5}] $model
set model [read_figures [run_model [dict replace $typical c_eff 800e-15] $root $work] $names]
check model_c_eff_doubled [near [dict get $model decision_ns] 415 0.01] $model
# with a 25 nA trickle: 5 + 400 fF x 0.5 V / 1.025 uA + 10 = 210.122 ns, and 5 + 200 fC / 1.475 uA + 10
set model [read_figures [run_model [dict replace $typical i_t 25e-9] $root $work] $names]
check model_trickle_known [expr {[near [dict get $model decision_ns] 210.122 0.01] && [near [dict get $model pattern_ns] 150.593 0.01]
    && [dict get $model decision_index] == 4 && [dict get $model pattern_index] == 5}] $model
# a negative trickle, a leak out of every input: 5 + 200 fC / 0.99 uA + 10 = 217.020 ns
set model [read_figures [run_model [dict replace $typical i_t -10e-9] $root $work] $names]
check model_negative_trickle [near [dict get $model decision_ns] 217.020 0.01] $model
check model_no_crossing [fails {read_figures [run_model [dict replace $typical v_dif 5.0] $root $work] $names}]
check model_missing_parameter [fails {run_model [dict remove $typical t_inh] $root $work}]
check model_missing_trickle [fails {run_model [dict remove $typical i_t] $root $work}]

# the model alone with the trickle: channel 3 carries lone and the other seven nothing, C_eff 400 fF, V_dif
# 0.5 V, t_rel 5 ns, t_inh 10 ns, t_dead 8 ns
proc run_trickle {i_t lone window} {
    global root work
    set vvp [file join $work trickle.vvp]
    exec iverilog -g2012 -s trickle_tb -o $vvp -Ptrickle_tb.I_TRICKLE=$i_t -Ptrickle_tb.LONE=$lone \
        -Ptrickle_tb.WINDOW=$window [file join $root tests cases model trickle_tb.sv] [file join $root rtl wta8_model.sv]
    read_figures [exec vvp -n $vvp] {wins decided_ns cleared late}
}
proc trickle_is {figures wins decided_ns} {
    expr {[dict get $figures wins] == $wins && [near [dict get $figures decided_ns] $decided_ns 0.01]
        && [dict get $figures cleared] == 1 && [dict get $figures late] == 0}
}
# no trickle: channel 3 alone at 5 + 200 ns, and nothing at all with no input
set figures [run_trickle 0 1e-6 1000]
check trickle_none [trickle_is $figures 8 215] $figures
set figures [run_trickle 0 0 1000]
check trickle_none_no_input [trickle_is $figures 0 -1] $figures
# 25 nA: channel 3 at 5 + 200 fC / 1.025 uA; the others would cross at 8005 ns, past the window
set figures [run_trickle 25e-9 1e-6 1000]
check trickle_lone [trickle_is $figures 8 210.122] $figures
# 0.5 uA and no input anywhere: all eight cross at 5 + 200 fC / 0.5 uA = 405 ns and tie
set figures [run_trickle 0.5e-6 0 1000]
check trickle_no_input_crosses [trickle_is $figures 255 415] $figures
# the same with a 300 ns window: their crossing lies past it, so nothing wins
set figures [run_trickle 0.5e-6 0 300]
check trickle_past_window [trickle_is $figures 0 -1] $figures
# channel 3 at 1 uA crosses at 138.333 ns and the others at 405 ns, long after its dead time
set figures [run_trickle 0.5e-6 1e-6 1000]
check trickle_others_late [trickle_is $figures 8 148.333] $figures

puts "model tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
