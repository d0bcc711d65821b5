# Line tests: the input_step deck's own parameters and control block, with a fixed V_trip in place of the
# window judge, run on the waveform stand-ins of tests/cases/line through benches/common/line.ctl
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests check.tcl]
set cases_dir [file join $root tests cases line]
set work [file join $root build line_tests]
file delete -force $work
file mkdir $work

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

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
    global known work
    set text $known
    foreach {from to} $edits {
        if {[string first $from $text] < 0} {
            puts stderr "line: the edit for $name matched nothing: $from"
            exit 1
        }
        set text [string map [list $from $to] $text]
    }
    set handle [open [file join $work $name.sp] w]
    puts -nonewline $handle $text
    close $handle
}

proc run {name} {
    global work
    catch {exec ngspice -b [file join $work $name.sp] 2>@1} log
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value] && [string is double -strict $value]} {
            dict set figures $figure $value
        }
    }
    return [list $log $figures]
}

# figures against their known values, and no ngspice error
proc expect {name wanted} {
    lassign [run $name] log figures
    set problems {}
    if {[regexp -line {^.*Error.*$} $log line]} {
        lappend problems $line
    }
    dict for {figure value} $wanted {
        if {![dict exists $figures $figure]} {
            lappend problems "$figure not printed"
        } elseif {abs([dict get $figures $figure] - $value) > 0.01} {
            lappend problems "$figure = [dict get $figures $figure], expected $value"
        }
    }
    check $name [expr {[llength $problems] == 0}] [join $problems {; }]
}

# an ngspice error naming the vector, and none of the figures that would read it
proc expect_error {name vector unprinted} {
    lassign [run $name] log figures
    set pattern "Error: RHS \"v\\([string map {. \\.} $vector]\\)\" invalid"
    set printed {}
    foreach figure $unprinted {
        if {[dict exists $figures $figure]} {
            lappend printed $figure
        }
    }
    check $name [expr {[regexp $pattern $log] && [llength $printed] == 0}] "error for $vector: [regexp $pattern $log], printed: $printed"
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
