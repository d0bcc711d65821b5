# Judge tests: run each deck of waveform stand-ins through benches/common/judge.ctl and compare.
# Times are read on the 0.5 ns grid of the decks, so they carry half a step of tolerance. The swapped
# deck reads its decision time one step later than the known deck, from where floor() puts the window
# start, so it keeps 1 ns.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests standin.tcl]
set label judge
set cases_dir [file join $root tests cases judge]
set work [file join $root build judge]
file mkdir $work
file copy -force [file join $cases_dir stub.spice] $work

# the other cases are the known deck, or its stand-ins, with a few edits each
proc edited {file name edits} {
    global cases_dir
    edited_text [slurp [file join $cases_dir $file]] $name $edits
}
proc derive {name edits {stub_edits {}}} {
    global work
    set text [edited known.sp $name $edits]
    if {[llength $stub_edits]} {
        set text [string map [list ".include stub.spice" ".include ${name}_stub.spice"] $text]
        set handle [open [file join $work ${name}_stub.spice] w]
        puts -nonewline $handle [edited stub.spice $name $stub_edits]
        close $handle
    }
    set handle [open [file join $work $name.sp] w]
    puts -nonewline $handle $text
    close $handle
}
file copy -force [file join $cases_dir known.sp] [file join $cases_dir swapped.sp] $work
derive wrong {"let expect\[0\] = 5" "let expect\[0\] = 4"}
derive missing {"Xprobe probe_out probe_out_b probe_stub\n" ""}

# every new figure moved by about a factor of 2
derive scaled {
    "t1=0.63u m1=0.85 x1=0.45 i1=0.55" "t1=0.63u m1=0.8212 x1=0.1875 i1=0.2375"
    "b2=0.675 c2=1.74u o2=0.45 u2=0.11" "b2=0.715 c2=1.74u o2=0.9 u2=0.22"
} {
    "Vout_b out_b 0 pwl(0 1.8 1.1647u 1.8 1.1648u 0)" "Vout_b out_b 0 pwl(0 1.8 1.0823u 1.8 1.0824u 0)"
}

# lift and the probe's out_b switch the wrong way
derive edge {"Xlift lift lift_stub" "Xlift lift lift_falling_stub" "Xprobe probe_out probe_out_b probe_stub\n" "Xprobe probe_out probe_out_b probe_rising_stub\n"}

# one net missing each
derive missing_iout {} {"Viout iout 0" "*Viout iout 0"}
derive missing_out {} {"Vout out 0 pwl(0 0 0.5u" "*Vout out 0 pwl(0 0 0.5u"}
derive missing_lift {"Xlift lift lift_stub" "*Xlift lift lift_stub"}
derive missing_out_b {} {"Vout_b out_b 0 pwl(0 1.8 1.1647u" "*Vout_b out_b 0 pwl(0 1.8 1.1647u"}
derive missing_out_buf {} {"Vout_buf out_buf 0" "*Vout_buf out_buf 0"}
cd $work

set new_figures {x_cross_v {0.504 0.003} iout_cross_v {0.600 0.003} droop_pct {15.6 0.5}
    chain_switch_v {0.700 0.003} runner_out_v {0.45 0.003} out_margin_mv {250 3} runner_out_buf_v {0.11 0.003}
    lift_step_mv {38 3}}
set cases [list \
    known   [dict merge {errors 0 win_errors 0 ctrl_errors 0 winner 2 index 2 time_ns {300 0.5} dead_ns {8 0.5}
             margin_mv {20 1} vtrip_v {0.6 0.001} fg_min_v {0.25 0.001} x_min_v {0.45 0.001}} $new_figures] \
    swapped [dict merge {errors 0 win_errors 0 ctrl_errors 0 winner 5 index 5 time_ns {300 1} dead_ns {8 0.5}
             margin_mv {20 1} vtrip_v {0.6 0.001} fg_min_v {0.25 0.001} x_min_v {0.45 0.001}} $new_figures] \
    wrong   {errors 1 win_errors 1 ctrl_errors 1 dead_ns 999} \
    missing {} \
    scaled  {errors 0 x_cross_v {0.252 0.003} iout_cross_v {0.300 0.003} droop_pct {31.0 0.5}
             chain_switch_v {0.350 0.003} runner_out_v {0.90 0.003} out_margin_mv {-550 3}
             runner_out_buf_v {0.22 0.003} lift_step_mv {76 3}} \
    edge    {errors 0 chain_switch_v -1 lift_step_mv -999} \
    missing_iout {} \
    missing_out {} \
    missing_lift {} \
    missing_out_b {} \
    missing_out_buf {} \
]

# the net whose absence each missing case must report
set missing_nets {missing probe_out missing_iout xdut.xch5.iout missing_out xdut.xch3.xqfg.out
    missing_lift xdut.lift missing_out_b probe_out_b missing_out_buf xdut.xch3.xqfg.out_buf}

foreach {name expected} $cases {
    if {[dict exists $missing_nets $name]} {
        expect_error $name [dict get $missing_nets $name]
    } else {
        expect $name $expected 0
    }
}
puts "judge: $passed passed, $failed failed"
exit [expr {$failed > 0}]
