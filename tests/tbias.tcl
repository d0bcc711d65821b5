# tbias excursion: benches/common/excursion.ctl on a stand-in line of known swing in each frame
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests standin.tcl]
set label tbias
set work [file join $root build tbias_tests]
file delete -force $work
file mkdir $work

set known [slurp [file join $root tests cases tbias known.sp]]
append known ".control\nset num_threads=1\ntran 1n 4u\nlinearize\nlet period = 1u\nlet nframes = 4\n"
append known ".include $root/benches/common/excursion.ctl\n.endc\n.end\n"

proc derive {name edits} {
    write_deck $name [edited_text $::known $name $edits]
}

# an unread line or frame leaves the failing 9999, beside an ngspice error where a net is missing
proc expect_unread {name want_error} {
    lassign [run_deck $name] log figures
    set value [expr {[dict exists $figures excursion_mv] ? [dict get $figures excursion_mv] : {}}]
    set error_seen [regexp {Error} $log]
    check $name [expr {$value == 9999 && $error_seen == $want_error}] "excursion_mv = $value, error seen $error_seen"
}

# the largest frame after the first, in both orders
derive known {}
expect known {excursion_mv {1.0 0.02}}
derive swapped {"2.5u 0.7490" "2.5u 0.7504" "3.5u 0.7504" "3.5u 0.7490"}
expect swapped {excursion_mv {1.0 0.02}}

# twice the swing gives twice the figure
derive doubled {"2.5u 0.7490" "2.5u 0.7480"}
expect doubled {excursion_mv {2.0 0.02}}

# a line that rises by 2 mV at a frame's end and stays there counts in that frame only
derive step {"3.7u 0.75 4.0u 0.75" "3.7u 0.75 3.9u 0.75 3.95u 0.752 4.0u 0.752"}
expect step {excursion_mv {2.0 0.02}}

# a missing line, and a run that ends inside the last frame
derive missing {"Vt tbias 0" "Vt other 0"}
expect_unread missing 1
derive short {"tran 1n 4u" "tran 1n 3.5u"}
expect_unread short 0

puts "tbias: $passed passed, $failed failed"
exit [expr {$failed > 0}]
