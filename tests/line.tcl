# Line tests: the input_step deck's own parameters and control block, with a fixed V_trip in place of the
# window judge, run on the waveform stand-ins of tests/cases/line through benches/common/line.ctl
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests standin.tcl]
set label line
set cases_dir [file join $root tests cases line]
set work [file join $root build line_tests]
file delete -force $work
file mkdir $work


# stand-ins followed by the deck's lines
set deck [slurp [file join $root benches input_step.sp]]
if {![regexp -line {^\.param .*$} $deck params] || ![regexp -line {^\.csparam .*$} $deck csparam]
        || ![regexp {\n(\.control\n.*\n\.endc)\n} $deck -> control]} {
    puts stderr "line: benches/input_step.sp has no .param, .csparam or .control block"
    exit 1
}
set judge {.include $ROOT/benches/common/judge.ctl}
if {[string first $judge $control] < 0} {
    puts stderr "line: benches/input_step.sp does not include the judge"
    exit 1
}
set control [string map [list $judge "let vtrip = 0.6" {$ROOT} $root] $control]
set known "[slurp [file join $cases_dir known.sp]]\n$params\n$csparam\n$control\n.end\n"

proc derive {name edits} {
    write_deck $name [edited_text $::known $name $edits]
}

set levels {
    fall_pin_swing_mv -100 fall_pin_left_mv 40 fall_g_left_mv 20 fall_lack_ns -46.316
    step_pin_swing_mv 130 step_pin_left_mv -20 step_g_left_mv -30 step_lack_ns 22
    rise_pin_swing_mv 70 rise_pin_left_mv -10 rise_g_left_mv -40 rise_lack_ns 11
    rise_rival_pin_swing_mv -3 rise_rival_pin_left_mv 5 rise_rival_g_left_mv 3 rise_rival_lack_ns -5.789
}

# worst margin in window 1, then in window 3
derive known {}
expect known [dict merge $levels {fall_margin_mv 15 step_margin_mv 40 rise_margin_mv 25 tested_margin_mv 15}]
derive swapped {"1.9u 0.615 2.0u 0.615" "1.9u 0.630 2.0u 0.630" "3.9u 0.625 4.0u 0.625" "3.9u 0.610 4.0u 0.610"}
expect swapped [dict merge $levels {fall_margin_mv 30 step_margin_mv 40 rise_margin_mv 10 tested_margin_mv 10}]

# twice the line capacitance doubles every lacking charge and nothing else
derive doubled {"cline=1p" "cline=2.1p"}
expect doubled [dict merge $levels {fall_lack_ns -92.632 step_lack_ns 44 rise_lack_ns 22 rise_rival_lack_ns -11.579
    tested_margin_mv 15}]

# missing nets, each source moved to a net of another name
derive missing_pin {"Vpin4 iin4" "Vpin4 other"}
expect_error missing_pin iin4 {rise_pin_swing_mv rise_pin_left_mv rise_lack_ns}
derive missing_g {"Vg g 0 pwl(0 0.30" "Vg other 0 pwl(0 0.30"}
expect_error missing_g xdut.xch3.g {step_g_left_mv rise_rival_g_left_mv}
derive missing_fg {"Vfg fg 0 pwl(0 1.2 1.5u 1.2 1.9u 0.62" "Vfg other 0 pwl(0 1.2 1.5u 1.2 1.9u 0.62"}
expect_error missing_fg xdut.xch6.fg {step_margin_mv tested_margin_mv}

# lists cut short and a run that ends inside the last window
derive short_list {"( iin1 iin3 iin4 iin3 )" "( iin1 iin3 iin4 )"}
expect_error short_list line_lists_differ {}
derive short_run {"tran 0.5n 4.2u" "tran 0.5n 3.9u"}
expect_error short_run line_window_outside_run {rise_pin_swing_mv rise_rival_pin_swing_mv rise_margin_mv tested_margin_mv}

puts "line tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
