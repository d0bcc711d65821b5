# Near-tie reading tests: run each stand-in deck through benches/common/near_tie.ctl and compare.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests standin.tcl]
set label near_tie
set cases_dir [file join $root tests cases near_tie]
set work [file join $root build near_tie]
file mkdir $work
file copy -force [file join $cases_dir known.sp] [file join $cases_dir swapped.sp] $work

# the other cases are the known deck with a few edits each
proc derive {name edits} {
    global cases_dir
    write_deck $name [edited_text [slurp [file join $cases_dir known.sp]] $name $edits]
}

# the 1.0% window's error moved up to 2.5%, the 2.0% race figure doubled and fb5 moved halfway to vdd
derive scaled {
    "let tie_sep\[2\] = 1.0" "let tie_sep\[2\] = 2.5"
    "0.7400u 0.2 0.7405u 0.2" "0.7400u 0.4 0.7405u 0.4"
    "3.9010u 1 4u 1 " "3.9010u 1.4 4u 1.4 "
}

# fb6 moved from inside the rail band to just outside it
derive band {"0.9010u 0.15 1u 0.15" "0.9010u 0.25 1u 0.25"}

# two winners without multi
derive unflagged {"Vmulti multi 0 pwl(0u 0 2.0050u 0 2.0060u 1.8 2.5000u 1.8 2.5010u 0)" "Vmulti multi 0 0"}

# the largest separation ends with the wrong winner
derive largest_fails {"let tie_high\[3\] = 3\nlet tie_low\[3\] = 2" "let tie_high\[3\] = 2\nlet tie_low\[3\] = 3"}

# one net missing each, a list cut short and a run cut short
derive missing_win {"Vwin5 win5" "*Vwin5 win5"}
derive missing_fb {"Vfb4 fb4" "*Vfb4 fb4"}
derive missing_multi {"Vmulti multi" "*Vmulti multi"}
derive missing_out_buf {".subckt out_buf_stub_3\nVout_buf" ".subckt out_buf_stub_3\n*Vout_buf"}
derive short_list {"let tie_low = vector(4)" "let tie_low = vector(3)" "let tie_low\[3\] = 2\n" ""}
derive short_run {"tran 0.5n 4.2u" "tran 0.5n 3.9u"}
cd $work

set known {rail_faults 2 off_rail_v {0.8 0.001} resolved_pct 2 ties 1 errors 1 runner_out_buf_v {0.2 0.001}
    window_outcome_0 1 window_outcome_1 2 window_outcome_2 0 window_outcome_3 1
    window_sep_pct_0 2 window_sep_pct_1 0.5 window_sep_pct_2 1 window_sep_pct_3 3}
set cases [list \
    known   $known \
    swapped [dict merge $known {window_outcome_0 1 window_outcome_1 0 window_outcome_2 2 window_outcome_3 1
             window_sep_pct_0 3 window_sep_pct_1 1 window_sep_pct_2 0.5 window_sep_pct_3 2}] \
    scaled  {rail_faults 2 off_rail_v {0.4 0.001} resolved_pct 3 runner_out_buf_v {0.4 0.001} errors 1} \
    band    {rail_faults 3 off_rail_v {0.8 0.001}} \
    unflagged {ties 0 errors 2 resolved_pct 2 window_outcome_1 0} \
    largest_fails {errors 2 resolved_pct 999 window_outcome_3 0 runner_out_buf_v {0.2 0.001}} \
    missing_win {} \
    missing_fb {} \
    missing_multi {} \
    missing_out_buf {} \
    short_list {} \
    short_run {} \
]

# the vector whose absence each failing case must report
set missing_nets {missing_win win5 missing_fb xdut.fb4 missing_multi multi
    missing_out_buf xdut.xch3.xqfg.out_buf short_list near_tie_lists_differ
    short_run near_tie_window_outside_run}

foreach {name expected} $cases {
    if {[dict exists $missing_nets $name]} {
        expect_error $name [dict get $missing_nets $name]
    } else {
        expect $name $expected 0
    }
}
puts "near_tie: $passed passed, $failed failed"
exit [expr {$failed > 0}]
