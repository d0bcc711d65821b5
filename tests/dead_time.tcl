# Dead-time tests: the dead_time deck's own parameters and control block, without the window judge, run
# on the waveform stand-ins of tests/cases/dead_time through benches/common/dead_time.ctl
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests standin.tcl]
set label dead_time
set cases_dir [file join $root tests cases dead_time]
set work [file join $root build dead_time_tests]
file delete -force $work
file mkdir $work


# stand-ins followed by the deck's lines
set deck [slurp [file join $root benches dead_time.sp]]
if {![regexp -line {^\.param .*$} $deck params] || ![regexp {\n(\.control\n.*\n\.endc)\n} $deck -> control]} {
    puts stderr "dead_time: benches/dead_time.sp has no .param or .control block"
    exit 1
}
set judge ".include \$ROOT/benches/common/judge.ctl\n"
if {[string first $judge $control] < 0} {
    puts stderr "dead_time: benches/dead_time.sp does not include the judge"
    exit 1
}
set control [string map [list $judge "" {$ROOT} $root] $control]
set known "[slurp [file join $cases_dir known.sp]]\n$params\n$control\n.end\n"

proc derive {name edits} {
    write_deck $name [edited_text $::known $name $edits]
}

set low {
    low_out_ns 2.4545 low_out_b_ns 3.0 low_out_buf_ns 3.5 low_fb_ns 4.0 low_fired_ns 5.0 low_waiting_ns 5.5
    low_lift_ns 6.0 low_steer_ns 6.5 low_steer_b_ns 7.0
}
set high {
    high_out_ns 4.9091 high_out_b_ns 6.0 high_out_buf_ns 6.6 high_fb_ns 7.2 high_fired_ns 8.0 high_waiting_ns 8.6
    high_lift_ns 9.1 high_steer_ns 9.5 high_steer_b_ns 10.0
}
set levels [dict merge {path_vtrip_v 0.7 path_chain_v 0.73636} $low $high]

# the worse window second, then first
derive known {}
expect known [dict merge $levels {path_dead_ns 10.0}]
derive swapped {"{dt_e0+6.9n} 1.8 {dt_e0+7.1n} 0" "{dt_e0+11.9n} 1.8 {dt_e0+12.1n} 0"}
expect swapped [dict merge $levels {low_steer_b_ns 12.0 path_dead_ns 12.0}]

# F's output ramp and the fb edge of window 0 twice as late
derive doubled {"0.7u 0 0.706u 1.8" "0.7u 0 0.712u 1.8" "{dt_e0+3.9n} 1.8 {dt_e0+4.1n} 0" "{dt_e0+7.9n} 1.8 {dt_e0+8.1n} 0"}
expect doubled [dict merge $levels {low_out_ns 4.9091 low_fb_ns 8.0 path_dead_ns 10.0}]

# edges the wrong way are not taken: out_b of window 0 and waiting of window 1 only rise, steer_b of
# window 0 only rises, and the probe's out_b rises, which leaves no chain level
derive wrong_way {"0.6001u 1.8 {dt_e0+2.9n} 1.8 {dt_e0+3.1n} 0 1.5u 0" "{dt_e0+2.9n} 0 {dt_e0+3.1n} 1.8 1.5u 1.8"
    "1.6u 0 1.6001u 1.8\n+ {dt_e1+8.5n} 1.8 {dt_e1+8.7n} 0" "1.6u 0\n+ {dt_e1+8.5n} 0 {dt_e1+8.7n} 1.8"}
expect wrong_way [dict merge $levels {low_out_b_ns 999 high_waiting_ns 999 path_dead_ns 10.0}]
derive wrong_steer_b {"0.6u 0 0.6001u 1.8 {dt_e0+6.9n} 1.8 {dt_e0+7.1n} 0" "0.6u 0 {dt_e0+6.9n} 0 {dt_e0+7.1n} 1.8"}
expect wrong_steer_b [dict merge $levels {low_steer_b_ns 999 path_dead_ns 999}]
derive wrong_probe {"pwl(0 1.8 0.8999u 1.8 0.9001u 0)" "pwl(0 0 0.8999u 0 0.9001u 1.8)"}
expect wrong_probe [dict merge $levels {path_chain_v -1 low_out_ns 999 high_out_ns 999}]

# missing nets, each source moved to a net of another name
derive missing_probe {"Vprobe_out probe_out" "Vprobe_out other"}
expect_error missing_probe probe_out [concat path_vtrip_v [dict keys $low] [dict keys $high] path_dead_ns]
derive missing_probe_out_b {"Vprobe_out_b probe_out_b" "Vprobe_out_b other"}
expect_error missing_probe_out_b probe_out_b {path_chain_v low_out_ns high_out_ns}
derive missing_fg {"Vfg fg 0 pwl(0 0.2" "Vfg other 0 pwl(0 0.2"}
expect_error missing_fg xdut.xch2.fg [concat [dict keys $low] path_dead_ns]
derive missing_out_buf {"Vout_buf out_buf 0 pwl(0 0 1.6u" "Vout_buf other 0 pwl(0 0 1.6u"}
expect_error missing_out_buf xdut.xch6.xqfg.out_buf high_out_buf_ns
derive missing_fb {"Vfb2 fb2" "Vfb2 other"}
expect_error missing_fb xdut.fb2 low_fb_ns
derive missing_fired {"Vfired_high fired_high" "Vfired_high other"}
expect_error missing_fired xdut.xnand.fired_high high_fired_ns
derive missing_steer_b {"Vsteer_b steer_b" "Vsteer_b other"}
expect_error missing_steer_b xdut.steer_b {low_steer_b_ns high_steer_b_ns path_dead_ns}

# a name list cut short and a run that ends inside the last window
derive short_list {"set path_names = ( low high )" "set path_names = ( low )"}
expect_error short_list path_lists_differ {}
derive short_run {"tran 0.05n 2.2u" "tran 0.05n 1.9u"}
expect_error short_run path_window_outside_run {}

puts "dead_time tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
