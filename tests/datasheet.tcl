# Datasheet sweep tests: reading the runs' figures, matching runs to points and the settling limit
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts datasheet_figures.tcl]
set cases [file join $root tests cases datasheet]

# a failure raises an error here instead of ending the sweep
proc fail {message} { error $message }

source [file join $root tests check.tcl]

# runs matched to points by the figure they print
set folder [file join $cases settle]
set runs [collect input_settle $folder {0 50 100} cadd_ff]
check collect_known [expr {[lsort -real [dict keys $runs]] eq {0 50 100}
    && [figure [dict get $runs 50] step_time_ns] == 249}] [dict keys $runs]
check collect_missing_point [fails {collect input_settle $folder {0 50 150} cadd_ff}]
check collect_no_runs [fails {collect input_settle [file join $cases none] {0} cadd_ff}]

# settling limit: the last win before the first loss, whatever the order of the runs
check limit_known [expr {[settle_limit $runs] eq {50 100}}] [settle_limit $runs]
set reversed [dict create 100 [dict get $runs 100] 50 [dict get $runs 50] 0 [dict get $runs 0]]
check limit_reversed [expr {[settle_limit $reversed] eq {50 100}}] [settle_limit $reversed]
set wins [dict remove $runs 100]
check limit_no_loss [expr {[settle_limit $wins] eq {50 {}}}] [settle_limit $wins]
set early [dict replace $runs 0 [dict replace [dict get $runs 0] step_wins 0]]
check limit_first_point_lost [expr {[settle_limit $early] eq {{} 0}}] [settle_limit $early]

# figures that are missing, not numbers or printed twice
check figure_nan [fails {figure [dict get $runs 100] margin_mv}]
check figure_missing [fails {figure [dict get $runs 0] margin_mv}]
check read_twice [fails {read_figures [file join $cases twice]}]

puts "datasheet tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
